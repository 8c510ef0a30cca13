Trip model
==========

The model in ``narsen/model.py`` predicts the rising trip of the monitor at any trim code,
temperature and supply from parameters that block runs measure at the same corner. The
production trim takes its code from it, and the ``model`` bench compares it with the
transistors.

Static trip
-----------

A slow overshoot ΔV drives ΔV/R1 through CINT into CTRL, and the comparator trips once that
current reaches the compared current

    I_T(code) = IREF · D(code) + I_off

where IREF is the reference current (0.6 V over the five R1 units of the string), D is the DAC
factor, (24 + code)/40 in the design, and I_off is the comparator's offset referred to its
input. The static trip is R1 · I_T.

Step trip
---------

A step is judged earlier than a slow overshoot, because the loop pulls the rail back while the
comparator decides. After a step ΔV the follower's current drops by ΔV · h(t), where h is the
sensed current per volt of step. Its final value would be 1/R1, but it rises within a few tens
of nanoseconds, overshoots 1/R1 by about five percent and then falls as the rail comes down:
to 90% of its peak within 0.15 us, to half at 1.0 us and to a quarter at 2.4 us at tt (``model``
bench of the CI run of cc82787, codes 0, 16 and 31 alike; the loop has not changed since). The zero in series with CINT steps
CTRL at the edge, so the fall starts at once. Without it h held near its peak for about 200 ns.
The decay time from half to a quarter of the peak is 1.98 / 2.43 / 1.65 us at tt / ss_cold /
ff_hot. The comparator's node integrates the excess of the sensed current over I_T and trips
once that charge reaches the node charge Q, so the step trip is the lowest ΔV for which

    max over t of  ∫ (ΔV · h(t) − I_T)⁺ dt  ≥  Q

with the integral clamped at zero while the current is below the threshold. For a sensed
current that decays as exp(−t/τ) from ΔV/R1, this gives the closed form

    ΔV = V_T + √(2 Q R1 V_T / τ),   V_T = R1 · I_T

which ``model.exponential_shift`` keeps for reference. The measured h is not an exponential:
with that decay time and the measured node charge, the closed form puts the step trip at code
16 at 135.6 / 132.8 / 138.9 mV against the model's 133.8 / 131.3 / 136.8 mV and the
transistors' 134.6 / 132.2 / 137.9 mV (``model`` bench of the CI run of 40d82c7), so the model
integrates the measured response. The bench prints the trip in three terms: the static trip, the follower's lag
(I_T over the peak of h, less the static trip, negative where h overshoots 1/R1) and the
node-charge term (the rest).

Parameters
----------

Every parameter comes from a block run at the corner's process, temperature and supply. No
figure is typed in or kept from an earlier run.

=====================  ===========================================================================
Parameter              Block run
=====================  ===========================================================================
R1                     the amplifier's divider with FB held at 0.6 V, SENSE at 1.2 and 1.3 V
IREF                   the string voltage RSTR over 5 R1, from the reference converter closed on
                       its own loop with VREF through 1 kOhm
D(code)                the DAC at every code, biased by the reference converter, its outputs
                       held at the comparator's SNS level
I_off                  the comparator's rising threshold with the DAC at code 16 and CTRL at its
                       regulation level, TRIP held 50 mV above the decision stage's threshold,
                       below the clamp XFP's conduction, less I1 + I2 of the DAC run at code 16
h(t)                   the whole circuit at code 31, one step just under the trip (1.05 times the
                       nominal static trip of codes 0, 16 and 31 at the corner, of code 16 at the
                       other conditions), the follower's drain current against time
Q                      the comparator block driven by a current shaped as h, the lowest peak that
                       trips it found by halving (see below), and the excess charge of that peak
σ(I_off)               the kit's mismatch figures (``sg13g2_moshv_mismatch.lib``: threshold 7 mV·um
                       and current factor 0.5% for the nMOS, 4.5 mV·um and 0.4% for the pMOS) with
                       gm and ids of the sink pair XM10/XM11 and the sense pair XM7/XM8 at the
                       threshold (``narsen/noise.py``)
noise                  ``.noise`` of the comparator at its rising threshold, input-referred current
                       integrated from 10 Hz to the noise bandwidth (π/2 times the -3 dB frequency of
                       the current gain into the held TRIP node)
=====================  ===========================================================================

The noise is an estimate from ``.noise``, because ngspice's devices make no noise in a
transient. The model refers it to the rail by R1.

