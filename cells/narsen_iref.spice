* Reference current converter

.subckt narsen_iref VDD VSS VREF PBIAS RSTR RFB SU

* Reference pMOS, the bias line unit
Xref1 RSTR PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ gm/ID 6.5, L 8u: 0.5 uA unit, the shared bias unit
Xref2 RSTR PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ gm/ID 6.5, L 8u: 0.5 uA unit
Xref3 RSTR PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ gm/ID 6.5, L 8u: 0.5 uA unit
Xref4 RSTR PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ gm/ID 6.5, L 8u: 0.5 uA unit

* Resistor string
Xrs1 RSTR S1 VSS rppd w=1u l=233.3u  $ 60 kOhm R1 unit
Xrs2 S1 S2 VSS rppd w=1u l=233.3u  $ 60 kOhm R1 unit
Xrs3 S2 S3 VSS rppd w=1u l=233.3u  $ 60 kOhm R1 unit
Xrs4 S3 S4 VSS rppd w=1u l=233.3u  $ 60 kOhm R1 unit
Xrs5 S4 VSS VSS rppd w=1u l=233.3u  $ 60 kOhm R1 unit

* OTA tail
Xtail TAIL PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ gm/ID 6.5, L 8u: one 0.5 uA unit

* Input pair
Xin_ref DREF VREF TAIL TAIL sg13_hv_pmos w=2u l=4u  $ gm/ID 8.5, L 4u: 0.25 uA, small gate load on RFB
Xin_fb DFB RFB TAIL TAIL sg13_hv_pmos w=2u l=4u  $ gm/ID 8.5, L 4u: 0.25 uA, small gate load on RFB

* nMOS diodes and mirrors
Xnd_ref DREF DREF VSS VSS sg13_hv_nmos w=1u l=8u  $ gm/ID 8, L 8u: 0.25 uA diode
Xnd_fb DFB DFB VSS VSS sg13_hv_nmos w=1u l=8u  $ gm/ID 8, L 8u: 0.25 uA diode
Xnm_ref PD DREF VSS VSS sg13_hv_nmos w=1u l=8u  $ gm/ID 8, L 8u: 1:1 copy into the pMOS diode
Xnm_fb PBIAS DFB VSS VSS sg13_hv_nmos w=1u l=8u  $ gm/ID 8, L 8u: 1:1 copy, pulls the output down

* pMOS mirror to the output
* Size the diode at the unit's current density, so that PD sits at PBIAS and both mirrors see equal drain voltages.
Xpd PD PD VDD VDD sg13_hv_pmos w=1u l=8u  $ gm/ID 6.5, L 8u: 0.25 uA at the unit's density
Xpm PBIAS PD VDD VDD sg13_hv_pmos w=1u l=8u  $ gm/ID 6.5, L 8u: 1:1 copy, pulls the output up

* Start-up pull-up stack
* Two long pMOS diodes hold SU about two VSG below VDD while the OTA is off, and draw about 90 nA once it runs.
Xsu1 VDD SUM SA1 VDD sg13_hv_pmos w=0.35u l=8u  $ L 32u in four: 0.1 uA at most
Xsu2 SA1 SUM SA2 VDD sg13_hv_pmos w=0.35u l=8u  $ L 32u in four: 0.1 uA at most
Xsu3 SA2 SUM SA3 VDD sg13_hv_pmos w=0.35u l=8u  $ L 32u in four: 0.1 uA at most
Xsu4 SA3 SUM SUM VDD sg13_hv_pmos w=0.35u l=8u  $ L 32u in four: 0.1 uA at most
Xsu5 SUM SU SB1 VDD sg13_hv_pmos w=0.35u l=8u  $ L 32u in four: 0.1 uA at most
Xsu6 SB1 SU SB2 VDD sg13_hv_pmos w=0.35u l=8u  $ L 32u in four: 0.1 uA at most
Xsu7 SB2 SU SB3 VDD sg13_hv_pmos w=0.35u l=8u  $ L 32u in four: 0.1 uA at most
Xsu8 SB3 SU SU VDD sg13_hv_pmos w=0.35u l=8u  $ L 32u in four: 0.1 uA at most

* Start-up detector and kick
* Sense the reference side only. It carries no current while the loop is dead or while RFB lies
* well below VREF, and all of the tail while VREF is absent, so the kick then stays off.
Xdet_ref SU DREF VSS VSS sg13_hv_nmos w=2u l=2u  $ L 2u: 8x the diode's W/L, overpowers the stack
Xkick PBIAS SU KICK VSS sg13_hv_nmos w=1u l=2u  $ L 2u: pulls PBIAS down while the reference side is off
Xkick_ref KICK VREF VSS VSS sg13_hv_nmos w=100u l=1u  $ VREF as gate: 1.6 uA at ss_cold, about 1 nA at ff_hot without VREF

* Estimated wire loads
Cw_s1 S1 VSS 5f
Cw_s2 S2 VSS 5f
Cw_s3 S3 VSS 5f
Cw_s4 S4 VSS 5f
Cw_tail TAIL VSS 3f
Cw_dref DREF VSS 3f
Cw_dfb DFB VSS 3f
Cw_pd PD VSS 3f
Cw_su SU VSS 3f
Cw_kick KICK VSS 3f
.ends narsen_iref
