Sinks out of saturation under CTRL
==================================

The sink XM10 and its replica XM11 compare the follower current with a copy of ISINK
(4 uA), so their currents must not depend on anything but their gate voltage. In the first
circuit each sat under a small cascode (XM10C, XM11C, 6 um2 each) at gm/ID 4. The block bench
``cmp_static`` (schematic, CTRL at 1.1 V) gave these drain voltages:

========  ============  =======
Corner    VDS of XM10A  vdss
========  ============  =======
tt        0.246 V       0.362 V
ss_cold   0.239 V       0.344 V
ff_hot    0.266 V       0.403 V
========  ============  =======

Both sinks were in their linear region. The rising threshold then moved from 1.970 to
2.033 uA as CTRL was moved from 0.43 to 1.4 V at tt in the same bench, and the eight mismatch
samples of ``trim`` gave release ratios from 0.2103 to 0.2946.

Cause
-----

In the linear region the sink current follows the drain voltage, so every threshold error of
the cascodes and of the bias that sets their gate (XNCB, 4 um2) reached the compared currents,
and so did every change of CTRL that the short cascode XM10C passed on.

The obvious repair, sinks at gm/ID 8 under a cascode at gm/ID 13, does not fit under CTRL's
floor. The clamp holds CTRL at 0.43 V or more, and idle CTRL at ff_hot is 0.472 V (``idle``).
The model's saturation voltage stays near 0.12 V at tt and 0.13 V at ff_hot even at gm/ID 20, as the table below shows for an sg13_hv nMOS at VDS = 1 V (gm/ID sweep,
L = 10 um).

=======  =========  =========  =========
gm/ID    tt         ss_cold    ff_hot
=======  =========  =========  =========
8        0.215 V    0.209 V    0.219 V
13       0.148 V    0.140 V    0.159 V
20       0.116 V    0.107 V    0.132 V
=======  =========  =========  =========

A fixed cascode bias pins the sink's drain, so the 0.1 V margin that the sink needs in
regulation also holds at the floor. At ff_hot the stack then needs 0.23 + 0.10 V for the sink
(whose gm/ID falls to 7.5 when hot) and 0.16 + 0.05 V for the cascode, 0.54 V in all. Even
with only 50 mV on the sink it needs 0.49 V, above both the clamp level and idle CTRL.

Fix
---

The sink now hangs straight from CTRL, so its drain voltage is CTRL itself and its margin at
the floor is CTRL less one saturation voltage. Only the replica keeps a cascode (XM11C), which
holds REPLICA at about 0.8 V, one diode (XNRF) above VSS plus equal VGS drops of XNCB and
XM11C. The sink and the replica now differ in drain voltage by CTRL less REPLICA, so both are
made long (L = 10 um) to make their current nearly independent of it. The sizes are:

================  ============  ===============================
Devices           W/L           Reason
================  ============  ===============================
XM10A/B, XM11A/B  10.4/10 um    gm/ID 8 at 2 uA, 208 um2 a side
XM7A/B, XM8A/B    7/7 um        gm/ID 5 at 2 uA, 98 um2 a side
XM11C             6/1 um        gm/ID 14 at 4 uA
XM8C              4/1 um        gm/ID 7 at 4 uA
XNB, XNS          2.6/10 um     one eighth of a sink side
XPR1, XPR2        5/20, 2/4 um  densities of XM7 and XM8C
================  ============  ===============================

The cascoded sink diode (XNBC) and the cascode of the PCAS pull-down (XNSC) are removed,
because their gate would now sit above their drain, and the 0.5 uA bias currents do not need
them. The small cascode and its bias (XM11C, XNCB) stay small. With the sinks saturated, their
threshold errors (about 9 mV in all) move REPLICA, and the long sink turns that into about
0.2 nA. The pMOS pair was first made 10/10 um, which doubled the delay from a 200 mV step to
198 ns at tt, because the SNS node then carries 400 um2 of gate. At 7/7 um the delay is 131 ns
at midscale (whole circuit, tt).

``cmp_static`` at CTRL = 0.43 V gives these margins (VDS less vdss) at the threshold:

==========  =======  =======  =======
Device      tt       ss_cold  ff_hot
==========  =======  =======  =======
XM10A       0.222 V  0.234 V  0.195 V
XM11A       0.575 V  0.656 V  0.456 V
XM11C       0.564 V  0.366 V  0.786 V
XM7A        0.735 V  0.837 V  0.608 V
XM8A        0.865 V  0.954 V  0.703 V
XM8C        0.509 V  0.299 V  0.719 V
==========  =======  =======  =======

The rising threshold of the same bench moves by -38 nA (-2.3 mV at the rail with
R1 = 60 kOhm) from CTRL = 1.1 V to 0.43 V at tt, by -41 nA at ss_cold and by -33 nA at ff_hot,
and by at most +11 nA up to 1.4 V. Sinks of 20.8/20 um halved that move, but they slowed the
sink gate line so much that FB no longer held after a 200 mV step (see "Sink gate line kicked at
the trip"), so you should not make the sinks longer without speeding up that line.
