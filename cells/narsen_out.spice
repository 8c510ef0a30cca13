* Narsen output stage

.subckt narsen_out VDD VSS EAO SNS CTRL PBIAS HOLD

* Second stage
XM5 gate EAO VSS VSS sg13_hv_nmos w=3u l=1u  $ gm/ID 15 at 1.5 uA, sets the second pole
XM6A gate PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA of the 1.5 uA load
XM6B gate PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XM6C gate PBIAS VDD VDD sg13_hv_pmos w=2u l=8u

* Miller capacitor with its zero resistor
XRZ gate CZ VSS rppd w=1u l=233.3u  $ 60 kOhm, moves the zero into the left half-plane
XCC CZ EAO cap_cmim w=12.3u l=12.3u  $ 227 fF, GBW 14 MHz with the 20 uS input pair

* Follower
XMF SNS gate CTRL VSS sg13_hv_nmos w=24u l=1u  $ gm/ID 22 at 4 uA, stays in weak inversion down to 0.7 uA

* Clamp reference
* Take 0.24 V from a PBIAS unit across eight R1 units, so the level tracks the rppd corner.
* At idle at ff_hot the zero's step at an overshoot near the trip takes CTRL from 0.47 V down to
* 0.26 to 0.30 V, so the clamp sits as low as the sink XM10 allows and only the integrator's
* ramp reaches it, after the comparator has decided. XM10 keeps 57 mV over its saturation
* voltage there.
XMR VCL PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA into the string
XRC1 VCL VC1 VSS rppd w=1u l=233.3u  $ R1 unit, eight give 0.24 V
XRC2 VC1 VC2 VSS rppd w=1u l=233.3u
XRC3 VC2 VC3 VSS rppd w=1u l=233.3u
XRC4 VC3 VC4 VSS rppd w=1u l=233.3u
XRC5 VC4 VC5 VSS rppd w=1u l=233.3u
XRC6 VC5 VC6 VSS rppd w=1u l=233.3u
XRC7 VC6 VC7 VSS rppd w=1u l=233.3u
XRC8 VC7 VSS VSS rppd w=1u l=233.3u

* Clamp comparator
* Only the excess of the CTRL side over the reference side reaches the sink, so the clamp draws nothing above its level.
XMCT CTAIL PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA tail
XMCA K CTRL CTAIL CTAIL sg13_hv_pmos w=6u l=1u  $ gm/ID 20 at 0.25 uA, sharp turn-on
XMCB KB VCL CTAIL CTAIL sg13_hv_pmos w=6u l=1u  $ matches XMCA
XMKB KB KB VSS VSS sg13_hv_nmos w=0.5u l=1u  $ gm/ID 15 at 0.25 uA
XMKM K KB VSS VSS sg13_hv_nmos w=0.5u l=1u  $ subtracts the reference side
XMKD K K VSS VSS sg13_hv_nmos w=0.5u l=1u  $ takes the excess only
XMS EAO K VSS VSS sg13_hv_nmos w=3u l=1u  $ six times the excess, beats the 2 uA amplifier output

* Pull-down beyond the sink
* XMRF copies the follower from the same gate but runs from VDD into its own sink, so it takes
* no share of CINT's current and the sensed current is unchanged. LEVEL sits where CTRL would be
* with the follower at 0.3 uA, and the pair pulls CTRL down only while CTRL is above LEVEL.
XMRF VDD gate LEVEL VSS sg13_hv_nmos w=6u l=1u  $ a quarter of XMF, at a quarter of its 0.3 uA threshold
XML LEVEL NLEV VSS VSS sg13_hv_nmos w=0.3u l=4u  $ 75 nA, 0.15 of the reference diode
XPL NLEV PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA
XNL NLEV NLEV VSS VSS sg13_hv_nmos w=2u l=4u  $ reference diode for the level sink

* Compare CTRL with the level
XPT1 PTAIL PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA of the 1 uA tail
XPT2 PTAIL PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XPA PA CTRL PTAIL PTAIL sg13_hv_pmos w=4u l=1u  $ gm/ID 20 near balance, pMOS so CTRL may fall to 0.45 V
XPB PDN LEVEL PTAIL PTAIL sg13_hv_pmos w=4u l=1u  $ matches XPA
XNA PA PA VSS VSS sg13_hv_nmos w=1u l=2u  $ diode of the CTRL side
XNB PDN PA VSS VSS sg13_hv_nmos w=1u l=2u  $ subtracts the CTRL side, PDN collapses while CTRL is below the level

* Mirror the excess onto CTRL
* Build XPD from copies of XND, because one 8/1 um device gave only 4.5 times XND's current at
* ss_cold (the narrow XND conducts more per width).
XND PDN PDN VSS VSS sg13_hv_nmos w=1u l=1u  $ takes the excess only
XPD1 CTRL PDN VSS VSS sg13_hv_nmos w=1u l=1u  $ copy of XND, eight give eight times the excess
XPD2 CTRL PDN VSS VSS sg13_hv_nmos w=1u l=1u  $ copy of XND
XPD3 CTRL PDN VSS VSS sg13_hv_nmos w=1u l=1u  $ copy of XND
XPD4 CTRL PDN VSS VSS sg13_hv_nmos w=1u l=1u  $ copy of XND
XPD5 CTRL PDN VSS VSS sg13_hv_nmos w=1u l=1u  $ copy of XND
XPD6 CTRL PDN VSS VSS sg13_hv_nmos w=1u l=1u  $ copy of XND
XPD7 CTRL PDN VSS VSS sg13_hv_nmos w=1u l=1u  $ copy of XND
XPD8 CTRL PDN VSS VSS sg13_hv_nmos w=1u l=1u  $ copy of XND

* Start-up hold
* Hold the follower gate, not CTRL, and keep the clamp off, so the release starts from a low gate.
XHG gate HOLD VSS VSS sg13_hv_nmos w=1u l=1u  $ sinks the 1.5 uA load and the clamp's pull on EAO
XHK K HOLD VSS VSS sg13_hv_nmos w=1u l=1u  $ takes the clamp tail, XMS stays off

* Estimated wire loads
Cw_gate gate VSS 5f
Cw_cz CZ VSS 3f
Cw_vcl VCL VSS 10f
Cw_k K VSS 3f
Cw_level LEVEL VSS 5f
Cw_pdn PDN VSS 3f
.ends narsen_out
