# Narsen

Narsen is a trimmed dynamic over-voltage monitor for the 1.2 V core rail of an accelerator chip, on IHP SG13G2. It watches the rail through the regulator's own error amplifier. The amplifier integrates on CINT, which runs from FB to the amplifier output CTRL, so FB stays at the 0.6 V reference and an overshoot ΔV at the top of the divider pushes ΔV/R1 through CINT into CTRL. The output stage is an nMOS source follower with a fixed sink, so the follower's drain current drops by that amount. The comparator mirrors the follower's drain current, adds the trimmed reference currents I1 and I2, and compares the sum with a replica of the sink. OVP rises when ΔV/R1 exceeds I1 + I2 and falls when it drops below I1, because I2 is switched off while OVP is high. With R1 = 60 kOhm and I1 + I2 = 2 uA the trip is a 120 mV overshoot, and every current is a copy of 0.6 V across five R1 units, so the threshold tracks the resistors. The compared node TRIP rests a few hundred millivolts above a decision stage limited to 0.5 uA, clamped there by a pMOS, so an overshoot that lasts only as long as the loop lets it trips at nearly the same height as one that stays at light load.

CINT reaches CTRL through a zero resistor: 150 kOhm of rppd, which a pMOS with its gate on VSS shorts as CTRL rises with the load. The zero keeps the regulation loop stable where the rail pole falls below the crossover at light load, and it nearly vanishes at full load, where FB must hold through an overshoot. The current through CINT is still ΔV/R1 while FB is held, so the sensing is unchanged.

Beyond about 240 mV the overshoot current exceeds the sink and the follower cuts off. A pull-down on CTRL, driven from a replica of the follower, then takes over, so the loop does not drive the rail the wrong way for steps up to 600 mV. At power-up the start-up sequencer `narsen_start` holds the follower gate low and the clamp off until the reference current is up, releases the amplifier into a soft start, and holds OVP low until the comparator's reference legs have their headroom, whatever the order of VDD and VREF. While the supply is still too low to carry the rail, the follower gate sits at VDD and the soft start is held back, so on a slow supply ramp the rail follows what the supply allows and does not overshoot when it catches up. VIN, the supply of the power stage, must be present before VDD rises, or rise with it. If VIN arrives later, the rail overshoots when it comes and OVP stays held low.

Every device of the monitor is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor, on one 3.0 to 3.6 V supply, from -20 to 105 C.

Narsen has no logic block: the trim code is held at the five TRIM pins by the chip, and the monitor has no clock. The project therefore has no logic bench, no OpenROAD flow and no planted logic fault.

```
 SENSE ──R1──┬── FB ──► [EA: folded cascode, pMOS in] ──► [OUT: Miller CS stage] ──► follower gate
             R2   │                ▲ VREF                                               │
             │    └── CINT ── RZ ──┼──────────────────────────────── CTRL ◄── follower source
            VSS                    │                                  │
 VREF ──► [IREF: symmetrical OTA, pMOS, 5 x R1 string] ── PBIAS ──► EA, OUT, CMP, TRIM
 follower drain = SNS ──► [CMP: M7 diode + I1 + switched I2, cascoded M8 vs cascoded M11, inverter] ──► OVP
                          [TRIM: 5-bit DAC from PBIAS, 1:3 split] ── I1, I2 ──┘
 PBIAS, SU, EAO ──► [START: reference alive, dummy I2 leg, soft-start ramp held at the ceiling] ── HOLD, SS, OVPHOLD ──► OUT, EA, CMP
```

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | every block |
| VSS | ground | 0 V | every block |
| VREF | input | 0.6 V | reference, to the amplifier and the current converter |
| SENSE | input | 1.2 V | top of the R1/R2 divider, tied to the rail |
| CTRL | output | 0.24 to 1.4 V | amplifier output to the power stage, at least 0.45 V in regulation; its clamp holds 0.24 V during a lasting overshoot |
| OVP | output | VSS or VDD | high while the rail is over |
| TRIM4 to TRIM0 | input | VSS or VDD | trim code, midscale 10000 |

## Results

The figures below come from the CI run of revision 40d82c7 (`.ci/run` in a fresh clone) on 2026-12-26. In that run every whole-circuit bench simulates the comparator `narsen_cmp` and the trim DAC `narsen_trim` from the extraction of their drawn layouts (transistors and wiring capacitance), and the other four leaves (`narsen_iref`, `narsen_ea`, `narsen_out`, `narsen_start`) from their schematics with estimated wire loads. `signoff` calls these figures "on the schematic", because four of the six leaves are not drawn. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, passives wcs) and ff_hot (3.6 V, 105 C, passives bcs). The row `model_trip` compares the Python model with those transistors. That run ended SIGNOFF OPEN for the whole circuit, with six open rows that stand in `signoff/pending` (below), and SIGNOFF PASS for each drawn block. `doc/datasheet.rst` is the datasheet, with every row's minimum, typical and maximum and the main curves.

