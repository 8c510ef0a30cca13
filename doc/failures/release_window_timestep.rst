Windowed release triangle stopped by ngspice
============================================

Under ``signoff sim signoff/narsen.toml trim --corner tt`` on revision 220af4f, the run at
-20 C took 25 transients and 210 s instead of 22. The fast pass stopped with "timestep too
small" at its rise (55 us into the run, 100 ns step), and the slow triangle at its rise with a
100 ns step and at its fall with a 70 ns step. It ran with a 50 ns step. The figures were
those of revision 9559687 (trip 118.875 mV, ratio 0.2562), and the runs at 27 and 105 C did not
stop.

Cause
-----

It is the comparator's snap of "Release triangle stopped by ngspice". Between the thresholds
ngspice takes whole 100 ns steps, because the ramp hardly moves any node, so the snap starts
inside one long step and the step that follows cannot be cut short enough to converge.

Fix
---

The triangle decks set ``trtol=1`` (ngspice's default is 7), so the truncation error check
shortens the step as soon as TRIP starts to move. The three decks that stopped then ran at
their first step size. At tt the pass took 1986 time points instead of 1840 and the slow
triangle 5300 instead of 5169, with the same thresholds to 0.1 nA. The repeats with shorter
steps stay in place for a snap that still stops ngspice.
