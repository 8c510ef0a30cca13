"""Production trim of the trip point"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks, corners, measure, model
from .search import find_trip
from .spice import (EDGE, MIDSCALE, REGULATION_NODESET, ROOT, STEP_AT, Bench, SimulationError,
                    TimestepError, check_regulation, design_header, initial_solution,
                    instance_names, nodeset, nominal_header, step_sources)

TARGET_MV = 120.0
LSB_MV = TARGET_MV / 40
EXPECTED_SHIFT_MV = 12.0
STEP_RUN = 2.5e-6
SETTLE_AFTER = 1e-6
SETTLE_LEVEL = 0.85
TRIP_NODE = "v(xdut.xcore.xcmp.trip)"
RAMP_RATE = 0.5e-6 / 1e-3
PASS_RATE = 20e-6 / 1e-3
FAST = 20e-6
RISE_SPAN = (0.6, 1.5)
FALL_SPAN = (0.5, 0.05)
RAMP_CHARGE = 100e-15
WINDOW_LEAD = 30e-9
WINDOW_TAIL = 15e-9
WINDOW_GUARD = 20e-9
WINDOW_WIDENING = (1, 4)
RELEASE_MAX_STEPS = (100e-9, 70e-9, 50e-9, 35e-9)
CELLS = ("narsen_iref", "narsen_ea", "narsen_out", "narsen_cmp", "narsen_trim", "narsen_start")
ISUM_NOMINAL = 2.0e-6


def log(text):
    print(f"trim: {text}", flush=True)


def step_run(bench, code, step_mv, vdd, power="", stop=False, settle=False, run=STEP_RUN,
             saves=""):
    """One step; with stop, the run ends where OVP rises, and with settle, also where the
    comparator is back at rest after the overshoot.
    """
    saves = f"v(ovp) v(rail) v(ctrl) {blocks.FOLLOWER} {saves}".rstrip()
    stops = [f"stop when v(ovp) > {vdd / 2}"] if stop else []
    # The sensed current is back under the threshold within 0.5 us of the step in every run,
    # so a node back near VDD a microsecond after the step cannot trip any more.
    if settle:
        saves += f" {TRIP_NODE}"
        stops.append(f"stop when time > {STEP_AT + SETTLE_AFTER:.4g} when {TRIP_NODE} > "
                     f"{SETTLE_LEVEL * vdd:.4g}")
    analysis = "\n".join([f"save {saves}", *stops, f"tran 1n {STEP_AT + run}"])

    # Start from the operating point of the code's first run, which every step shares
    key = (code, power)
    sources = step_sources(step_mv, vdd) + bench.nodesets.get(key, REGULATION_NODESET)
    text = bench.deck(f"narsen trim step {step_mv:.2f} mV code {code}", code, sources,
                      analysis, saves, power)
    vectors = bench.run(f"step_{step_mv:.2f}mV", text)
    check_regulation(vectors, vdd)
    if key not in bench.nodesets:
        bench.nodesets[key] = nodeset(initial_solution((bench.last / "run.log").read_text()))
    return vectors


def ovp_edges(vectors, vdd):
    return measure.count_edges(vectors["time"], vectors["v(ovp)"], vdd / 2, +1, after=STEP_AT)


def trips(bench, code, step_mv, vdd, power="", quiet=None, run=STEP_RUN):
    """One step; a step that does not trip is kept in quiet as the loop's response.

    A run that quiet does not collect ends once the comparator is back at rest, at the bench's
    own load only, because other loads move the loop's poles.
    """
    settle = quiet is None and not power
    vectors = step_run(bench, code, step_mv, vdd, power, stop=True, settle=settle, run=run)
    tripped = ovp_edges(vectors, vdd) > 0
    log(f"code {code}, step {step_mv:.2f} mV: {'trips' if tripped else 'no trip'}")
    if quiet is not None and not tripped and step_mv > quiet.get("step_mv", 0.0):
        quiet.update(step_mv=step_mv, vectors=vectors)
    return tripped


def delay_from(vectors, vdd):
    """Time from the middle of the step's edge to OVP high, or the run's length without one."""
    edge = measure.first_crossing(vectors["time"], vectors["v(ovp)"], vdd / 2, +1, after=STEP_AT)
    if edge is None:
        log("200 mV step: OVP did not rise within the run")
        return (vectors["time"][-1] - STEP_AT) * 1e9
    return (edge - STEP_AT - EDGE / 2) * 1e9


def delay_ns(bench, code, vdd):
    return delay_from(step_run(bench, code, 200.0, vdd, stop=True), vdd)


def current_table(moves):
    """PWL points from zero through (level, rate) moves; a rate of None is a fast move."""
    points = [(0.0, 0.0)]
    for level, rate in moves:
        t, i = points[-1]
        span = FAST if rate is None else abs(level - i) / rate
        points.append((t + span, level))
    return np.array(points)


def pass_table(code):
    """Fast current triangle that finds both thresholds roughly."""
    nominal = ISUM_NOMINAL * (24 + code) / 40
    return current_table([(RISE_SPAN[0] * nominal, None), (RISE_SPAN[1] * nominal, PASS_RATE),
                          (FALL_SPAN[0] * nominal, None), (FALL_SPAN[1] * nominal, PASS_RATE),
                          (0.0, None)])


def windows(rise, fall, widening=1):
    """Slow windows around the thresholds of the fast pass, as (start, end) in sweep order.

    The pass reads the rise high and the fall low by sqrt(2 Q rate), so each window reaches
    that far beyond the reading for a node charge of up to RAMP_CHARGE.
    """
    spread = widening * np.sqrt(2 * RAMP_CHARGE * PASS_RATE)
    lead, tail = widening * WINDOW_LEAD, widening * WINDOW_TAIL
    if not 0 < fall < rise:
        raise measure.MeasureError(f"fast pass: fall at {fall:.4g} A is not below the rise at "
                                   f"{rise:.4g} A")
    up = (rise - spread - lead, rise + tail)
    down = (fall + spread + lead, max(fall - tail, 0.0))
    if down[0] >= up[0]:
        raise measure.MeasureError("the rise and fall windows overlap")
    return up, down


def triangle_table(up, down):
    """Current triangle into CTRL, slow only through the two windows."""
    return current_table([(up[0], None), (up[1], RAMP_RATE), (down[0], None),
                          (down[1], RAMP_RATE), (0.0, None)])


def window_miss(table, segment, edge, guard):
    """Why an edge is not a reading of a ramp segment of a table, or None when it is."""
    (start, begin), (end, finish) = table[segment], table[segment + 1]
    rate = abs(finish - begin) / (end - start)
    if edge is None:
        return "no edge"
    if edge < start:
        return f"edge {(start - edge) * 1e6:.1f} us before the ramp"
    if edge < start + guard / rate:
        return f"edge {(edge - start) * 1e6:.1f} us into the ramp, inside its guard"
    if edge > end:
        return f"edge {(edge - end) * 1e6:.1f} us after the ramp"
    return None


# Devices whose saturation margin is printed at the rising threshold
MARGIN_DEVICES = (("xm10a", "nmos"), ("xm11a", "nmos"), ("xm11c", "nmos"), ("xm7a", "pmos"),
                  ("xm8a", "pmos"), ("xm8c", "pmos"))


def quantity(device, kind, name, names=None):
    instance = (names or {}).get(device, device)
    return f"@n.xdut.xcore.xcmp.{instance}.nsg13_hv_{kind}[{name}]"


def device_vector(vectors, name):
    # ngspice writes a saved device quantity as v(@n...), so accept both names.
    return vectors[name] if name in vectors else vectors[f"v({name})"]


def margins_at(vectors, when, names=None):
    """VDS less vdss of each margin device at a time, in volts."""
    time = vectors["time"]
    result = {}
    for device, kind in MARGIN_DEVICES:
        vds = np.interp(when, time, device_vector(vectors, quantity(device, kind, "vds", names)))
        vdss = np.interp(when, time, device_vector(vectors, quantity(device, kind, "vdss", names)))
        result[device] = abs(vds) - abs(vdss)
    return result


def triangle_run(bench, code, table, vdd, power, name, saves):
    """One transient of a current triangle into CTRL, repeated with a shorter step if it stops."""
    pwl = " ".join(f"{t:.9g} {i:.9g}" for t, i in table)
    # Allow 50 iterations a step. A gmin of 10 pS leaks 30 pA at most. A truncation error
    # limit of 1 shortens the step as the comparator starts to snap, which ngspice otherwise
    # meets with a whole 100 ns step and then cannot resolve.
    sources = (f"Vdd vdd 0 {vdd}\nVstep sense rail 0\nIinject 0 ctrl PWL({pwl})\n"
               ".option itl4=50 gmin=1e-11 trtol=1\n" + REGULATION_NODESET)

    # Repeat with a shorter step where ngspice stops
    # The comparator's snap stops ngspice with a timestep too small at some corners, and which
    # ones moves with any change of the deck.
    for attempt, step in enumerate(RELEASE_MAX_STEPS):
        analysis = f"save {saves}\ntran {step:.3g} {table[-1, 0]:.9g} 0 {step:.3g}"
        text = bench.deck(f"narsen release triangle code {code}", code, sources, analysis, saves,
                          power)
        try:
            vectors = bench.run(name, text, timeout=900)
            break
        except TimestepError:
            if attempt == len(RELEASE_MAX_STEPS) - 1:
                raise
            log(f"{name}: timestep too small at a {step * 1e9:.0f} ns step, repeating")
    check_regulation(vectors, vdd)
    return vectors


def edges(vectors, vdd):
    """First rising and falling edges of OVP, each None when it is missing."""
    time, ovp = vectors["time"], vectors["v(ovp)"]
    return (measure.first_crossing(time, ovp, vdd / 2, +1),
            measure.first_crossing(time, ovp, vdd / 2, -1))


def thresholds(vectors, table, vdd):
    """Release ratio and both thresholds, read off the injected current at the edges."""
    time = vectors["time"]
    current = np.interp(time, table[:, 0], table[:, 1])
    return measure.release_ratio(time, current, vectors["v(ovp)"], vdd / 2)


def release(bench, code, vdd, power="", name="release"):
    """Release ratio, both thresholds and the margins at the rising one."""
    # Find both thresholds with the fast pass
    table = pass_table(code)
    vectors = triangle_run(bench, code, table, vdd, power, f"{name}_pass",
                           "v(ovp) v(rail) v(ctrl)")
    try:
        _, rise, fall = thresholds(vectors, table, vdd)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"fast pass: {error}") from error
    for segment, edge in zip((1, 3), edges(vectors, vdd)):
        miss = window_miss(table, segment, edge, 0.0)
        if miss:
            raise measure.MeasureError(f"fast pass: a threshold is outside its span ({miss})")
    log(f"release pass: rises at {rise * 1e6:.4f} uA, falls at {fall * 1e6:.4f} uA")

    # Measure both slowly, each inside its window
    device_saves = " ".join(quantity(device, kind, field, bench.names)
                            for device, kind in MARGIN_DEVICES for field in ("vds", "vdss"))
    saves = f"v(ovp) v(rail) v(ctrl) {device_saves}"
    for widening in WINDOW_WIDENING:
        table = triangle_table(*windows(rise, fall, widening))
        vectors = triangle_run(bench, code, table, vdd, power, name, saves)
        up, down = edges(vectors, vdd)
        misses = [f"{label} {miss}" for label, miss in
                  (("rise", window_miss(table, 1, up, WINDOW_GUARD)),
                   ("fall", window_miss(table, 3, down, WINDOW_GUARD))) if miss]
        if not misses:
            break
        log(f"release triangle: {', '.join(misses)} at {widening}x the windows")
    else:
        raise measure.MeasureError("release triangle: a threshold stayed outside its window")

    ratio, rise, fall = thresholds(vectors, table, vdd)
    margins = margins_at(vectors, up, bench.names)
    ctrl = float(np.interp(up, vectors["time"], vectors["v(ctrl)"]))
    log(f"release triangle: rises at {rise * 1e6:.4f} uA, falls at {fall * 1e6:.4f} uA, "
        f"CTRL {ctrl:.3f} V")
    return {"ratio": ratio, "rise": rise, "fall": fall, "ctrl": ctrl, "margins": margins}


def arguments(default_folder, argv=None):
    """Corner, seed and netlist from the command line, or signoff's environment."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the specification, outside signoff")
    parser.add_argument("--seed", type=int, help="mismatch sample, outside signoff")
    parser.add_argument("--netlist", type=Path,
                        help="cells to simulate (default: the schematic cells)")
    parser.add_argument("--folder", type=Path, default=Path(default_folder))
    return parser.parse_args(argv)