The specification's rows name no load. The rising trip after trim and the delay from a 200 mV step are met at every corner from 60 Ohm to idle (1 MOhm beside the divider), where the bench regulates; at 60 Ohm at ss_cold the bench power stage does not. At idle at ff_hot the trip is also met on six mismatch samples, each trimmed on its own. FB's hold after a 200 mV step is met at 120 Ohm at every corner and at 10 kOhm and idle at tt and ss_cold: at 10 kOhm and idle at ff_hot it is missed. The loop phase margin of 55 degrees is met from 60 Ohm to 10 kOhm and missed at idle (52.3 / 52.0 / 50.9 deg).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Rising trip after trim (120 Ohm) | 108 to 132 mV | 125.1 mV | 122.8 mV | 128.4 mV |
| Release-to-trip current ratio | 0.21 to 0.29 | 0.252 | 0.252 | 0.252 |
| Delay from a 200 mV step (120 Ohm) | at most 500 ns | 145 ns | 123 ns | 171 ns |
| OVP edges for a 60 mV step | 0 | 0 | 0 | 0 |
| Function (regulates, ignores 60 mV, trips on 200 mV, releases) | 1 | 1 | 1 | 1 |
| Supply current in regulation | at most 35 uA at tt | 28.0 uA | 25.8 uA | 30.6 uA |
| Regulation loop phase margin (120 Ohm) | at least 55 deg | 95.8 deg at 92 kHz | 95.2 deg at 73 kHz | 97.8 deg at 115 kHz |
| Phase margin at the amplifier input | at least 55 deg | 67.6 deg at 6.5 MHz | 72.8 deg at 6.8 MHz | 62.1 deg at 5.6 MHz |
| Reference-current loop phase margin | at least 55 deg | 81.1 deg | 79.3 deg | 83.1 deg |
| FB held within 3 mV after a 200 mV step (120 Ohm) | at least 2 us | 5.0 us | 5.0 us | 5.0 us |
| Reference current settled after the ramp | at most 50 us | 1.09 us | 1.09 us | 1.19 us |
| Trip at midscale before trim (reported) | none | 134.6 mV | 134.1 mV | 135.4 mV |
| Model trip against the transistors | within 3 mV | 2.13 mV | 1.88 mV | 2.38 mV |

The trip, the delay and FB's hold across loads, with the code trimmed at 120 Ohm and held, 4.7 nF on the rail and OVP watched 2.5 us from 60 Ohm to 1.2 kOhm and 6 us at 10 kOhm and idle (`ctrl_range`, and `idle_trip` for the samples, each trimmed at 27 C and 3.3 V on its own):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Step trip after trim at 60 Ohm | 108 to 132 mV | 123.3 mV | no regulation | 126.4 mV |
| Step trip after trim at 120 Ohm | 108 to 132 mV | 125.1 mV | 122.8 mV | 128.4 mV |
| Step trip after trim at 1.2 kOhm | 108 to 132 mV | 124.3 mV | 122.5 mV | 126.4 mV |
| Step trip after trim at 10 kOhm | 108 to 132 mV | 116.2 mV | 114.7 mV | 117.8 mV |
| Step trip after trim at idle | 108 to 132 mV | 112.7 mV | 111.5 mV | 113.5 mV |
| Step trip after trim at idle, six mismatch samples, each trimmed on its own | 108 to 132 mV | | | 111.5 to 115.0 mV |
| Delay from a 200 mV step at 10 kOhm | at most 500 ns | 167 ns | 142 ns | 200 ns |
| Delay from a 200 mV step at idle | at most 500 ns | 173 ns | 146 ns | 211 ns |
| FB held after a 200 mV step at 10 kOhm | at least 2 us | 6.0 us | 6.0 us | 0.73 us |
| FB held after a 200 mV step at idle | at least 2 us | 2.71 us | 5.71 us | 0 us |

