OVP hold released late by a slow soft start
===========================================

With the soft start slowed to 25 mV/us, ``function`` at ff_hot read a supply current of
34.3 uA, of which 8.1 uA went into ``narsen_start``, against 28.0 uA in the CI run of f732abb
(``signoff sim`` at ff_hot, comparator and DAC extracted, the other leaves from their
schematics). A copy of the deck with the inner nodes saved showed OVPHOLD falling at 92 us on
the 10 us supply ramp, after the 60 mV step at 60 us and at the 200 mV step at 90 us, against
48 us before.

Cause
-----

OVPHOLD falls only once SS has passed the hold gate's trip and come close enough to VDD to turn
the weak pull-up XOP1 off. At 25 mV/us SS needs about 100 us for that, and until then the gate
carries its crossover current, which ``function`` counts as supply current from 50 to 58 us. A
hold that lasts into the steps would also hide a trip on the 60 mV step.

Fix
---

SS needs the slow rate only while it leads the amplifier. An inverter on SS (a long nMOS on a
0.125 uA load) switches about 1.1 uA onto SS once it passes 0.74 V at ff_hot to 0.92 V at
ss_cold, so SS then rises at about 250 mV/us (see also "Reference current kicked by the fast
soft-start phase"). On the 10 us supply ramp OVPHOLD now falls below 1 V at 46.6 us at
ss_cold and at 26.2 us at ff_hot, against 49.1 and 29.9 us before the ramp hold (the copy above,
revision 4d6b1c7 against 9559687). The inverter's load adds 0.125 uA of static current.
