Release triangle stopped by ngspice
===================================

The release triangle of the trim tool stopped with "timestep too small" at the moment the
comparator snapped, first at tt and later at other corners and temperatures. The short step
transients of the search and the whole-circuit decks ran cleanly.

Cause
-----

The triangle runs for about 2.4 ms, so ngspice takes long steps between the thresholds. The
comparator's regenerative snap takes about 10 ns. The tighter ``abstol`` and ``vntol`` that the
tool first used, and steps of 0.5 us or more, made the failure likely. Which corner fails
changes with any small edit of the deck (another step size, a cap on one node, a resistor in
place of the step source), so no single setting was found that ran at every corner.

Fix
---

The tool keeps ngspice's default tolerances, allows 50 iterations a step with a gmin of 10 pS,
holds the step at 0.1 us, and repeats the transient with a shorter step (70, 50 and then 35 ns)
when ngspice stops with a timestep too small. Each repeat is logged and counted among the
transients. The tool fails when every step size fails. If you change the comparator, check the
``trim:`` lines of the log for repeats.
