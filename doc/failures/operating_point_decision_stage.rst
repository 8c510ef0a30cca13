Operating point lost with the clamped decision stage
====================================================

With the comparator's new decision stage, the DC operating point of the whole circuit failed
in several decks at ss_cold and once at ff_hot, on the schematic: dynamic and true gmin
stepping and source stepping all failed, and ngspice's default transient fallback (10 us)
ended mid start-up with the soft start near 0.17 V and the rail between 0.06 and 0.24 V.
The release triangle at CTRL's floor (``ctrl_range``, ss_cold), the trim's step runs at
ss_cold and the 47 nF idle case of ``loop_loads`` at ff_hot were among them. Where the
fallback itself stalled, ngspice stopped with a timestep too small in the transient operating
point.

Cause
-----

The circuit holds several parts with a second state (the soft start and its hold, OVPHOLD,
the comparator's decision stage with the switched I2, and the Schmitt trigger). Which one the
solver does not get past moves with small changes of the netlist: removing XFP, lengthening
the Schmitt trigger's nMOS or tying the stage's pull-up to VSS each made one failing deck
converge and none made them all converge. ngspice reported singular matrices at CZM and at
the Miller zero's node during true gmin stepping. A clamp gated by FLAG, tried first, formed a
loop of TRIP and FLAG that failed the same way on every deck at ss_cold and was dropped.

Fix
---

``benches/nodeset.spice`` leads every whole-circuit deck that starts from a DC operating point
to regulation with OVP low: the rail, SENSE, FB, HOLD and OVPHOLD low, OVP low, and TRIP,
FLAG, FLAGB and SW at their levels at rest. A first version also set SS to VDD, and with it
the idle operating point of ``loop_loads`` at ss_cold failed while it converged without; SS
is left out. The command benches take the same file
through ``spice.REGULATION_NODESET``, the release triangles too. With it, the failing
``loop_loads`` deck at ff_hot converged with no stepping failure. Each deck also lets a failed
DC operating point fall back to 100 us of transient (``optran 1 1 1 100n 100u 0``), long
enough for the soft start, and the command benches still refuse a run that does not start in
regulation. The 47 nF idle case cannot settle within 100 us, so it depends on the nodeset.
The operating point without a nodeset stays listed under ``operating_point_margin`` in
``signoff/pending``.
