Midscale trip raised by the zero
================================

With the zero in series with CINT the untrimmed trip at midscale rose from about 136 mV to
about 154 mV, and the production trim's code fell from 11 to 6. ``ctrl_range`` at ff_hot and
ss_cold (``signoff sim``, comparator and DAC extracted) gave 154.6 and 153.6 mV at 27 C and
3.3 V. The trip after trim stays in its window, but the DAC keeps only six codes (18 mV)
below the trimmed code for mismatch and temperature.

Cause
-----

At 120 Ohm the pMOS XPZ leaves about 9 kOhm of zero, which lifts the loop's margin from 73 to
96 degrees and makes the overshoot's sensed current fall from its peak at once after the
edge, where it held for about 200 ns before. The comparator then needs a
higher step to gather its node charge, and the dynamic shift grows. Midscale step searches on
the schematic at tt gave 129.6 mV with the zero shorted, 148.9 mV with the 4/1 um pMOS and
137.9 mV with a 16/1 um pMOS (2.4 kOhm at 120 Ohm).

Trial
-----

A second pMOS of 20/1 um with its gate on VREF, on only above 1 V of CTRL, cut the zero at
120 Ohm and brought the midscale trip back to 136.9 mV at tt (schematic) without touching the
light loads. It was not kept. The code is trimmed at 120 Ohm and held, and the zero at
1.2 kOhm (about 33 kOhm) still gives the larger shift there, so the step trip at 1.2 kOhm
would sit about 12 mV above the trip at 120 Ohm. With one pMOS the two loads see a similar
shift: ``ctrl_range`` gave 121.6 and 121.9 mV at 120 Ohm and 1.2 kOhm at ff_hot, and 117.6
and 124.9 mV at ss_cold (CI run of cc82787).

Fix
---

None in the circuit. The zero stays as it is, and the trim takes the shift out at 120 Ohm.
The rows ``step_trip_60ohm``, ``step_trip_120ohm`` and ``step_trip_1k2`` hold the trip after
trim at each load to 108 to 132 mV at every corner.

Since then the comparator's clamped decision stage (``light_load_trip.rst``) cut the node
charge to about 20 fC, and the midscale trip reads about 135 mV with code 13 (CI run of
73218e9).
