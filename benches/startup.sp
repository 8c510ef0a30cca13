Narsen start-up of the reference current
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* Supply ramp of 10 us from 1 us
Vdd vdd 0 PWL(0 0 1u 0 11u {vdd})
Vstep sense rail 0
.include $ROOT/benches/fixture.spice
Xpower ctrl rail vin 0 power_stage
Xdut vdd 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0 narsen

* String copy that measures the units at this corner
Vstring string 0 0.6
Xs1 string s1 0 rppd w=1u l=233.3u
Xs2 s1 s2 0 rppd w=1u l=233.3u
Xs3 s2 s3 0 rppd w=1u l=233.3u
Xs4 s3 s4 0 rppd w=1u l=233.3u
Xs5 s4 0 0 rppd w=1u l=233.3u
.option method=gear reltol=1e-4

.control
save v(vdd) v(xdut.rstr) v(xdut.xcore.pbias) i(vstring)
tran 10n 80u 0 20n
write startup.raw v(vdd) v(xdut.rstr) v(xdut.xcore.pbias) i(vstring)
.endc
.end
