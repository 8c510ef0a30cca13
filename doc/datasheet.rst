Narsen datasheet
================

Narsen is a trimmed dynamic over-voltage monitor for the 1.2 V core rail of an accelerator
chip, on IHP SG13G2. It watches the rail through the regulator's own error amplifier: an
overshoot ΔV at SENSE pushes ΔV/R1 through the amplifier's integrating capacitor into CTRL,
the follower that drives CTRL gives up that current, and the comparator sets OVP once it exceeds
the trimmed reference current I1 + I2. OVP falls again when the current drops below I1, because
I2 is switched off while OVP is high. With R1 = 60 kOhm the threshold is 0.6 V across five R1
units scaled by the DAC, so it tracks the resistors. The compared node rests a few hundred
millivolts above a decision stage limited to 0.5 uA, so a short overshoot at full load and a
lasting one at light load trip at nearly the same height. After trim the rising trip is 111 to
128 mV from full load to idle, and OVP rises within 122 to 211 ns of a 200 mV step. The monitor
draws about 28 uA from 3.3 V.

CINT reaches CTRL through a zero resistor, 150 kOhm of rppd that a pMOS with its gate on VSS
shorts as CTRL rises with the load. The zero keeps the regulation loop stable at light load,
where the rail pole falls below the crossover, and it nearly vanishes at full load, where FB
must hold through an overshoot.

Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor. The comparator and
the trim DAC are drawn; the other four leaves are schematics. Narsen has no logic block and no
clock.

Pins
----

==============  =========  ================  ==================================================
Pin             Direction  Level             Use
==============  =========  ================  ==================================================
VDD             supply     3.0 to 3.6 V      every block
VSS             ground     0 V               every block
VREF            input      0.6 V             reference, to the amplifier and the current
                                             converter
SENSE           input      1.2 V             top of the R1/R2 divider, tied to the rail
CTRL            output     0.24 to 1.4 V     amplifier output to the power stage, at least
                                             0.45 V in regulation, clamped at 0.24 V
OVP             output     VSS or VDD        high while the rail is over
TRIM4 to TRIM0  input      VSS or VDD        trim code, held by the chip, midscale 10000
==============  =========  ================  ==================================================

Operating conditions
--------------------

=============================  ==========================================================
Condition                      Range
=============================  ==========================================================
Supply VDD                     3.0 to 3.6 V
Temperature                    -20 to 105 C
Reference VREF                 0.6 V, driven through 1 kOhm in the benches
Power stage (benches)          sg13_hv pMOS pass device from VIN (1.62 / 1.8 / 1.98 V),
                               4.7 nF and 120 Ohm on the rail unless a row says otherwise
Loads of the loop              60 Ohm to 10 kOhm and idle (1 MOhm beside the divider) with
                               4.7 nF; 60 Ohm not at ss_cold, where the power stage cannot
                               carry 20 mA
Trim                           at 27 C and 3.3 V on each part, then held
Order of VIN and VDD           VIN present before VDD rises, or rising with it
=============================  ==========================================================

VIN must be present before VDD rises, or rise with it. If VIN arrives later, the rail
overshoots when it comes and OVP stays held low.

The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, rppd and cap_cmim at their worst
case) and ff_hot (3.6 V, 105 C, passives at their best case). Mismatch runs eight fixed seeds
at tt, and six at ff_hot for the step trip at idle.

Characteristics
---------------

The table below holds every row of the specification and of the project, with its minimum,
typical and maximum over the corners and samples of the CI run of 40d82c7. In that run every
whole-circuit bench simulates the comparator ``narsen_cmp`` and the DAC ``narsen_trim`` from the
extraction of their layouts (transistors and wiring capacitance) and the other four leaves from
their schematics with estimated wire loads. Signoff's own table calls these figures "on the
schematic", because four of the six leaves are not drawn. The row ``model_trip`` compares the
Python model with those transistors.

.. include:: datasheet_table.rst

Curves
------

Each figure is drawn by ``make datasheet`` from the files of the CI run of 40d82c7, and its caption
names the run and the source of its figures.

.. figure:: datasheet/trip_codes.png

   Rising trip against trim code at the three corners: the model at every code (lines) and the
   transistors' step-searched trip at codes 0, 16 and 31 (points).

.. figure:: datasheet/trip_temps.png

   Trip after trim at tt against temperature, the code held: the model and the transistors.

.. figure:: datasheet/function.png

   The function bench at tt: the rail and OVP over the supply ramp, the 60 mV step (no trip)
   and the 200 mV step (trip and release).

