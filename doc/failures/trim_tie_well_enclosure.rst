Well ties too close to the well edge
====================================

The first DRC run of the trim DAC reported 12 NW.e1 errors, on every ntap1 of the array's ring
and of the logic row. The well was drawn 0.5 um around each tie.

Cause
-----

ntap1 draws its own NWell only 0.24 um around the tie, which is enough outside thick oxide.
Inside ThickGateOx the rule deck asks for 0.62 um of NWell around the N+ Activ of a well tie
(NW.e1), and those ties sat under the ThickGateOx rectangles of their rows.

Fix
---

Draw the well at least 0.62 um around every ntap1 that lies under ThickGateOx, or keep the tie
outside ThickGateOx and 0.27 um from it (TGO.b). The trim DAC now puts the array's ties inside
its large well, far from the edge, and the two ties of the logic row beside that row, 0.58 um
outside its ThickGateOx, in a well drawn 0.62 um around them. Note that the well must then stay
0.62 um from the nMOS of the same row (NW.d1), so leave room for it between the two parts of
the row.
