"""Block runs for the model's parameters"""
import time
from pathlib import Path

import numpy as np

from .model import excess_charge
from .spice import (MIDSCALE, REGULATION_NODESET, STEP_AT, Bench, SimulationError,
                    check_regulation, code_params, nominal_header, run_deck, step_sources)

R_STRING_UNITS = 5
# Hold TRIP just above the decision stage's threshold, where the clamp XFP, which takes the
# excess a few hundred mV higher, carries nothing that would read as threshold current.
HOLD_ABOVE = 0.05
RESPONSE_SPAN = 4e-6
RESPONSE_POINTS = 2001
CHARGE_RUN = 2e-6
CHARGE_START = 50e-9
CHARGE_TAIL = 0.5e-6
CHARGE_CEILING = 2.0
CHARGE_SHARE = 0.5
CHARGE_RESOLUTION = 0.4 / 2 ** 7
FOLLOWER = "@n.xdut.xcore.xout.xmf.nsg13_hv_nmos[ids]"
RESPONSE_CODE = 31


def log(text):
    print(f"blocks: {text}", flush=True)


def set_name(temp, vdd):
    return f"{temp:g}C_{vdd:g}V"


def vector(vectors, name):
    # ngspice writes a vector as v(name) or i(name) by its type
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors and len(vectors[key]):
            return vectors[key]
    raise SimulationError(f"no {name} in the run")


def scalar(vectors, name):
    return float(vector(vectors, name)[-1])


def deck(title, header, netlist, body, control):
    return "\n".join([title, header, f".include {Path(netlist).resolve()}", body,
                      ".control", control, ".endc", ".end", ""])


# Reference converter from VREF through 1 kOhm, the blocks' own bias
REFERENCE = ["Vsup vdd 0 {vdd}", "Vref vref_source 0 0.6", "Rref vref_source vref 1k",
             "Xiref vdd 0 vref pbias rstr rstr su narsen_iref"]


def bias_and_dac(code):
    """Reference converter and the DAC at a code."""
    return "\n".join([
        *REFERENCE,
        code_params(code).strip(),
        *(f"Etrim{k} trim{k} 0 vdd 0 {{bit{k}}}" for k in range(5)),
        "Xtrim vdd 0 pbias trim4 trim3 trim2 trim1 trim0 i1 i2 narsen_trim",
    ])


def comparator_body(code, vctrl, source):
    """Comparator with CTRL held and a follower stand-in, biased by its own blocks."""
    return "\n".join([
        bias_and_dac(code),
        f"Vctrl ctrlx 0 {vctrl}",
        "Vsink ctrlx ctrl 0",
        "* Follower stand-in: the sink current less the overshoot current",
        "Ffollow sns ctrlx Vsink 1",
        f"Iov ctrlx sns {source}",
        "Xdut vdd 0 sns ctrl i1 i2 ovp pbias 0 narsen_cmp",
        "* Lead the decision stage to its state at rest, as the whole-circuit decks do",
        ".nodeset v(xdut.trip)=1.9 v(xdut.flag)=0.6 v(xdut.flagb)={vdd} v(xdut.sw)=0 v(ovp)=0",
        "* Next stage and pin load",
        "XLN ovpl ovp 0 0 sg13_hv_nmos w=0.5u l=0.5u",
        "XLP ovpl ovp vdd vdd sg13_hv_pmos w=1u l=0.5u",
        "Cload ovp 0 50f",
    ])


def divider(folder, header, netlist):
    """R1 from the amplifier's divider, with FB held at VREF."""
    body = "\n".join([
        "Vsup vdd 0 {vdd}",
        "Vref vref 0 0.6",
        "Vfb fb 0 0.6",
        "Vsense sense 0 1.2",
        "Vctrl ctrl 0 1.1",
        "Vbias pbias 0 {vdd-1}",
        "Xea vdd 0 vref sense fb fb eao ctrl pbias vref narsen_ea",
        "Reao eao 0 1g",
    ])
    control = "\n".join([
        "op",
        "let low = i(vsense)",
        "set low_v = $&low",
        "alter vsense dc=1.3",
        "op",
        "let r1 = 0.1/($low_v - i(vsense))",
        "write out.raw r1",
    ])
    vectors = run_deck(folder, deck("narsen model divider", header, netlist, body, control))
    return scalar(vectors, "r1")


def held_deck(title, header, netlist, code, vctrl, control, extra=()):
    """Comparator with TRIP held by a source and Iov, with an AC unit, at the threshold."""
    body = "\n".join([comparator_body(code, vctrl, "dc 2u ac 1"), "Vtrip xdut.trip 0 1.5",
                      *extra])
    return deck(title, header, netlist, body, control)


