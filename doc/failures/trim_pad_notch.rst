Notches between via pads of one net
===================================

The first DRC run of the trim DAC reported 48 M2.b errors and one M1.b error, each over a
height of only 0.045 um. The wiring was right and the script's own check of the stubs had
passed.

Cause
-----

A via pad is 0.39 um square on a 0.3 um track, so it stands 0.045 um out of each side. Two pads
of one net placed 0.5 um apart on the same track (a Metal3 column next to a stub, or the gate
and the drain of the tail leg) leave a gap of 0.11 um between the parts that stand out. The
rule deck reads that gap as a notch, whatever the net. The stub check only compared stubs of
different nets.

Fix
---

The script joins every two pads of one net on a track that lie less than 0.7 um apart with a
box of the pad's height on each metal that they share. If you change the pitches, look for
notches between pads of one net as well as spacings between nets.
