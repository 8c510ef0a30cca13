Narsen regulation loop across loads
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0
.param rl=120 cl=4.7n step=0

* Core with the regulation loop broken in the SENSE wire, and a 132 mV step at 0.5 us
Vdd vdd 0 {vdd}
Vsense sense overshoot DC 0 AC 0
Vstep overshoot rail PWL(0 0 0.5u 0 0.51u {step})
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodeset.spice
Xpower ctrl rail vin 0 power_stage rload={rl} cload={cl}
Xdut vdd 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0 narsen
.option method=gear reltol=1e-4

.control
* Let a failed DC operating point fall back to 100 us of transient, long enough for the soft
* start, because the default 10 us fallback ends mid start-up.
optran 1 1 1 100n 100u 0
set loads = ( 60 120 1.2k 10k 1meg 1meg )
set caps = ( 4.7n 4.7n 4.7n 4.7n 4.7n 47n )
set names = ( "60ohm" "120ohm" "1k2" "10k" idle idle_47n )
set stepped = ( 1 1 1 0 0 0 )
let index = 1
foreach name $names
  set load = $loads[$&index]
  set cap = $caps[$&index]
  alterparam rl = $load
  alterparam cl = $cap
  alterparam step = 0
  reset
  op

  * Judge the operating point before the margin
  * The follower gate at its ceiling means the power stage is out of range and the loop open.
  let rail_error = abs(v(rail) - 1.2)
  let gate_room = v(vdd) - v(xdut.xcore.xout.gate)
  let room_mv = (v(ctrl) - v(xdut.xcore.xout.vcl)) * 1000
  set room = $&room_mv
  set ctrl = $&v(ctrl)
  echo "loop_loads: $name ($load Ohm, $cap): rail $&v(rail) V, CTRL $&v(ctrl) V, gate room $&gate_room V"
  if (rail_error lt 0.005) and (gate_room gt 0.1)
    alter @vsense[acmag] = 1
    ac dec 40 1 1g
    let loop = -v(rail) / v(sense)
    let loop_db = db(loop)
    let loop_deg = cph(loop) * 180 / pi
    meas ac ugf_hz when loop_db=0 fall=last
    meas ac phase find loop_deg at=ugf_hz
    let pm_deg = 180 + phase
    echo "pm_{$name}_deg = $&pm_deg"
    echo "ugf_{$name}_hz = $&ugf_hz"
    echo "ctrl_{$name}_v = $ctrl"
    echo "room_{$name}_mv = $room"
    alter @vsense[acmag] = 0

    * Step CTRL through the zero with a 132 mV overshoot
    * FB's peak and its largest offset from 300 ns after the edge show the hold at this load.
    if $stepped[$&index] eq 1
      alterparam step = 0.132
      reset
      tran 2n 3u 0 5n
      meas tran ctrl_before avg v(ctrl) from=0.3u to=0.49u
      meas tran ctrl_low min v(ctrl) from=0.5u to=3u
      meas tran fb_before avg v(xdut.fb) from=0.3u to=0.49u
      meas tran fb_high max v(xdut.fb) from=0.5u to=3u
      meas tran fb_late_high max v(xdut.fb) from=0.8u to=3u
      meas tran fb_late_low min v(xdut.fb) from=0.8u to=3u
      let ctrl_step_mv = (ctrl_before - ctrl_low) * 1000
      let fb_step_mv = (fb_high - fb_before) * 1000
      let fb_held_mv = max(fb_late_high - fb_before, fb_before - fb_late_low) * 1000
      echo "ctrl_step_{$name}_mv = $&ctrl_step_mv"
      echo "fb_step_{$name}_mv = $&fb_step_mv"
      echo "fb_held_{$name}_mv = $&fb_held_mv"
    end
  else
    echo "loop_loads: $name: the rail does not regulate, no margin taken"
  end
  let index = index + 1
end
.endc
.end
