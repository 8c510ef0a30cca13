Narsen whole circuit function
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* Supply ramp, then a 60 mV and a 200 mV step
Vdd vdd 0 PWL(0 0 10u {vdd})
Vstep sense rail PWL(0 0 60u 0 60.01u 0.06 70u 0.06 70.01u 0 90u 0 90.01u 0.2 100u 0.2 100.01u 0)
.include $ROOT/benches/fixture.spice
Xpower ctrl rail vin 0 power_stage
Xdut vdd 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0 narsen
.option method=gear reltol=1e-4

.control
save v(rail) v(ctrl) v(ovp) v(vdd) v(xdut.fb) v(xdut.xcore.xout.gate) i(vdd)
save v(xpower.drain) v(xpower.source) @n.xpower.xmdrv.nsg13_hv_nmos[vdss]
tran 20n 115u 0 20n

* Regulation before the steps
meas tran rail_v avg v(rail) from=50u to=58u
meas tran rail_min min v(rail) from=50u to=58u
meas tran rail_max max v(rail) from=50u to=58u
meas tran ctrl_v avg v(ctrl) from=50u to=58u
meas tran gate_v avg v(xdut.xcore.xout.gate) from=50u to=58u
meas tran fb_before avg v(xdut.fb) from=86u to=89u
meas tran idd avg i(vdd) from=50u to=58u
meas tran vdd_v avg v(vdd) from=50u to=58u
meas tran drain_v avg v(xpower.drain) from=50u to=58u
meas tran source_v avg v(xpower.source) from=50u to=58u
meas tran vdsat_v avg @n.xpower.xmdrv.nsg13_hv_nmos[vdss] from=50u to=58u

* OVP edges
meas tran ovp_start max v(ovp) from=50u to=59u
meas tran ovp_60mv max v(ovp) from=59u to=89u
meas tran ovp_200mv max v(ovp) from=90u to=100u
meas tran ovp_end max v(ovp) from=110u to=115u
meas tran fb_after find v(xdut.fb) at=101.01u

* Judge each event against half the supply
* The control language reads < and > as redirection, so the words lt and gt stand in.
let half = vdd_v / 2
let regulates = (abs(rail_v - 1.2) lt 0.03) and ((rail_max - rail_min) lt 0.005)
let quiet = (ovp_start lt half) and (ovp_60mv lt half)
let trips = ovp_200mv gt half
let releases = ovp_end lt half
let ok = regulates and quiet and trips and releases
let idd_ua = -idd * 1e6
let gate_headroom_v = vdd_v - gate_v
let driver_vds_margin_v = drain_v - source_v - vdsat_v
let fb_recovery_mv = abs(fb_after - fb_before) * 1000
echo "ok = $&ok"
echo "idd_ua = $&idd_ua"
echo "rail_v = $&rail_v"
echo "ctrl_v = $&ctrl_v"
echo "gate_headroom_v = $&gate_headroom_v"
echo "fb_recovery_mv = $&fb_recovery_mv"
echo "driver_vds_margin_v = $&driver_vds_margin_v"
.endc
.end