def schematic_netlist(folder):
    """The six leaf cells as drawn in schematic, in one file."""
    path = folder / "cells.spice"
    path.write_text("".join((ROOT / f"cells/{cell}.spice").read_text() + "\n" for cell in CELLS))
    return path


def benches(default_folder, argv=None):
    """Supply and benches at 27 C and 3.3 V and at the corner."""
    args = arguments(default_folder, argv)
    if args.corner:
        folder = args.folder
        folder.mkdir(parents=True, exist_ok=True)
        header = corners.header(args.corner, args.seed)
        vdd = corners.corners()[args.corner]["vdd"]
        netlist = args.netlist or schematic_netlist(folder)
        log(f"corner {args.corner}, seed {args.seed}, cells from {netlist}")
    else:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", default_folder))
        vdd = float(os.environ["SIGNOFF_VDD"])
    nominal = Bench(folder / "nominal", nominal_header(header), netlist)
    corner = Bench(folder / "corner", header, netlist)

    # Find the margin devices, which an extraction renumbers
    names = instance_names(netlist, "narsen_cmp", [device for device, _ in MARGIN_DEVICES])
    nominal.names = corner.names = names
    return vdd, nominal, corner


def midscale_code(nominal):
    """Trip at midscale, 27 C and 3.3 V, and the code that the model gives for it.

    The model's parameters come from block runs of the design at the run's process, 27 C and
    3.3 V, and its loop response from the highest midscale step that did not trip.
    """
    log("searching the trip at midscale, 27 C, 3.3 V")
    quiet = {}
    untrimmed, _ = find_trip(lambda s: trips(nominal, MIDSCALE, s, 3.3, quiet=quiet),
                             TARGET_MV + EXPECTED_SHIFT_MV)
    if "vectors" not in quiet:
        raise SimulationError("no midscale step below the trip to take the loop's response from")
    response = blocks.shape_from(quiet["vectors"], quiet["step_mv"] / 1e3)
    block = blocks.characterise(nominal.folder.parent / "model", design_header(nominal.header),
                                nominal.netlist, 27.0, 3.3, responses=[response])
    code, curve = model.trim_code(model.Curve(block), untrimmed / 1e3)
    log(f"untrimmed trip {untrimmed:.2f} mV, code {code}, model trip "
        f"{curve[code] * 1e3:.2f} mV")
    return untrimmed, code, curve[code] * 1e3