The node charge takes the most runs of a set. The first run drives the comparator with a peak
of twice the threshold, and it must trip, because the lowest peak that trips sits near 1.3
times the threshold. The excess charge that its input has carried when OVP rises is more than
Q, because the input keeps charging the node while it slews and while the decision stage
turns, so the halving starts between the peaks whose excess charge is that charge and half of
it. The decision stage's fixed delay takes several times Q at that large overdrive, so the
first bracket can lie wholly above the trip: as soon as a middle trips, the bracket's bottom
is run, and while it trips the bracket moves down to the peak whose excess charge is half of
the bottom's. The halving stops once the bracket is 0.3% of the threshold wide (0.4/2⁷ of the
threshold). An end of the bracket that no run has confirmed is then run, and a run that
contradicts it opens the bracket to the threshold or to the first run's peak. Each run stops
at the trip, or 0.5 us after its input has fallen below the threshold for the last time,
because the node only discharges after that. In the CI run of 40d82c7 a set took ten or
eleven runs, and Q came out as 16.3 to 29.5 fC across the corners and the sets, where it was
about 94 fC with the plain inverter (CI run of cc82787).

The bench measures a full set at the corner's own temperature and supply, and sets with one
response at -20, 27 and 105 C (3.3 V) and at 3.0 and 3.6 V (27 C). Between them the model
interpolates the trip quadratically in temperature and linearly in supply. The parameters go
through ``params.json`` in the bench's folder, which ``model.load`` checks: a missing file, a
missing entry, a wrong number of DAC codes or a garbled loop response stops the bench.

Yield
-----

``model.monte_carlo`` draws 10,000 parts with seed 1. Each part gets an offset from σ(I_off),
a temperature from -20 to 105 C, a supply from 3.0 to 3.6 V and a reading error of the trim
search (uniform over its 0.25 mV resolution). It is trimmed at 27 C and 3.3 V as the production
trim does it, and its trip with the code held is compared with 120 mV. The bench prints the
share inside ±12 mV (the specification's window) and inside ±6 mV (the stretch window).
The code is chosen as the production trim chooses it, centred on the static trip and the step
trip, so the step trip at 120 Ohm sits about half their difference above 120 mV. The
draw covers code quantisation, offset, temperature and supply. It does not cover the DAC's own
mismatch, the offset's drift with temperature or the noise, which the bench prints beside it.

Production trim
---------------

``narsen/trim.py`` searches the step trip at code 16 at 27 C and 3.3 V, measures the model's
parameters at the same condition (block runs of the design at the run's process, without a
mismatch draw, and the loop's response from the highest midscale step that did not trip),
finds the offset that brings the model's midscale trip onto the measurement, and takes the
code whose model step trip and model static trip have their mean nearest 120 mV. A lasting
overshoot at light load trips near the static trip and a short one near full load at the step
trip, so the centred code shares the window between them. It then programs the pins, checks
that the model's step trip for that code lies within one step either side, starts the search
at the corner from that trip, and holds the code at the corner. A midscale trip that puts
120 mV outside the trim range stops the tool with a message and no code.

Run it at one corner outside signoff with::

    python3 -m narsen.trim --corner ss_cold --seed 3

It simulates the schematic cells unless you give ``--netlist`` (for example the extracted
cells that a signoff run wrote, ``build/signoff/narsen/spec/trim/tt/cells.spice``). The
``trim`` bench runs the same code under signoff.

A step run ends where OVP rises, since only whether it trips matters. A step that does not
trip runs the whole 2.5 us in the midscale search, because the highest of them gives the model
its loop response. Elsewhere, at the bench's own 120 Ohm load, it ends once the comparator's
TRIP node is back above 0.85 VDD at least 1 us after the step, since the sensed current falls
below the threshold within about 0.5 us of the step and decays from there. Every step run of a
code starts from the operating point of that code's first run (a ``.nodeset`` of every node
voltage), which spares ngspice its gmin stepping.

The release triangle takes two transients. A fast pass ramps the current into CTRL at
20 uA/ms from 0.6 to 1.5 times the nominal threshold (2 uA · (24 + code)/40) and from 0.5 to
0.05 times it, and reads both thresholds, the rise high and the fall low by up to
√(2 Q dI/dt) (63 nA for 100 fC). The slow triangle then crosses each threshold at 0.5 uA/ms
inside a window that covers that error with 30 nA to spare on the approach and 15 nA beyond,
and moves fast elsewhere. Each slow edge must come at least 20 nA into its window's ramp. If
one does not, the triangle is run again with windows four times as wide, and if it still does
not, the tool fails. The ratio, both thresholds, CTRL and the saturation margins are read off
the slow triangle, as before.

Running the model
-----------------

The ``model`` bench (``python3 -m narsen.model_bench``) runs under signoff at each corner. It
prints ``trip_error_mv`` (the largest difference between the model's step trip and the
transistors' step-searched trip at codes 0, 16 and 31), the model's, the static and the
transistors' trips at those codes, the DAC factors, ``noise_mv_rms``, ``offset_sigma_mv`` and
the two yields, and writes ``trip_codes.csv`` and ``trip_temps.csv`` for the datasheet. With a
parameter file at hand, ``python3 -m narsen.model build/.../params.json --set 27C_3.3V``
prints the model's figures again without a simulation.
