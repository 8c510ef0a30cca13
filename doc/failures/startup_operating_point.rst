Operating point lost behind the start-up hold
=============================================

With the start-up sequencer in place, the decks that start from an operating point (``hold``,
``idle``, ``loop``) came up with the rail at about 1.05 V or at 0 V, and ``hold`` at tt gave an
FB hold of 0 us. The run logs show that gmin and source stepping failed and that ngspice fell
back to its transient operating point.

Cause
-----

The soft-start ramp SS is a current source into a capacitor, reset by a switch from HOLD, and
the OVP hold is a latch on SS. At DC the ramp node has almost no conductance, and gmin stepping
passes through the held state, so Newton cannot follow the jump of the latch and the reset. The
transient operating point of ngspice runs for only 10 us, which ends in the middle of the soft
start (SS at 0.5 V, FB following it) or before the hold lets go.

Fix
---

A weak pMOS that tied SS to VDD once OVPHOLD had fallen, with a weaker pull-up on RAMP, let gmin
stepping converge for ``hold`` and ``idle`` at tt and for ``loop`` at tt and ff_hot, but ``loop``
at ss_cold still fell back to the transient operating point. The tie and the latch are gone
again. The cause lay in the hold's wait for the dummy I2 leg, which is described with its fix in
"Operating point lost to the start-up sequencer". Check the line ``operating point:`` of ``loop``
and the words "Transient op" in the run log of every deck that starts from an operating point.