def main(argv=None):
    start = time.time()
    vdd, nominal, corner = benches("build/trim", argv)
    try:
        untrimmed, code, predicted = midscale_code(nominal)
    except model.TrimRangeError as error:
        log(f"no code: {error}")
        return 1

    # Check the programmed code one step either side of the model's trip
    low = trips(nominal, code, predicted - LSB_MV, 3.3)
    high = trips(nominal, code, predicted + LSB_MV, 3.3)
    checked = (not low) and high
    log(f"programmed code {code} {'holds' if checked else 'misses'} the model's trip of "
        f"{predicted:.2f} mV within one step")

    # Hold the code at the corner
    log("searching the trip at the corner with the code held")
    trip, _ = find_trip(lambda s: trips(corner, code, s, vdd), predicted)
    delay = delay_ns(corner, code, vdd)
    edges = ovp_edges(step_run(corner, code, 60.0, vdd), vdd)
    triangle = release(corner, code, vdd)
    transients = nominal.count + corner.count
    log(f"{transients} transients in {time.time() - start:.0f} s")

    print(f"untrimmed_mv = {untrimmed:.3f}")
    print(f"code = {code}")
    print(f"code_check = {int(checked)}")
    print(f"trip_mv = {trip:.3f}")
    print(f"delay_ns = {delay:.1f}")
    print(f"trips_60mv = {edges}")
    print(f"release_ratio = {triangle['ratio']:.4f}")
    for device, margin in triangle["margins"].items():
        print(f"margin_{device}_v = {margin:.3f}")
    print(f"transients = {transients}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
