Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and a second
review added the light-load case R2-1. Each finding below names the failing case, its severity,
the fix that the circuit or bench carries, and the test or run that covers it.

Unless a line says otherwise, a result comes from ``signoff sim`` on the schematic of the five
leaves (estimated wire loads, no extraction), one bench at one corner, at tt (3.3 V, 27 C),
ss_cold (3.0 V, -20 C, passives wcs) and ff_hot (3.6 V, 105 C, passives bcs). The CI run that
followed gave the same figures. No result here comes from the model or from an extracted
layout, because neither exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 36

   * - Code
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - B1
     - A 200 mV step diverts most of the follower current, FB jumps and is still 18 mV off
       after 100 ns with a 5 MHz amplifier.
     - serious
     - Amplifier GBW near 10 MHz, wide weak-inversion follower (24 um), hold counted from the
       edge.
     - ``hold``: ``fb_hold_us`` 3.25 / 3.95 / 2.77 us, ``fb_settle_ns`` 153 / 147 / 161 ns,
       ``fb_peak_mv`` 25.9 / 23.3 / 30.5 mV (tt / ss_cold / ff_hot). ``loop``: crossover at the
       amplifier input 8.4 / 8.6 / 7.5 MHz. With the follower at its lowest current the block
       bench ``amp_loop`` gives 4.5 / 5.4 / 3.3 MHz, short of the budget, and the shortfall is
       listed in ``signoff/pending``.
   * - B2
     - Weak-inversion mirrors put the release ratio outside 0.25 ± 0.04 in about 14% of samples.
     - serious
     - M7/M8 and M10/M11 at gm/ID near 4, 50 um² each from two separate instances, M10 and
       M11 cascoded from one bias.
     - ``release_ratio_mc`` on the schematic (eight seeds at tt, CI): 0.2103 to 0.2946, one
       sample outside, so the mirror offset is about 67 nA rms against the 40 nA budget. Listed
       in ``signoff/pending``. The drawn core is not built yet.
   * - B3
     - A loop break at CTRL measures the amplifier's local loop, not the regulation loop.
     - serious
     - The ``loop`` bench breaks the regulation loop in the SENSE wire and prints each loop's
       crossover.
     - ``pm_deg`` 72.8 / 76.3 / 69.5 deg at 84 / 69 / 99 kHz. The first run gave 35.6 deg at
       57 kHz, see ``doc/failures/power_stage_gate_resistance.rst``.
   * - B4
     - The dynamic trip shift uses up the downward trim range.
     - serious
     - DAC law IREF (24 + code)/40, range -48 to +45 mV.
     - ``trim``: midscale trip 129.1 mV (9.1 mV above the static 120 mV), code 13, trip after
       trim 118.9 to 120.4 mV. The model at codes 0, 16 and 31 is not built yet.
   * - B5
     - A linear trim search of 38 transients breaks CI's time budget.
     - serious
     - Each step is its own transient; a search brackets ±4 mV and halves to 0.25 mV.
     - Unit test ``test_search`` finds 117.3 mV within 0.5 mV from either side. In the CI
       run of the final revision (schematic) a trim run takes 19 transients, 179 s at tt and
       203 s at ss_cold on one core, and up to 21 transients and 300 s across the mismatch
       samples. The time for
       the extracted core is not recorded yet.
   * - O1
     - A simple OTA cannot reach the string pMOS gate, and IREF settles near 10 uA.
     - serious
     - Symmetrical OTA with a pMOS pair and a pMOS output mirror, start-up kick on PBIAS.
     - ``startup``: IREF 2.000 / 1.831 / 2.188 uA (0.6 V over the string at each corner),
       PBIAS 1.03 / 1.09 / 0.96 V below VDD, ``settle_us`` 1.05 / 0.91 / 1.11 us,
       ``iref_pm_deg`` 76.9 / 74.2 / 79.9 deg.
   * - O2
     - FB steps about 30 mV at the edge (the fault of B1).
     - serious
     - As B1.
     - As B1.
   * - O3
     - The bench power stage runs out of headroom at ss_cold with A_ps = 1.5.
     - serious
     - A_ps near 2.5 (2.7 measured at tt), wide driver, CTRL near 1.1 V.
     - ``function``: rail 1.200 V, CTRL 1.18 / 1.28 / 1.05 V, follower gate 1.21 / 0.71 /
       1.78 V below VDD, driver VDS margin 0.53 / 0.24 / 0.84 V, ``ok`` = 1 at all three.
   * - O4
     - The node-charge shift is larger than planned.
     - minor
     - Folded into B4.
     - As B4.
   * - O5
     - The supply budget leaves out the bias branches.
     - minor
     - The branches are counted in the block table.
     - ``function``: ``idd_ua`` 22.6 uA at tt (20.7 at ss_cold, 24.6 at ff_hot). The current of
       each leaf is not printed yet, because the top cell has no probe in each feed. Listed in
       ``signoff/pending``.
   * - L1
     - As O1, found at every corner.
     - serious
     - As O1.
     - As O1.
   * - L2
     - A triangle into SNS on the comparator alone gives a ratio of 1.75.
     - serious
     - Slow current triangle into CTRL with the loop closed, 0.5 uA/ms through each threshold.
     - Unit test: 0.25 from a synthetic 2.0 uA rise and 0.5 uA fall, failure with the edges
       swapped. ``trim``: ``release_ratio`` 0.244 / 0.249 / 0.240.
   * - L3
     - Sink and replica see different drain voltages, and the trip moves with load.
     - serious
     - M10/M11 cascoded from one bias, M8 cascoded to M7's VSG, CTRL range 0.45 to 1.4 V.
     - The sweep of CTRL from 0.45 to 1.4 V by the bench load at three corners has not been
       run yet. Listed in ``signoff/pending``.
   * - L4
     - A static model misses the step-measured trip by the dynamic shift.
     - serious
     - The model must carry the shift and the amplifier's recovery.
     - Not covered: the model is not built yet. ``model_trip`` is listed in
       ``signoff/pending``.
   * - L5
     - Rising steps in one run read high.
     - minor
     - As B5.
     - As B5.
   * - L6
     - The follower gate runs out of room at ss_cold on a 200 mV undershoot.
     - minor
     - CTRL near 1.1 V at tt, so an undershoot lifts it by about 80 mV.
     - ``function``: gate 0.71 V below VDD at ss_cold. FB is within 0.29 to 0.33 mV of its
       value 1 us after the falling edge of the 200 mV step at the three corners.
   * - R2-1
     - Idle core (divider only, 47 nF): a 60 mV step winds CTRL down until M10 starves, and
       OVP rises.
     - serious
     - A clamp in ``narsen_out`` pulls the amplifier output down once CTRL falls to 0.45 V
       (fifteen R1 units from a PBIAS unit).
     - ``idle`` (own row ``no_trip_60mv_idle``): no OVP edge, CTRL at least 0.431 / 0.432 /
       0.429 V. A copy with the clamp's output device disconnected, run once at tt, let CTRL
       fall to 0 V and latched OVP high, so the case held for the plan.
