Idle margin with 47 nF
======================

The regulation loop must hold at least 55 degrees from 60 Ohm to idle (1 MOhm beside the
divider) with 4.7 nF, and at least 45 degrees at idle with 47 nF. The zero of ``narsen_ea``
(150 kOhm of rppd with the CTRL-driven pMOS XPZ across it) meets every load from 60 Ohm to
10 kOhm but misses idle with 4.7 nF (``idle_margin_55.rst``) and with 47 nF: the
``loop_loads`` bench gives 19.4 / 19.2 / 18.5 degrees at idle with 47 nF (tt / ss_cold /
ff_hot, CI run of 73218e9).

Cause
-----

With the rail pole far below the crossover the loop is a double integrator, and the zero
must lie below the crossover: the margin is about atan(gm RZ² CINT / (R1 CL)), where gm is
the power stage's transconductance. At idle gm is about 1 mS and CL is 47 nF. At 10 kOhm gm
is about six times larger and CL ten times smaller, so the same RZ puts the crossover sixty
times higher, onto the power stage's own pole near 1 MHz. Between the two loads CTRL moves
only 31 / 25 / 50 mV, which is all that a zero following CTRL can see.

Attempts
--------

These runs used copies of the amplifier with the schematic leaves (``build/`` decks, outside
CI) at the three corners.

1. A fixed RZ, swept. Idle with 47 nF reaches 45 degrees only above 160 / 150 / 215 kOhm,
   while 10 kOhm with 4.7 nF keeps 55 degrees only below 103 / 105 / 115 kOhm. No value
   serves both at ss_cold or ff_hot, and the window at tt is a few kOhm wide.
2. A lag-shaped zero, 100 kOhm in series with 150 kOhm shunted by 20 or 40 pF, so that RZ is
   large near the idle crossover (10 kHz) and small near the 10 kOhm crossover (300 kHz).
   At ff_hot it gave 46.6 and 41.6 degrees at idle with 47 nF but 44.7 and 51.3 degrees at
   10 kOhm, because the shunt's own phase lag costs about 8 degrees at both.
3. A larger CINT, 480 pF with 120 kOhm of rppd and a 3/1 um pMOS. Idle with 47 nF rose to
   47.7 / 47.2 / 44.4 degrees and 10 kOhm to 72 degrees, but the integrator became six
   times slower: the rail took the whole 38 us window to come back within 3 mV after a
   10 to 5 mA release (own row, at most 20 us), and the 120 Ohm crossover fell to 14 to
   23 kHz. It would also need about 0.3 mm² of MIM.

A subthreshold pMOS with its gate raised to about 0.13 V can, on paper, follow CTRL steeply
enough, but its resistance at idle must then sit within about 15% at every corner, and it
carries only about UT/RZ (1 uA) before it saturates, so the 2.4 uA of a trip-level step would
drive CTRL onto the clamp at 1.2 kOhm.

Status
------

The row ``loop_pm_idle_47n`` stays in ``signoff/pending`` with its best figure. A 60 mV step
at idle with 47 nF still raises no OVP edge and settles (own row ``no_trip_60mv_idle``),
because the clamp holds CTRL at the edge and the loop rings down from there.
