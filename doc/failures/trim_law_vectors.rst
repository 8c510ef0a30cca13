Law bench lost its results between operating points
===================================================

The first run of the trim DAC's law bench stopped with "no assignment found" and printed the
current at code 16 again for code 31.

Cause
-----

Every ``op`` in an ngspice control block makes a new plot, and a vector made with ``let``
belongs to the plot in which it was made. The supply level and the current at code 0 were kept
as vectors, so they were gone after the next operating point, and the ``alter`` lines that
set the trim pins failed.

Fix
---

Keep every value that must outlive an operating point in a variable, with
``set name = $&vector``, and use it as ``$name``. The bench keeps the supply level and the
three currents that way.
