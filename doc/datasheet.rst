Narsen datasheet
================

Narsen is a trimmed dynamic over-voltage monitor for the 1.2 V core rail of an accelerator
chip, on IHP SG13G2. It watches the rail through the regulator's own error amplifier: an
overshoot ΔV at SENSE pushes ΔV/R1 through the amplifier's integrating capacitor into CTRL,
the follower that drives CTRL gives up that current, and the comparator sets OVP once it exceeds
the trimmed reference current I1 + I2. OVP falls again when the current drops below I1, because
I2 is switched off while OVP is high. With R1 = 60 kOhm the threshold is 0.6 V across five R1
units scaled by the DAC, so it tracks the resistors. After trim the rising trip is 120 mV, and
OVP rises within about 130 ns of a 200 mV step. The monitor draws about 26 uA from 3.3 V.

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
CTRL            output     0.45 to 1.4 V     amplifier output to the power stage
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
                               4.7 nF and 120 Ohm on the rail
Trim                           at 27 C and 3.3 V on each part, then held
=============================  ==========================================================

The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, rppd and cap_cmim at their worst
case) and ff_hot (3.6 V, 105 C, passives at their best case). Mismatch runs eight fixed seeds
at tt.

Characteristics
---------------

The table below holds every row of the specification and of the project, with its minimum,
typical and maximum over the corners and samples of the CI run of f732abb. In that run every
whole-circuit bench simulates the comparator ``narsen_cmp`` and the DAC ``narsen_trim`` from the
extraction of their layouts (transistors and wiring capacitance) and the other four leaves from
their schematics with estimated wire loads. Signoff's own table calls these figures "on the
schematic", because four of the six leaves are not drawn. The row ``model_trip`` compares the
Python model with those transistors.

.. include:: datasheet_table.rst

Curves
------

Each figure is drawn by ``make datasheet`` from the files of the CI run of f732abb, and its caption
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

.. figure:: datasheet/layout_narsen_cmp.png

   Layout of the comparator ``narsen_cmp``.

.. figure:: datasheet/layout_narsen_trim.png

   Layout of the trim DAC ``narsen_trim``.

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
3. It programs the code whose model trip is nearest 120 mV.
4. It checks that 117 mV does not trip and 123 mV does (one step either side).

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
charge integrated against the decaying overshoot. The ``model`` bench of the CI run of f732abb
gave the figures below (comparator and DAC extracted, the other leaves schematic).

==============================================  ==========  ==========  ==========
Figure                                          tt          ss_cold     ff_hot
==============================================  ==========  ==========  ==========
Model step trip at codes 0 / 16 / 31 (mV)       85.8 /      85.3 /      85.9 /
                                                136.2 /     135.6 /     136.2 /
                                                182.9       182.3       182.9
Transistors' step trip at codes 0 / 16 / 31     85.2 /      84.9 /      85.3 /
(mV)                                            136.3 /     135.7 /     136.4 /
                                                183.3       182.6       183.2
Largest difference (``model_trip``, at most     0.625       0.375       0.625
3 mV)
Static trip at code 16, R1 · I_T (mV)           123.4       123.1       123.5
DAC factor at codes 0 / 16 / 31                 0.614 /     0.611 /     0.615 /
                                                1.020 /     1.017 /     1.023 /
                                                1.401       1.398       1.405
Node charge (fC)                                82.1        78.6        84.0
Offset sigma from the kit's figures (nA, and    27.8, 1.67  28.0, 1.84  25.9, 1.42
mV at the rail)
Comparator noise, ``.noise`` estimate (mV rms   0.319       0.329       0.301
at the rail)
Yield within ±12 mV after trim                  100.00%     100.00%     100.00%
Yield within ±6 mV after trim                   100.00%     100.00%     100.00%
==============================================  ==========  ==========  ==========

The yield comes from 10,000 draws with a fixed seed at the corner's process, each with an
offset drawn from the sigma above, a temperature from -20 to 105 C, a supply from 3.0 to 3.6 V
and a reading error of the trim search, trimmed as the production trim does it. It covers code
quantisation, offset, temperature and supply. It does not cover the DAC's own mismatch, a drift
of the offset with temperature, or the noise. Over temperature the model's trip after trim at
tt moves from 121.2 mV at -20 C to 119.6 mV at 105 C, and the transistors read 121.1, 120.6 and
119.6 mV at -20, 27 and 105 C.

The noise is an estimate from ``.noise``, because ngspice's devices make no noise in a
transient. It is the comparator's input-referred current noise at its rising threshold
(5.31 / 5.02 / 5.49 nA rms from 10 Hz to a noise bandwidth of 8.8 / 9.3 / 7.9 MHz) times R1.

Set beside the eight mismatch samples of the same run, the offset sigma of 27.8 nA at tt
compares with the release ratio's spread, which the mirror offset sets: 0.226 to 0.282, a
sample sigma of 0.0163, or 43 nA at 0.375 per uA. Eight samples leave that sigma uncertain by
about a factor of 1.5 either way, and 30 seeds of the comparator's block bench gave about 30 nA
(``doc/mismatch.rst``). The untrimmed trip spreads more, 131.9 to 143.6 mV with a sample
sigma of 3.7 mV against the model's 1.67 mV, because it also carries the mismatch of the DAC's
units and of the reference converter, which the comparator's offset leaves out and the trim
removes. After trim the samples read 117.9 to 120.6 mV, with codes 8 to 12.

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
     - The I2 switch takes the inverted flag, in the schematic and in the layout script alike,
       so I2 joins the threshold only after the trip and the monitor trips near 30 mV.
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
     - LVS in ``signoff/narsen_cmp.toml``, which finds 14 pMOS in the layout against 13 in
       the schematic.

The CI run of f732abb applied all three and reported each caught. Narsen has no logic block,
so it has no logic fault.

Open items
----------

Every row of the specification is met in the CI run of f732abb, and the three configurations
end SIGNOFF PASS. The project's list ``signoff/pending`` still holds analyses that no row
covers: the bench loop's ringing at light load, the step trip at 60 Ohm at ss_cold (130.6 mV, 1.4 mV
inside the window), the DC operating point at the crossings and at
-20 C and 3.3 V on the slow process, the block benches at the crossings, the rail's offset in
the mismatch samples and the clamp's current in one mismatch sample at ff_hot. A trim run took
265 to 408 s in that run with the other benches sharing the machine, over the plan's budget of
4 minutes. The model's block runs take 33 to 61 s of it. Alone on the machine, a trim run
at ss_cold with seed 3 took 325 s, 122 s of it in the release triangle.

Making the figures
------------------

The figures and the table of results are generated from a finished sign-off run. Run
``signoff run signoff/narsen.toml`` first (``.ci/run`` does), then::

    make datasheet RUN="CI run of f732abb"

This builds the layouts, reads ``build/signoff/narsen`` (set ``SIGNOFF_BUILD`` to read another
folder) and writes the figures to ``doc/datasheet/`` and the table to
``doc/datasheet_table.rst``. ``RUN`` names the run in every caption and in the first lines of
the table. A missing input file stops the script with its name, and nothing is written until
every input is present.
