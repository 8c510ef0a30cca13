Pull-down out of reach on large steps
=====================================

Large steps of SENSE drove the rail the wrong way. With the amplifier of revision 57b68c4 (no
zero in series with CINT) in place of today's, the ``overshoot`` deck's 600 mV step lifted the
rail 120.5 mV at ss_cold and 46.6 mV at ff_hot. With the zero of revision 9559687 the same step
gave 24.3 / 28.0 / 21.6 mV at tt / ss_cold / ff_hot, but a 1.0 V step at ss_cold (``signoff sim
signoff/narsen.toml overshoot --corner ss_cold --at large_step=1.0``) took the rail from 1.200
to 1.570 V. In that run the pull-down peaked at 4.4 uA and the follower was cut off. Every
figure here is from the schematic (``signoff sim``, with the comparator and the DAC extracted).

Cause
-----

The pull-down was a fixed multiple of its pair's 1 uA tail, so it had a ceiling. Once the
excess of CINT's current over the sink passes that ceiling, nothing holds CTRL, the pass device
opens and the rising rail adds to the overshoot.

The ceiling was also about half of what the sizes promised. XPD (8/1 um) was to copy XND
(1/1 um) eight times, but an operating point of the two devices alone at ss and -20 C, with the
gate at 0.768 V (PDN's level in the 600 mV run) and the drain at 1.0 V, gave 0.92 uA in XND and
4.16 uA in XPD, a ratio of 4.5. The narrow XND conducts more per width than the wide XPD.

Fix
---

XPD is now eight copies of XND, so the ratio holds at every corner. With that alone the 1.0 V
step at ss_cold still lifted the rail 70.7 mV, with the pull-down at its new ceiling of 7.8 uA.

A copy of the excess (XNC) was then made to feed a pMOS mirror that returned three quarters of
it to the pair's tail, so that the tail and the pull-down grew with the excess (up to 32 uA).
The 1.0 V step at ss_cold then lifted the rail 46.5 mV. That boost was taken out again: its
positive loop broke the DC operating point of the whole circuit at ss, -20 C and 3.3 V (a
condition of the model's sets), where gmin stepping and source stepping failed and ngspice fell
back to a transient operating point with the soft start still low, so the ``model`` bench
stopped with the rail at 0.06 V. With the boost's three tail units removed the same operating
point converged into regulation. The boost only mattered beyond 600 mV: the pull-down peaks at
5.9 to 6.6 uA on the 600 mV step, under the 8 uA that the eight copies of XND reach, so without
the boost the 600 mV step lifts the rail 20.6 / 21.3 / 19.9 mV (tt / ss_cold / ff_hot,
``signoff sim`` of ``overshoot``, revision 9bcdff3 with the boost removed), against 20.8 /
21.4 / 20.1 mV with it.

The rail rise against the step height, from ``signoff sim signoff/narsen.toml overshoot
--corner CORNER -j 2 --at large_step=0.2,0.3,0.4,0.5,0.6`` on revision bdb0c2c, with the boost (figure
``step600_rise_mv``, schematic):

=======  ========  ========  ========  ========  ========
Corner   200 mV    300 mV    400 mV    500 mV    600 mV
=======  ========  ========  ========  ========  ========
tt       0.5 mV    1.9 mV    8.3 mV    15.2 mV   20.8 mV
ss_cold  0.5 mV    2.0 mV    9.6 mV    16.0 mV   21.4 mV
ff_hot   0.6 mV    1.8 mV    6.7 mV    14.0 mV   20.1 mV
=======  ========  ========  ========  ========  ========

OVP was low again after every step had gone. The pull-down peaked at 6.6 / 6.1 / 7.0 uA (tt /
ss_cold / ff_hot) on the 600 mV step and carried 0.00013 / 0.0000003 / 0.077 nA in regulation
at 10 mA (``pull_down_load_na``). ``hold``, ``function`` and ``idle`` read the same as before
the change at the three corners (FB held for the whole 4.995 us run, supply current 25.72 /
23.92 / 27.96 uA, clamp current in idle regulation 0.000018 / 0.00000004 / 0.063 nA), and so
does ``startup`` at tt (rail peak 5.7 and 5.6 mV over 1.2 V with VREF late). ``signoff sim
signoff/narsen.toml trim --corner tt -j 2 --samples 0`` gave the same trip after trim (119.6 mV
at code 6), release ratio (0.255) and delay (116 ns) with and without the change, so the
pull-down moves neither the trip nor the release.

The remaining rise comes from the first 100 ns after the edge, while CTRL climbs 70 to 100 mV
to LEVEL and PDN charges, and not from the pull-down's reach.
