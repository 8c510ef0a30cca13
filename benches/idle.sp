Narsen long 60 mV step at idle load
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* Idle core: the divider and 1 MOhm as load, 47 nF of decoupling
* Start from the operating point, because a supply ramp into this load stops ngspice
* with a timestep too small at the pass gate.
Vdd vdd 0 {vdd}
Vstep sense rail PWL(0 0 20u 0 20.01u 0.06 170u 0.06 170.01u 0)
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodeset.spice
Xpower ctrl rail vin 0 power_stage rload=1Meg cload=47n
Xdut vdd 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0 narsen
.option method=gear reltol=1e-4

.control
* Let a failed DC operating point fall back to 100 us of transient, long enough for the soft
* start, because the default 10 us fallback ends mid start-up.
optran 1 1 1 100n 100u 0
save v(rail) v(ctrl) v(ovp) v(vdd) @n.xdut.xcore.xout.xms.nsg13_hv_nmos[ids]
tran 0.1u 220u 0 0.2u

* Regulation before the step
meas tran idle_rail_v avg v(rail) from=5u to=19u
meas tran vdd_v avg v(vdd) from=5u to=19u
meas tran ovp_before max v(ovp) from=0 to=19u
meas tran idle_ctrl_v avg v(ctrl) from=5u to=19u

* Clamp pull-down current in steady idle
meas tran clamp_peak max @n.xdut.xcore.xout.xms.nsg13_hv_nmos[ids] from=5u to=19u
let clamp_na = clamp_peak * 1e9

* CTRL and OVP through the step and after it
meas tran idle_ctrl_min_v min v(ctrl) from=20u to=220u
meas tran ovp_step max v(ovp) from=20u to=220u

* Print no figure unless the rail regulates before the step
let half = vdd_v / 2
let idle_trips = (ovp_before gt half) or (ovp_step gt half)
if abs(idle_rail_v - 1.2) lt 0.03
  echo "idle_trips = $&idle_trips"
  echo "clamp_na = $&clamp_na"
else
  echo "idle: the rail does not regulate before the step"
end
echo "idle_rail_v = $&idle_rail_v"
echo "idle_ctrl_min_v = $&idle_ctrl_min_v"
echo "idle_ctrl_v = $&idle_ctrl_v"
.endc
.end
