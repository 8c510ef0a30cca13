Supply ramp into an idle rail
=============================

A supply ramp into the idle load (1 MOhm and 47 nF on the rail) stopped ngspice at about 11 us
with a timestep too small at the pass gate.

Cause
-----

With almost no load current the pass device and its diode run near zero current while the
supply rises, and the solver cannot follow the pass gate.

Fix
---

The ``idle`` deck starts from the operating point instead of a ramp. It prints the rail before
the step and judges OVP from the start of the run, so a wrong operating point shows as a trip.
The start-up of the monitor itself is shown by ``startup`` and ``function``, which ramp the
supply into the 120 Ohm load.
