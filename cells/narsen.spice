* Narsen top cell

* Core with each leaf's supply and the loop-break pairs as ports
* The function bench feeds each leaf through its own probe, the loop bench opens FB/FBA and
* RSTR/RFB, and the top cell ties them all.
.subckt narsen_core VDD_IREF VDD_EA VDD_OUT VDD_CMP VDD_TRIM VDD_START VSS VREF SENSE CTRL OVP
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FB FBA RSTR RFB
Xiref VDD_IREF VSS VREF PBIAS RSTR RFB SU narsen_iref
Xea VDD_EA VSS VREF SENSE FB FBA EAO CTRL PBIAS SS narsen_ea
Xout VDD_OUT VSS EAO SNS CTRL PBIAS HOLD narsen_out
Xcmp VDD_CMP VSS SNS CTRL I1 I2 OVP PBIAS OVPHOLD narsen_cmp
Xtrim VDD_TRIM VSS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 I1 I2 narsen_trim
Xstart VDD_START VSS PBIAS EAO SU HOLD SS OVPHOLD narsen_start

* Estimated wire loads between the leaves
* PBIAS runs to every leaf, so it gets the longest route.
Cw_pbias PBIAS VSS 40f
Cw_eao EAO VSS 10f
Cw_sns SNS VSS 20f
Cw_ctrl CTRL VSS 30f
Cw_i1 I1 VSS 15f
Cw_i2 I2 VSS 15f
Cw_fb FB VSS 10f
Cw_rstr RSTR VSS 5f
Cw_ovp OVP VSS 10f
Cw_su SU VSS 5f
Cw_hold HOLD VSS 15f
Cw_ss SS VSS 10f
Cw_ovphold OVPHOLD VSS 15f
.ends narsen_core

* Monitor as the chip sees it
.subckt narsen VDD VSS VREF SENSE CTRL OVP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xcore VDD VDD VDD VDD VDD VDD VSS VREF SENSE CTRL OVP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FB FB RSTR RSTR
+ narsen_core
.ends narsen
