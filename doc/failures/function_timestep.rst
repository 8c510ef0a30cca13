Function deck stopped at the 200 mV edge
========================================

With the comparator's clamped decision stage drawn and extracted, ``signoff sim`` of the
``function`` deck at tt stopped with "timestep too small" 13.7 ns into the 200 mV step's edge
at 90 us. The same deck ran at ss_cold and ff_hot, and the old comparator had run at every
corner.

Cause
-----

The deck allowed ngspice a step of up to 20 ns over its 115 us, and the step's edge meets the
comparator's decision within a few tens of nanoseconds. ngspice did not recover from the
stiff moment with that maximum step. The same deck with a maximum of 10 or 5 ns ran through
and printed ``ok = 1``.

Fix
---

The ``function`` deck limits the step to 10 ns. In the CI run of 73218e9 it ran at the three
corners and printed ``ok = 1`` at each.
