Saturation margins read inside the snap
=======================================

The trim prints the saturation margin of XM10A, XM11A, XM11C, XM7A, XM8A and XM8C at the
moment OVP rises in the slow release triangle. At ss_cold with seed 3 on the extracted
comparator and DAC, ``python3 -m narsen.trim`` printed 0.332 V for XM11C and 0.391 V for XM8C
on revision 9559687, and 0.132 V and 0.604 V on revision dac3d16, although both runs read the
same thresholds (1.4227 and 0.3463 uA, ratio 0.2434). XM10A, XM7A and XM8A moved by 0.04 V at
most.

Cause
-----

TRIP is the drain of XM11C and XM8C, and it is halfway through the comparator's snap when OVP
crosses VDD/2. Where it is at that instant depends on how ngspice steps through the snap: the
old triangle crossed it in one 9.6 ns step and read the margins by interpolation, the new one
(``trtol=1``) resolves it in 0.02 ns steps. Read 1 us before the edge (0.5 nA below the
threshold), the two runs agree within 0.03 V (XM11C 0.596 and 0.570 V, XM8C 0.117 and
0.144 V), but TRIP still moves by several hundred millivolts in that microsecond.

Fix
---

None yet. The margins are still read at the edge, as before, and no row judges them. Treat
the margins of XM11C and XM8C as a rough figure, and compare the others only. A definition
that does not depend on the snap, for example the smallest margin over the last microsecond
before the edge, stands in ``signoff/pending``.
