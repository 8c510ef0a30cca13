# Narsen

Narsen is a trimmed dynamic over-voltage monitor for the 1.2 V core rail of an accelerator chip, on IHP SG13G2. It watches the rail through the regulator's own error amplifier. The amplifier integrates on CINT, which runs from FB to the amplifier output CTRL, so FB stays at the 0.6 V reference and an overshoot ΔV at the top of the divider pushes ΔV/R1 through CINT into CTRL. The output stage is an nMOS source follower with a fixed sink, so the follower's drain current drops by that amount. The comparator mirrors the follower's drain current, adds the trimmed reference currents I1 and I2, and compares the sum with a replica of the sink. OVP rises when ΔV/R1 exceeds I1 + I2 and falls when it drops below I1, because I2 is switched off while OVP is high. With R1 = 60 kOhm and I1 + I2 = 2 uA the trip is a 120 mV overshoot, and every current is a copy of 0.6 V across five R1 units, so the threshold tracks the resistors.

CINT reaches CTRL through a zero resistor: 150 kOhm of rppd, which a pMOS with its gate on VSS shorts as CTRL rises with the load. The zero keeps the regulation loop stable where the rail pole falls below the crossover at light load, and it nearly vanishes at full load, where FB must hold through an overshoot. The current through CINT is still ΔV/R1 while FB is held, so the sensing is unchanged.

Beyond about 240 mV the overshoot current exceeds the sink and the follower cuts off. A pull-down on CTRL, driven from a replica of the follower, then takes over, so the loop does not drive the rail the wrong way for steps up to 600 mV. At power-up the start-up sequencer `narsen_start` holds the follower gate low and the clamp off until the reference current is up, releases the amplifier into a soft start, and holds OVP low until the comparator's reference legs have their headroom, whatever the order of VDD and VREF. While the supply is still too low to carry the rail, the follower gate sits at VDD and the soft start is held back, so on a slow supply ramp the rail follows what the supply allows and does not overshoot when it catches up.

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
| CTRL | output | 0.45 to 1.4 V | amplifier output to the power stage |
| OVP | output | VSS or VDD | high while the rail is over |
| TRIM4 to TRIM0 | input | VSS or VDD | trim code, midscale 10000 |

## Results

The figures below come from the CI run of revision f732abb (`.ci/run` in a fresh clone) on 2026-12-25. In that run every whole-circuit bench simulates the comparator `narsen_cmp` and the trim DAC `narsen_trim` from the extraction of their drawn layouts (transistors and wiring capacitance), and the other four leaves (`narsen_iref`, `narsen_ea`, `narsen_out`, `narsen_start`) from their schematics with estimated wire loads. `signoff` calls these figures "on the schematic", because four of the six leaves are not drawn. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, passives wcs) and ff_hot (3.6 V, 105 C, passives bcs). The row `model_trip` compares the Python model with those transistors. That run ended SIGNOFF PASS for the whole circuit and for each drawn block. `signoff/pending` holds the analyses that no row covers yet. `doc/datasheet.rst` is the datasheet, with every row's minimum, typical and maximum and the main curves.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Rising trip after trim | 108 to 132 mV | 120.6 mV | 120.1 mV | 120.6 mV |
| Release-to-trip current ratio | 0.21 to 0.29 | 0.255 | 0.256 | 0.253 |
| Delay from a 200 mV step | at most 500 ns | 127 ns | 128 ns | 130 ns |
| OVP edges for a 60 mV step | 0 | 0 | 0 | 0 |
| Function (regulates, ignores 60 mV, trips on 200 mV, releases) | 1 | 1 | 1 | 1 |
| Supply current in regulation | at most 35 uA at tt | 25.7 uA | 23.9 uA | 28.0 uA |
| Regulation loop phase margin | at least 55 deg | 72.8 deg at 84 kHz | 76.3 deg at 69 kHz | 69.5 deg at 99 kHz |
| Phase margin at the amplifier input | at least 55 deg | 67.9 deg at 8.4 MHz | 74.5 deg at 8.6 MHz | 60.1 deg at 7.5 MHz |
| Reference-current loop phase margin | at least 55 deg | 79.4 deg | 77.2 deg | 81.8 deg |
| FB held within 3 mV after a 200 mV step | at least 2 us | 3.45 us | 5.0 us | 2.90 us |
| Reference current settled after the ramp | at most 50 us | 1.07 us | 1.07 us | 1.15 us |
| Trip at midscale before trim (reported) | none | 136.1 mV | 135.9 mV | 136.6 mV |
| Model trip against the transistors | within 3 mV | 0.625 mV | 0.375 mV | 0.625 mV |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| No OVP for a 60 mV step at idle load | 0 | 0 | 0 | 0 |
| Clamp current in idle regulation | at most 10 nA | 0.00002 nA | 0.00000004 nA | 0.063 nA |
| Static trip shift with CTRL at its floor or at 1.4 V | at most 3 mV | 2.31 mV | 2.54 mV | 1.87 mV |
| Rail rise after a 400 mV step | at most 50 mV | 19.3 mV | 19.6 mV | 19.8 mV |
| Rail back within 3 mV after a 10 to 5 mA release | at most 20 us | 12.9 us | 12.8 us | 12.6 us |
| Rail peak over 1.2 V, VREF 20 us late, rising in 1 us | -30 to 60 mV | 39.7 mV | 38.7 mV | 32.9 mV |
| Rail peak over 1.2 V, VREF 20 us late, rising in 10 us | -30 to 60 mV | 39.7 mV | 38.7 mV | 32.5 mV |
| OVP edges on a 1 us supply ramp | 0 | 0 | 0 | 0 |
| OVP edges on a 1 ms supply ramp | 0 | 0 | 0 | 0 |

