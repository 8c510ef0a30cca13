# Narsen

Narsen is a trimmed dynamic over-voltage monitor for the 1.2 V core rail of an accelerator chip, on IHP SG13G2. It watches the rail through the regulator's own error amplifier. The amplifier integrates on CINT, which runs from FB to the amplifier output CTRL, so FB stays at the 0.6 V reference and an overshoot ΔV at the top of the divider pushes ΔV/R1 through CINT into CTRL. The output stage is an nMOS source follower with a fixed sink, so the follower's drain current drops by that amount. The comparator mirrors the follower's drain current, adds the trimmed reference currents I1 and I2, and compares the sum with a replica of the sink. OVP rises when ΔV/R1 exceeds I1 + I2 and falls when it drops below I1, because I2 is switched off while OVP is high. With R1 = 60 kOhm and I1 + I2 = 2 uA the trip is a 120 mV overshoot, and every current is a copy of 0.6 V across five R1 units, so the threshold tracks the resistors.

Every device of the monitor is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor, on one 3.0 to 3.6 V supply, from -20 to 105 C.

```
 SENSE ──R1──┬── FB ──► [EA: folded cascode, pMOS in] ──► [OUT: Miller CS stage] ──► follower gate
             R2   │                ▲ VREF                                               │
             │    └──── CINT ──────┼──────────────────────────────── CTRL ◄── follower source
            VSS                    │                                  │
 VREF ──► [IREF: symmetrical OTA, pMOS, 5 x R1 string] ── PBIAS ──► EA, OUT, CMP, TRIM
 follower drain = SNS ──► [CMP: M7 diode + I1 + switched I2, cascoded M8 vs cascoded M11, inverter] ──► OVP
                          [TRIM: 5-bit DAC from PBIAS, 1:3 split] ── I1, I2 ──┘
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

The figures below come from the CI run of the final revision (`.ci/run` in a fresh clone, which runs `signoff run` on the schematic: the five transistor leaves with estimated wire loads, no extraction) on 2026-12-24. An earlier CI run gave the same figures. The same figures came from `signoff sim` runs of each bench at each corner before it. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, passives wcs) and ff_hot (3.6 V, 105 C, passives bcs). No figure comes from the model or from an extracted layout yet. That run ended SIGNOFF OPEN, and what it missed stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Rising trip after trim | 108 to 132 mV | 119.9 mV | 120.4 mV | 118.9 mV |
| Release-to-trip current ratio | 0.21 to 0.29 | 0.244 | 0.249 | 0.240 |
| Delay from a 200 mV step | at most 500 ns | 89 ns | 90 ns | 91 ns |
| OVP edges for a 60 mV step | 0 | 0 | 0 | 0 |
| Function (regulates, ignores 60 mV, trips on 200 mV, releases) | 1 | 1 | 1 | 1 |
| Supply current in regulation | at most 35 uA at tt | 22.6 uA | 20.7 uA | 24.6 uA |
| Regulation loop phase margin | at least 55 deg | 72.8 deg at 84 kHz | 76.3 deg at 69 kHz | 69.5 deg at 99 kHz |
| Phase margin at the amplifier input | at least 55 deg | 71.4 deg at 8.3 MHz | 78.0 deg at 8.6 MHz | 63.7 deg at 7.5 MHz |
| Reference-current loop phase margin | at least 55 deg | 76.9 deg | 74.2 deg | 79.9 deg |
| FB held within 3 mV after a 200 mV step | at least 2 us | 3.25 us | 3.95 us | 2.77 us |
| Reference current settled after the ramp | at most 50 us | 1.05 us | 0.91 us | 1.11 us |
| Trip at midscale before trim (reported) | none | 129.1 mV | 129.1 mV | 129.1 mV |
| No OVP for a 60 mV step at idle load (own row) | 0 | 0 | 0 | 0 |
| Model trip against the transistors | within 3 mV | not built | not built | not built |

Mismatch runs eight fixed seeds at tt, on the schematic, in the same CI run:

| Row | Limit | Eight samples |
|---|---|---|
| Rising trip after trim | 108 to 132 mV | 119.1 to 121.9 mV |
| Release-to-trip current ratio | 0.21 to 0.29 | 0.2103 to 0.2946, one sample outside (pending) |
| Delay from a 200 mV step | at most 500 ns | 88.5 to 90.5 ns |
| OVP edges for a 60 mV step | 0 | 0 in every sample |
| Trip at midscale before trim (reported) | none | 109.6 to 146.7 mV |

The trim code after the search is 13 at the three corners and 11 to 16 across the samples. In the CI run of the final revision a trim run took 19 to 21 transients and 170 to 300 s on one core (179 s at tt and 203 s at ss_cold). The time depends on the load of the machine, because the runs share its 8 cores. The trip across temperature at typical process (a stretch row) is 118.9 to 120.4 mV.

## Use

You need ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 and `signoff`, the sign-off tool that the project needs. `signoff` is installed on the development machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints at the end.

Run the whole circuit at the typical corner and print its figures:

    make tt

Run the tests (unit tests, then `signoff run` on every configuration in `signoff/`, then the pending list):

    .ci/run

`.ci/run` installs `make` and `patch` where they are missing, then the Python packages of `requirements.txt`, and runs `make test`. The whole run took 8.2 minutes on 8 cores.

`make crossings` runs each block bench under `benches/blocks/` at the crossings of the ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, slow and hot, fast and cold, and the passives against typical transistors). It is not part of CI.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each leaf, and the top cell `narsen` |
| `benches/` | whole-circuit decks, the bench fixture and power stage, and block benches in `benches/blocks/` |
| `narsen/` | measurement code, the trim search and the production trim tool |
| `tools/` | the gm/ID sweep (`make gmid`), corner headers and the block-bench runner |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table (`design_review.rst`), the block benches at the crossings (`crossings.rst`) and notes on design failures (`failures/`) |
| `tests/` | unit tests, their cases (`tests/cases/`, written by `make_cases.py`) and the planted faults (`tests/faults/`) |
