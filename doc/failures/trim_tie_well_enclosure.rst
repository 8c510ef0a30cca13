Well ties too close to the well edge
====================================

The first DRC run of the trim DAC reported 12 NW.e1 errors, on every ntap1 of the array's ring
and of the logic row. The well was drawn 0.5 um around each tie.

Cause
-----

ntap1 draws its own NWell only 0.24 um around the tie, which is enough outside thick oxide.
Inside ThickGateOx the rule deck asks for 0.62 um of NWell around the N+ Activ of a well tie
(NW.e1), and the ties of the DAC sit under the ThickGateOx rectangles of their rows.

Fix
---

Draw the well at least 0.62 um around every ntap1 that lies under ThickGateOx. The layout script
uses 0.7 um on every side of the ring and of the logic row's ties, and moves the first tie of
the logic row so that the nMOS inverters stay 0.62 um clear of that wider well (NW.d1).
