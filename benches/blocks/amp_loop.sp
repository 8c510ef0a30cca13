Amplifier loop margins
.include $ROOT/cells/narsen_ea.spice
.include $ROOT/cells/narsen_out.spice
.include $ROOT/benches/power_stage.spice
.option method=gear reltol=1e-4

* Supplies and reference
Vdd VDD 0 {vdd}
Vin VIN 0 {vin}
Vref VREFIN 0 0.6
Rref VREFIN VREF 1k

* PBIAS stand-in
XMR1 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XMR2 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XMR3 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XMR4 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
Iref PBIAS 0 2u

* Blocks under test
Xea VDD 0 VREF SENSE FB FBA EAO CTRL PBIAS VDD narsen_ea
Xout VDD 0 EAO SNS CTRL PBIAS 0 narsen_out

* Comparator stand-ins
XM7 SNS SNS VDD VDD sg13_hv_pmos w=40u l=2u
Itrim SNS 0 2u
Isink CTRL 0 4u

* Wire loads of the top cell
Cw_eao EAO 0 10f
Cw_sns SNS 0 20f
Cw_ctrl CTRL 0 30f
Cw_fb FB 0 10f

* Power stage and loop breaks
Xps CTRL RAIL VIN 0 power_stage
Vreg RAIL SENSE dc 0 ac 1
Vamp FBA FB dc 0 ac 0

.control
set wr_singlescale
op
echo "ctrl_op = $&v(ctrl)"
echo "rail_op = $&v(rail)"

* Regulation loop, broken in the SENSE wire
ac dec 20 10 1g
let treg = -v(rail)/v(sense)
let treg_db = db(treg)
let treg_ph = 180/pi*cph(treg)
meas ac pm_ugf_hz when treg_db=0 fall=1
meas ac reg_phase find treg_ph at=pm_ugf_hz
let pm_deg = 180 + reg_phase
echo "pm_deg = $&pm_deg"
echo "pm_ugf_hz = $&pm_ugf_hz"

* Every loop, broken at the amplifier input
alter @vreg[acmag] = 0
alter @vamp[acmag] = 1
ac dec 20 10 1g
let tea = -v(fb)/v(fba)
let tea_db = db(tea)
let tea_ph = 180/pi*cph(tea)
meas ac ea_ugf_hz when tea_db=0 fall=last
meas ac ea_phase find tea_ph at=ea_ugf_hz
let ea_pm_deg = 180 + ea_phase
echo "ea_pm_deg = $&ea_pm_deg"
echo "ea_ugf_hz = $&ea_ugf_hz"

* Follower at its lowest current
alter @isink[dc] = 0.7u
op
ac dec 20 10 1g
let tlow = -v(fb)/v(fba)
let tlow_db = db(tlow)
let tlow_ph = 180/pi*cph(tlow)
meas ac ea_low_ugf_hz when tlow_db=0 fall=last
meas ac low_phase find tlow_ph at=ea_low_ugf_hz
let ea_low_pm_deg = 180 + low_phase
echo "ea_low_pm_deg = $&ea_low_pm_deg"
echo "ea_low_ugf_hz = $&ea_low_ugf_hz"
.endc
.end
