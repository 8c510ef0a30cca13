* Narsen bench fixture

* Supply of the power stage
Vvin vin 0 {vin}

* Reference through its source impedance
Vref vref_source 0 0.6
Rref vref_source vref 1k

* Trim pins at the supply's level
Etrim4 trim4 0 vdd 0 {bit4}
Etrim3 trim3 0 vdd 0 {bit3}
Etrim2 trim2 0 vdd 0 {bit2}
Etrim1 trim1 0 vdd 0 {bit1}
Etrim0 trim0 0 vdd 0 {bit0}

* OVP load: an inverter and 50 fF, with 10 fF after the inverter
Xload_n ovp_load ovp 0 0 sg13_hv_nmos w=1u l=0.5u
Xload_p ovp_load ovp vdd vdd sg13_hv_pmos w=2u l=0.5u
Cload ovp 0 50f
Cnext ovp_load 0 10f
