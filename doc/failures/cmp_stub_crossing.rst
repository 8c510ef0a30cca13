Stubs from two rows in one channel
==================================

The first comparator layout failed DRC with five Metal2 spacing errors (M2.b) in channel 2,
between the second row (nMOS) and the third row (pMOS). Moving XMK to clear them then gave one
Via2 width error (V2.a) at the same channel's VDD track.

Cause
-----

Both rows send their source and drain stubs into that channel, one row from below and one
from above. XMK's drain goes to VDD, the track nearest the pMOS row, so its stub crossed the
whole channel and ran 0.4 and 0.5 um beside the stubs of XIP1 and XHP, which came down to
their own tracks. After the first move, XMK's stub stood 0.1 um beside the VDD stub of XPB1.
The two Via2 cuts on the VDD track overlapped and merged into one cut of 0.29 um.

Fix
---

XMK is placed after XNCB with 0.5 um of extra space, so its VDD stub runs 0.6 um beside the
VDD stub of XPB1 and clear of every other stub. When you move a device of the two middle rows,
check every stub that reaches a track beyond the middle of the channel, and keep stubs of one
net either on the same x or at least 0.6 um apart.