.. figure:: datasheet/release.png

   The release triangle at tt: the current injected into CTRL and OVP.

.. figure:: datasheet/loop.png

   Gain and phase of the regulation loop at tt, broken in the SENSE wire.

.. figure:: datasheet/margin_loads.png

   Phase margin of the regulation loop against load at the three corners, with 4.7 nF and at
   idle with 47 nF.

.. figure:: datasheet/trip_loads.png

   Step trip after trim against load at the three corners, the code trimmed at 120 Ohm and
   held, idle plotted at 1 MOhm.

.. figure:: datasheet/layout_narsen_cmp.png

   Layout of the comparator ``narsen_cmp``.

.. figure:: datasheet/layout_narsen_trim.png

   Layout of the trim DAC ``narsen_trim``.

Regulation loop and loads
-------------------------

The loop is specified with 4.7 nF on the rail from 60 Ohm (20 mA) to 10 kOhm and at idle
(1 MOhm beside the divider), with at least 55 degrees of margin at every corner. Idle misses it
by 3 to 4 degrees (a row that stands open, ``doc/failures/idle_margin_55.rst``). At ss_cold the
bench power stage cannot carry 60 Ohm: with VIN at 1.62 V and -20 C its driver runs into
triode, the rail stays at 1.18 V with the follower gate at the supply, and no margin or step
trip is taken there. With 47 nF the loop is not specified. At idle it holds only 18.5 to
19.4 degrees (a row that stands open), and runs outside CI on the schematic leaves gave 40 to
48 degrees at 120 Ohm, 1.2 kOhm and 10 kOhm. A 60 mV step at idle with 47 nF still raises no
OVP edge, because the clamp catches CTRL and the loop rings down.

================================  ==============  ==============  ==============
Load, 4.7 nF                      tt              ss_cold         ff_hot
================================  ==============  ==============  ==============
60 Ohm                            93.0 deg        no regulation   94.2 deg
120 Ohm                           95.8 deg        95.2 deg        97.8 deg
1.2 kOhm                          74.0 deg        75.5 deg        71.5 deg
10 kOhm                           65.0 deg        66.4 deg        63.9 deg
idle (1 MOhm)                     52.3 deg        52.0 deg        50.9 deg
================================  ==============  ==============  ==============

The trim is taken at 120 Ohm, and the code is held at every load. The step trip reads:

================================  ==============  ==============  ==============
Load, 4.7 nF                      tt              ss_cold         ff_hot
================================  ==============  ==============  ==============
60 Ohm                            123.3 mV        no regulation   126.4 mV
120 Ohm                           125.1 mV        122.8 mV        128.4 mV
1.2 kOhm                          124.3 mV        122.5 mV        126.4 mV
10 kOhm                           116.2 mV        114.7 mV        117.8 mV
idle (1 MOhm)                     112.7 mV        111.5 mV        113.5 mV
================================  ==============  ==============  ==============

At light load the pass device cannot pull the rail down, the overshoot lasts, and OVP trips
near the static threshold. Near full load the loop pulls the overshoot down within about 1 us,
so the comparator needs a slightly higher step to gather its node charge. The trim centres the
two on 120 mV. At idle at ff_hot CTRL rests 0.23 V above its 0.24 V clamp, so the zero's step
at an overshoot near the trip leaves CTRL above the clamp and FB is held while the comparator
decides. Six mismatch samples at ff_hot, each trimmed on its own at 27 C and 3.3 V, read 111.5
to 115.0 mV at idle (codes 12 to 14). The delay from a 200 mV step reads 167 / 142 / 200 ns at
10 kOhm and 173 / 146 / 211 ns at idle.

FB is held within 3 mV for the whole 6 us after a 200 mV step at 10 kOhm at tt and ss_cold,
for 2.71 us and 5.71 us at idle at tt and ss_cold, but for 0.73 us at 10 kOhm and not at all
at idle at ff_hot. There the zero's step of a lasting 200 mV overshoot, about 0.3 V at idle,
reaches the 0.24 V clamp at once or within a microsecond, after which FB rises toward SENSE/2
while OVP stays high. These rows stand open (``doc/failures/light_load_trip.rst``).

At a 132 mV overshoot the zero steps CTRL down by 38 to 58 mV at 60 Ohm and 120 Ohm and by 72
to 110 mV at 1.2 kOhm, which leaves at least 250 mV above the clamp, and FB stays within
2.9 mV of its level from 300 ns after the edge. A 60 mV step at 10 kOhm settles within 3 mV in
about 10 us with no OVP edge.

