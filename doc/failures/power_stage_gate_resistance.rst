Power stage pole from gate resistance
=====================================

The first ``loop`` run at tt gave a regulation phase margin of 35.6 degrees at 57 kHz, and the
``function`` run rang for about 30 us after the supply ramp. An AC run of the bench power stage
alone showed its dominant pole near 46 kHz, and the pole stayed there with the rail capacitor
removed, so it did not come from the 4.7 nF and 120 Ohm.

Cause
-----

The pass device (11000 um) and its diode (110 um) were drawn as one gate finger each. The
kit's model puts the gate resistance of that single finger in series with the whole gate
capacitance, which made a pole well below the loop's crossover.

Fix
---

The driver, the diode and the pass device now have 10, 10 and 100 fingers (``ng``). The power
stage pole moved to about 280 kHz, and ``loop`` at tt gives 72.8 degrees at 84 kHz. If you
change a wide device in a bench, give it fingers as a layout would.
