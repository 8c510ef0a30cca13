Sink gate line kicked at the trip
=================================

With the sinks and the replica made 20.8/20 um (832 um2 a side), ``hold`` failed at every
corner: FB came back within 3 mV of its value only 333 ns after a 200 mV step at tt, 339 ns
at ss_cold and 342 ns at ff_hot, against 300 ns (schematic). The first circuit settled in
149 ns at tt.

Cause
-----

When the comparator trips, TRIP falls to VSS and pulls the replica's drain (REPLICA) down
with it, so the replica pair leaves saturation and its gate charge is dumped into NGATE. A
probe of the 200 mV step at tt showed NGATE falling by 24 mV after the trip and staying down
for microseconds, because the 0.5 uA diode XNB recharges several picofarads of sink gate
with about 4 uS. The sink current falls with NGATE, so the follower and FB have to move again.
The first circuit saw a similar kick (28 mV) but its small sinks recovered within about
0.5 us.

Fix
---

The sinks and the replica are 10.4/10 um (208 um2 a side), which leaves NGATE four times
faster. ``hold`` then settles in 257 ns at tt, 256 ns at ss_cold and 273 ns at ff_hot. At
15.6/15 um it settled in 315 ns at ff_hot, so this is close to the largest sink that the
sink gate line allows. If you need larger sinks, you must keep REPLICA from collapsing when
TRIP falls or give NGATE a stronger driver.

The shorter sinks alone left too little room. With the pull-down on CTRL added, ``signoff sim
signoff/narsen.toml hold --corner tt --samples 8`` gave settling times of 251 to 325 ns, so one
sample had ``fb_hold_us`` = 0. The probe of that sample showed NGATE 22 mV down after the trip
and FB swinging from +8 to -8 mV before it settled.

A catch device (XMK, 8/1 um) now hangs from VDD with its gate at NREF and its source on
REPLICA. In normal operation its gate and source sit at the same level, so it is off (0.08 pA
at ff_hot in regulation). Once the comparator trips it holds REPLICA near 0.15 V instead of
VSS, and the replica sinks keep most of their gate charge. ``hold`` then settles in 208, 213
and 215 ns at tt, ss_cold and ff_hot, and the eight samples at tt settle in 202 to 213 ns,
with ``fb_hold_us`` at the run length (4.995 us) in every case (schematic, ``signoff sim``).
A catch of 4/1 um stopped the function deck at tt with a timestep too small during the supply
ramp, so the catch is 8/1 um.
