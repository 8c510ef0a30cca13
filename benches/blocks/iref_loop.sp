* Reference converter loop gain

.include $ROOT/cells/narsen_iref.spice

* Supplies and reference
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vref vref_source 0 0.6
Rref vref_source vref 1k

* Block with its loop broken at RFB
* The injection has no DC part, so the operating point is that of the closed loop.
Xdut vdd 0 vref pbias rstr rfb su narsen_iref
Vinject rfb rstr dc 0 ac 1

* Bias line load
Xload drain_load pbias vddl vddl sg13_hv_pmos w=2u l=8u m=30  $ gate load only, no matching
Vload drain_load 0 1.5
Cw_pbias pbias 0 40f
Cw_rstr rstr 0 5f

.control
ac dec 100 10 1e9

* Form the return ratio
let loop_gain = -v(rstr)/v(rfb)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let loop_margin = 180 + loop_phase

* Report the crossover and its margin
meas ac iref_ugf_hz when loop_db=0
meas ac iref_pm_deg find loop_margin at=iref_ugf_hz
let dc_gain_db = loop_db[0]
echo "loop gain at 10 Hz: $&dc_gain_db dB"
.endc
.end