Trim
----

Each part is trimmed once, at 27 C and 3.3 V, and the chip then holds the code at the TRIM
pins. The production trim tool (``python3 -m narsen.trim``) does it in four steps:

1. It sets code 16 and searches the lowest rail step that raises OVP, each step its own short
   transient, bracketing the expected trip by ±4 mV and halving to 0.25 mV (seven
   transients). This is the untrimmed trip.
2. It measures the model's parameters at the same condition from block runs, takes the loop's
   response from the highest step that did not trip, and moves the model's offset until its
   midscale trip equals the measurement.
3. It programs the code whose model step trip and model static trip centre on 120 mV, so that
   a short overshoot at full load and a lasting one at light load share the window.
4. It checks that the model's step trip for that code, less one step, does not trip, and that
   one step more does.

At the corner the ``trim`` bench then measures the release ratio on a slow current triangle
into CTRL. A fast pass first finds both thresholds, and the triangle then crosses each at
0.5 uA/ms inside a window around it. A trim run took 20 to 22 transients and 166 to 224 s
on one core in the CI run of 40d82c7, within the plan's 4 minutes but over its 20 transients
in five of its fourteen runs. The model's block runs take 37 to 88 s of it.

A midscale trip that puts 120 mV outside the trim range stops the tool with a message and no
code. One step of the DAC is 1/40 of the threshold, about 3 mV at the rail, and the range is
0.6 to 1.375 times nominal. The ``trim`` bench runs the same tool under signoff and then holds
the code at the corner's supply and temperature.

Model, yield and noise
----------------------

The Python model (``narsen/model.py``, described in ``doc/model.rst``) gives the rising trip at
every code, temperature and supply from block runs at the same corner: R1, IREF, the DAC's
output at every code, the comparator's offset and node charge, and the loop's sensed-current
response after a step. It adds to the static trip R1 · I_T the follower's lag and the node
charge integrated against the decaying overshoot. The ``model`` bench of the CI run of 40d82c7
gave the figures below (comparator and DAC extracted, the other leaves schematic).

==============================================  ==========  ==========  ==========
Figure                                          tt          ss_cold     ff_hot
==============================================  ==========  ==========  ==========
Model step trip at codes 0 / 16 / 31 (mV)       83.7 /      81.6 /      86.4 /
                                                133.8 /     131.3 /     136.8 /
                                                179.9       177.5       183.0
Transistors' step trip at codes 0 / 16 / 31     82.8 /      80.7 /      85.3 /
(mV)                                            134.6 /     132.2 /     137.9 /
                                                182.1       179.4       185.4
Largest difference (``model_trip``, at most     2.125       1.875       2.375
3 mV)
Static trip at code 16, R1 · I_T (mV)           122.9       122.5       123.3
DAC factor at codes 0 / 16 / 31                 0.614 /     0.611 /     0.616 /
                                                1.020 /     1.017 /     1.023 /
                                                1.401       1.398       1.405
Node charge (fC)                                21.5        16.3        29.5
Offset sigma from the kit's figures (nA, and    22.0, 1.32  22.2, 1.46  20.4, 1.12
mV at the rail)
Comparator noise, ``.noise`` estimate (mV rms   0.338       0.350       0.318
at the rail)
Yield within ±12 mV after trim                  100.00%     100.00%     100.00%
Yield within ±6 mV after trim                   65.41%      71.33%      59.55%
==============================================  ==========  ==========  ==========

The yield comes from 10,000 draws with a fixed seed at the corner's process, each with an
offset drawn from the sigma above, a temperature from -20 to 105 C, a supply from 3.0 to 3.6 V
and a reading error of the trim search, trimmed as the production trim does it. It covers code
quantisation, offset, temperature and supply. It does not cover the DAC's own mismatch, a drift
of the offset with temperature, or the noise. The step trip at 120 Ohm is judged against
120 mV, and the centred code puts it about 5 mV above, so the ±6 mV yield falls to 60 to 71%
while the ±12 mV yield stays at 100%. Over temperature the model's trip after trim at tt moves
from 124.1 mV at -20 C to 125.4 mV at 105 C, and the transistors read 124.6, 125.1 and
126.3 mV at -20, 27 and 105 C, 0.3 mV over the stretch row's 126 mV at 105 C.

The noise is an estimate from ``.noise``, because ngspice's devices make no noise in a
transient. It is the comparator's input-referred current noise at its rising threshold
(5.63 / 5.33 / 5.81 nA rms from 10 Hz to a noise bandwidth of 8.6 / 9.0 / 7.7 MHz) times R1.

