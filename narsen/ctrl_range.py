"""Trip across the range of CTRL and across loads"""
import sys
import time

from . import measure
from .post import HOLD_BAND, HOLD_BY
from .search import find_trip
from .spice import EDGE, REGULATION_NODESET, STEP_AT, SimulationError, step_sources
from .trim import benches, delay_from, log, midscale_code, release, step_run, trips

R1 = 60e3
FLOOR_V = 0.45
CEILING_V = 1.4
CLAMP_CLEARANCE = 0.005
LOADS = (60, 120, 1200)
LIGHT_LOADS = {"10000ohm": 10e3, "idle": 1e6}
LIGHT_RUN = 6e-6
HOLD_STEP_MV = 200.0
REGULATION_BAND = 0.005


def operating_point(bench, code, vdd, load):
    """Rail, CTRL and the clamp level in regulation at a load, from a short transient."""
    saves = "v(ctrl) v(rail) v(ovp) v(xdut.xcore.xout.vcl)"
    text = bench.deck(f"narsen regulation code {code} at {load:g} Ohm", code,
                      step_sources(0.0, vdd) + REGULATION_NODESET, "tran 1n 200n", saves,
                      f"rload={load:g}")
    vectors = bench.run(f"regulation_{load:g}ohm", text)
    return {name: float(vectors[f"v({name})"][-1])
            for name in ("rail", "ctrl", "xdut.xcore.xout.vcl")}


def regulates(load, point, level=1.2):
    """Whether the rail sits at its regulated level, 1.2 V or a mismatch sample's own."""
    if abs(point["rail"] - level) > REGULATION_BAND:
        log(f"{load:g} Ohm: the rail sits at {point['rail']:.4f} V with CTRL at "
            f"{point['ctrl']:.3f} V, out of regulation, so no step is taken")
        return False
    return True


def step_trip(bench, code, vdd, load, point, predicted, run=None, level=1.2):
    """Rising trip of the step search at a load, or None where the rail does not regulate."""
    if not regulates(load, point, level):
        return None
    options = {} if run is None else {"run": run}
    trip, _ = find_trip(lambda s: trips(bench, code, s, vdd, f"rload={load:g}", **options),
                        predicted)
    return trip


def delay_and_hold(bench, code, vdd, load):
    """Delay to OVP and FB's hold after a 200 mV step held for the whole light-load run."""
    vectors = step_run(bench, code, HOLD_STEP_MV, vdd, f"rload={load:g}", run=LIGHT_RUN,
                       saves="v(xdut.fb)")
    times, fb = vectors["time"], vectors["v(xdut.fb)"]
    before = float(fb[(times > 0.5 * STEP_AT) & (times < STEP_AT)].mean())
    held, settle, peak = measure.hold_time(times, fb, before, HOLD_BAND, STEP_AT + EDGE / 2,
                                           HOLD_BY)
    log(f"{load:g} Ohm: FB peaks {peak * 1e3:.1f} mV, settles in {settle * 1e9:.0f} ns, "
        f"held {held * 1e6:.2f} us")
    return delay_from(vectors, vdd), held


def main():
    start = time.time()
    vdd, nominal, corner = benches("build/ctrl_range")

    # Find the code by one midscale search at 27 C and 3.3 V
    _, code, predicted = midscale_code(nominal)

    # Take the operating point at each load, 120 Ohm serving the CTRL sweep too
    regulation = {load: operating_point(corner, code, vdd, load)
                  for load in (*LOADS, *LIGHT_LOADS.values())}

    # Place CTRL by the driver offset
    # The floor is CTRL's lowest level in regulation (idle at ff_hot, with margin), or the clamp
    # level where that is higher, because the clamp holds CTRL there.
    ctrl, clamp = regulation[120]["ctrl"], regulation[120]["xdut.xcore.xout.vcl"]
    floor = max(FLOOR_V, clamp + CLAMP_CLEARANCE)
    log(f"CTRL {ctrl:.3f} V in regulation, clamp level {clamp:.3f} V, floor {floor:.3f} V")

    # Take the static trip at the floor, in regulation and at the ceiling
    points = {}
    for label, target in (("floor", floor), ("regulation", ctrl), ("high", CEILING_V)):
        offset = ctrl - target
        power = f"offset={offset:.4f}" if label != "regulation" else ""
        try:
            points[label] = release(corner, code, vdd, power, name=f"release_{label}")
        except SimulationError as error:
            log(f"release triangle at {label}: {error}")
            raise
    static = {label: R1 * point["rise"] * 1e3 for label, point in points.items()}
    shift = {label: static[label] - static["regulation"] for label in ("floor", "high")}

    # Step trip at the heavy loads
    steps = {f"{load}ohm": step_trip(corner, code, vdd, load, regulation[load], predicted)
             for load in LOADS}

    # Step trip, delay and hold at the light loads, each watched for the light-load run
    # Start each search at the static trip, which a lasting overshoot meets.
    light = {}
    for name, load in LIGHT_LOADS.items():
        steps[name] = step_trip(corner, code, vdd, load, regulation[load],
                                predicted=static["regulation"], run=LIGHT_RUN)
        if regulates(load, regulation[load]):
            light[name] = delay_and_hold(corner, code, vdd, load)
    log(f"{nominal.count + corner.count} transients in {time.time() - start:.0f} s")

    print(f"code = {code}")
    for label, point in points.items():
        print(f"ctrl_{label}_v = {point['ctrl']:.3f}")
        print(f"static_trip_{label}_mv = {static[label]:.3f}")
        print(f"release_ratio_{label} = {point['ratio']:.4f}")
        for device, margin in point["margins"].items():
            print(f"margin_{label}_{device}_v = {margin:.3f}")
    print(f"static_shift_floor_mv = {shift['floor']:.3f}")
    print(f"static_shift_high_mv = {shift['high']:.3f}")
    print(f"static_shift_mv = {max(abs(value) for value in shift.values()):.3f}")
    for name, trip in steps.items():
        if trip is not None:
            print(f"step_trip_{name}_mv = {trip:.3f}")
    for name, (delay, held) in light.items():
        print(f"delay_{name}_ns = {delay:.1f}")
        print(f"fb_hold_{name}_us = {held * 1e6:.3f}")
    print(f"transients = {nominal.count + corner.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
