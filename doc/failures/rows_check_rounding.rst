Stub check stopped on a legal spacing
=====================================

The Metal2 spacing check of the row helpers, tried on the comparator before it was used for the
trim DAC, stopped with "Metal2 of FLAGB and FLAG too close". The comparator passes DRC, and the
two spines are 0.6 um apart.

Cause
-----

A via pad on one spine stood exactly 0.21 um from the line of the next spine. The distance was
computed from sums of floating-point coordinates and came out a little under 0.21, so the
check read a legal spacing as a violation.

Fix
---

The check allows half a database unit (0.0005 um) below the spacing, since the GDS holds
coordinates in whole nanometres and a spacing of exactly 0.21 um is legal. If you add a check
on coordinates, compare them with the same allowance.
