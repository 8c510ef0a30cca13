"""Static trip across the range of CTRL"""
import sys
import time

from .search import find_trip
from .spice import REGULATION_NODESET, SimulationError, step_sources
from .trim import TARGET_MV, benches, log, midscale_code, release, trips

R1 = 60e3
FLOOR_V = 0.45
CEILING_V = 1.4
CLAMP_CLEARANCE = 0.005
LOADS = (60, 120, 1200)
REGULATION_BAND = 0.005


def operating_point(bench, code, vdd, load):
    """Rail, CTRL and the clamp level in regulation at a load, from a short transient."""
    saves = "v(ctrl) v(rail) v(ovp) v(xdut.xcore.xout.vcl)"
    text = bench.deck(f"narsen regulation code {code} at {load} Ohm", code,
                      step_sources(0.0, vdd) + REGULATION_NODESET, "tran 1n 200n", saves,
                      f"rload={load}")
    vectors = bench.run(f"regulation_{load}ohm", text)
    return {name: float(vectors[f"v({name})"][-1])
            for name in ("rail", "ctrl", "xdut.xcore.xout.vcl")}


def step_trip(bench, code, vdd, load, point):
    """Rising trip of the step search at a load, or None where the rail does not regulate."""
    if abs(point["rail"] - 1.2) > REGULATION_BAND:
        log(f"{load} Ohm: the rail sits at {point['rail']:.4f} V with CTRL at "
            f"{point['ctrl']:.3f} V, out of regulation, so no step trip is taken")
        return None
    trip, _ = find_trip(lambda s: trips(bench, code, s, vdd, f"rload={load}"), TARGET_MV)
    return trip


def main():
    start = time.time()
    vdd, nominal, corner = benches("build/ctrl_range")

    # Find the code by one midscale search at 27 C and 3.3 V
    _, code = midscale_code(nominal)

    # Take the operating point at each load, 120 Ohm serving the CTRL sweep too
    regulation = {load: operating_point(corner, code, vdd, load) for load in LOADS}

    # Place CTRL by the driver offset
    # Keep the floor at the clamp level or above, because the clamp holds CTRL there.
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

    # Step trip at three loads
    steps = {load: step_trip(corner, code, vdd, load, regulation[load]) for load in LOADS}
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
    for load, trip in steps.items():
        if trip is not None:
            print(f"step_trip_{load}ohm_mv = {trip:.3f}")
    print(f"transients = {nominal.count + corner.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
