* Narsen trim DAC

.subckt narsen_trim VDD VSS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 I1 I2

* Bit inverters
XTI4P TRIM4B TRIM4 VDD VDD sg13_hv_pmos w=0.6u l=0.5u  $ static logic, near minimum
XTI4N TRIM4B TRIM4 VSS VSS sg13_hv_nmos w=0.3u l=0.5u
XTI3P TRIM3B TRIM3 VDD VDD sg13_hv_pmos w=0.6u l=0.5u
XTI3N TRIM3B TRIM3 VSS VSS sg13_hv_nmos w=0.3u l=0.5u
XTI2P TRIM2B TRIM2 VDD VDD sg13_hv_pmos w=0.6u l=0.5u
XTI2N TRIM2B TRIM2 VSS VSS sg13_hv_nmos w=0.3u l=0.5u
XTI1P TRIM1B TRIM1 VDD VDD sg13_hv_pmos w=0.6u l=0.5u
XTI1N TRIM1B TRIM1 VSS VSS sg13_hv_nmos w=0.3u l=0.5u
XTI0P TRIM0B TRIM0 VDD VDD sg13_hv_pmos w=0.6u l=0.5u
XTI0N TRIM0B TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=0.5u

* Base current, 24 LSB
* Three parallel units in series with three more and then one unit make 0.6 of a unit.
XBA1 BASE1 PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit, stacked units divide its current
XBA2 BASE1 PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XBA3 BASE1 PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XBB1 BASE2 PBIAS BASE1 VDD sg13_hv_pmos w=2u l=8u
XBB2 BASE2 PBIAS BASE1 VDD sg13_hv_pmos w=2u l=8u
XBB3 BASE2 PBIAS BASE1 VDD sg13_hv_pmos w=2u l=8u
XBC1 TAIL PBIAS BASE2 VDD sg13_hv_pmos w=2u l=8u  $ saturated output device, 0.3 uA at midscale level

* Ladder head, 0.8 of a unit in all
* Four parallel units ahead of a ladder worth one unit give 32 LSB.
XH1 LADA PBIAS VDD VDD sg13_hv_pmos w=2u l=8u  $ PBIAS unit
XH2 LADA PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XH3 LADA PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XH4 LADA PBIAS VDD VDD sg13_hv_pmos w=2u l=8u

* Binary ladder of unit devices
* All bodies sit at VDD, so a series pair acts as one unit of twice the length.
XR4A RUNG4M PBIAS LADA VDD sg13_hv_pmos w=2u l=8u  $ rung of two units, half of the node's current
XR4B RUNG4 PBIAS RUNG4M VDD sg13_hv_pmos w=2u l=8u
XS43 LADB PBIAS LADA VDD sg13_hv_pmos w=2u l=8u  $ series unit, the ladder's R against the rung's 2R
XR3A RUNG3M PBIAS LADB VDD sg13_hv_pmos w=2u l=8u
XR3B RUNG3 PBIAS RUNG3M VDD sg13_hv_pmos w=2u l=8u
XS32 LADC PBIAS LADB VDD sg13_hv_pmos w=2u l=8u
XR2A RUNG2M PBIAS LADC VDD sg13_hv_pmos w=2u l=8u
XR2B RUNG2 PBIAS RUNG2M VDD sg13_hv_pmos w=2u l=8u
XS21 LADD PBIAS LADC VDD sg13_hv_pmos w=2u l=8u
XR1A RUNG1M PBIAS LADD VDD sg13_hv_pmos w=2u l=8u
XR1B RUNG1 PBIAS RUNG1M VDD sg13_hv_pmos w=2u l=8u
XS10 LADE PBIAS LADD VDD sg13_hv_pmos w=2u l=8u
XR0A RUNG0M PBIAS LADE VDD sg13_hv_pmos w=2u l=8u
XR0B RUNG0 PBIAS RUNG0M VDD sg13_hv_pmos w=2u l=8u
XRTA RUNGTM PBIAS LADE VDD sg13_hv_pmos w=2u l=8u  $ termination, equal to the last rung
XRTB VSS PBIAS RUNGTM VDD sg13_hv_pmos w=2u l=8u

* Bit steering to the tail or to VSS
XSW4T TAIL TRIM4B RUNG4 VDD sg13_hv_pmos w=0.6u l=0.5u  $ steering switch, small against the rung
XSW4D VSS TRIM4 RUNG4 VDD sg13_hv_pmos w=0.6u l=0.5u
XSW3T TAIL TRIM3B RUNG3 VDD sg13_hv_pmos w=0.6u l=0.5u
XSW3D VSS TRIM3 RUNG3 VDD sg13_hv_pmos w=0.6u l=0.5u
XSW2T TAIL TRIM2B RUNG2 VDD sg13_hv_pmos w=0.6u l=0.5u
XSW2D VSS TRIM2 RUNG2 VDD sg13_hv_pmos w=0.6u l=0.5u
XSW1T TAIL TRIM1B RUNG1 VDD sg13_hv_pmos w=0.6u l=0.5u
XSW1D VSS TRIM1 RUNG1 VDD sg13_hv_pmos w=0.6u l=0.5u
XSW0T TAIL TRIM0B RUNG0 VDD sg13_hv_pmos w=0.6u l=0.5u
XSW0D VSS TRIM0 RUNG0 VDD sg13_hv_pmos w=0.6u l=0.5u

* Tail diode and 1:3 split
XND TAIL TAIL VSS VSS sg13_hv_nmos w=1u l=8u  $ gm/ID 6 at 0.5 uA, long for matching of the split
XNI1 I1 TAIL VSS VSS sg13_hv_nmos w=1u l=8u  $ I1, one unit
XNI2A I2 TAIL VSS VSS sg13_hv_nmos w=1u l=8u  $ I2, three units
XNI2B I2 TAIL VSS VSS sg13_hv_nmos w=1u l=8u
XNI2C I2 TAIL VSS VSS sg13_hv_nmos w=1u l=8u

.ends narsen_trim
