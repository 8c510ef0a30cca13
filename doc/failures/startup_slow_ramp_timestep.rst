Slow supply ramp stopped where SS releases the OVP hold
=======================================================

With the ramp hold in place, ``startup_slow`` (a 1 ms supply ramp) stopped with "timestep too
small", reported at the node SENSE: at tt at 721.85 us with a soft start of 50 mV/us, and at
715.51 us, where VDD is 2.33 V, with the two-rate soft start (``signoff sim`` at tt, comparator
and DAC extracted, the other leaves from their schematics). A copy of the failing deck with the
inner nodes saved shows OVPHOLD beginning to fall in the last step, 1.5 us after SS passed the
fast phase's trip, while HEAD had been high for tens of microseconds and TRIP rested high.

Cause
-----

This is the stop of "Slow supply ramp stopped at the leg check at ss_cold" with the other input
of the hold gate. Before the ramp hold, SS had passed the gate's trip long before the leg had
headroom, so OVPHOLD fell when HEAD rose, and the 96 fF on NHEAD softened that fall. Now SS is
held back until the supply carries the rail, HEAD rises first, and OVPHOLD falls through XON1 as
SS passes the trip. NHEAD then already sits at VSS, so its capacitor does nothing. The cause in
the solver is not found. The stop moves with small changes to the circuit: with the same 96 fF
on NSRC the deck ran through at tt and stopped at ff, 3.6 V and -20 C at 583 us, and a weaker
XON1 (1 um by 4 um) or a ramp hold without its OVPHOLD switch each passed one of the two and
stopped in the other.

The capacitor on NSRC also lost the DC operating point of ``loop`` at ss_cold: gmin and source
stepping failed and the transient operating point left the rail at 0.055 V. Without it the
operating point converges into regulation at the three corners.

Fix
---

The circuit keeps no capacitor on NSRC, and ``startup_slow`` limits the step to 0.1 us instead
of 0.2 us. The copy of the deck then ran to the end at tt with no OVP edge, and the bench ran
through at the three corners and at the crossings (see "Rail overshoot on a 100 us supply
ramp"). If you change the ramp or the hold gate, run ``startup_slow`` at tt and at ff, 3.6 V and
-20 C first, and ``loop`` at ss_cold.
