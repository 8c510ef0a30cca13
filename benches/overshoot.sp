Narsen load release and large steps
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* Release the load from 10 to 5 mA at 2 us, step SENSE by 400 mV from 40 to 55 us,
* then by large_step from 80 to 100 us
.param large_step=0.6
Vdd vdd 0 {vdd}
Vstep sense rail PWL(0 0 40u 0 40.01u 0.4 55u 0.4 55.01u 0 80u 0 80.01u {large_step} 100u {large_step}
+ 100.01u 0)
Iload rail 0 PWL(0 5m 2u 5m 2.01u 0)
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodeset.spice
Xpower ctrl rail vin 0 power_stage rload=240
Xdut vdd 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0 narsen
.option method=gear reltol=1e-4

.control
* Let a failed DC operating point fall back to 100 us of transient, long enough for the soft
* start, because the default 10 us fallback ends mid start-up.
optran 1 1 1 100n 100u 0
save v(rail) v(ctrl) v(ovp) v(vdd) v(xdut.xcore.xout.gate) v(xdut.xcore.xout.level) v(xdut.xcore.xout.pdn)
save @n.xdut.xcore.xout.xpd1.nsg13_hv_nmos[ids] @n.xdut.xcore.xout.xmf.nsg13_hv_nmos[ids] v(xdut.fb)
tran 5n 130u 0 10n

* Measure the rail around each event
meas tran release_before_v avg v(rail) from=1u to=1.99u
meas tran release_peak_v max v(rail) from=2u to=40u
meas tran release_min_v min v(rail) from=2u to=40u
meas tran step_before_v avg v(rail) from=35u to=39.99u
meas tran step_peak_v max v(rail) from=40u to=50u
meas tran large_before_v avg v(rail) from=75u to=79.99u
meas tran large_peak_v max v(rail) from=80u to=90u

* Judge OVP against half the supply during each step and after it
meas tran vdd_v avg v(vdd) from=1u to=1.99u
meas tran ovp_400_max max v(ovp) from=40.5u to=55u
meas tran ovp_400_after max v(ovp) from=70u to=79.99u
meas tran ovp_600_max max v(ovp) from=80.5u to=100u
meas tran ovp_600_after max v(ovp) from=115u to=130u

* Measure the pull-down in regulation and at its peaks
* XPD is eight equal units, so take one unit's current eight times
let pull_down = 8 * @n.xdut.xcore.xout.xpd1.nsg13_hv_nmos[ids]
meas tran pd_load avg pull_down from=1u to=1.99u
meas tran pd_light avg pull_down from=35u to=39.99u
meas tran pd_release max pull_down from=2u to=40u
meas tran pd_step max pull_down from=40u to=50u
meas tran pd_large max pull_down from=80u to=90u

* Take the last sample outside 1.2 V +-3 mV after the release as its settling time
let outside = (abs(v(rail) - 1.2) gt 0.003) and (time gt 2.01u) and (time lt 40u)
let last_out = vecmax(outside * time)
let release_settle_us = (last_out - 2e-6) * 1e6

* Repeat it around the rail's own level, which a mismatch draw moves away from 1.2 V
let outside_level = (abs(v(rail) - release_before_v) gt 0.003) and (time gt 2.01u) and (time lt 40u)
let last_out_level = vecmax(outside_level * time)
let release_settle_level_us = (last_out_level - 2e-6) * 1e6
let step_rise_mv = (step_peak_v - step_before_v) * 1000
let step600_rise_mv = (large_peak_v - large_before_v) * 1000
let half = vdd_v / 2
let ovp_during_400mv = ovp_400_max gt half
let ovp_after_400mv = ovp_400_after gt half
let ovp_during_600mv = ovp_600_max gt half
let ovp_after_600mv = ovp_600_after gt half
let pull_down_load_na = pd_load * 1e9
let pull_down_light_na = pd_light * 1e9
let pull_down_release_ua = pd_release * 1e6
let pull_down_step_ua = pd_step * 1e6
let pull_down_600mv_ua = pd_large * 1e6
echo "release_settle_us = $&release_settle_us"
echo "release_settle_level_us = $&release_settle_level_us"
echo "step_rise_mv = $&step_rise_mv"
echo "step600_rise_mv = $&step600_rise_mv"
echo "ovp_during_400mv = $&ovp_during_400mv"
echo "ovp_after_400mv = $&ovp_after_400mv"
echo "ovp_during_600mv = $&ovp_during_600mv"

* Print no release figure unless the large step raised OVP
if ovp_during_600mv gt 0.5
  echo "ovp_after_600mv = $&ovp_after_600mv"
else
  echo "overshoot: OVP never rose during the large step"
end
echo "pull_down_load_na = $&pull_down_load_na"
echo "pull_down_light_na = $&pull_down_light_na"
echo "pull_down_release_ua = $&pull_down_release_ua"
echo "pull_down_step_ua = $&pull_down_step_ua"
echo "pull_down_600mv_ua = $&pull_down_600mv_ua"
let follower = @n.xdut.xcore.xout.xmf.nsg13_hv_nmos[ids]
write overshoot.raw v(rail) v(ctrl) v(ovp) v(xdut.xcore.xout.gate) v(xdut.xcore.xout.level) v(xdut.xcore.xout.pdn) v(xdut.fb) pull_down follower
.endc
.end
