Start-up kick too weak at ss_cold
=================================

With the kick gated by VREF, the reference current at ss_cold lagged the 10 us supply ramp of
``startup``. PBIAS stayed about 1 V below VDD, the string carried almost nothing, and the hold
let go only when the supply reached 3.0 V at the end of the ramp.

Cause
-----

The kick runs through an nMOS whose gate is VREF. At 0.6 V and -20 C that device is near its
threshold, and the first size (20 um by 1 um) passed about 0.3 uA. While VDD rises, the gates on
PBIAS (about 3 pF) couple a current of the same size toward VDD, so the kick only held PBIAS
where it was.

Fix
---

The VREF device is 100 um by 1 um, about 1.6 uA at ss_cold and about 1 nA at ff_hot without
VREF, which is still far below the OTA's currents. On a slow supply ramp the coupled current is
a thousand times smaller and the loop comes up as soon as the devices have headroom.