Set beside the eight mismatch samples of the same run, the offset sigma of 22.0 nA at tt
compares with the release ratio's spread, which the mirror offset sets: 0.235 to 0.263, a
sample sigma of 0.0096, or 26 nA at 0.375 per uA. Eight samples leave that sigma uncertain by
about a factor of 1.5 either way, and 30 seeds of the comparator's block bench gave about 30 nA
(``doc/mismatch.rst``). The untrimmed trip spreads more, 132.4 to 136.1 mV with a sample
sigma of 1.5 mV against the model's 1.32 mV, because it also carries the mismatch of the DAC's
units and of the reference converter, which the comparator's offset leaves out and the trim
removes. After trim the samples read 123.2 to 126.7 mV, with codes 12 to 14.

Planted faults
--------------

Each planted fault is a patch that signoff applies to a copy of the project. Its first lines
say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Fault
     - Slip
     - Caught by
   * - ``i2_switch_parity`` (circuit)
     - The I2 switch takes FLAGB instead of SW, in the schematic and in the layout script alike,
       so I2 joins the threshold only after the trip.
     - ``function_tt`` in ``signoff/narsen.toml``, which reads 0 against at least 1.
   * - ``trim_bits_swapped`` (circuit)
     - The steering switches of bits 3 and 4 take each other's trim lines, in the schematic and
       in the layout script alike. It moves the model's DAC factor at code 16
       (``dac_factor_code16``) from 1.020 to 0.817 (DAC block run at tt, schematic) and the
       trim range with it.
     - ``trim_law`` in ``signoff/narsen_trim.toml``: 13.58 to 13.64 LSB at the three corners
       against at most 0.5 LSB.
   * - ``cmp_dummy_drain`` (layout)
     - A dummy's drain in the comparator's pMOS mirror row is wired to MID.
     - LVS in ``signoff/narsen_cmp.toml``, which finds 20 pMOS in the layout against 19 in
       the schematic.

The CI run of 40d82c7 applied all three and reported each caught. Narsen has no logic block,
so it has no logic fault.

Open items
----------

In the CI run of 40d82c7 the rising trip after trim and the delay from a 200 mV step are met
at every corner from 60 Ohm to idle, where the bench regulates, and the step trip at idle on
six mismatch samples at ff_hot. FB's hold after a 200 mV step is met at 120 Ohm at every
corner and at 10 kOhm and idle at tt and ss_cold, and missed at 10 kOhm and idle at ff_hot.
The loop margin of 55 degrees is met from 60 Ohm to 10 kOhm and missed at idle. The whole
circuit's configuration ends SIGNOFF OPEN and the two drawn blocks' end SIGNOFF PASS. Six rows
stand in ``signoff/pending`` with their best figures: FB's hold at 10 kOhm and at idle
(``doc/failures/light_load_trip.rst``), the loop margin at idle (50.9 to 52.3 degrees against
55, after three recorded attempts in ``doc/failures/idle_margin_55.rst``), the loop margin at
idle with 47 nF (18.5 to 19.4 degrees against 45, after three recorded attempts in
``doc/failures/idle_47n_margin.rst``), and the loop margin and the step trip at 60 Ohm at
ss_cold, where the bench power stage cannot carry the load
(``doc/failures/heavy_load_supply_range.rst``). The list also holds analyses that no row
covers: the DC operating point without the nodeset and at the crossings, the block benches
and the whole circuit at the crossings, the rail's offset in the mismatch samples, the
definition of the saturation margins that the trim prints, the trim's count of transients and
the stretch row across temperature. The static over-voltage comparator and the drawing of the
other four leaves are not built yet, so a slow over-voltage is not reported.

The midscale trip reads about 135 mV and the trim takes code 13 (12 to 14 across the samples),
which leaves 36 to 42 mV of the DAC's range below the trimmed code for mismatch.

Making the figures
------------------

The figures and the table of results are generated from a finished sign-off run. Run
``signoff run signoff/narsen.toml`` first (``.ci/run`` does), then::

    make datasheet RUN="CI run of 40d82c7"

This builds the layouts, reads ``build/signoff/narsen`` (set ``SIGNOFF_BUILD`` to read another
folder) and writes the figures to ``doc/datasheet/`` and the table to
``doc/datasheet_table.rst``. ``RUN`` names the run in every caption and in the first lines of
the table. A missing input file stops the script with its name, and nothing is written until
every input is present.
