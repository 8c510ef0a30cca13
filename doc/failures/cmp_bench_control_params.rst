Parameters in the measures of a control block
=============================================

The first run of the comparator delay bench gave no value at tt: the measures of the
``.control`` block failed with "bad syntax, cannot evaluate right hand side of to=step_at".

Cause
-----

ngspice expands ``{step_at}`` in the netlist but not inside ``.control``, where the name is
neither a vector nor a variable.

Fix
---

The measures use the step time as a number (2 us), and a comment at the step source says so.
If you move the step, change both places.
