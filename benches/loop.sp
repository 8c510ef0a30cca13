Narsen loop gains
.include $ROOT/cells/narsen.spice
.include $ROOT/benches/power_stage.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* Core with its three breaks opened by injection sources
Vdd vdd 0 {vdd}
Vsense sense rail DC 0 AC 0
Vfb fba fb DC 0 AC 0
Vstring rfb rstr DC 0 AC 0
.include $ROOT/benches/fixture.spice
Xpower ctrl rail vin 0 power_stage
Xdut vdd vdd vdd vdd vdd vdd 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0 fb fba rstr rfb
+ narsen_core
.option method=gear reltol=1e-4

.control
* Let a failed DC operating point fall back to 100 us of transient, long enough for the soft
* start, because the default 10 us fallback ends mid start-up.
optran 1 1 1 100n 100u 0
op
echo "operating point: rail $&v(rail) V, CTRL $&v(ctrl) V, FB $&v(fb) V"
let rail_error = abs(v(rail) - 1.2)
if rail_error gt 0.03
  echo "loop: the rail does not regulate at the operating point"
  quit 1
end

* Regulation loop, broken in the SENSE wire
alter @vsense[acmag] = 1
ac dec 40 10 1g
let loop = -v(rail) / v(sense)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac pm_ugf_hz when loop_db=0 fall=1
meas ac pm_phase find loop_deg at=pm_ugf_hz
let pm_deg = 180 + pm_phase
echo "pm_deg = $&pm_deg"
echo "pm_ugf_hz = $&pm_ugf_hz"
write loop.raw loop_db loop_deg

* All loops, broken at the amplifier input
alter @vsense[acmag] = 0
alter @vfb[acmag] = 1
ac dec 40 10 1g
let loop = -v(fb) / v(fba)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac ea_ugf_hz when loop_db=0 fall=last
meas ac ea_phase find loop_deg at=ea_ugf_hz
let ea_pm_deg = 180 + ea_phase
echo "ea_pm_deg = $&ea_pm_deg"
echo "ea_ugf_hz = $&ea_ugf_hz"

* Reference-current loop
alter @vfb[acmag] = 0
alter @vstring[acmag] = 1
ac dec 40 10 1g
let loop = -v(rstr) / v(rfb)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac iref_ugf_hz when loop_db=0 fall=last
meas ac iref_phase find loop_deg at=iref_ugf_hz
let iref_pm_deg = 180 + iref_phase
echo "iref_pm_deg = $&iref_pm_deg"
echo "iref_ugf_hz = $&iref_ugf_hz"
.endc
.end
