OVP high at a low supply through the hold chain
===============================================

The first OVP holds let OVP rise to the supply for a moment on fast supply ramps: from 0.66 to
0.96 V of VDD on the 10 us ramp at tt, and from 1.00 to 1.14 V on the 1 us ramp at ss_cold, and from 0.63 to 0.69 V on that ramp at
ff_hot.

Cause
-----

The first hold was a skewed inverter on SS with a long, weak pull-up, followed by two buffers.
Below about one volt of supply its output charged far slower than the buffers, which follow VDD
with near-minimum devices, so OVPHOLD read low while TRIP rested in its tripped state. A strong
pull-up gated by ALIVE did not cure it at ss_cold, because ALIVE itself lags the supply there. A
latch on the inverter (a series pMOS that RAMP opens past the trip) then picked the wrong state
while the supply rose, because RAMP charged faster than OVPHOLD, and only the hold rearmed it.

Fix
---

OVPHOLD is the output of the hold gate itself, with no buffer. Its pull-ups are 1 um by 4 um on
SS and 2 um by 0.5 um on HEAD, in parallel. SS rests at VSS while the supply rises, so OVPHOLD
follows VDD from the first volt. A latch that once sharpened this gate is gone, because it broke
the operating point (see "Operating point lost to the start-up sequencer"). The hold's pull-down in
the comparator is 2 um wide, so it beats XIP1 and its series pMOS, and the gates on FLAG, which
the supply couples up. The row counts OVP edges against half of the present supply from 0.6 V of
supply on. Check ``ovp_edges_10us`` and ``ovp_edges_1us`` of ``startup`` after any change to the
hold.
