Narsen 60 mV step at light load
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* 10 kOhm with 4.7 nF, the step held from 5 us
Vdd vdd 0 {vdd}
Vstep sense rail PWL(0 0 5u 0 5.01u 0.06)
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodeset.spice
Xpower ctrl rail vin 0 power_stage rload=10k cload=4.7n
Xdut vdd 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0 narsen
.option method=gear reltol=1e-4

.control
* Let a failed DC operating point fall back to 100 us of transient, long enough for the soft
* start, because the default 10 us fallback ends mid start-up.
optran 1 1 1 100n 100u 0
save v(rail) v(ctrl) v(ovp) v(vdd)
tran 20n 80u 0 20n

* Levels before the step and at the end of the run
meas tran rail_before avg v(rail) from=1u to=4.99u
meas tran rail_after avg v(rail) from=70u to=80u
meas tran vdd_v avg v(vdd) from=1u to=4.99u

* Take the last sample outside 3 mV of the final level as the settling time
let outside = (abs(v(rail) - rail_after) gt 0.003) and (time gt 5u)
let last_out = vecmax(outside * time)
let light_settle_us = (last_out - 5.005e-6) * 1e6

* Count OVP's rising edges after the first microsecond
let high = (v(ovp) gt vdd_v / 2) and (time gt 1u)
let edges = 0
let k = 1
let count = length(high)
while k lt count
  if high[k] gt high[k - 1]
    let edges = edges + 1
  end
  let k = k + 1
end
let rail_shift_mv = (rail_before - rail_after) * 1000
echo "light_step_edges = $&edges"
echo "light_settle_us = $&light_settle_us"
echo "light_rail_shift_mv = $&rail_shift_mv"
write light_step.raw v(rail) v(ctrl) v(ovp)
.endc
.end
