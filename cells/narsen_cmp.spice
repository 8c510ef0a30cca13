* Narsen current comparator

.subckt narsen_cmp VDD VSS SNS CTRL I1 I2 OVP PBIAS OVPHOLD

* Sense diode and its copy
XM7A SNS SNS VDD VDD sg13_hv_pmos w=7u l=7u  $ gm/ID 5 at 2 uA, long for matching, 98 um2 with XM7B
XM7B SNS SNS VDD VDD sg13_hv_pmos w=7u l=7u  $ second instance, its own mismatch draw
XM8A MID SNS VDD VDD sg13_hv_pmos w=7u l=7u  $ copies XM7A 1:1
XM8B MID SNS VDD VDD sg13_hv_pmos w=7u l=7u  $ copies XM7B 1:1
XM8C TRIP PCAS MID VDD sg13_hv_pmos w=4u l=1u  $ gm/ID 7, holds MID about 0.6 V under VDD

* Sink and replica
* Put the sink straight on CTRL, because a cascode below CTRL's floor leaves no headroom for both devices.
XM10A CTRL NGATE VSS VSS sg13_hv_nmos w=31.2u l=12u  $ gm/ID 11.8 at 2 uA, 57 mV over its saturation voltage at the 0.24 V clamp at ff_hot, long for a flat current over CTRL
XM10B CTRL NGATE VSS VSS sg13_hv_nmos w=31.2u l=12u  $ second instance, its own mismatch draw
XM11A REPLICA NGATE VSS VSS sg13_hv_nmos w=31.2u l=12u  $ replica of XM10A
XM11B REPLICA NGATE VSS VSS sg13_hv_nmos w=31.2u l=12u  $ replica of XM10B
XM11C TRIP NCAS REPLICA VSS sg13_hv_nmos w=6u l=1u  $ gm/ID 14, holds REPLICA at NREF
XMK VDD NREF REPLICA VSS sg13_hv_nmos w=8u l=1u  $ off at NREF, catches REPLICA near 0.15 V once the comparator trips

* Reference legs
XM9 I2 SW SNS VDD sg13_hv_pmos w=1u l=0.5u  $ I2 switch, on while OVP is low
XMS I1 VSS SNS VDD sg13_hv_pmos w=1u l=0.5u  $ always on, gives I1 the drop of XM9

* Park I2 near the SNS level while it is off
* Left to fall to VSS, the I2 node took about 40 fC from SNS when the switch closed again, which
* kicked TRIP back through the threshold and made OVP glitch at the release.
XDD D2 D2 VDD VDD sg13_hv_pmos w=3.5u l=7u  $ 1.5 uA at the density of XM7, D2 near SNS
XM9D I2 FLAGB D2 VDD sg13_hv_pmos w=1u l=0.5u  $ park switch, on while OVP is high

* Decision stage
* TRIP rests one VSG of XFP above FS, a few hundred mV above the stage's threshold, so the
* overshoot current has only that swing to charge and M8 stays saturated at rest.
XIN1 FLAG TRIP FS VSS sg13_hv_nmos w=0.5u l=2u  $ 0.5 uA at the threshold, small gate load on TRIP
XIND FS FS VSS VSS sg13_hv_nmos w=4u l=1u  $ lifts the threshold one VGS, above REPLICA's level
XIP1 FLAG TRIP FLAGH VDD sg13_hv_pmos w=1u l=0.5u
XPS FLAGL PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, limits the stage to 0.5 uA near its threshold
XFP VSS FS TRIP VDD sg13_hv_pmos w=2u l=0.5u  $ takes the excess, far below its own threshold at the decision

* Start-up hold of OVP
* FLAG and OVP stay low, with I2 on, while OVPHOLD is high.
XHP FLAGH OVPHOLD FLAGL VDD sg13_hv_pmos w=2u l=0.5u  $ cuts the pull-up
XHN FLAG OVPHOLD VSS VSS sg13_hv_nmos w=1u l=0.5u  $ beats the 0.5 uA pull-up while the supply rises

* Schmitt trigger
* FLAG turns slowly near the threshold, so the trigger's hysteresis keeps the kick of the I2
* switch from turning FLAGB back.
XIN2A FLAGB FLAG NX VSS sg13_hv_nmos w=0.5u l=0.5u
XIN2B NX FLAG VSS VSS sg13_hv_nmos w=0.5u l=2u  $ long, FLAG rests at FS rather than VSS
XIN2F VDD FLAGB NX VSS sg13_hv_nmos w=0.5u l=0.5u
XIP2A FLAGB FLAG PX VDD sg13_hv_pmos w=1u l=0.5u
XIP2B PX FLAG VDD VDD sg13_hv_pmos w=1u l=0.5u
XIP2F VSS FLAGB PX VDD sg13_hv_pmos w=1u l=0.5u

* Output and switch drivers
XIN3 OVP FLAGB VSS VSS sg13_hv_nmos w=1u l=0.5u  $ drives the pin load
XIP3 OVP FLAGB VDD VDD sg13_hv_pmos w=2u l=0.5u
XIN4 SW FLAGB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP4 SW FLAGB VDD VDD sg13_hv_pmos w=1u l=0.5u

* Sink gate line
XPB1 NGATE PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA
XNB NGATE NGATE VSS VSS sg13_hv_nmos w=7.8u l=12u  $ one eighth of the sink, 0.5 uA for 4 uA

* Replica drain level
XPB2 NCAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA
XNCB NCAS NCAS NREF VSS sg13_hv_nmos w=0.75u l=1u  $ density of XM11C, so REPLICA sits at NREF
XNRF NREF NREF VSS VSS sg13_hv_nmos w=2u l=10u  $ about 0.8 V, leaves XM11C room under TRIP at the trip

* pMOS cascode bias
XPR1 PCAS PCAS VDD VDD sg13_hv_pmos w=0.5u l=20u  $ strong inversion at 0.5 uA, one VSG 0.6 V above XM8C's
XNS PCAS NGATE VSS VSS sg13_hv_nmos w=7.8u l=12u  $ one eighth of the sink
.ends narsen_cmp
