* Narsen error amplifier

.subckt narsen_ea VDD VSS VREF SENSE FB FBA EAO CTRL PBIAS SS

* Divider
XR1 SENSE FB VSS rppd w=1u l=233.3u  $ 60 kOhm unit, sets the trip scale
XR2 FB VSS VSS rppd w=1u l=233.3u  $ 60 kOhm unit, FB at half of SENSE

* Integrating capacitor
* Put the bottom plates on CZ, the zero's node, to keep their substrate load off FB.
XC1 FB CZ cap_cmim w=70u l=70u  $ 7.35 pF each, eleven make CINT
XC2 FB CZ cap_cmim w=70u l=70u
XC3 FB CZ cap_cmim w=70u l=70u
XC4 FB CZ cap_cmim w=70u l=70u
XC5 FB CZ cap_cmim w=70u l=70u
XC6 FB CZ cap_cmim w=70u l=70u
XC7 FB CZ cap_cmim w=70u l=70u
XC8 FB CZ cap_cmim w=70u l=70u
XC9 FB CZ cap_cmim w=70u l=70u
XC10 FB CZ cap_cmim w=70u l=70u
XC11 FB CZ cap_cmim w=70u l=70u

* Zero of the integrator
* The zero must sit low at light load, where the rail pole falls below the crossover, and vanish at
* full load, where FB must hold through a 200 mV step. CTRL rises with load, so a pMOS with its
* gate on VSS shorts the rppd as the load grows: about 62 kOhm at idle, 50 kOhm at 10 kOhm,
* 33 kOhm at 1.2 kOhm and 9 kOhm at 120 Ohm at tt.
XRZ1 CZ CZM VSS rppd w=1u l=291.65u  $ 75 kOhm, half of the idle zero
XRZ2 CZM CTRL VSS rppd w=1u l=291.65u  $ 75 kOhm, 150 kOhm in all sets the light-load margin
XPZ CZ VSS CTRL CTRL sg13_hv_pmos w=4u l=1u  $ Vsg is CTRL: 107 kOhm at idle, 10 kOhm at 120 Ohm load (tt)

* Tail
XMT1 TAIL PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA of the 2 uA tail
XMT2 TAIL PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XMT3 TAIL PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XMT4 TAIL PBIAS VDD VDD sg13_hv_pmos w=2u l=8u

* Input pair
XM1 X1 FBA TAIL TAIL sg13_hv_pmos w=24u l=1u  $ gm/ID 20 at 1 uA, sets GBW with the Miller capacitor
XM2 X2 VREF TAIL TAIL sg13_hv_pmos w=24u l=1u  $ gm/ID 20 at 1 uA, matches XM1

* Soft-start input
* The lower of VREF and SS leads the pair, so FB follows the ramp up to VREF.
XM2S X2 SS TAIL TAIL sg13_hv_pmos w=24u l=1u  $ matches XM2, FB tracks SS exactly below VREF

* Folding sinks
* The sinks mirror from Y1, so the single-ended output needs no pMOS mirror and its slow pole.
XMN1 X1 Y1 VSS VSS sg13_hv_nmos w=2u l=2u  $ gm/ID 10 at 1.5 uA, small gate load on Y1
XMN2 X2 Y1 VSS VSS sg13_hv_nmos w=2u l=2u  $ gm/ID 10 at 1.5 uA, matches XMN1

* Cascodes
XMC1 Y1 VBN X1 VSS sg13_hv_nmos w=3u l=1u  $ gm/ID 20 at 0.5 uA, low VGS keeps X1 above Vdsat
XMC2 EAO VBN X2 VSS sg13_hv_nmos w=3u l=1u  $ gm/ID 20 at 0.5 uA, matches XMC1
XMPC1 Y1 VBP P1 VDD sg13_hv_pmos w=6u l=1u  $ gm/ID 18 at 0.5 uA
XMPC2 EAO VBP P2 VDD sg13_hv_pmos w=6u l=1u  $ gm/ID 18 at 0.5 uA, matches XMPC1

* Top sources
XMP1 P1 PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA
XMP2 P2 PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA

* Cascode bias lines
XMB1 VBN PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA
XMBN VBN VBN VSS VSS sg13_hv_nmos w=0.5u l=8u  $ gm/ID 5, one VGS above the cascode sources' 0.3 V
XMBS VBP VBN VSS VSS sg13_hv_nmos w=0.5u l=8u  $ copies 0.5 uA from XMBN
XMBP VBP VBP VDD VDD sg13_hv_pmos w=1u l=8u  $ gm/ID 3.6, leaves 0.5 V across the top sources

* Estimated wire loads
Cw_cz CZ VSS 10f
Cw_tail TAIL VSS 5f
Cw_y1 Y1 VSS 5f
Cw_x1 X1 VSS 3f
Cw_x2 X2 VSS 3f
Cw_vbn VBN VSS 5f
Cw_vbp VBP VSS 5f
.ends narsen_ea
