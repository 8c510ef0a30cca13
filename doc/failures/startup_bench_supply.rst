Start-up copies without a power-stage supply
============================================

The first run of the ``startup`` deck with its copies of the bench wrapped in a subcircuit
released the hold and ramped the soft start, but the rail stayed at 0 V while CTRL climbed to
2.1 V.

Cause
-----

The copy subcircuit passed ``vin`` to the bench power stage as a node of its own. Inside a
subcircuit that name is local, so the power stage hung from a floating node and not from the
deck's ``Vvin`` source.

Fix
---

``vin`` is a port of the copy subcircuit, and every copy ties it to the deck's source. If you
add a copy, pass every shared source through a port, and check that the rail of each copy
regulates at the end of the run. The post script refuses a copy whose rail is not within 30 mV
of 1.2 V over the last 10 us.
