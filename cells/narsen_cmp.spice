* Narsen current comparator

.subckt narsen_cmp VDD VSS SNS CTRL I1 I2 OVP PBIAS OVPHOLD

* Sense diode and its copy
XM7A SNS SNS VDD VDD sg13_hv_pmos w=5u l=5u  $ gm/ID 4 at 3 uA, 50 um2 with XM7B for the release-ratio match
XM7B SNS SNS VDD VDD sg13_hv_pmos w=5u l=5u  $ second instance, its own mismatch draw
XM8A MID SNS VDD VDD sg13_hv_pmos w=5u l=5u  $ copies XM7A 1:1
XM8B MID SNS VDD VDD sg13_hv_pmos w=5u l=5u  $ copies XM7B 1:1
XM8C TRIP PCAS MID VDD sg13_hv_pmos w=4u l=1u  $ cascode, holds MID near VDD minus XM7's VSG at the trip

* Sink and replica
XM10A SINK NGATE VSS VSS sg13_hv_nmos w=2.6u l=10u  $ gm/ID 4 at 2 uA, 52 um2 with XM10B
XM10B SINK NGATE VSS VSS sg13_hv_nmos w=2.6u l=10u  $ second instance, its own mismatch draw
XM10C CTRL NCAS SINK VSS sg13_hv_nmos w=6u l=1u  $ gm/ID 13, keeps the sink drain fixed over the CTRL range
XM11A REPLICA NGATE VSS VSS sg13_hv_nmos w=2.6u l=10u  $ replica of XM10A
XM11B REPLICA NGATE VSS VSS sg13_hv_nmos w=2.6u l=10u  $ replica of XM10B
XM11C TRIP NCAS REPLICA VSS sg13_hv_nmos w=6u l=1u  $ matches XM10C, so both sinks see one drain voltage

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
Cw_flagh FLAGH VSS 2f

* Sink gate line
XPB1 NGATE PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA
XNBC NGATE NCAS NBOT VSS sg13_hv_nmos w=0.75u l=1u  $ current density of XM10C
XNB NBOT NGATE VSS VSS sg13_hv_nmos w=0.65u l=10u  $ one eighth of the sink, 0.5 uA for 4 uA

* nMOS cascode bias
XPB2 NCAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, 0.5 uA
XNCB NCAS NCAS VSS VSS sg13_hv_nmos w=0.5u l=8u  $ gm/ID 4.6, one VGS plus the sink's drain voltage

* pMOS cascode bias
XPR1 PREP PREP VDD VDD sg13_hv_pmos w=1.25u l=5u  $ density of XM7 at 6 uA, one VSG down
XPR2 PCAS PCAS PREP VDD sg13_hv_pmos w=0.5u l=1u  $ VSG of XM8C plus margin
XNSC PCAS NCAS SBOT VSS sg13_hv_nmos w=0.75u l=1u  $ cascoded 0.5 uA pull-down
XNS SBOT NGATE VSS VSS sg13_hv_nmos w=0.65u l=10u  $ one eighth of the sink

* Estimated wire loads
Cw_trip TRIP VSS 5f
Cw_mid MID VSS 5f
Cw_ngate NGATE VSS 10f
Cw_ncas NCAS VSS 10f
.ends narsen_cmp