The regulation loop across loads, with 4.7 nF on the rail unless the row says otherwise (`loop_loads`, `light_step`):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Phase margin at 60 Ohm | at least 55 deg | 93.0 deg at 47 kHz | no regulation | 94.2 deg at 58 kHz |
| Phase margin at 120 Ohm | at least 55 deg | 95.8 deg at 92 kHz | 95.2 deg at 73 kHz | 97.8 deg at 115 kHz |
| Phase margin at 1.2 kOhm | at least 55 deg | 74.0 deg at 319 kHz | 75.5 deg at 283 kHz | 71.5 deg at 350 kHz |
| Phase margin at 10 kOhm | at least 55 deg | 65.0 deg at 224 kHz | 66.4 deg at 220 kHz | 63.9 deg at 204 kHz |
| Phase margin at idle (1 MOhm) | at least 55 deg | 52.3 deg at 46 kHz | 52.0 deg at 47 kHz | 50.9 deg at 37 kHz |
| Phase margin at idle with 47 nF | at least 45 deg | 19.4 deg | 19.2 deg | 18.5 deg |
| OVP edges for a 60 mV step at 10 kOhm | 0 | 0 | 0 | 0 |
| Rail within 3 mV after a 60 mV step at 10 kOhm | at most 50 us | 10.1 us | 10.0 us | 10.7 us |

CTRL sits 1341 / 939 / 521 / 455 / 424 mV above the clamp level at 60 Ohm, 120 Ohm, 1.2 kOhm, 10 kOhm and idle at tt, and 232 mV at idle at ff_hot. A 132 mV overshoot steps it down by 52 / 40 / 86 mV at 60 Ohm, 120 Ohm and 1.2 kOhm at tt (110 mV at 1.2 kOhm at ff_hot). FB peaks 22 to 41 mV at that edge and is back within 2.9 mV of its level from 300 ns after it at every one of those loads and corners (`loop_loads`).

The project's other rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| No OVP for a 60 mV step at idle load with 47 nF | 0 | 0 | 0 | 0 |
| Clamp current in idle regulation | at most 10 nA | 0.00002 nA | 0.00000004 nA | 0.013 nA |
| Static trip shift with CTRL at its floor or at 1.4 V | at most 3 mV | 2.16 mV | 2.45 mV | 1.66 mV |
| Rail rise after a 400 mV step | at most 50 mV | 8.9 mV | 10.1 mV | 7.4 mV |
| Rail rise after a 600 mV step | at most 50 mV | 21.0 mV | 21.6 mV | 20.2 mV |
| OVP high after the 600 mV step has gone | 0 | 0 | 0 | 0 |
| Rail back within 3 mV after a 10 to 5 mA release | at most 20 us | 8.7 us | 10.5 us | 8.4 us |
| Rail peak over 1.2 V, supply rising in 1 us | -30 to 60 mV | 11.7 mV | 11.3 mV | 12.4 mV |
| Rail peak over 1.2 V, supply rising in 100 us | -30 to 60 mV | 15.8 mV | 16.8 mV | 13.7 mV |
| Rail peak over 1.2 V, supply rising in 1 ms | -30 to 60 mV | 4.0 mV | 3.7 mV | 7.8 mV |
| Rail peak over 1.2 V, VREF 20 us before the supply | -30 to 60 mV | 11.8 mV | 11.3 mV | 12.7 mV |
| Rail peak over 1.2 V, VREF 20 us late, rising in 1 us | -30 to 60 mV | 11.7 mV | 11.3 mV | 12.1 mV |
| Rail peak over 1.2 V, VREF 20 us late, rising in 10 us | -30 to 60 mV | 12.0 mV | 11.3 mV | 12.9 mV |
| OVP edges on 1 us, 100 us and 1 ms supply ramps and with VREF first | 0 | 0 | 0 | 0 |

The drawn blocks' own rows, on their extracted netlists alone, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Comparator delay from a 3.33 uA current step (`cmp_delay`) | at most 250 ns | 136.5 ns | 106.9 ns | 172.4 ns |
| DAC current at codes 0 and 31 against its law (`trim_law`) | at most 0.5 LSB | 0.061 LSB | 0.050 LSB | 0.067 LSB |

The comparator covers 8958 um2 and the DAC 7019 um2, as LVS measures them; each has zero DRC errors and an LVS match. In regulation at tt the leaves draw 3.10 uA (`narsen_iref`), 4.00 uA (`narsen_ea`), 4.10 uA (`narsen_out`), 14.46 uA (`narsen_cmp`), 0.71 uA (`narsen_trim`) and 1.63 uA (`narsen_start`).

Mismatch runs eight fixed seeds at tt, with the comparator and the DAC extracted, in the same CI run:

