* Narsen start-up sequencer

.subckt narsen_start VDD VSS PBIAS EAO SU HOLD SS OVPHOLD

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
* Three stacked units give about 0.17 uA, so SS rises near 33 mV/us and then rests at VDD without
* current. A ramp of 50 mV/us left the rail 34 to 47 mV over 1.2 V on a 100 us supply ramp, where
* the loop follows with little headroom.
XSP1 SSM PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit
XSP2 SSM2 PBIAS SSM VDD sg13_hv_pmos w=2u l=8u  $ stacked units divide the current
XSP3 SS PBIAS SSM2 VDD sg13_hv_pmos w=2u l=8u  $ third unit, 0.17 uA
XSC SS VSS cap_cmim w=57.7u l=57.7u  $ 5 pF, 18 us from 0 to VREF
XSR SS HOLD VSS VSS sg13_hv_nmos w=1u l=1u  $ resets the ramp during the hold

* Fast ramp past VREF
* Past the loop's range SS only has to reach VDD, where it releases the OVP hold, so about 1 uA
* takes over once SS passes 0.74 to 0.92 V. With the slow ramp alone the hold lasted into the
* steps of the function bench.
XQP1 QM1 PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit
XQP2 QM2 PBIAS QM1 VDD sg13_hv_pmos w=2u l=8u  $ stacked units, 0.125 uA load
XQP3 QM3 PBIAS QM2 VDD sg13_hv_pmos w=2u l=8u  $ stacked unit
XQP4 FASTN PBIAS QM3 VDD sg13_hv_pmos w=2u l=8u  $ fourth unit, 0.125 uA
XQN FASTN SS VSS VSS sg13_hv_nmos w=0.35u l=8u  $ trips at 0.74 V (ff_hot) to 0.92 V (ss_cold)
XFP SF PBIAS VDD VDD sg13_hv_pmos w=1u l=2u  $ about 1 uA, a small gate, because SF falls 2 V when the switch closes
XFS SS FASTN SF VDD sg13_hv_pmos w=1u l=0.5u  $ switch

* Output stage at its ceiling
* SAT rises once the second stage's nMOS carries less than half of its load, that is, once the
* follower gate has reached VDD and the loop can no longer follow the ramp.
XAP1 SATM PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit
XAP2 SAT PBIAS SATM VDD sg13_hv_pmos w=2u l=8u  $ stacked unit, 0.25 uA load
XAR SAT EAO VSS VSS sg13_hv_nmos w=1u l=1u  $ a third of XM5, takes the load while XM5 carries 0.75 uA

* Ramp held back while the supply is short
* During the start-up the ramp is drawn down while SAT is high, so SS stays near FB and the loop
* follows the supply instead of winding up against it.
XWS SS SAT SW1 VSS sg13_hv_nmos w=1u l=0.5u  $ switch
XWH SW1 OVPHOLD SW2 VSS sg13_hv_nmos w=1u l=0.5u  $ only while OVP is held, never in regulation
XWI SW2 VND VSS VSS sg13_hv_nmos w=1u l=8u  $ copy of XBN, 0.5 uA, three times the ramp's charge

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
Cw_ssm2 SSM2 VSS 1f
Cw_nsrc NSRC VSS 2f
Cw_qm1 QM1 VSS 1f
Cw_qm2 QM2 VSS 1f
Cw_qm3 QM3 VSS 1f
Cw_fastn FASTN VSS 3f
Cw_sf SF VSS 2f
Cw_satm SATM VSS 1f
Cw_sat SAT VSS 3f
Cw_sw1 SW1 VSS 1f
Cw_sw2 SW2 VSS 1f
.ends narsen_start
