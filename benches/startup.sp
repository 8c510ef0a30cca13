Narsen start-up in any order of supply and reference
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice

* Power stage supply, shared by every copy
Vvin vin 0 {vin}

* Copy of the bench: supply and reference sources, trim at midscale, pin loads
.subckt startup_copy vdd vref_source rail ovp vin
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
.ends startup_copy

* Supply ramp of 10 us from 1 us, reference present
Vdd vdd 0 PWL(0 0 1u 0 11u {vdd})
Vref vref 0 0.6
Xbase vdd vref rail ovp vin startup_copy

* Reference 20 us after the supply, rising in 1 us
Vdd_late vdd_late 0 PWL(0 0 1u 0 11u {vdd})
Vref_fast vref_fast 0 PWL(0 0 31u 0 32u 0.6)
Xfast vdd_late vref_fast rail_fast ovp_fast vin startup_copy

* Reference 20 us after the supply, rising in 10 us
Vref_slow vref_slow 0 PWL(0 0 31u 0 41u 0.6)
Xslow vdd_late vref_slow rail_slow ovp_slow vin startup_copy

* Supply ramp of 1 us, reference present
Vdd_step vdd_step 0 PWL(0 0 1u 0 2u {vdd})
Xstep vdd_step vref rail_step ovp_step vin startup_copy

* String copy that measures the units at this corner
Vstring string 0 0.6
Xs1 string s1 0 rppd w=1u l=233.3u
Xs2 s1 s2 0 rppd w=1u l=233.3u
Xs3 s2 s3 0 rppd w=1u l=233.3u
Xs4 s3 s4 0 rppd w=1u l=233.3u
Xs5 s4 0 0 rppd w=1u l=233.3u
.option method=gear reltol=1e-4

.control
save v(vdd) v(xbase.xdut.rstr) v(xbase.xdut.xcore.pbias) i(vstring) v(rail) v(ovp)
save v(vdd_late) v(rail_fast) v(ovp_fast) v(rail_slow) v(ovp_slow) v(vdd_step) v(ovp_step) v(rail_step)
tran 10n 100u 0 20n
write startup.raw v(vdd) v(xbase.xdut.rstr) v(xbase.xdut.xcore.pbias) i(vstring) v(rail) v(ovp) v(vdd_late) v(rail_fast) v(ovp_fast) v(rail_slow) v(ovp_slow) v(vdd_step) v(ovp_step) v(rail_step)
.endc
.end