| Row | Limit | Eight samples |
|---|---|---|
| Rising trip after trim | 108 to 132 mV | 123.2 to 126.7 mV |
| Release-to-trip current ratio | 0.21 to 0.29 | 0.235 to 0.263 |
| Delay from a 200 mV step | at most 500 ns | 141.0 to 146.7 ns |
| OVP edges for a 60 mV step | 0 | 0 in every sample |
| Trip at midscale before trim (reported) | none | 132.4 to 136.1 mV |

The comparator's compared node TRIP rests one VSG of the clamp XFP above the decision stage's source, a few hundred millivolts above its threshold, so the overshoot current no longer has to swing TRIP and MID across most of the supply: the model's node charge is about 16 to 30 fC, where it was about 94 fC with a plain inverter. The step trip at 120 Ohm sits 12.4 / 11.3 / 14.9 mV above the trip at idle, where the overshoot lasts and OVP trips near the static threshold, and the production trim takes the code that centres the model's step trip and static trip on 120 mV: 13 at the three corners and 12 to 14 across the samples at tt and at ff_hot. At idle CTRL rests 0.23 V above its 0.24 V clamp at ff_hot, so the zero's step at an overshoot near the trip stays above the clamp and FB is held while the comparator decides (`doc/failures/idle_trip_clamp_race.rst`). The model's trip at codes 0, 16 and 31 is 83.7 / 133.8 / 179.9 mV at tt against 82.8 / 134.6 / 182.1 mV on the transistors. Its yield after trim over 10,000 draws of offset, temperature and supply is 100% within ±12 mV and 65 / 71 / 60% within ±6 mV, because the centred code puts the 120 Ohm step trip about 5 mV above 120 mV. The comparator's noise, a `.noise` estimate, is 0.34 / 0.35 / 0.32 mV rms at the rail. A trim run took 20 to 22 transients and 166 to 224 s on one core while the other benches of the run shared the machine's 8 cores, within the plan's 4 minutes but over its 20 transients in five of its fourteen runs; the whole `.ci/run` took 22.9 minutes. The trip across temperature at typical process (a stretch row, 114 to 126 mV) is 124.6 to 126.3 mV, 0.3 mV over at 105 C.

Six rows stay open in `signoff/pending`. FB's hold after a 200 mV step misses at 10 kOhm and at idle at ff_hot (0.73 us and 0 us): a hold of 2 us needs CTRL to fall by the zero's step of a 200 mV overshoot and a 2 us ramp, about 0.4 V at ff_hot idle, where CTRL rests only 0.23 V above the clamp, which the output stage's sink needs (`doc/failures/light_load_trip.rst`). The loop at idle holds 50.9 to 52.3 deg against the specification's 55: three recorded attempts reached 55 deg but raised the step trip at idle at ff_hot out of its window while the clamp sat at 0.30 V (`doc/failures/idle_margin_55.rst`). The loop at idle with 47 nF holds 18.5 to 19.4 deg against 45 deg: between idle and 10 kOhm CTRL moves only 25 to 50 mV, so no zero that follows CTRL meets both loads, and three recorded attempts are in `doc/failures/idle_47n_margin.rst`. At 60 Ohm at ss_cold the bench power stage cannot carry 20 mA at 1.2 V from VIN = 1.62 V (the rail stays at 1.18 V with the follower gate at the supply), so the 60 Ohm margin and step trip have no figure there (`doc/failures/heavy_load_supply_range.rst`).

## Use

