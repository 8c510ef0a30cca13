Slow supply ramp stopped at the leg check at ss_cold
====================================================

``startup_slow`` (a 1 ms supply ramp) stopped at ss_cold with "timestep too small" at about
758 us, where VDD is 2.24 V, reported at the node SENSE. The same deck ran through at tt and
ff_hot with no OVP edge. A step of 0.1 us in place of 0.2 us, and two inverters that sharpen
HOLD, both stopped at the same moment.

Cause
-----

The moment is the one at which the dummy I2 leg gets its headroom, that is, where the copy of XM9
in the leg turns on. When HOLD still waited for that leg, the follower gate and the clamp were
released there too, so the release looked like the cause. Now HOLD waits for the reference loop
alone and falls near 1.1 V of supply, and the rail was at 0.77 V and rising when the deck stopped
at the same 758 us. In the last microsecond before the stop HEAD rises and OVPHOLD starts to fall,
while TRIP rests high. A leg without the copy of XM9 ran through at ss_cold (with OVP edges at low
supply, so it is no cure). The cause in the solver is not found yet.

Fix
---

The node NHEAD, between the diode of the OVP hold gate and its HEAD switch, carries 96 fF
(cap_cmim, 8 um by 8 um), which softens the start of OVPHOLD's fall. With it the deck runs to
the end at every corner with no OVP edge. A load of the same size on OVPHOLD itself also let the
deck run through at ss_cold, but it slowed OVPHOLD on the rising supply, and OVP rose at 0.64 V of
supply. A weaker HEAD switch (0.35 um by 4 um) still stopped at 759 us. If you change the hold
gate, run ``startup_slow`` at ss_cold and ``startup`` at every corner.
