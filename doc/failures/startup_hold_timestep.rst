Start-up transient stopped at the hold's edges
==============================================

The ``startup`` deck, which holds four copies of the bench, stopped with "timestep too small"
at the moment the OVP hold let go or the follower hold released, reported at the node VREF of
one copy. Each copy run alone passed, and small edits (the size of the kick device, a capacitor
or a latch on the hold's inverter) moved the failure from one corner or copy to another.

Cause
-----

While OVPHOLD is high, the series pMOS of the held inverter is off and XIP1 is off too, because
TRIP rests near VDD. Their common node FLAGH then floated with no capacitance of its own and was
charged from nothing when OVPHOLD fell. With that node fixed, the deck still stopped at ss_cold
when the hold's latch switched, with ngspice taking steps of up to 50 ns. The node that ngspice
names in its message is not the node at fault.

Fix
---

FLAGH carries a 2 fF wire load in the hold section of the comparator, and the internal nodes of
the stacks in ``narsen_start`` carry 1 fF each. The deck limits the step to 20 ns, as
``function`` does. If you add a series device to a gate, give the node between the two devices a
wire load, and run the whole deck, not one copy, at every corner.
