Slow supply ramp stopped at the hold's release at ss_cold
=========================================================

``startup_slow`` (a 1 ms supply ramp) stops at ss_cold with "timestep too small" at about
758 us, where VDD is 2.24 V, reported at the node SENSE. The same deck runs through at tt and
ff_hot. A step of 0.1 us in place of 0.2 us, and two inverters that sharpen HOLD, both stopped at
the same moment.

Cause
-----

At that moment the hold lets go of the follower gate and the clamp. CTRL climbs from 0 V
toward the clamp level while the rail is still at 0 V, so the bench power stage turns on from
zero current, the case in which the 1 ms ramp of the first circuit also stalled near 0.8 V of
supply. The cause in the solver is not found yet.

Fix
---

None yet, so the row ``startup_ovp_1ms`` has no figure at ss_cold. Runs of the deck at tt and
ff_hot give no OVP edge. If you work on it, save HOLD, CTRL, the follower gate and the pass gate
around 758 us and compare a release that starts with the clamp enabled.
