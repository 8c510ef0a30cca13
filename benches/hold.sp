Narsen FB hold after a 200 mV step
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* 200 mV step with a 10 ns edge at 1 us
Vdd vdd 0 {vdd}
Vstep sense rail PWL(0 0 1u 0 1.01u 0.2)
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodeset.spice
Xpower ctrl rail vin 0 power_stage
Xdut vdd 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0 narsen
.option method=gear reltol=1e-4

.control
* Let a failed DC operating point fall back to 100 us of transient, long enough for the soft
* start, because the default 10 us fallback ends mid start-up.
optran 1 1 1 100n 100u 0
save v(xdut.fb) v(rail) v(ovp)
tran 1n 6u 0 5n
write hold.raw v(xdut.fb) v(rail) v(ovp)
.endc
.end
