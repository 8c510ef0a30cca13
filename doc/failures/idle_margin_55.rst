Idle margin under 55 degrees
============================

The specification asks for 55 degrees of loop phase margin at every corner and names no load.
At idle (1 MOhm beside the divider) with 4.7 nF the regulation loop holds 52.3 / 52.0 /
50.9 degrees at tt / ss_cold / ff_hot (``loop_loads``, ``signoff sim`` of revision 6f0f099).
Every load from 60 Ohm to 10 kOhm holds more than 62 degrees.

Cause
-----

At idle the rail pole lies far below the crossover, near 46 kHz, and the zero in series with
CINT alone brings the margin back: about atan(gm RZ² CINT / (R1 CL)), with RZ near 62 kOhm at
idle at tt (150 kOhm of rppd with XPZ across it). Reaching 55 degrees needs about 8% more RZ
at idle. The same zero steps CTRL down by ΔV RZ/R1 at an overshoot, and at idle at ff_hot CTRL
rests only 0.17 V above its clamp, so a larger zero there puts CTRL on the clamp before the
comparator decides and raises the light-load trip.

Attempts
--------

Each ran on a copy of the circuit outside CI: the margins with ``loop_loads`` on the
schematic, the step trip at idle at ff_hot with code 13 held and the comparator and the DAC
extracted.

1. 190 kOhm of rppd instead of 150 kOhm, XPZ unchanged: 55.8 / 54.8 / 55.8 degrees at idle,
   still short at ss_cold, and the step trip at idle at ff_hot rose from 122.1 to 133.1 mV.
2. XPZ 4/1.5 um instead of 4/1 um, so it shorts the rppd less: 61.1 / 62.2 / 57.1 degrees,
   10 kOhm still 62.2 degrees at ff_hot, but the step trip at idle at ff_hot rose to
   136.9 mV.
3. 170 kOhm of rppd with XPZ 4/1.25 um: 59.8 / 59.9 / 57.6 degrees, and the step trip at idle
   at ff_hot rose to 138.6 mV.

Each attempt moves the row ``step_trip_idle`` out of its window of 108 to 132 mV at ff_hot,
which the light-load repair meets, so none was kept.

Status
------

The row ``loop_pm_idle`` (at least 55 degrees) stays in ``signoff/pending`` with its best
figure. The attempts ran with the clamp at 0.30 V. The clamp now sits at 0.24 V, 0.23 V under
idle CTRL at ff_hot (``idle_trip_clamp_race.rst``), and they were not repeated. A zero that
grows at idle without stepping CTRL at an overshoot would need more room above the clamp at
ff_hot than the bench power stage leaves there.
