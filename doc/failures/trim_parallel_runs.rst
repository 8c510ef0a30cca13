Trim bench on more cores than planned
=====================================

A run of ``signoff sim signoff/narsen.toml trim --corner tt`` started four ngspice processes
at once, while each engineer may run two on the shared machine. It was stopped and run again.

Cause
-----

At one corner the trim bench also runs its temperature crossings (-20, 27 and 105 C) for the
trip across temperature and a mismatch sample, and ``signoff sim`` spreads them over every core
by default.

Fix
---

Give the number of cores and leave the samples out when you only need the corner figures::

    signoff sim signoff/narsen.toml trim --corner tt -j 2 --samples 0

The four trim runs then take about 8 minutes instead of 4.
