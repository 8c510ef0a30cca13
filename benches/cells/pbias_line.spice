* Narsen PBIAS line stand-in for the block benches
* Four PBIAS units of 0.5 uA, as the reference converter's mirror gives them
Iref PBIAS 0 2u
XPD1 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XPD2 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XPD3 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XPD4 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
