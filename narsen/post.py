"""Figures of the hold and start-up decks"""
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, rawfile

HOLD_EDGE = 1.005e-6
HOLD_BAND = 3e-3
HOLD_BY = 300e-9


def hold(folder):
    vectors = rawfile.read(folder / "hold.raw")
    time, fb = vectors["time"], vectors["v(xdut.fb)"]
    before = float(np.mean(fb[(time > 0.5e-6) & (time < 0.99e-6)]))
    held, settle, peak = measure.hold_time(time, fb, before, HOLD_BAND, HOLD_EDGE, HOLD_BY)
    print(f"fb_hold_us = {held * 1e6:.3f}")
    print(f"fb_peak_mv = {peak * 1e3:.2f}")
    print(f"fb_settle_ns = {settle * 1e9:.1f}")


RAIL_NOMINAL = 1.2
RAIL_BAND = 0.03
SUPPLY_FLOOR = 0.6


def supply_edges(time, supply, output, floor=SUPPLY_FLOOR):
    """Rising edges of an output judged against half of its own supply.

    Only samples with the supply at or above floor count. An output already
    high at the first such sample counts as one edge.
    """
    time, supply, output = (np.asarray(x, float) for x in (time, supply, output))
    if not (time.shape == supply.shape == output.shape) or time.size < 2:
        raise measure.MeasureError("time, supply and output must be equal arrays of two points or more")
    powered = supply >= floor
    if not powered.any():
        raise measure.MeasureError("the supply never reached the floor")
    high = (output > 0.5 * supply)[powered]
    return int(high[0]) + int(np.count_nonzero(~high[:-1] & high[1:]))


def rail_peak_mv(rail, nominal=RAIL_NOMINAL):
    """Highest excursion of the rail over its nominal level."""
    rail = np.asarray(rail, float)
    if rail.size < 2:
        raise measure.MeasureError("no rail waveform")
    return (float(np.max(rail)) - nominal) * 1e3


def steady_rail(time, rail, span):
    """Mean of the rail over the last span of the run, which must sit in the regulation band."""
    tail = rail[time >= time[-1] - span]
    level = float(np.mean(tail))
    if abs(level - RAIL_NOMINAL) > RAIL_BAND:
        raise measure.MeasureError(f"the rail does not regulate at the end of the run ({level:.3f} V)")
    return level


def startup(folder):
    vectors = rawfile.read(folder / "startup.raw")
    time, supply = vectors["time"], vectors["v(vdd)"]
    top, gate = vectors["v(xbase.xdut.rstr)"], vectors["v(xbase.xdut.xcore.pbias)"]
    vdd = float(os.environ.get("SIGNOFF_VDD", supply[-1]))

    # Reference current after the 10 us ramp
    ramp_done = measure.first_crossing(time, supply, 0.9 * vdd, +1)
    if ramp_done is None:
        raise measure.MeasureError("the supply never reached 90%")
    final = float(top[-1])
    outside = np.nonzero(np.abs(top - final) > 0.01 * final)[0]
    settled = time[outside[-1] + 1] if outside.size else time[0]
    string_ohm = 0.6 / abs(float(vectors["i(vstring)"][-1]))
    print(f"settle_us = {max(0.0, settled - ramp_done) * 1e6:.3f}")
    print(f"iref_ua = {final / string_ohm * 1e6:.4f}")
    print(f"iref_error_pct = {(final / 0.6 - 1) * 100:.3f}")
    print(f"pbias_headroom_v = {vdd - float(gate[-1]):.3f}")

    # Rail peak with the reference 20 us late
    for name in ("fast", "slow"):
        rail = vectors[f"v(rail_{name})"]
        level = steady_rail(time, rail, 10e-6)
        print(f"late_{name}_peak_mv = {rail_peak_mv(rail):.2f}")
        print(f"late {name} reference: rail settles at {level:.4f} V")

    # OVP through the 10 us and 1 us supply ramps
    edges = supply_edges(time, supply, vectors["v(ovp)"])
    level = steady_rail(time, vectors["v(rail_step)"], 10e-6)
    print(f"1 us supply ramp: rail settles at {level:.4f} V")
    print(f"ovp_edges_10us = {edges}")
    print(f"ovp_edges_1us = {supply_edges(time, vectors['v(vdd_step)'], vectors['v(ovp_step)'])}")
    print(f"ramp_1us_peak_mv = {rail_peak_mv(vectors['v(rail_step)']):.2f}")


def startup_slow(folder):
    vectors = rawfile.read(folder / "startup_slow.raw")
    time, supply, rail = vectors["time"], vectors["v(vdd)"], vectors["v(rail)"]
    level = steady_rail(time, rail, 50e-6)
    print(f"slow ramp: rail settles at {level:.4f} V")
    print(f"ovp_edges_1ms = {supply_edges(time, supply, vectors['v(ovp)'])}")
    print(f"ramp_1ms_peak_mv = {rail_peak_mv(rail):.2f}")


def start_case(time, supply, rail, ovp, span=10e-6):
    """Rail peak over nominal in mV and OVP edges of one start-up, whose rail must end in regulation."""
    level = steady_rail(time, np.asarray(rail, float), span)
    return rail_peak_mv(rail), supply_edges(time, supply, ovp), level


def startup_ramp(folder):
    vectors = rawfile.read(folder / "startup_ramp.raw")
    time = vectors["time"]

    # Supply ramp of 100 us
    peak, edges, level = start_case(time, vectors["v(vdd)"], vectors["v(rail)"], vectors["v(ovp)"])
    print(f"100 us supply ramp: rail settles at {level:.4f} V")
    print(f"ramp_100us_peak_mv = {peak:.2f}")
    print(f"ovp_edges_100us = {edges}")

    # Reference ahead of the supply
    peak, edges, level = start_case(time, vectors["v(vdd_late)"], vectors["v(rail_first)"], vectors["v(ovp_first)"])
    print(f"reference first: rail settles at {level:.4f} V")
    print(f"vref_first_peak_mv = {peak:.2f}")
    print(f"ovp_edges_vref_first = {edges}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    benches = {"hold": hold, "startup": startup, "startup_slow": startup_slow, "startup_ramp": startup_ramp}
    benches[sys.argv[1]](folder)


if __name__ == "__main__":
    main()
