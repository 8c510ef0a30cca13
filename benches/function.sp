Narsen whole circuit function
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* Supply ramp, then a 60 mV and a 200 mV step
Vdd vdd 0 PWL(0 0 10u {vdd})
Vstep sense rail PWL(0 0 60u 0 60.01u 0.06 70u 0.06 70.01u 0 90u 0 90.01u 0.2 100u 0.2 100.01u 0)
.include $ROOT/benches/fixture.spice
Xpower ctrl rail vin 0 power_stage

* Core with a probe in each leaf's supply feed
Viref vdd vdd_iref 0
Vea vdd vdd_ea 0
Vout vdd vdd_out 0
Vcmp vdd vdd_cmp 0
Vtrim vdd vdd_trim 0
Vstart vdd vdd_start 0
Xdut vdd_iref vdd_ea vdd_out vdd_cmp vdd_trim vdd_start 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0
+ fb fb rstr rstr narsen_core
.option method=gear reltol=1e-4

.control
save v(rail) v(ctrl) v(ovp) v(vdd) v(fb) v(xdut.xout.gate) i(vdd)
save i(viref) i(vea) i(vout) i(vcmp) i(vtrim) i(vstart)
save v(xpower.drain) v(xpower.source) @n.xpower.xmdrv.nsg13_hv_nmos[vdss]
* Limit the step to 10 ns, because at 20 ns ngspice stopped with a timestep too small at the
* 200 mV edge at tt.
tran 20n 115u 0 10n

* Keep the waveform for the datasheet
write function.raw v(rail) v(ovp)

* Regulation before the steps
meas tran rail_v avg v(rail) from=50u to=58u
meas tran rail_min min v(rail) from=50u to=58u
meas tran rail_max max v(rail) from=50u to=58u
meas tran ctrl_v avg v(ctrl) from=50u to=58u
meas tran gate_v avg v(xdut.xout.gate) from=50u to=58u
meas tran fb_before avg v(fb) from=86u to=89u
meas tran idd avg i(vdd) from=50u to=58u
meas tran idd_iref avg i(viref) from=50u to=58u
meas tran idd_ea avg i(vea) from=50u to=58u
meas tran idd_out avg i(vout) from=50u to=58u
meas tran idd_cmp avg i(vcmp) from=50u to=58u
meas tran idd_trim avg i(vtrim) from=50u to=58u
meas tran idd_start avg i(vstart) from=50u to=58u
meas tran vdd_v avg v(vdd) from=50u to=58u
meas tran drain_v avg v(xpower.drain) from=50u to=58u
meas tran source_v avg v(xpower.source) from=50u to=58u
meas tran vdsat_v avg @n.xpower.xmdrv.nsg13_hv_nmos[vdss] from=50u to=58u

* OVP edges
meas tran ovp_start max v(ovp) from=50u to=59u
meas tran ovp_60mv max v(ovp) from=59u to=89u
meas tran ovp_200mv max v(ovp) from=90u to=100u
meas tran ovp_end max v(ovp) from=110u to=115u
meas tran fb_after find v(fb) at=101.01u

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

* Report each leaf's supply current in regulation
let idd_iref_ua = idd_iref * 1e6
let idd_ea_ua = idd_ea * 1e6
let idd_out_ua = idd_out * 1e6
let idd_cmp_ua = idd_cmp * 1e6
let idd_trim_ua = idd_trim * 1e6
let idd_start_ua = idd_start * 1e6
echo "idd_iref_ua = $&idd_iref_ua"
echo "idd_ea_ua = $&idd_ea_ua"
echo "idd_out_ua = $&idd_out_ua"
echo "idd_cmp_ua = $&idd_cmp_ua"
echo "idd_trim_ua = $&idd_trim_ua"
echo "idd_start_ua = $&idd_start_ua"
echo "rail_v = $&rail_v"
echo "ctrl_v = $&ctrl_v"
echo "gate_headroom_v = $&gate_headroom_v"
echo "fb_recovery_mv = $&fb_recovery_mv"
echo "driver_vds_margin_v = $&driver_vds_margin_v"
.endc
.end