def hold_control(saves="", above=HOLD_ABOVE):
    """Find the inverter threshold, hold TRIP above it and move Iov onto the threshold."""
    return "\n".join([
        "dc vtrip 0.5 2.5 0.005",
        "let half = v(vdd)/2",
        "meas dc vm when v(xdut.flag)=half",
        f"let held = vm + {above}",
        "set held_v = $&held",
        "alter vtrip dc=$held_v",
        "set threshold_v = 2e-6",
        # Refine until the held node carries almost nothing
        *3 * ["op", "let threshold = $threshold_v + i(vtrip)", "set threshold_v = $&threshold",
              "alter iov dc=$threshold_v"],
        "op",
        "let it = $threshold_v",
        "let residual = i(vtrip)",
        "let trip_v = v(xdut.trip)",
        "let sw_v = v(xdut.sw)",
        "let supply = v(vdd)",
        "let sns_v = v(sns)",
        "let rstr_v = v(rstr)",
        f"write out.raw it residual trip_v sw_v supply sns_v rstr_v {saves}".rstrip(),
    ])


def held_point(folder, vectors, above=HOLD_ABOVE):
    """Threshold current and levels of a held run, after checking that the hold took."""
    point = {name: scalar(vectors, name) for name in
             ("it", "residual", "trip_v", "sw_v", "supply", "sns_v", "rstr_v")}
    it = point["it"]
    if not 0.3e-6 < it < 5e-6 or abs(point["residual"]) > 1e-3 * it:
        raise SimulationError(f"{folder}: threshold {it:.4g} A did not settle")
    # The I2 switch is on only with SW low, which the rising threshold needs.
    if above > 0 and point["sw_v"] > point["supply"] / 4:
        raise SimulationError(f"{folder}: SW at {point['sw_v']:.2f} V, I2 is not on")
    return {"threshold": it, "trip": point["trip_v"], "sns": point["sns_v"],
            "rstr": point["rstr_v"]}


def threshold(folder, header, netlist, code, vctrl):
    """Rising threshold current of the comparator, with TRIP held just above the inverter's."""
    text = held_deck("narsen model threshold", header, netlist, code, vctrl, hold_control())
    return held_point(folder, run_deck(folder, text))


def dac(folder, header, netlist, vsns):
    """I1 + I2 at every code, the outputs held at the comparator's SNS level."""
    # Sweep one source through the codes, each bit a digit of its level
    bits = [f"Btrim{k} trim{k} 0 V = {{vdd}} * (floor((v(code) + 0.5)/{2 ** k}) "
            f"- 2*floor((v(code) + 0.5)/{2 ** (k + 1)}))" for k in range(5)]
    body = "\n".join([
        *REFERENCE,
        "Vcode code 0 0",
        *bits,
        "Xtrim vdd 0 pbias trim4 trim3 trim2 trim1 trim0 o1 o2 narsen_trim",
        f"Vo1 i1 0 {vsns}",
        f"Vo2 i2 0 {vsns}",
        "Vm1 i1 o1 0",
        "Vm2 i2 o2 0",
    ])
    control = "dc vcode 0 31 1\nlet total = i(vm1) + i(vm2)\nwrite out.raw total"
    vectors = run_deck(folder, deck("narsen model dac", header, netlist, body, control))
    currents = [float(value) for value in vector(vectors, "total")]
    if len(currents) != 32 or min(currents) <= 0:
        raise SimulationError(f"{folder}: DAC output missing or not positive at every code")
    return currents


def peak_for(time, shape, level, target, ceiling):
    """Lowest peak of a shaped input whose excess charge over a level reaches a target."""
    low, high = level, ceiling
    while high - low > 1e-6 * level:
        middle = 0.5 * (low + high)
        if excess_charge(time, middle * shape, level) >= target:
            high = middle
        else:
            low = middle
    return high


def charge_run_end(time, current, level):
    """Run length after the input starts: the last time above the level, plus a tail."""
    above = np.nonzero(current >= level)[0]
    last = time[above[-1]] if above.size else 0.0
    return min(last + CHARGE_TAIL, CHARGE_RUN)


