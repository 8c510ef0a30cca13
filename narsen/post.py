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


def startup(folder):
    vectors = rawfile.read(folder / "startup.raw")
    time, supply = vectors["time"], vectors["v(vdd)"]
    top, gate = vectors["v(xdut.rstr)"], vectors["v(xdut.xcore.pbias)"]
    vdd = float(os.environ.get("SIGNOFF_VDD", supply[-1]))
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    {"hold": hold, "startup": startup}[sys.argv[1]](folder)


if __name__ == "__main__":
    main()
