M1.f width and run not bracketed
================================

The rule script was run against its tests with one figure changed at a time. With the width or
the run of M1.f set to 5 um instead of 10 um, every test still passed.

Cause
-----

Metal1 had only the pair of 10.5 um lines, which fails at a 0.5 um space and passes at 0.6 um.
No Metal1 case had a line of exactly 10 um or a run of exactly 10 um, so a lower width or run
changed no count. The same check on Metal3 was bracketed and caught both changes.

Fix
---

The cases ``m1_10um_narrow`` (10 um lines at 0.5 um), ``m1_10um_short_run`` (run 10.0 um) and
``m1_10um_long_run`` (run 10.1 um) were added. With them every changed figure of the script
(the reach of LU.b, and the space, width and run of every rule, each set too low and too high)
fails at least one test. When you add a rule, give each of its figures a case just inside and
one just outside.
