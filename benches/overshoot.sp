Narsen load release and large step
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* Release the load from 10 to 5 mA at 2 us, then step SENSE by 400 mV at 40 us
Vdd vdd 0 {vdd}
Vstep sense rail PWL(0 0 40u 0 40.01u 0.4)
Iload rail 0 PWL(0 5m 2u 5m 2.01u 0)
.include $ROOT/benches/fixture.spice
Xpower ctrl rail vin 0 power_stage rload=240
Xdut vdd 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0 narsen
.option method=gear reltol=1e-4

.control
save v(rail) v(ctrl) v(xdut.xcore.xout.gate) v(xdut.xcore.xout.level) v(xdut.xcore.xout.pdn)
save @n.xdut.xcore.xout.xpd.nsg13_hv_nmos[ids]
tran 5n 50u 0 10n

* Measure the rail around each event
meas tran release_before_v avg v(rail) from=1u to=1.99u
meas tran release_peak_v max v(rail) from=2u to=40u
meas tran release_min_v min v(rail) from=2u to=40u
meas tran step_before_v avg v(rail) from=35u to=39.99u
meas tran step_peak_v max v(rail) from=40u to=50u

* Measure the pull-down in regulation and at its peaks
let pull_down = @n.xdut.xcore.xout.xpd.nsg13_hv_nmos[ids]
meas tran pd_load avg pull_down from=1u to=1.99u
meas tran pd_light avg pull_down from=35u to=39.99u
meas tran pd_release max pull_down from=2u to=40u
meas tran pd_step max pull_down from=40u to=50u

* Take the last sample outside 1.2 V +-3 mV after the release as its settling time
let outside = (abs(v(rail) - 1.2) gt 0.003) and (time gt 2.01u) and (time lt 40u)
let last_out = vecmax(outside * time)
let release_settle_us = (last_out - 2e-6) * 1e6

* Repeat it around the rail's own level, which a mismatch draw moves away from 1.2 V
let outside_level = (abs(v(rail) - release_before_v) gt 0.003) and (time gt 2.01u) and (time lt 40u)
let last_out_level = vecmax(outside_level * time)
let release_settle_level_us = (last_out_level - 2e-6) * 1e6
let step_rise_mv = (step_peak_v - step_before_v) * 1000
let pull_down_load_na = pd_load * 1e9
let pull_down_light_na = pd_light * 1e9
let pull_down_release_ua = pd_release * 1e6
let pull_down_step_ua = pd_step * 1e6
echo "release_settle_us = $&release_settle_us"
echo "release_settle_level_us = $&release_settle_level_us"
echo "step_rise_mv = $&step_rise_mv"
echo "pull_down_load_na = $&pull_down_load_na"
echo "pull_down_light_na = $&pull_down_light_na"
echo "pull_down_release_ua = $&pull_down_release_ua"
echo "pull_down_step_ua = $&pull_down_step_ua"
write overshoot.raw v(rail) v(ctrl) v(xdut.xcore.xout.gate) v(xdut.xcore.xout.level) v(xdut.xcore.xout.pdn) pull_down
.endc
.end
