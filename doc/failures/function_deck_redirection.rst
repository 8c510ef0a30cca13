Comparisons in the function deck
================================

The first ``function`` run printed no ``ok`` and left a file named ``half`` in the run folder.

Cause
-----

The ngspice control language reads ``<`` and ``>`` in a ``let`` line as redirection, and a
parameter in braces is not expanded inside ``.control``.

Fix
---

The deck compares with ``lt`` and ``gt``, joins the conditions with ``and``, and takes the
supply from a measure of ``v(vdd)``. Write comparisons in other decks the same way.
