No regulation at 60 Ohm at ss_cold
==================================

The loop and step-trip rows at 60 Ohm (20 mA) read no figure at ss_cold. The operating point
of ``loop_loads`` at ss_cold and 60 Ohm holds the rail at 1.179 V with CTRL at 1.80 V and the
follower gate at 3.0 V, the supply. The bench therefore prints no margin there, and
``ctrl_range`` takes no step trip.

Cause
-----

The bench power stage cannot deliver 20 mA at 1.2 V from VIN = 1.62 V at -20 C. A DC sweep of
the stage alone, with CTRL forced, gave 1.181 V at CTRL = 1.8 V and 1.212 V at 2.0 V: the
driver is then in triode (its drain 0.67 V, its source 0.65 V), and the stage's gain has
fallen from 2.5 to 0.16. The rail reaches 1.2 V near CTRL = 1.93 V, outside CTRL's range of
0.45 to 1.4 V, and the follower would need its gate near 3.1 V, above the 3.0 V supply.

Status
------

No change inside the monitor brings the stage into range, and the bench power stage is kept
as it is. The rows ``loop_pm_60ohm`` and ``step_trip_60ohm`` are met at tt and ff_hot and
stand in ``signoff/pending`` for ss_cold.
