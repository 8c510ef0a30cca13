* Narsen current comparator

.subckt narsen_cmp VDD VSS SNS CTRL I1 I2 OVP PBIAS OVPHOLD

* Sense diode and its copy
XM7A SNS SNS VDD VDD sg13_hv_pmos w=7u l=7u  $ gm/ID 5 at 2 uA, long for matching, 98 um2 with XM7B
XM7B SNS SNS VDD VDD sg13_hv_pmos w=7u l=7u  $ second instance, its own mismatch draw
XM8A MID SNS VDD VDD sg13_hv_pmos w=7u l=7u  $ copies XM7A 1:1
XM8B MID SNS VDD VDD sg13_hv_pmos w=7u l=7u  $ copies XM7B 1:1
XM8C TRIP PCAS MID VDD sg13_hv_pmos w=4u l=1u  $ gm/ID 7, holds MID within 10 mV of SNS at the trip

* Sink and replica
* Put the sink straight on CTRL, because a cascode below CTRL's floor leaves no headroom for both devices.
XM10A CTRL NGATE VSS VSS sg13_hv_nmos w=10.4u l=10u  $ gm/ID 8 at 2 uA, 208 um2 with XM10B, long for a flat current over CTRL
XM10B CTRL NGATE VSS VSS sg13_hv_nmos w=10.4u l=10u  $ second instance, its own mismatch draw
XM11A REPLICA NGATE VSS VSS sg13_hv_nmos w=10.4u l=10u  $ replica of XM10A
XM11B REPLICA NGATE VSS VSS sg13_hv_nmos w=10.4u l=10u  $ replica of XM10B
XM11C TRIP NCAS REPLICA VSS sg13_hv_nmos w=6u l=1u  $ gm/ID 14, holds REPLICA at NREF
XMK VDD NREF REPLICA VSS sg13_hv_nmos w=8u l=1u  $ off at NREF, catches REPLICA near 0.15 V once the comparator trips

* Reference legs
XM9 I2 FLAG SNS VDD sg13_hv_pmos w=1u l=0.5u  $ I2 switch, on while OVP is low
XMS I1 VSS SNS VDD sg13_hv_pmos w=1u l=0.5u  $ always on, gives I1 the drop of XM9

* Output inverters
XIN1 FLAG TRIP VSS VSS sg13_hv_nmos w=0.5u l=0.5u  $ small gate load on TRIP
XIP1 FLAG TRIP FLAGH VDD sg13_hv_pmos w=1u l=0.5u
XIN2 FLAGB FLAG VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP2 FLAGB FLAG VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN3 OVP FLAGB VSS VSS sg13_hv_nmos w=1u l=0.5u  $ drives the pin load
XIP3 OVP FLAGB VDD VDD sg13_hv_pmos w=2u l=0.5u

* Start-up hold of OVP
* The first inverter becomes a NOR, so FLAG and OVP stay low, with I2 on, while OVPHOLD is high.
XHP FLAGH OVPHOLD VDD VDD sg13_hv_pmos w=2u l=0.5u  $ twice XIP1, keeps the trip delay
XHN FLAG OVPHOLD VSS VSS sg13_hv_nmos w=2u l=0.5u  $ beats XIP1 and XHP while the supply rises

* Sink gate line
XPB1 NGATE PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA
XNB NGATE NGATE VSS VSS sg13_hv_nmos w=2.6u l=10u  $ one eighth of the sink, 0.5 uA for 4 uA

* Replica drain level
XPB2 NCAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA
XNCB NCAS NCAS NREF VSS sg13_hv_nmos w=0.75u l=1u  $ density of XM11C, so REPLICA sits at NREF
XNRF NREF NREF VSS VSS sg13_hv_nmos w=2u l=10u  $ about 0.8 V, leaves XM11C room under TRIP at the trip

* pMOS cascode bias
XPR1 PREP PREP VDD VDD sg13_hv_pmos w=5u l=20u  $ density of XM7 at 4 uA, one VSG down
XPR2 PCAS PCAS PREP VDD sg13_hv_pmos w=2u l=4u  $ density of XM8C
XNS PCAS NGATE VSS VSS sg13_hv_nmos w=2.6u l=10u  $ one eighth of the sink
.ends narsen_cmp
