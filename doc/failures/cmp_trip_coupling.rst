Comparator node beside the inverter output
==========================================

The first routed comparator passed DRC and LVS, but its extraction coupled TRIP to FLAG with
5.7 fF, more than the whole 5 fF estimate for TRIP. The delay bench on that extracted layout
gave 146.9 ns at tt, 139.1 ns at ss_cold and 157.9 ns at ff_hot.

Cause
-----

FLAG is the output of the first inverter, whose input is TRIP. Their tracks lay side by side in
two channels and their spines were neighbours. FLAG swings the other way at the trip, so the
coupling acts as a Miller capacitance on the slow comparator node.

Fix
---

The tracks of TRIP now lie between bias nets (NCAS, PCAS and VSS), and its spine is the one
nearest the rows with a free slot beside it. The coupling fell to 1.1 fF, TRIP to 9.5 fF in
all, and the delay to 138.3, 131.3 and 148.1 ns. Keep TRIP away from FLAG, FLAGB and OVP
when you change the channel order.