You need ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with the packages of `requirements.txt` (KLayout's Python module among them, which `make tt` and `.ci/run` install) and `signoff`, the sign-off tool that the project needs. `signoff` is installed on the development machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints at the end.

Run the whole circuit at the typical corner and print its figures:

    make tt

Run the tests (the two layouts, the unit tests, the rule script, then `signoff run` on every configuration in `signoff/`, then the pending list):

    .ci/run

`.ci/run` installs `make` and `patch` where they are missing, then the Python packages of `requirements.txt`, and runs `make test`. The layout scripts run under `$KLAYOUT_PYTHON`, else `$PYTHON_EXE`, else `python3`. The whole run took 22.9 minutes on 8 cores (CI run of 40d82c7).

## Layout

Two leaves are drawn: the comparator `narsen_cmp` and the trim DAC `narsen_trim`. The other four leaves are schematics only. Each drawn leaf has one KLayout script in `layout/` that places the kit's PCells in rows, with the matched devices in common-centroid order and dummies at the row ends, and wires them along typed channel tracks and Metal2 spines. GDS is never committed; build it with:

    make layout

This writes `build/gds/narsen_cmp.gds` and `build/gds/narsen_trim.gds`. `doc/layout_cmp.rst` and `doc/layout_trim.rst` describe the floorplans, the ports and the extracted wire loads.

- `signoff run signoff/narsen_cmp.toml` and `signoff run signoff/narsen_trim.toml` run the kit's DRC, LVS against `cells/`, the extraction, and each block's own row on its extracted netlist at tt, ss_cold and ff_hot: the comparator's delay from a current step (`cmp_delay`) and the DAC's current at codes 0, 16 and 31 against its law (`trim_law`).
- `signoff/narsen.toml` names the two GDS files as the layouts of their cells, so every whole-circuit bench simulates the extracted comparator and DAC (transistors and wiring capacitance) with the other four leaves from their schematics.
- The layout fault `tests/faults/cmp_dummy_drain.patch` wires a dummy's drain of the comparator's pMOS mirror row to MID. The comparator's configuration applies it to a copy and expects LVS to fail.
- The circuit fault `tests/faults/trim_bits_swapped.patch` swaps the trim lines of the DAC's bits 3 and 4 in the schematic and in the layout script, so LVS still matches and code 16 gives 32 LSB instead of 40. The DAC's configuration applies it to a copy, draws the layouts again and expects `trim_law` to fail (see "Trim DAC layout", section "Planted fault").
- `make rules` runs `layout/rules.py`, the project's own measurement of LU.b and of the wide-metal spacings on Metal1 to Metal5 and TopMetal2, on both GDS files. It prints each rule's count of violations and fails on any, or when a file or a layer that it needs is missing (`doc/rules.rst`). `make test` runs it.

## Model and trim

`narsen/model.py` predicts the rising trip at any code, temperature and supply: the static trip R1 (IREF · D(code) + I_off), raised by the follower's lag and by the comparator's node charge against the decaying overshoot. Its parameters come from block runs at the same corner, and it gives the threshold error against code, temperature and supply, the offset's sigma from the kit's mismatch figures, a `.noise` estimate of the comparator's noise and a 10,000-draw yield of the trip after trim. The `model` bench of `signoff/narsen.toml` measures the parameters, prints the model's figures and compares the model with the transistors' step-searched trip at codes 0, 16 and 31 (`trip_error_mv`, row `model_trip`). `doc/model.rst` gives the equations and the block runs.

The production trim tool searches the trip at midscale at 27 C and 3.3 V, takes from the model the code whose step trip and static trip centre on 120 mV, programs the pins and checks the model's trip for that code one step either side. The `trim` bench runs it under signoff; a test engineer runs the same code at one corner with:

    python3 -m narsen.trim --corner ss_cold --seed 3

`make datasheet` draws the datasheet's figures and table from a finished signoff run (`doc/datasheet.rst`). `make static-trip` compares the slow-triangle (static) trip and the step trip with the model at codes 0, 16 and 31 at tt, from the files of a finished signoff run. It is not part of CI.

`make crossings` runs each block bench under `benches/blocks/` at the crossings of the ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, slow and hot, fast and cold, and the passives against typical transistors). It is not part of CI.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each leaf, and the top cell `narsen` |
| `layout/` | the layout scripts of `narsen_cmp` and `narsen_trim`, their shared row and kit helpers, and the rule script `rules.py` |
| `benches/` | whole-circuit decks, the bench fixture and power stage, block benches in `benches/blocks/` and the drawn blocks' own benches in `benches/cells/` |
| `narsen/` | measurement code, the trim search, the production trim tool, the model, its block runs and its bench |
| `tools/` | the gm/ID sweep (`make gmid`), corner headers, the block-bench runner and the datasheet's figures and table (`make datasheet`) |
| `signoff/` | the sign-off configurations (the whole circuit, and each drawn block with the kit and corners they share in `signoff/include/drawn.toml`), the locked limits and the pending list |
| `doc/` | the datasheet (`datasheet.rst`, its figures in `datasheet/` and its generated table `datasheet_table.rst`), the model (`model.rst`), the design review table (`design_review.rst`), the block benches at the crossings (`crossings.rst`), the mismatch runs (`mismatch.rst`), the two layouts (`layout_cmp.rst`, `layout_trim.rst`), the rule script (`rules.rst`) and notes on design failures (`failures/`) |
| `tests/` | unit tests, their cases (`tests/cases/`: raw files written by `make_cases.py`, layouts drawn by `rule_cases.py`) and the planted faults (`tests/faults/`) |
