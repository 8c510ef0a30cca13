Reference current kicked by the fast soft-start phase
=====================================================

The first fast phase of the soft start fed SS from two PBIAS units through a pMOS switch. With it,
``settle_us`` of ``startup`` read 32.5 us at tt and 33.7 us at ss_cold, against 1.07 us before
(``signoff sim`` at tt and ss_cold, comparator and DAC extracted, the other leaves from their
schematics). The row allows 50 us, so the run passed.

Cause
-----

While the switch is open, the drain SF of the two units rests at VDD and their channels lie in
deep triode. When SS passes the inverter's trip, SF falls about 2 V within a few hundred
nanoseconds, and the gate charge of the two 2 um by 8 um units pulls PBIAS down by 2 mV. Every
PBIAS current then rises by about 1.3%, the string top RSTR reached 0.607 V, and the reference
current left its 1% band at the moment SS passed the trip, about 30 us into the run.

Fix
---

One pMOS of 1 um by 2 um on PBIAS feeds the switch. It gives about 1.1 uA with a sixteenth of the
gate area, and RSTR now stays within 0.600 to 0.602 V at tt (a copy of the ``function`` supply
ramp with the inner nodes saved). Keep devices whose drains swing by volts off PBIAS, or keep
them small.