def charge(folder, header, netlist, code, vctrl, vdd, it, response):
    """Node charge: the comparator's trip against an input shaped as the loop's response.

    The input is the measured response scaled to a peak; the lowest peak that trips, and the
    excess charge above the threshold that it carries, define the node charge.
    """
    time, shape = response["time"], response["h"] / np.max(response["h"])
    keep = np.concatenate([np.arange(0, 60, 2), np.arange(60, len(time), 20)])
    runs = 0

    def trips(peak):
        nonlocal runs
        points = " ".join(f"{CHARGE_START + time[k]:.9g} {peak * shape[k]:.6g}" for k in keep)
        body = comparator_body(code, vctrl, f"PWL(0 0 {CHARGE_START} 0 {points})")

        # Stop at the trip, or once the input has been below the threshold for a while
        end = CHARGE_START + charge_run_end(time, peak * shape, it)
        control = "\n".join([f"stop when v(ovp) > {vdd / 2}", f"tran 2n {end:.9g} 0 2n",
                             "write out.raw v(ovp)"])
        vectors = run_deck(folder / f"{runs:02d}", deck("narsen model charge", header, netlist,
                                                        body, control))
        runs += 1
        tripped = np.max(vectors["v(ovp)"]) > vdd / 2
        return tripped, vectors["time"][-1] - CHARGE_START

    # Trip at the ceiling, which must come
    ceiling = CHARGE_CEILING * it
    tripped, stop = trips(ceiling)
    if not tripped:
        raise SimulationError(f"{folder}: no trip at a peak of {ceiling:.4g} A")

    # Bracket the lowest peak by the charge that the ceiling's input carried until its trip
    # That charge includes what arrived while the node slewed, so it bounds the node charge
    # from above, and the bracket reaches down to half of it.
    before = time <= stop
    taken = excess_charge(time[before], ceiling * shape[before], it)
    high = peak_for(time, shape, it, taken, ceiling)
    low = max(it, peak_for(time, shape, it, CHARGE_SHARE * taken, ceiling))
    low_known, high_known = low == it, high == ceiling

    # Halve, then run an end of the bracket that no run has confirmed
    # Run the bottom as soon as a middle trips, and move the bracket down while it trips: a
    # decision stage with a fixed delay takes much more charge at the ceiling than its node
    # needs, so the first bracket can lie wholly above the trip.
    while True:
        while high - low > CHARGE_RESOLUTION * it:
            middle = 0.5 * (low + high)
            if trips(middle)[0]:
                high, high_known = middle, True
                while not low_known:
                    low_known = True
                    if trips(low)[0]:
                        high = low
                        reach = CHARGE_SHARE * excess_charge(time, high * shape, it)
                        low = max(it, peak_for(time, shape, it, reach, ceiling))
                        low_known = low == it
            else:
                low, low_known = middle, True
        if not high_known:
            high_known = True
            if not trips(high)[0]:
                low, high = high, ceiling
                continue
        if not low_known:
            low_known = True
            if trips(low)[0]:
                low, high = it, low
                continue
        break
    log(f"node charge bracketed in {runs} runs")
    peak = 0.5 * (low + high)
    return excess_charge(time, peak * shape, it)


def response(bench, code, step_v, vdd):
    """Sensed current per volt of step against time from the step, and CTRL before it."""
    saves = f"v(ovp) v(rail) v(ctrl) {FOLLOWER}"
    sources = step_sources(step_v * 1e3, vdd) + REGULATION_NODESET
    text = bench.deck(f"narsen loop response {step_v * 1e3:.1f} mV", code, sources,
                      f"save {saves}\ntran 1n {STEP_AT + RESPONSE_SPAN}", saves)
    vectors = bench.run(f"response_{step_v * 1e3:.1f}mV", text)
    check_regulation(vectors, vdd)
    return shape_from(vectors, step_v)


def shape_from(vectors, step_v):
    """Sensed current per volt of a step run that starts in regulation."""
    time = vectors["time"]
    current = vector(vectors, FOLLOWER)
    before = float(np.interp(STEP_AT - 1e-9, time, current))
    # Keep within the run, which is shorter in the trim's step runs
    span = min(RESPONSE_SPAN, time[-1] - STEP_AT)
    grid = np.linspace(0.0, span, int(round((RESPONSE_POINTS - 1) * span / RESPONSE_SPAN)) + 1)
    h = (before - np.interp(STEP_AT + grid, time, current)) / step_v
    if np.max(h) <= 0:
        raise SimulationError("the follower's current did not fall after the step")
    ctrl = float(np.interp(STEP_AT - 1e-9, time, vector(vectors, "ctrl")))
    return {"step": step_v, "time": grid, "h": h, "ctrl": ctrl}


def characterise(folder, header, netlist, temp, vdd, steps=(), responses=()):
    """One parameter set from block runs at a temperature and supply.

    The loop's responses are measured at the given steps, or taken as given.
    """
    start = time.time()
    text = nominal_header(header, temp, vdd)
    bench = Bench(folder / "loop", text, netlist)

    # Measure the loop's sensed-current response, which also gives CTRL in regulation
    responses = list(responses) + [response(bench, RESPONSE_CODE, step, vdd) for step in steps]
    ctrl = responses[0]["ctrl"]

    # Measure the blocks around that level
    r1 = divider(folder / "divider", text, netlist)
    held = threshold(folder / "threshold", text, netlist, MIDSCALE, ctrl)
    currents = dac(folder / "dac", text, netlist, held["sns"])
    iref = held["rstr"] / (R_STRING_UNITS * r1)
    offset = held["threshold"] - currents[MIDSCALE]
    middle = min(responses, key=lambda item: abs(item["step"] - r1 * held["threshold"]))
    node_charge = charge(folder / "charge", text, netlist, MIDSCALE, ctrl, vdd,
                         held["threshold"], middle)
    log(f"{set_name(temp, vdd)}: R1 {r1 / 1e3:.3f} kOhm, IREF {iref * 1e6:.4f} uA, offset "
        f"{offset * 1e9:+.1f} nA, node charge {node_charge * 1e15:.1f} fC, CTRL {ctrl:.3f} V, "
        f"{time.time() - start:.0f} s")
    return {"temp": temp, "vdd": vdd, "r1": r1, "iref": iref, "dac": currents,
            "offset": offset, "charge": node_charge, "ctrl": ctrl, "sns": held["sns"],
            "time": responses[0]["time"],
            "responses": [{"step": item["step"], "h": item["h"]} for item in responses]}
