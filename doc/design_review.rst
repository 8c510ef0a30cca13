Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and a second
review added the light-load case R2-1. The first circuit was then read as netlists and
waveforms, which gave R3-1 to R3-4, and a reading of their fixes gave R3-5 to R3-10. A review
of the whole circuit in cases beyond the rows gave R4-1 to R4-5, and a reading of the rules
drawn from them gave R4-6 to R4-10. R4-1 and R4-3 to R4-6 are settled here; R4-2 and R4-7 to
R4-10 belong to the static comparator, which is not built yet. A run of the rows at light load
gave R5-1 and R5-2, and a mismatch sample at idle at ff_hot gave R6-1. Each
finding below names the failing case, its severity, the fix that the circuit or bench carries,
and the test or run that covers it.

Unless a line says otherwise, a result comes from the CI run of revision 40d82c7, at tt (3.3 V,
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
     - ``hold``: ``fb_hold_us`` 4.995 / 4.995 / 4.995 us (the whole run), ``fb_settle_ns`` 156.1 /
       132.2 / 184.0 ns, ``fb_peak_mv`` 37.4 / 33.6 / 43.6 mV. The zero in series with CINT
       (R4-1) leaves about 9 kOhm at 120 Ohm, so FB peaks 10 to 13 mV higher than in the CI run
       of f732abb (26.4 / 24.1 / 30.7 mV), where the hold ended at OVP's release at tt and
       ff_hot (3.45 and 2.90 us, with dips of 3.08 and 3.37 mV). ``loop``: crossover at the
       amplifier input 6.5 / 6.8 / 5.6 MHz, where it was 8.4 / 8.6 / 7.5 MHz without the zero.
       The eight mismatch samples were run on the schematic only, before the zero (070e532,
       ``--samples 8`` at tt: 4.995 us in every sample, settling in 202 to 213 ns).
   * - B2
     - Weak-inversion mirrors put the release ratio outside 0.25 ± 0.04 in about 14% of samples.
     - serious
     - M10/M11 at gm/ID 11.8, 749 um² a side from two 31.2/12 um instances, hanging straight
       from CTRL (see R3-9 and R6-1). M7/M8 at gm/ID 5, 98 um² a side from two 7/7 um
       instances. The replica's cascode sits at a fixed level, and a catch keeps the replica in
       saturation after the trip (``doc/failures/sink_gate_kick.rst``).
     - ``release_ratio_mc`` (eight seeds at tt, extracted comparator and DAC): 0.2448, 0.2351,
       0.2508, 0.2466, 0.2594, 0.2377, 0.2483 and 0.2628, mean 0.2482 and sigma 0.0096, every
       sample inside the window (0.2292 to 0.2722 with sinks of 10.4/10 um in the CI run of
       73218e9, 0.2360 to 0.2736 with the plain inverter in the CI run of cc82787). Schematic
       (070e532): 0.2357 to 0.2667, mean 0.249 and sigma 0.010. A sigma from eight samples is
       known to within a factor of about 1.5 either way. Block bench ``cmp_static``, 30 seeds at
       tt on the schematic: ratio sigma 0.0087 against the 0.013 target, 0.0111 with sinks of
       10.4/10 um (``doc/mismatch.rst``). The first circuit gave 0.2103 to 0.2946 (sigma 0.025).
   * - B3
     - A loop break at CTRL measures the amplifier's local loop, not the regulation loop.
     - serious
     - The ``loop`` bench breaks the regulation loop in the SENSE wire and prints each loop's
       crossover.
     - ``pm_deg`` 95.8 / 95.2 / 97.8 deg at 92 / 73 / 115 kHz with the zero of R4-1 (72.8 / 76.3 /
       69.5 deg at 84 / 69 / 99 kHz without it, CI run of f732abb). The first run gave 35.6 deg
       at 57 kHz, see ``doc/failures/power_stage_gate_resistance.rst``.
   * - B4
     - The dynamic trip shift uses up the downward trim range.
     - serious
     - DAC law IREF (24 + code)/40, range -48 to +45 mV.
     - ``trim``: midscale trip 134.6 / 134.1 / 135.4 mV, code 13 from the model at the three
       corners (12 to 14 across the samples), trip after trim 125.1 / 122.8 / 128.4 mV. With
       the zero of R4-1 and the plain inverter the midscale trip read 154.1 / 153.6 / 154.6 mV
       (code 6, node charge about 94 fC, CI run of cc82787); the clamped decision stage of R5-1
       brought the node charge to 16 to 30 fC (``model``). Twelve to fourteen codes (36 to
       42 mV) stay below the trimmed code. ``model``: the model's step trip at codes 0 / 16 /
       31 is 83.7 / 133.8 / 179.9 mV at tt against 82.8 / 134.6 / 182.1 mV on the transistors,
       and ``trip_error_mv`` is 2.13 / 1.88 / 2.38 mV (row ``model_trip``, at most 3 mV).
   * - B5
     - A linear trim search of 38 transients breaks CI's time budget.
     - serious
     - Each step is its own transient; a search brackets ±4 mV and halves to 0.25 mV.
     - Unit test ``test_search`` finds 117.3 mV within 0.5 mV from either side. Each step run
       now ends once its outcome is known, the release triangle runs slowly only in windows
       found by a fast pass, and the node charge is bracketed from its first run
       (``doc/failures/trim_run_time.rst``). On the extracted comparator and DAC a trim run
       takes 20 or 21 transients: 191 s at tt, 212 s at ss_cold and 214 s at ff_hot on one
       core, and 20 to 22 transients and 166 to 224 s across the mismatch samples and the
       temperature runs, while the other benches of the run share the machine's 8 cores. The
       model's block runs take 37 to 88 s of it, where they took 25 to 30 s with the plain inverter (CI run
       of cc82787, 119 to 143 s a run), because the node charge of the decision stage takes
       about ten runs and each runs longer (``trim_time`` in ``signoff/pending``). The whole
       ``.ci/run`` took 22.9 minutes. In
       the CI run of f732abb the same run took 265 to 408 s (19 or 20 transients), and alone on
       the machine ``python3 -m narsen.trim --corner ss_cold --seed 3`` took 325 s; on revision
       dac3d16 that command took 143 s. Schematic (070e532): 19 to 21 transients, 179 s at tt
       and 228 s at ss_cold.
   * - O1
     - A simple OTA cannot reach the string pMOS gate, and IREF settles near 10 uA.
     - serious
     - Symmetrical OTA with a pMOS pair and a pMOS output mirror, start-up kick on PBIAS.
     - ``startup``: IREF 2.000 / 1.831 / 2.188 uA (0.6 V over the string at each corner),
       PBIAS 1.03 / 1.09 / 0.96 V below VDD, ``settle_us`` 1.09 / 1.09 / 1.19 us (schematic,
       070e532: 1.05 / 0.66 / 1.13 us), ``iref_pm_deg`` 81.1 / 79.3 / 83.1 deg.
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
     - ``function``: ``idd_ua`` 28.0 / 25.8 / 30.6 uA (tt / ss_cold / ff_hot). At tt the leaves
       draw 3.10 uA (narsen_iref), 4.00 uA (narsen_ea), 4.10 uA (narsen_out), 14.46 uA
       (narsen_cmp), 0.71 uA (narsen_trim) and 1.63 uA (narsen_start). The comparator's
       decision stage of R5-1 added 2.7 uA, mostly the excess of I1 + I2 that XFP takes at
       rest, where M8 sat in triode before, and the stage's 0.5 uA pull-up.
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
       swapped. ``trim``: ``release_ratio`` 0.2516 / 0.2515 / 0.2520 (schematic, 070e532: 0.2549 /
       0.2559 / 0.2537).
   * - L3
     - Sink and replica see different drain voltages, and the trip moves with load.
     - serious
     - M8 cascoded to M7's VSG. The sink hangs straight from CTRL (no cascode fits under
       CTRL's floor, R3-9), so the sinks are long (L = 12 um) and the replica's drain is held
       near 0.8 V. CTRL is moved by a DC offset in the bench power stage (R3-8).
     - ``ctrl_range`` (own row ``ctrl_range_trip``, at most 3 mV): the static trip moves -2.16 /
       -2.45 / -1.66 mV with CTRL at its floor in regulation (0.45 V) and +0.43 / +0.24 /
       +0.64 mV at 1.4 V. The release ratio reads 0.237 / 0.233 / 0.242 at the floor and 0.255
       / 0.253 / 0.256 at 1.4 V.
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
     - ``function``: gate 0.71 V below VDD at ss_cold. FB is within 0.005 to 0.08 mV of its
       value 1 us after the falling edge of the 200 mV step at the three corners.
   * - R2-1
     - Idle core (divider only, 47 nF): a 60 mV step winds CTRL down until M10 starves, and
       OVP rises.
     - serious
     - A clamp in ``narsen_out`` pulls the amplifier output down once CTRL falls to 0.24 V
       (eight R1 units from a PBIAS unit, since R6-1).
     - ``idle`` (own row ``no_trip_60mv_idle``): no OVP edge, CTRL at least 0.225 / 0.227 /
       0.224 V. A copy with the clamp's output device disconnected, run once at tt, let CTRL
       fall to 0 V and latched OVP high, so the case held for the plan.
   * - R3-1
     - OVP is high while VDD ramps (0.66 to 1.4 V on a 10 us ramp, 0.98 to 2.52 V on 1 us, two
       windows on 1 ms).
     - minor, in a product serious
     - A dummy of the I2 leg (a diode denser than XM7, a copy of XM9 and a copy of the trim
       sink) checks the legs' headroom. OVP is held low (OVPHOLD into the comparator's
       decision stage, made a NOR) until the soft-start ramp is past about 1.5 V and the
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
       1.02 / 1.13 / 0.86 V, XM11A 0.62 / 0.69 / 0.51 V, XM11C 0.68 / 0.74 / 0.52 V, XM7A 0.76 /
       0.85 / 0.62 V, XM8A 0.39 / 0.33 / 0.48 V, XM8C 0.82 / 0.53 / 1.15 V (tt / ss_cold /
       ff_hot), and XM11C 0.64 to 0.69 V across the mismatch samples. XM8A has less than before
       (0.82 / 0.91 / 0.67 V with the plain inverter, CI run of cc82787), because MID now sits
       0.6 V under VDD so that XM8C stays saturated while TRIP rests above the decision stage.
       Schematic (070e532): XM10A 0.97 / 1.09 / 0.81 V, XM11A 0.57 / 0.65 / 0.46 V, XM7A 0.76 /
       0.86 / 0.64 V, XM8A 0.80 / 0.89 / 0.66 V. ``ctrl_range`` at the floor in regulation
       (0.45 V): XM10A 0.288 / 0.304 / 0.259 V; a DC run of the comparator alone (``cmp_static``, schematic)
       with CTRL at the 0.24 V clamp gave 0.081 / 0.094 / 0.057 V.
       ``release_ratio_mc`` and the 30-seed run as B2.
   * - R3-3
     - Beyond the sink (about 240 mV) the follower cuts off and CINT's current lifts CTRL, so
       the rail moves the wrong way (1.20 to 1.59 V and then 0.34 V on a 400 mV step at tt).
     - serious
     - A pull-down on CTRL in ``narsen_out``: a quarter-size replica follower from the same
       gate runs into its own 75 nA sink and sets LEVEL, where CTRL would sit with the
       follower at 0.3 uA. A pMOS pair mirrors the excess of CTRL over LEVEL eight times onto
       CTRL (eight copies of XND since R4-4). The replica runs from VDD, so it takes none of
       CINT's current.
     - ``overshoot`` (own rows): rail rise after a 400 mV step 8.9 / 10.1 / 7.4 mV (at most 50),
       rail back within 3 mV of 1.2 V 8.7 / 10.5 / 8.4 us after a 10 to 5 mA release (at most
       20). The pull-down carries under 0.1 nA in regulation at every corner, and ``signoff
       sim`` of ``trim`` at tt gave the same trip, ratio and delay with and without it. With
       the zero of R4-1 the 400 mV rise fell from 19.3 / 19.6 / 19.8 mV (CI run of f732abb).
   * - R3-4
     - With VREF late the reference loop sits weakly on, the kick never fires, and the rail
       overshoots to 1.55 / 1.39 / 1.83 V.
     - serious
     - The kick on PBIAS senses the OTA's reference side only and runs through an nMOS whose
       gate is VREF, so it fires only while VREF is present and the loop is not. Until the
       reference loop runs, HOLD holds the follower gate low and disables the clamp, then
       releases into a soft start: about 0.17 uA into 5 pF lifts SS at about 33 mV/us (see
       R4-3), and a second input beside XM2 lets the lower of VREF and SS lead the amplifier.
     - ``startup`` (own rows ``startup_late_ref_1us`` and ``startup_late_ref_10us``, at most
       60 mV): with VREF 20 us after the supply, rising in 1 us and in 10 us, the rail peaks
       11.7 / 11.3 / 12.1 (1 us) and 12.0 / 11.3 / 12.9 (10 us) mV over 1.2 V, against 39.7 /
       38.7 / 32.9 and 39.7 / 38.7 / 32.5 mV before R4-1 and R4-3 (CI run of f732abb).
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
     - As L3. The step trip across loads is R4-5.
   * - R3-9
     - Neither headroom route fits: sinks at gm/ID 8 under a cascode need 0.49 to 0.54 V at
       ff_hot, above the 0.43 V floor and idle CTRL.
     - serious
     - The sink hangs straight from CTRL, so its margin at the floor is CTRL less one vdss
       (``doc/failures/sink_headroom.rst``). Since R6-1 it runs at gm/ID 11.8 and the clamp
       sits at 0.24 V.
     - ``idle`` (own row ``idle_clamp_off``, at most 10 nA): the clamp's current in idle
       regulation is 1.8e-5 / 3.9e-8 / 0.013 nA, idle CTRL 0.664 / 0.783 / 0.472 V. Margins as R3-2.
   * - R3-10
     - A kick on low string current fights the OTA while VREF is absent.
     - minor
     - As R3-4: the kick needs VREF on its gate.
     - As R3-4.
   * - R4-1
     - The regulation loop is unstable at light load: 72.8 deg at 120 Ohm, 20.6 at 600 Ohm, 9.3
       at 1.2 kOhm, -3.3 at 10 kOhm and -0.8 at idle with 47 nF at tt, and a 60 mV step at
       10 kOhm rings between 1.07 and 1.35 V with OVP firing each cycle.
     - serious
     - A zero in series with CINT in ``narsen_ea``: 150 kOhm of rppd with a 4/1 um pMOS across
       it, whose gate sits on VSS and whose source and body sit at CTRL. CTRL rises with the
       load, so the zero is about 62 kOhm at idle, 50 kOhm at 10 kOhm, 33 kOhm at 1.2 kOhm and
       9 kOhm at 120 Ohm at tt. A fixed zero cannot serve (review trial: the FB hold broke at
       every corner), and the pMOS keeps the 120 Ohm crossover near 90 kHz.
     - ``loop_loads`` (own rows, 4.7 nF): 93.0 / - / 94.2 deg at 60 Ohm, 95.8 / 95.2 / 97.8 deg at
       120 Ohm, 74.0 / 75.5 / 71.5 deg at 1.2 kOhm, 65.0 / 66.4 / 63.9 deg at 10 kOhm (at least
       55), 52.3 / 52.0 / 50.9 deg at idle (at least 55 since R5-2, missed). At idle with
       47 nF it holds 19.4 / 19.2 / 18.5 deg against 45: three recorded attempts failed
       (``doc/failures/idle_47n_margin.rst``) and the row stands in ``signoff/pending``. At
       60 Ohm at ss_cold the bench power stage cannot carry the load
       (``doc/failures/heavy_load_supply_range.rst``), also pending. ``light_step`` (own rows):
       a 60 mV step at 10 kOhm raises no OVP edge and the rail settles within 3 mV in 10.1 /
       10.0 / 10.7 us (at most 50). ``loop`` keeps ``ea_pm_deg`` at 67.6 / 72.8 / 62.1 deg and
       ``iref_pm_deg`` at 81.1 / 79.3 / 83.1 deg. Runs outside CI (schematic cells, decks under
       ``build/``): 77.7 to 80.6 deg at 600 Ohm, 66.0 to 70.4 deg at 3 kOhm and 58.7 to
       60.0 deg at 100 kOhm with 4.7 nF, and 44.2 to 47.5 deg at 120 Ohm, 41.6 to 45.6 deg at
       1.2 kOhm and 40.2 to 40.6 deg at 10 kOhm with 47 nF; the crossings ss at 3.6 V, ff at
       3.0 V, ss at 105 C and ff at -20 C gave 50.2 to 54.3 deg at idle and at least 63.6 deg
       from 60 Ohm to 10 kOhm (``signoff sim`` of ``loop_loads``).
   * - R4-2
     - A slow over-voltage is not reported: the rail climbs to 1.92 V under forced current and
       OVP stays low.
     - serious
     - The static comparator on taps of R2, ORed into OVP. Not built yet.
     - Listed as ``static_comparator`` in ``signoff/pending``.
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
     - Own rows ``startup_ramp_1us``, ``startup_ramp_100us``, ``startup_ramp_1ms``,
       ``startup_vref_first``, ``startup_ovp_100us`` and ``startup_ovp_vref_first``: rail peak
       over 1.2 V on a 1 us ramp 11.7 / 11.3 / 12.4 mV, on a 100 us ramp 15.8 / 16.8 / 13.7 mV,
       on a 1 ms ramp 4.0 / 3.7 / 7.8 mV, with VREF 20 us ahead of a 10 us ramp 11.8 / 11.3 /
       12.7 mV, no OVP edge. ``signoff sim`` runs of revision 4d6b1c7 at ss, 3.0 V and 105 C,
       ff, 3.6 V and -20 C, and ff, 3.0 V and 105 C gave peaks of at most 24.8 mV. The DC
       operating point at ss, 27 C and 3.3 V no longer converges without a nodeset on the rail
       (``doc/failures/trim_operating_point_ss.rst``, ``operating_point_margin`` in
       ``signoff/pending``).
   * - R4-4
     - A 600 mV step drives the rail the wrong way: 76 mV at ss_cold, because the pull-down's
       8 uA beyond the sink run out.
     - minor
     - XPD is now eight copies of XND: one 8/1 um device gave only 4.5 times XND's current, so
       the pull-down's real ceiling was about 4.2 uA (``doc/failures/pull_down_reach.rst``). A
       boost that fed the excess back to the pair's tail was tried and taken out, because its
       positive loop broke the DC operating point at ss, -20 C and 3.3 V.
     - ``overshoot`` (own rows ``overshoot_step600_rise`` and ``overshoot_step600_release``): the
       rail rises 21.0 / 21.6 / 20.2 mV after a 600 mV step (at most 50), the pull-down peaks
       at 6.4 / 6.0 / 6.7 uA, and OVP is low again after the step has gone. A sweep of the step
       height with the boost in place (``signoff sim``, revision bdb0c2c) gave 0.5 to 0.6, 1.8
       to 2.0, 6.7 to 9.6, 14.0 to 16.0 and 20.1 to 21.4 mV at 200, 300, 400, 500 and 600 mV at
       the three corners, with the pull-down under 8 uA at every height.
   * - R4-5
     - With the code held from 120 Ohm, the step trip at 60 Ohm read 130.6 mV at ss_cold, 1.4 mV
       inside the window.
     - minor
     - The zero of R4-1 changes the loop's speed at every load, and one pMOS keeps the dynamic
       shift alike from 60 Ohm to 1.2 kOhm. A second pMOS that cut the zero at full load brought
       the midscale trip back to 137 mV but would have lifted the 1.2 kOhm trip about 12 mV
       above the 120 Ohm one, so it was not kept (``doc/failures/zero_trip_shift.rst``).
     - ``ctrl_range`` (own rows ``step_trip_60ohm``, ``step_trip_120ohm`` and ``step_trip_1k2``,
       108 to 132 mV): 123.3 / 125.1 / 124.3 mV at tt, - / 122.8 / 122.5 mV at ss_cold and
       126.4 / 128.4 / 126.4 mV at ff_hot (60 / 120 / 1200 Ohm), with the decision stage and the
       centred trim of R5-1. At 60 Ohm at ss_cold the rail sits at 1.182 V, out of regulation,
       so no trip is taken (R4-1, pending).
   * - R4-6
     - The zero's step drives CTRL onto its clamp at light load (42 mV of room at ff_hot idle),
       so FB is no longer held and the dynamic trip moves up.
     - serious
     - The zero is sized so that the step-trip rows hold from 60 Ohm to 1.2 kOhm. Since R6-1
       the clamp sits at 0.24 V, 0.23 V under idle CTRL at ff_hot, so at 10 kOhm and idle the
       zero's step at an overshoot near the trip stays above it and only the integrator's ramp
       reaches it.
     - ``loop_loads`` prints CTRL's room above the clamp and its step at a 132 mV overshoot:
       room 1341 / 939 / 521 mV and step 52 / 40 / 86 mV at 60 Ohm / 120 Ohm / 1.2 kOhm at tt,
       and at ff_hot 1216 / 809 / 365 mV and 58 / 43 / 110 mV; 455 / 424 mV at 10 kOhm and idle
       at tt and 282 / 232 mV at ff_hot. ``step_trip_idle`` and ``step_trip_idle_mc`` as R6-1. FB peaks 22 to 41 mV at the edge and stays within
       2.9 mV of its level from 300 ns on at 60 Ohm, 120 Ohm and 1.2 kOhm at every corner. FB's
       hold after a 200 mV step at 10 kOhm and idle is R5-1.
   * - R4-7 to R4-10
     - Faults in the rules of the static comparator: a level taken from the reference
       converter, OVP dropping out at the hand-over, a row of no OVP on a load release, and a
       slow ramp read through FB's lag.
     - serious (R4-10 minor)
     - The static comparator's rules. Not built yet.
     - Listed as ``static_comparator`` in ``signoff/pending``.
   * - R5-1
     - Trimmed at 120 Ohm, the trip read 95 to 105 mV at 10 kOhm and idle, 249 mV at ff_hot
       idle, where CTRL hit its clamp.
     - serious
     - Clamped decision stage, centred trim, a lower clamp (now R6-1).
     - ``ctrl_range`` rows; FB's hold pending.
   * - R5-2
     - The idle loop margin reads 50.9 to 52.3 degrees against the specification's 55.
     - minor
     - None kept: three attempts raised the idle trip at ff_hot above 132 mV.
     - ``loop_pm_idle``, pending.
   * - R6-1
     - At ff_hot idle the zero's step met the 0.30 V clamp before the comparator decided, and
       the trip sat 8 mV high.
     - minor
     - Sinks 31.2/12 um, clamp 0.24 V.
     - ``step_trip_idle``: 113.5 mV at ff_hot; ``step_trip_idle_mc``: 111.5 to 115.0 mV.

Planted faults
--------------

Each planted fault is a slip that a designer could make, applied by signoff to a copy of the
project, and the CI run of 40d82c7 reported each caught.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Fault
     - Slip, and the figure it moves
     - Caught by
   * - ``i2_switch_parity``
     - The I2 switch takes FLAGB instead of SW (schematic and layout script). The trip falls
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
