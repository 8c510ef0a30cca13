Narsen start-up on a 100 us supply ramp and with the reference first
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice

* Power stage supply, shared by both copies
Vvin vin 0 {vin}

* Copy of the bench: reference through its source impedance, trim at midscale, pin loads
.subckt ramp_copy vdd vref_source rail ovp vin
Rref vref_source vref 1k
Etrim4 trim4 0 vdd 0 1
Vtrim trim0 0 0
Vstep sense rail 0
Xpower ctrl rail vin 0 power_stage
Xdut vdd 0 vref sense ctrl ovp trim4 trim0 trim0 trim0 trim0 narsen
Xload_n ovp_load ovp 0 0 sg13_hv_nmos w=1u l=0.5u
Xload_p ovp_load ovp vdd vdd sg13_hv_pmos w=2u l=0.5u
Cload ovp 0 50f
Cnext ovp_load 0 10f
.ends ramp_copy

* Supply ramp of 100 us from 1 us, reference present
Vdd vdd 0 PWL(0 0 1u 0 101u {vdd})
Vref vref 0 0.6
Xramp vdd vref rail ovp vin ramp_copy

* Reference rising in 1 us from 1 us, supply rising in 10 us 20 us later
Vdd_late vdd_late 0 PWL(0 0 21u 0 31u {vdd})
Vref_first vref_first 0 PWL(0 0 1u 0 2u 0.6)
Xfirst vdd_late vref_first rail_first ovp_first vin ramp_copy
.option method=gear reltol=1e-4

.control
save v(vdd) v(rail) v(ovp) v(vdd_late) v(rail_first) v(ovp_first)
tran 20n 160u 0 20n
write startup_ramp.raw v(vdd) v(rail) v(ovp) v(vdd_late) v(rail_first) v(ovp_first)
.endc
.end