The start-up rows on slow supply ramps came after that run, together with the start-up sequencer that holds the soft start back while the output stage sits at its ceiling. The figures below come from single `signoff sim` runs of revision 4d6b1c7, with the comparator and the DAC extracted and the other leaves from their schematics. With the reference first, VREF rises 20 us before a supply ramp of 10 us.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Rail peak over 1.2 V, supply rising in 1 us | -30 to 60 mV | 11.96 mV | 11.72 mV | 12.59 mV |
| Rail peak over 1.2 V, supply rising in 100 us | -30 to 60 mV | 15.80 mV | 16.73 mV | 13.68 mV |
| Rail peak over 1.2 V, supply rising in 1 ms | -30 to 60 mV | 3.61 mV | 3.67 mV | 7.32 mV |
| Rail peak over 1.2 V, VREF ahead of the supply | -30 to 60 mV | 12.13 mV | 11.69 mV | 12.86 mV |
| OVP edges on a 100 us supply ramp | 0 | 0 | 0 | 0 |
| OVP edges with VREF ahead of the supply | 0 | 0 | 0 | 0 |

At ss with 3.0 V and 105 C, ff with 3.6 V and -20 C, and ff with 3.0 V and 105 C the rail peaks at most 6.19, 24.80 and 13.58 mV over 1.2 V in these cases and in the late-reference ones, with no OVP edge. In the same runs the late-reference peaks fell to 11.72 to 13.01 mV, `settle_us` stayed at 1.07 / 1.19 / 1.17 us, the decks that start from the operating point (`loop`, `hold`, `idle`, `overshoot`) converged into regulation at the three corners without ngspice's transient operating point, `function` passed, and `narsen_start` drew 1.63 / 1.76 / 1.80 uA in the `function` window (tt / ss_cold / ff_hot).

The drawn blocks' own rows, on their extracted netlists alone, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Comparator delay from a 3.33 uA current step (`cmp_delay`) | at most 250 ns | 138.3 ns | 131.3 ns | 148.1 ns |
| DAC current at codes 0 and 31 against its law (`trim_law`) | at most 0.5 LSB | 0.061 LSB | 0.050 LSB | 0.067 LSB |

The comparator covers 5570 um2 and the DAC 7019 um2, as LVS measures them; each has zero DRC errors and an LVS match. FB leaves its 3 mV band at tt and ff_hot only at OVP's release, 3.45 and 2.90 us after the edge of the step, where it dips 3.08 and 3.37 mV for under 5 ns; on the all-schematic circuit the dip was 2.59 mV at ff_hot and the hold lasted the whole 5 us run (`doc/design_review.rst`, B1). In regulation at tt the leaves draw 3.10 uA (`narsen_iref`), 4.00 uA (`narsen_ea`), 4.10 uA (`narsen_out`), 12.09 uA (`narsen_cmp`), 0.71 uA (`narsen_trim`) and 1.74 uA (`narsen_start`).

Mismatch runs eight fixed seeds at tt, with the comparator and the DAC extracted, in the same CI run:

| Row | Limit | Eight samples |
|---|---|---|
| Rising trip after trim | 108 to 132 mV | 117.9 to 120.6 mV |
| Release-to-trip current ratio | 0.21 to 0.29 | 0.226 to 0.282 |
| Delay from a 200 mV step | at most 500 ns | 124.0 to 126.7 ns |
| OVP edges for a 60 mV step | 0 | 0 in every sample |
| Trip at midscale before trim (reported) | none | 131.9 to 143.6 mV |

The production trim takes its code from the model: 11 at the three corners and 8 to 12 across the samples. The model's trip at codes 0, 16 and 31 is 85.8 / 136.2 / 182.9 mV at tt against 85.2 / 136.3 / 183.3 mV on the transistors, and its yield after trim is 100% within ±12 mV and within ±6 mV at each corner (10,000 draws over offset, temperature and supply). The comparator's noise, a `.noise` estimate, is 0.32 / 0.33 / 0.30 mV rms at the rail. A trim run took 19 or 20 transients and 265 to 408 s on one core (408 s at tt and 393 s at ss_cold), of which the model's block runs took 33 to 61 s, while the other benches of the run shared the machine's 8 cores. Alone on the machine, `python3 -m narsen.trim --corner ss_cold --seed 3` on the extracted cells took 325 s (code 12, trip after trim 121.4 mV). Both are over the plan's budget of 4 minutes, which stands in `signoff/pending`. The trip across temperature at typical process (a stretch row) is 119.6 to 121.1 mV. With the code held, the step trip at 60 Ohm reads 130.6 mV at ss_cold, 10.5 mV above the trip at 120 Ohm and 1.4 mV inside the window; this stands in `signoff/pending`.

## Use

You need ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with the packages of `requirements.txt` (KLayout's Python module among them, which `make tt` and `.ci/run` install) and `signoff`, the sign-off tool that the project needs. `signoff` is installed on the development machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints at the end.

Run the whole circuit at the typical corner and print its figures:

    make tt

Run the tests (the two layouts, the unit tests, the rule script, then `signoff run` on every configuration in `signoff/`, then the pending list):

    .ci/run

`.ci/run` installs `make` and `patch` where they are missing, then the Python packages of `requirements.txt`, and runs `make test`. The layout scripts run under `$KLAYOUT_PYTHON`, else `$PYTHON_EXE`, else `python3`. The whole run took 24.8 minutes on 8 cores.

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

The production trim tool searches the trip at midscale at 27 C and 3.3 V, takes the code from the model, programs the pins and checks one step either side. The `trim` bench runs it under signoff; a test engineer runs the same code at one corner with:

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
