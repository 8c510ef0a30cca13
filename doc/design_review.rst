Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and a second
review added the light-load case R2-1. The first circuit was then read as netlists and
waveforms, which gave R3-1 to R3-4, and a reading of their fixes gave R3-5 to R3-10. A review
of the whole circuit in cases beyond the rows gave R4-1 to R4-5, of which R4-3 is fixed here. Each
finding below names the failing case, its severity, the fix that the circuit or bench carries,
and the test or run that covers it.

Unless a line says otherwise, a result comes from the CI run of revision f732abb, at tt (3.3 V,
27 C), ss_cold (3.0 V, -20 C, passives wcs) and ff_hot (3.6 V, 105 C, passives bcs), given in
that order. In that run every whole-circuit bench simulates the comparator ``narsen_cmp`` and
the trim DAC ``narsen_trim`` from the extraction of their drawn layouts (transistors and wiring
capacitance), and the other four leaves (``narsen_iref``, ``narsen_ea``, ``narsen_out`` and
``narsen_start``) from their schematics with estimated wire loads. Signoff's table calls such a
figure "on the schematic", because four of the six leaves are not drawn. A figure marked
"schematic" comes from a run in which all six leaves are schematics: the CI run of revision
070e532, or a single ``signoff sim --schematic`` run where the line says so. The block benches
under ``benches/blocks/`` (``cmp_static`` and the crossings) simulate schematics. A figure of
the Python model says so; its parameters come from block runs of the same netlists.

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
     - Wide weak-inversion follower (24 um), hold counted from the edge. The amplifier's GBW
       was left as it is: with the follower at its lowest current the block bench ``amp_loop``
       gave 4.5 / 5.4 / 3.3 MHz on the first circuit, short of the plan's 10 MHz at tt and
       6 MHz at ss_cold. The hold was shown instead, at the three corners and on the eight
       mismatch samples.
     - ``hold``: ``fb_hold_us`` 3.45 / 4.995 / 2.90 us, ``fb_settle_ns`` 222.9 / 227.1 / 230.1 ns,
       ``fb_peak_mv`` 26.4 / 24.1 / 30.7 mV. At tt and ff_hot the hold ends at OVP's release,
       4.45 and 3.90 us into the run, where FB dips 3.08 and 3.37 mV below its level for under
       5 ns. At ss_cold the release comes at 5.22 us with a 2.40 mV dip, and FB stays within
       3 mV to the end of the run (4.995 us). Schematic (070e532): 4.995 us at every corner; one
       ``signoff sim signoff/narsen.toml hold --corner ff_hot --schematic`` run gave a 2.59 mV dip
       at the release, so the extracted wiring adds about 0.8 mV to it. The eight mismatch
       samples were run on the schematic only (``--samples 8`` at tt: 4.995 us in every sample,
       settling in 202 to 213 ns). On the first circuit FB left the band at the release at
       ff_hot (2.77 us). ``loop``: crossover at the amplifier input 8.4 / 8.6 / 7.5 MHz.
   * - B2
     - Weak-inversion mirrors put the release ratio outside 0.25 ± 0.04 in about 14% of samples.
     - serious
     - M10/M11 at gm/ID 8, 208 um² a side from two 10.4/10 um instances, hanging straight from
       CTRL (see R3-9). M7/M8 at gm/ID 5, 98 um² a side from two 7/7 um instances. The
       replica's cascode sits at a fixed level, and a catch keeps the replica in saturation
       after the trip (``doc/failures/sink_gate_kick.rst``).
     - ``release_ratio_mc`` (eight seeds at tt, extracted comparator and DAC): 0.2435, 0.2542,
       0.2559, 0.2562, 0.2632, 0.2645, 0.2809 and 0.2262, mean 0.2556 and sigma 0.016, every
       sample inside the window. Schematic (070e532): 0.2357 to 0.2667, mean 0.249 and sigma
       0.010. A sigma from eight samples is known to within a factor of about 1.5 either way,
       so the two runs do not tell a change of the spread. Block bench ``cmp_static``, 30 seeds
       at tt on the schematic: ratio sigma 0.0111 against the 0.013 target
       (``doc/mismatch.rst``). The first circuit gave 0.2103 to 0.2946 (sigma 0.025).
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
     - ``trim``: midscale trip 136.1 / 135.9 / 136.6 mV, code 11 from the model at the three
       corners (8 to 12 across the samples), trip after trim 120.6 / 120.1 / 120.6 mV.
       Schematic (070e532): midscale 134.9 mV at tt, code 12, trip after trim 122.4 / 121.9 /
       122.4 mV. ``model``: the model's step trip at codes 0 / 16 / 31 is 85.8 / 136.2 /
       182.9 mV at tt against 85.2 / 136.3 / 183.3 mV on the transistors, and
       ``trip_error_mv`` is 0.625 / 0.375 / 0.625 mV (row ``model_trip``, at most 3 mV). The
       range reaches 85 to 183 mV, so 120 mV lies near code 11 at every corner.
   * - B5
     - A linear trim search of 38 transients breaks CI's time budget.
     - serious
     - Each step is its own transient; a search brackets ±4 mV and halves to 0.25 mV.
     - Unit test ``test_search`` finds 117.3 mV within 0.5 mV from either side. On the
       extracted comparator and DAC a trim run takes 19 or 20 transients: 408 s at tt, 393 s at
       ss_cold and 337 s at ff_hot on one core, and 265 to 407 s across the mismatch samples,
       while the other benches of the run (the ``model`` bench among them) share the machine's
       8 cores. The model's block runs take 33 to 61 s of it. Alone on the machine, ``python3 -m
       narsen.trim --corner ss_cold --seed 3`` took 325 s (166 s for 17 step transients, 33 s
       for the model's block runs, 122 s for the release triangle in two attempts). That is
       over the plan's 4 minutes and stands in ``signoff/pending``. In the CI run of facfe09, before the model, the same
       run took 244 s at tt and 237 s at ss_cold. Schematic (070e532): 19 to 21 transients,
       179 s at tt and 228 s at ss_cold. Revision dac3d16 ends each step run once its outcome
       is known, runs the release triangle slowly only in windows found by a fast pass and
       brackets the node charge from its first run (``doc/failures/trim_run_time.rst``). On
       the extracted comparator and DAC a trim run then takes 21 or 22 transients and 129 to
       147 s under ``signoff sim`` at tt and its three temperatures, and 143 s at ss_cold with
       seed 3, with the figures of revision 9559687. A CI run has yet to confirm the time.
   * - O1
     - A simple OTA cannot reach the string pMOS gate, and IREF settles near 10 uA.
     - serious
     - Symmetrical OTA with a pMOS pair and a pMOS output mirror, start-up kick on PBIAS.
     - ``startup``: IREF 2.000 / 1.831 / 2.188 uA (0.6 V over the string at each corner),
       PBIAS 1.03 / 1.09 / 0.96 V below VDD, ``settle_us`` 1.07 / 1.07 / 1.15 us (schematic:
       1.05 / 0.66 / 1.13 us), ``iref_pm_deg`` 79.4 / 77.2 / 81.8 deg.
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
     - The branches are counted in the block table. The core takes one supply pin per leaf,
       which the top cell ties, so ``function`` feeds each leaf through its own probe.
     - ``function``: ``idd_ua`` 25.7 / 23.9 / 28.0 uA (tt / ss_cold / ff_hot). At tt the leaves
       draw 3.10 uA (narsen_iref), 4.00 uA (narsen_ea), 4.10 uA (narsen_out), 12.09 uA
       (narsen_cmp), 0.71 uA (narsen_trim) and 1.74 uA (narsen_start).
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
       swapped. ``trim``: ``release_ratio`` 0.2546 / 0.2556 / 0.2534 (schematic: 0.2549 /
       0.2559 / 0.2537).
   * - L3
     - Sink and replica see different drain voltages, and the trip moves with load.
     - serious
     - M8 cascoded to M7's VSG. The sink hangs straight from CTRL (no cascode fits under
       CTRL's floor, R3-9), so the sinks are long (L = 10 um) and the replica's drain is held
       near 0.8 V. CTRL is moved by a DC offset in the bench power stage (R3-8).
     - ``ctrl_range`` (own row ``ctrl_range_trip``, at most 3 mV): the static trip moves -2.31 /
       -2.54 / -1.87 mV with CTRL at its floor and +0.45 / +0.24 / +0.69 mV at 1.4 V. The
       release ratio reads 0.238 / 0.236 / 0.242 at the floor and 0.258 / 0.257 / 0.258 at
       1.4 V.
   * - L4
     - A static model misses the step-measured trip by the dynamic shift.
     - serious
     - The model integrates the comparator's node charge against the loop's measured
       sensed-current response, which carries the follower's and the amplifier's lag
       (``doc/model.rst``). Its node charge, response and static terms come from block runs at
       the same corner.
     - One run outside CI at tt (``python3 -m narsen.model_bench --static``, as
       ``make static-trip`` runs it, on the extracted cells of the CI run of facfe09, whose
       layouts are unchanged since): slow-triangle (static) trip 74.86 / 123.60 / 169.38 mV at
       codes 0 / 16 / 31, model 74.62 / 123.36 / 169.16 mV; step trip 85.21 / 136.30 /
       183.29 mV, model 85.83 / 136.18 / 182.91 mV. The step reads 10.35 / 12.71 / 13.91 mV
       above the static trip, and the model meets both within 0.62 mV. The model splits its
       shift into -2.1 / -2.2 / -1.9 mV of lag (the sensed current overshoots 1/R1) and
       +13.4 / +15.0 / +15.7 mV of node charge (82.1 fC). In CI the ``model`` bench holds the
       step figure to 3 mV at every corner (``model_trip``).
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
   * - R3-1
     - OVP is high while VDD ramps (0.66 to 1.4 V on a 10 us ramp, 0.98 to 2.52 V on 1 us, two
       windows on 1 ms).
     - minor, in a product serious
     - A dummy of the I2 leg (a diode denser than XM7, a copy of XM9 and a copy of the trim
       sink) checks the legs' headroom. OVP is held low (OVPHOLD into the first inverter of
       the comparator, made a NOR) until the soft-start ramp is past about 1.5 V and the
       dummy leg carries half its current.
     - ``startup``: no OVP edge on 1 us and 10 us supply ramps; ``startup_slow``: no OVP edge
       on a 1 ms ramp (own rows ``startup_ovp_1us`` and ``startup_ovp_1ms``), 0 at every corner.
   * - R3-2
     - The sinks run in their linear region (VDS 0.25 V against vdss 0.36 V at tt), so the
       cascodes' and bias chains' threshold errors reach the compared currents.
     - serious
     - As B2 and R3-9. The matched pairs and their copies have VDS at least 0.1 V over vdss in
       regulation and at least 50 mV at CTRL's floor.
     - ``trim`` prints VDS less vdss at the rising threshold, on the extracted devices: XM10A
       0.97 / 1.09 / 0.81 V, XM11A 0.55 / 0.62 / 0.44 V, XM11C 0.33 / 0.12 / 0.56 V, XM7A 0.76 /
       0.85 / 0.64 V, XM8A 0.82 / 0.91 / 0.67 V, XM8C 0.78 / 0.61 / 0.93 V (tt / ss_cold /
       ff_hot), and XM11C 0.31 to 0.48 V across the mismatch samples. Schematic (070e532): XM10A
       0.97 / 1.09 / 0.81 V, XM11A 0.57 / 0.65 / 0.46 V, XM7A 0.76 / 0.86 / 0.64 V, XM8A 0.80 /
       0.89 / 0.66 V. One ``signoff sim signoff/narsen.toml trim --corner ss_cold --schematic``
       run gave XM11C 0.29 V and XM8C 0.42 V, against 0.12 and 0.61 V extracted: the two
       cascodes share TRIP, the comparator's high-gain node, which sits about 0.18 V lower at
       the sampled threshold on the extracted netlist. ``ctrl_range`` at the floor: XM10A 0.247 /
       0.265 / 0.214 V.
       ``release_ratio_mc`` and the 30-seed run as B2.
   * - R3-3
     - Beyond the sink (about 240 mV) the follower cuts off and CINT's current lifts CTRL, so
       the rail moves the wrong way (1.20 to 1.59 V and then 0.34 V on a 400 mV step at tt).
     - serious
     - A pull-down on CTRL in ``narsen_out``: a quarter-size replica follower from the same
       gate runs into its own 75 nA sink and sets LEVEL, where CTRL would sit with the
       follower at 0.3 uA. A pMOS pair mirrors the excess of CTRL over LEVEL eight times onto
       CTRL. The replica runs from VDD, so it takes none of CINT's current.
     - ``overshoot`` (own rows): rail rise after a 400 mV step 19.3 / 19.6 / 19.8 mV (at most 50),
       rail back within 3 mV of 1.2 V 12.9 / 12.8 / 12.6 us after a 10 to 5 mA release (at most
       20). The pull-down carries under 0.1 nA in regulation at every corner, and ``signoff
       sim`` of ``trim`` at tt gave the same trip, ratio and delay with and without it.
   * - R3-4
     - With VREF late the reference loop sits weakly on, the kick never fires, and the rail
       overshoots to 1.55 / 1.39 / 1.83 V.
     - serious
     - The kick on PBIAS senses the OTA's reference side only and runs through an nMOS whose
       gate is VREF, so it fires only while VREF is present and the loop is not. Until the
       reference loop runs, HOLD holds the follower gate low and disables the clamp, then
       releases into a soft start: 0.25 uA into 5 pF lifts SS at about 50 mV/us, and a
       second input beside XM2 lets the lower of VREF and SS lead the amplifier.
     - ``startup`` (own rows ``startup_late_ref_1us`` and ``startup_late_ref_10us``, at most
       60 mV): with VREF 20 us after the supply, rising in 1 us and in 10 us, the rail peaks
       39.7 / 38.7 / 32.9 (1 us) and 39.7 / 38.7 / 32.5 (10 us) mV over 1.2 V.
   * - R3-5
     - On a 1 ms ramp OVP's second window (1.81 to 2.05 V at tt) outlives the reference
       current, because the I1 and I2 legs have no headroom yet.
     - serious
     - As R3-1: the OVP hold waits for the dummy leg.
     - ``startup_slow`` (own row ``startup_ovp_1ms``): 0 at every corner.
   * - R3-6
     - A hold on CTRL releases into an overshoot, because the follower gate sits near 3.1 V.
     - serious
     - As R3-4: the hold acts on the follower gate and the clamp, and releases into the soft
       start. The hold waits for the reference loop only, because a hold that also waits for
       the dummy leg broke the DC operating point (``doc/failures/operating_point_latch.rst``).
     - As R3-4, and the 1 us supply ramp of ``startup``.
   * - R3-7
     - A pull-down enabled from the follower gate's level acts about 0.5 us late.
     - serious
     - The pull-down of R3-3 compares CTRL with the replica's source, so it follows the
       follower's current within tens of nanoseconds.
     - As R3-3 (the row allows a 50 mV rise).
   * - R3-8
     - No resistive load brings CTRL to its floor.
     - serious
     - The bench power stage takes a DC offset in series with the driver gate (parameter
       ``offset``, 0 by default), and ``ctrl_range`` moves CTRL from its floor to 1.4 V at
       120 Ohm and reads the static trip from the slow current triangle.
     - As L3. The step trip at 60 / 120 / 240 Ohm reads 121.1 / 120.6 / 119.9 mV at tt, 130.6 /
       120.1 / 119.4 mV at ss_cold and 121.4 / 120.6 / 119.6 mV at ff_hot. The 60 Ohm figure at
       ss_cold lies 1.4 mV inside the window (schematic: 133.4 mV, above it), and its 10.5 mV
       rise over the 120 Ohm trip is listed in ``signoff/pending``, not analysed.
   * - R3-9
     - Neither headroom route fits: sinks at gm/ID 8 under a cascode need 0.49 to 0.54 V at
       ff_hot, above the 0.43 V floor and idle CTRL.
     - serious
     - The sink hangs straight from CTRL at gm/ID 8, so its margin at the floor is CTRL less
       one vdss (``doc/failures/sink_headroom.rst``). The clamp is left where it is.
     - ``idle`` (own row ``idle_clamp_off``, at most 10 nA): the clamp's current in idle
       regulation is 1.8e-5 / 3.9e-8 / 0.063 nA, idle CTRL 0.664 / 0.783 / 0.472 V. Margins as R3-2.
   * - R3-10
     - A kick on low string current fights the OTA while VREF is absent.
     - minor
     - As R3-4: the kick needs VREF on its gate.
     - As R3-4.
   * - R4-3
     - On a 100 us supply ramp the rail overshoots, because the soft start ends while VDD is
       still near 2.1 V and the amplifier winds up against the follower gate's ceiling:
       68.5 mV at ff, 3.0 V and 105 C and 90.7 mV at ff, 3.6 V and -20 C (``signoff sim`` of
       ``startup_ramp`` on revision 9559687).
     - serious
     - ``narsen_start`` holds the soft start back while the output stage sits at its ceiling: a
       third-size copy of XM5 on EAO flags the ceiling, and while that flag and OVPHOLD are high a
       0.5 uA sink draws SS down, so SS stays near FB. SS rises at about 33 mV/us while it leads
       the amplifier and at about 250 mV/us once it passes 0.74 to 0.92 V, so OVP is released
       as early as before (``doc/failures/startup_slow_ramp_overshoot.rst``).
     - ``signoff sim`` runs of revision 4d6b1c7 (own rows ``startup_ramp_1us``,
       ``startup_ramp_100us``, ``startup_ramp_1ms``, ``startup_vref_first``,
       ``startup_ovp_100us`` and ``startup_ovp_vref_first``): rail peak over 1.2 V on a 1 us
       ramp 11.96 / 11.72 / 12.59 mV, on a 100 us ramp 15.80 / 16.73 / 13.68 mV, on a 1 ms
       ramp 3.61 / 3.67 / 7.32 mV, with VREF 20 us ahead of a 10 us ramp 12.13 / 11.69 /
       12.86 mV, no OVP edge. At ss, 3.0 V and 105 C, ff, 3.6 V and -20 C, and ff, 3.0 V and
       105 C the peaks are at most 24.8 mV. ``loop`` converges into regulation at the three
       corners.

Planted faults
--------------

Each planted fault is a slip that a designer could make, applied by signoff to a copy of the
project, and the CI run of f732abb reported each caught.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Fault
     - Slip, and the figure it moves
     - Caught by
   * - ``i2_switch_parity``
     - The I2 switch takes the inverted flag (schematic and layout script). The trip falls
       to I1 alone.
     - ``function_tt`` (0 against at least 1).
   * - ``trim_bits_swapped``
     - The steering switches of bits 3 and 4 swap trim lines (schematic and layout script).
       It moves the model's DAC factor at code 16, ``dac_factor_code16``, from 1.020 to 0.817
       (DAC block run at tt on the schematic, outside CI), and the trim range with it.
     - ``trim_law`` of ``narsen_trim`` (13.58 to 13.64 LSB against at most 0.5).
   * - ``cmp_dummy_drain``
     - A dummy's drain in the comparator's pMOS row is wired to MID (layout only).
     - LVS of ``narsen_cmp``.
