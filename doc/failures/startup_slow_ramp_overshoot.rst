Rail overshoot on a 100 us supply ramp
======================================

On a supply ramp of 100 us, with VREF present, the rail rose 68.5 mV over 1.2 V at ff, 3.0 V and
105 C, and 90.7 mV at ff, 3.6 V and -20 C (``signoff sim`` of ``startup_ramp`` on revision
9559687, comparator and DAC extracted, the other leaves from their schematics). A copy of that
deck with the inner nodes saved gave 89.2 mV at tt, 84.5 mV at ss_cold, 81.8 mV at ff_hot and
71.7 mV at ss, 3.0 V and 105 C. On a 1 ms ramp the same copy gave 15.4 mV at ss_cold.

Cause
-----

HOLD lets go once the reference loop runs, near 1.2 to 1.6 V of supply, and the soft start then
took SS to VREF in about 12 us. The rail needs 2.1 V (ff_hot) to 2.45 V (ss_cold) of supply
before it can reach 1.2 V, because the follower gate must sit one VGS above CTRL and the second
stage's load needs its own headroom. Until then the follower gate rests at VDD, the amplifier
output at VSS, and CTRL follows VDD less one VGS. The amplifier winds up against this ceiling, and
when the supply finally carries the rail, the rail rises with VDD at about 80 mV/us while the
amplifier takes a microsecond or two to come off its rail.

Fix
---

``narsen_start`` holds the ramp back while the output stage is at its ceiling. A replica of the
second stage's nMOS, a third of XM5 on the amplifier output EAO, is loaded by 0.25 uA from PBIAS,
so its drain SAT rises once XM5 carries less than half of its load. While SAT and OVPHOLD are
both high, a 0.5 uA sink draws SS down, three times the ramp's charge. SS then stays
near FB, the loop follows whatever the supply allows, and it never winds up. OVPHOLD keeps the
sink off in regulation, so a saturation after start-up never moves SS.

With a ramp of 50 mV/us the peak fell to 33.8 mV at tt, 32.5 mV at ss_cold and 46.7 mV at ff,
3.6 V and -20 C (the copy above). Near the end of the ramp the loop still follows with little
headroom, so SS now rises at about 33 mV/us (three stacked PBIAS units into the 5 pF) while it
leads the amplifier, and a faster phase then takes it to VDD (see "OVP hold released late by a
slow soft start"). While the loop is at its ceiling, SS chatters about 10 mV around FB with a
period near 0.5 us, which the rail does not show. A detector on the supply itself was tried
first and dropped (see "Supply detector from a diode stack").

With this sequencer the rail peaks 11.96 / 11.72 / 12.59 mV over 1.2 V on a 1 us supply ramp,
15.80 / 16.73 / 13.68 mV on a 100 us ramp and 3.61 / 3.67 / 7.32 mV on a 1 ms ramp at tt /
ss_cold / ff_hot. At ss, 3.0 V, 105 C, at ff, 3.6 V, -20 C and at ff, 3.0 V, 105 C it peaks at
most 24.8 mV (100 us, ff, 3.6 V, -20 C), and no case shows an OVP edge (``signoff sim`` of
``startup``, ``startup_ramp`` and ``startup_slow`` on revision 4d6b1c7).
