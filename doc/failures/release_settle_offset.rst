Release settling under mismatch
===============================

On eight mismatch draws at tt the ``overshoot`` deck gave a settling time of 38 us after the
load release for five draws, which is the whole window, although the rail recovered as fast as
at the corner.

Cause
-----

The settling band is 1.2 V +-3 mV. A mismatch draw moves the rail's regulated level itself,
from 1.184 to 1.206 V in these draws, so the rail never enters the band and the last sample
outside it is the end of the window.

Fix
---

The deck also prints ``release_settle_level_us``, the same time taken around the rail's level
before the release. Read that figure for mismatch runs. At the corners the two figures agree
within 0.05 us, and the row stays on the 1.2 V band. In the eight draws the level form gave
10.95 to 13.01 us.
