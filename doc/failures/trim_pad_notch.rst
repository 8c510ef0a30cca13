Notches between via pads of one net
===================================

The first DRC run of the trim DAC reported 48 M2.b errors and one M1.b error, each over a
height of only 0.045 um. The wiring was right and the script's own check of the stubs had
passed.

Cause
-----

A via pad is 0.39 um square and stands out of each side of its track. Two pads of one net
placed 0.5 um apart on the same track (a spine next to a stub, or the gate and the drain of the
tail leg) leave a gap of 0.11 um between the parts that stand out. The rule deck reads that gap
as a notch, whatever the net. The stub check only compared stubs of different nets, and it
still does.

Fix
---

Keep the stubs and spines of one net on one track either on the same x or at least 0.6 um
apart, so that the pads leave 0.21 um between them. The trim DAC places its spines 0.6 um or
more from every stub of a column, and the two stubs of one net between neighbouring devices
lie 0.9 um apart. If you move a spine or change a pitch, look for pads of one net closer than
0.6 um as well as for spacings between nets.
