Trim run over its four minutes
==============================

A trim run took 265 to 408 s on one core in the CI run of f732abb, against the plan's 4
minutes. On revision 9559687, with the comparator and the DAC extracted,
``python3 -m narsen.trim --corner tt`` took 275 s and 21 transients with the machine at a load
of 2.6: 197 s for 20 step transients, 30 s for the model's block runs and 50 s for the release
triangle. Under ``signoff sim signoff/narsen.toml trim --corner tt`` the four runs (tt and the
three temperatures of ``trip_temp``) took 252 to 321 s each, at loads of 2 to 9.

Cause
-----

Every step transient ran its whole 2.7 us, although every trip came within 0.45 us of the step
and a step that does not trip has its outcome settled about 1 us after it. Each step run also
began with a DC operating point that needed gmin stepping, about 2 s of a 10 s run. The
release triangle ramped at 0.5 uA/ms over 0.4 and 0.22 of the nominal threshold, 1.9 ms at a
100 ns step, although each threshold needs the slow ramp only near it. The node-charge runs
halved a fixed bracket of 1 to 1.4 times the threshold in eight runs, and each run that did not
trip ran 2 us, while the ngspice start and operating point cost about 1.4 s of each run.

Fix
---

Step runs end at the trip. Outside the midscale search, whose quiet runs give the model its
loop response, a step run at 120 Ohm also ends once TRIP is back above 0.85 VDD 1 us after the
step. The step runs of a code start from a ``.nodeset`` of the first run's operating point.
The release triangle is a fast pass at 20 uA/ms followed by a slow triangle through windows
around the pass's readings, with one widened repeat and then a failure. The node charge is
bracketed from the excess charge that the first run carried until its trip, and each charge
run ends 0.5 us after its input falls below the threshold (``doc/model.rst``).

On revision dac3d16 the same command took 138 s and 22 transients (one more, for the fast
pass) at a load of 5.6, and the four runs under ``signoff sim`` took 129 to 147 s at loads of
5 to 6. At ss_cold with seed 3, ``python3 -m narsen.trim --corner ss_cold --seed 3`` took 143 s
and 21 transients at a load of 6, against 331 s and 20 transients on revision 9559687 at a
load of 8.
Every figure agreed: untrimmed 154.125 / 149.875 mV, code 6 / 7, trip 119.625 / 117.625 mV,
delay 116.1 / 116.2 ns and ratio 0.2553 / 0.2434 at tt / ss_cold, and trip 118.875 and
120.375 mV and ratio 0.2562 and 0.2541 at -20 and 105 C.
