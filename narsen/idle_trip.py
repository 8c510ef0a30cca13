"""Step trip at idle after trim"""
import sys
import time

from .ctrl_range import LIGHT_LOADS, LIGHT_RUN, operating_point, step_trip
from .trim import benches, log, midscale_code

TRIM_LOAD = 120


def main(argv=None):
    start = time.time()
    vdd, nominal, corner = benches("build/idle_trip", argv)

    # Trim at 27 C and 3.3 V
    _, code, predicted = midscale_code(nominal)

    # Take the rail's own level at the trim load
    # A mismatch sample's amplifier and divider offsets move the regulated rail by up to about
    # 16 mV, so idle regulation is judged against this level rather than against 1.2 V.
    level = operating_point(corner, code, vdd, TRIM_LOAD)["rail"]
    load = LIGHT_LOADS["idle"]
    point = operating_point(corner, code, vdd, load)
    log(f"idle: rail {point['rail']:.4f} V ({level:.4f} V at {TRIM_LOAD} Ohm), CTRL "
        f"{point['ctrl']:.3f} V, clamp level {point['xdut.xcore.xout.vcl']:.3f} V")

    # Hold the code and search the trip, OVP watched for the light-load run
    trip = step_trip(corner, code, vdd, load, point, predicted, run=LIGHT_RUN, level=level)
    if trip is None:
        return 1
    transients = nominal.count + corner.count
    log(f"{transients} transients in {time.time() - start:.0f} s")

    print(f"code = {code}")
    print(f"ctrl_idle_v = {point['ctrl']:.3f}")
    print(f"step_trip_idle_mv = {trip:.3f}")
    print(f"transients = {transients}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
