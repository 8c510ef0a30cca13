Narsen start-up on a slow supply ramp
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* Supply ramp of 1 ms from 10 us, reference present
Vdd vdd 0 PWL(0 0 10u 0 1.01m {vdd})
Vstep sense rail 0
.include $ROOT/benches/fixture.spice
Xpower ctrl rail vin 0 power_stage
Xdut vdd 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0 narsen

* The whole circuit stalls near 0.8 V of supply without the looser Newton limit and gmin.
.option method=gear reltol=1e-4 itl4=50 gmin=1e-11

* Limit the step to 0.1 us, because with 0.2 us the run stops where SS releases the OVP hold.
.control
save v(vdd) v(rail) v(ovp)
tran 0.1u 1.1m 0 0.1u
write startup_slow.raw v(vdd) v(rail) v(ovp)
.endc
.end
