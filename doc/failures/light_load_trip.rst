Trip at light load
==================

With the code trimmed at 120 Ohm and held, the step trip at 10 kOhm and at idle left the
window of 108 to 132 mV, and at ff_hot a 200 mV step at idle raised no OVP. ``ctrl_range``,
run outside signoff on revision 26ea832 with the comparator and the DAC extracted, read
104.9 / 105.4 / 156.5 mV at 10 kOhm and 95.1 / 94.9 / 248.7 mV at idle (tt / ss_cold /
ff_hot), against 119.6 / 117.6 / 121.6 mV at 120 Ohm. FB was held 1.07 / 6.00 / 0 us at
10 kOhm and 0 / 2.13 / 0 us at idle after a 200 mV step.

Cause
-----

Two faults met at light load.

- The trim was taken on a 120 Ohm step, where the loop pulls the overshoot down within about
  1 us, and the comparator needed about 94 fC of node charge before OVP turned. The step trip
  sat about 27 mV above the static threshold, and the trim left the static threshold near
  93 mV. At light load the pass device cannot pull the rail down, the overshoot lasts, and
  OVP tripped at that static threshold. The charge came from TRIP's swing from the supply to
  the inverter's threshold, and from MID, which followed TRIP once XM8C left saturation.
- At ff_hot CTRL rests about 20 mV above its 0.45 V clamp at idle. The overshoot's current
  through the zero in series with CINT stepped CTRL onto the clamp at the edge, FB was no
  longer held, and the sensed current collapsed before the comparator decided.

Attempts
--------

These ran on copies of the circuit outside CI, on the schematic unless a line says otherwise.

1. A clamp on TRIP gated by FLAG, so that TRIP rests at the stage's threshold. It cut the
   comparator's delay at a 0.1 uA overdrive from about 1050 ns to 280 ns at tt (block bench
   ``cmp_trip``), but the loop of TRIP and FLAG stopped the whole circuit's DC operating
   point at ss_cold in the decks tried, and with FLAG resting near 0.7 V the I2 switch
   carried only part of I2 at ss_cold, so the comparator tripped near 45 mV there.
2. A pMOS decision stage referenced to VDD. TRIP rested above MID's saturation level at
   every corner until PCAS was raised, and then the second stage's fall, limited to
   0.25 uA, kept the delay at a 0.1 uA overdrive near 280 ns at tt.
3. Cutting the zero at heavy load with a second pMOS whose gate sits on VREF. With the
   clamped decision stage below, the 120 Ohm trip moved by 0.5 mV, so it was not kept.

Fix
---

- The comparator's output inverter is now a decision stage limited to 0.5 uA, with its
  threshold one VGS above the source node FS, and the pMOS XFP clamps TRIP one VSG above FS,
  a few hundred mV above the threshold. MID sits 0.6 V under VDD (single diode XPR1), so
  M8 and XM8C stay saturated at rest. The model's node charge fell from about 94 fC to
  about 20 fC at 27 C and 3.3 V (``trim`` bench, ``signoff sim`` of revision c313ab2).
- At the release the I2 switch's edge kicked TRIP back through the threshold and OVP
  glitched for about 1 ns in the slow release triangle. I2 is now parked near the SNS level
  while it is off (XDD, XM9D), and a Schmitt trigger follows the decision stage.
- The production trim takes the code that centres the step trip and the static trip on
  120 mV (``model.trim_code``), so heavy and light loads share the window.
- CTRL's clamp was lowered to 0.30 V (ten R1 units), 0.17 V under idle CTRL at ff_hot, with
  XM10 65 mV over its saturation voltage there. That did not keep the zero's step above the
  clamp near the trip at idle at ff_hot, so the clamp now sits at 0.24 V with wider sinks
  (``idle_trip_clamp_race.rst``). CTRL's lowest level in regulation stays 0.47 V, so the row
  ``ctrl_range_trip`` still takes its floor at 0.45 V.

``signoff sim`` of ``trim`` and ``ctrl_range`` on revision c313ab2 (comparator and DAC
extracted) then read 123.6 / - / 126.4 mV at 60 Ohm, 125.4 / 122.6 / 128.4 mV at 120 Ohm,
124.6 / 122.9 / 126.6 mV at 1.2 kOhm, 116.2 / 115.0 / 117.8 mV at 10 kOhm and 112.7 / 111.5 /
122.1 mV at idle, so the trip at 120 Ohm now sits 12.7 / 11.1 / 6.3 mV above the one at idle.
The delay from a 200 mV step read 167 / 141 / 199 ns at 10 kOhm and 174 / 146 / 211 ns at
idle.

Status
------

FB's hold after a 200 mV step still misses at 10 kOhm at ff_hot (0.73 us) and at idle at
ff_hot (0 us) in the CI run of 40d82c7. A hold of 2 us at idle at ff_hot needs CTRL to fall by
the zero's step and a 2 us ramp, about 0.4 V, while the bench holds idle CTRL at 0.47 V there.
The hold was tried at four clamp levels with ``ctrl_range``, on the comparator and the DAC
extracted unless a line says otherwise:

1. The clamp at 0.45 V (revision 26ea832): 1.07 / 6.00 / 0 us at 10 kOhm and 0 / 2.13 / 0 us
   at idle (tt / ss_cold / ff_hot).
2. The clamp at 0.33 V (schematic, a trial copy): 6.00 / 6.00 / 0 us at 10 kOhm and 1.47 /
   4.08 / 0 us at idle.
3. The clamp at 0.30 V (CI run of 73218e9): 6.00 / 6.00 / 0 us at 10 kOhm and 1.87 / 4.60 /
   0 us at idle.
4. The clamp at 0.24 V with sinks of 31.2/12 um (kept, CI run of 40d82c7): 6.00 / 6.00 /
   0.73 us at 10 kOhm and 2.71 / 5.71 / 0 us at idle.

A lower clamp would leave XM10 under 50 mV over its saturation voltage at ff_hot (57 mV at
0.24 V, ``idle_trip_clamp_race.rst``). A smaller zero at light load would free the room but
lowers the idle margin, which already misses (``idle_margin_55.rst``). The rows ``fb_hold_10k``
and ``fb_hold_idle`` stay in ``signoff/pending``.
