Supply detector from a diode stack
==================================

The first fix for the overshoot on slow supply ramps reset the soft start until a quarter of VDD
passed VREF, so that the ramp would begin near 2.4 V of supply at every corner. The quarter came
from four equal pMOS diodes, each in its own well, and a pMOS pair from a stacked PBIAS unit
compared it with VREF. On the 100 us ramp the soft start still began near 1.8 V of supply at ff,
3.6 V and -20 C, and at ss_cold it did not move at all: the peak stayed at 91.7 and 84.5 mV (a
copy of the ``startup_ramp`` deck with the inner nodes saved, on revision 9559687 with the
detector added).

Cause
-----

The stack draws 10 nA at ss_cold and 3.0 V and 0.45 uA at ff_hot and 3.6 V (1 um by 4 um
diodes), and wider diodes raise both together. Near the 2.4 V threshold each diode has 0.6 V
across it and the stack carries 0.17 nA at ss_cold and 4.5 nA at tt, so the tap cannot follow a
ramp of tens of microseconds. Coupling through the stack's and the pair's capacitances set the
tap instead, which sat at 0.6 to 0.7 V, above VREF, from 1.4 V of supply on. A divider of rppd
that follows the ramp and draws a fraction of a microampere would need about 11 MOhm, some 180
R1 units. The same weak nodes would also settle only late in gmin stepping, which is
what broke the operating point in "Operating point lost to the start-up sequencer".

Fix
---

The detector is gone. The ramp is held back by the loop's own saturation instead (see "Rail
overshoot on a 100 us supply ramp"), which needs no threshold and tracks the corner, the load
and the power stage.
