* Narsen start-up sequencer

.subckt narsen_start VDD VSS PBIAS SU HOLD SS OVPHOLD

* Reference loop alive
* SU is high while the reference side of the OTA carries no current, so ALIVE needs no static current.
XAP ALIVE PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, pulls up only once the loop runs
XAN ALIVE SU VSS VSS sg13_hv_nmos w=1u l=1u  $ beats the unit as soon as SU rises above a VT

* Sink bias for the dummy leg
XBP VND PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA like I1 at midscale
XBN VND VND VSS VSS sg13_hv_nmos w=1u l=8u  $ density of the trim diode and its I1/I2 copies

* Dummy of the I2 leg
* The diode runs denser than XM7 in regulation and the switch at the density of XM9, so the leg
* needs at least the headroom of the real one.
XLD SD SD VDD VDD sg13_hv_pmos w=0.8u l=5u  $ 0.5 uA at 0.6 uA/um, denser than XM7's 0.43 uA/um
XLS D VSS SD VDD sg13_hv_pmos w=0.35u l=0.5u  $ density of XM9 at 1.5 uA
XLN D VND VSS VSS sg13_hv_nmos w=1u l=8u  $ copy of XBN, as XNI2 copies the trim diode

* Leg current against half of the bias
XCP HEAD SD VDD VDD sg13_hv_pmos w=0.8u l=5u  $ copies the leg 1:1
XCN HEAD VND VSS VSS sg13_hv_nmos w=0.5u l=8u  $ half of XBN, HEAD rises once the leg carries half

* Hold until the loop runs
* HOLD waits for ALIVE alone. The leg's check acts on the OVP hold, because a HOLD that waits for
* the leg flips the core late in gmin stepping and the operating point fails.
XGP1 HOLD ALIVE VDD VDD sg13_hv_pmos w=0.6u l=0.5u  $ inverter, near minimum
XGN1 HOLD ALIVE VSS VSS sg13_hv_nmos w=0.6u l=0.5u

* Soft-start ramp
* Two stacked units give about 0.25 uA, so SS rises near 50 mV/us and then rests at VDD without current.
XSP1 SSM PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit
XSP2 SS PBIAS SSM VDD sg13_hv_pmos w=2u l=8u  $ stacked unit halves the current
XSC SS VSS cap_cmim w=57.7u l=57.7u  $ 5 pF, 12 us from 0 to VREF
XSR SS HOLD VSS VSS sg13_hv_nmos w=1u l=1u  $ resets the ramp during the hold

* OVP hold until the ramp is past VREF and the leg has headroom
* A static NAND of the ramp and HEAD, with no latch, so OVPHOLD has one DC state for each input.
* OVPHOLD follows VDD from the first volt of a supply ramp, because SS rests at VSS. The diode
* under the SS input puts the trip between 1.4 and 1.7 V at every corner, far above VREF.
XOP1 OVPHOLD SS VDD VDD sg13_hv_pmos w=1u l=4u  $ weak, limits the crossover current past the trip
XOH OVPHOLD HEAD VDD VDD sg13_hv_pmos w=2u l=0.5u  $ holds while the leg lacks headroom
XON1 OVPHOLD SS NSRC VSS sg13_hv_nmos w=2u l=0.5u
XOD NSRC NSRC NHEAD VSS sg13_hv_nmos w=2u l=0.5u  $ lifts the trip by one VT
XONH NHEAD HEAD VSS VSS sg13_hv_nmos w=2u l=0.5u  $ series switch, as wide as the input
XCH NHEAD VSS cap_cmim w=8u l=8u  $ 96 fF, softens the fall of OVPHOLD when HEAD rises on a slow supply ramp

* Estimated wire loads
Cw_alive ALIVE VSS 3f
Cw_vnd VND VSS 5f
Cw_sd SD VSS 3f
Cw_d D VSS 3f
Cw_head HEAD VSS 3f
Cw_ssm SSM VSS 1f
Cw_nsrc NSRC VSS 2f
.ends narsen_start
