* Reference converter operating point

.include $ROOT/cells/narsen_iref.spice

* Supplies and reference
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vref vref_source 0 0.6
Rref vref_source vref 1k

* Block with its loop closed
Xdut vdd 0 vref pbias rstr rstr su narsen_iref

* Bias line load
* Hold the load drains at 1.5 V, so the 26 gates sit in saturation as they do in the other blocks.
Xload drain_load pbias vddl vddl sg13_hv_pmos w=2u l=8u m=26  $ gate load only, no matching
Vload drain_load 0 1.5
Cw_pbias pbias 0 40f

* Reference current copy
Xcopy1 copy pbias vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy2 copy pbias vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy3 copy pbias vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy4 copy pbias vddl vddl sg13_hv_pmos w=2u l=8u
Vcopy copy 0 0.6

* String replica at 0.6 V
Vstring string_top 0 0.6
Xr1 string_top r1 0 rppd w=1u l=233.3u
Xr2 r1 r2 0 rppd w=1u l=233.3u
Xr3 r2 r3 0 rppd w=1u l=233.3u
Xr4 r3 r4 0 rppd w=1u l=233.3u
Xr5 r4 0 0 rppd w=1u l=233.3u

.control
op

* Report the figures
let iref = i(Vcopy)
let iexpected = -i(Vstring)
let iref_ua = iref*1e6
let iref_error_pct = 100*(iref/iexpected - 1)
let pbias_v = v(pbias)
let ceiling_margin_v = v(vdd) - abs(@n.xdut.xpm.nsg13_hv_pmos[vdss]) - v(pbias)
let idd_ua = -i(Vdd)*1e6
echo "iref_ua = $&iref_ua"
echo "iref_error_pct = $&iref_error_pct"
echo "pbias_v = $&pbias_v"
echo "ceiling_margin_v = $&ceiling_margin_v"
echo "idd_ua = $&idd_ua"
echo "rstr_v $&v(rstr)"
.endc
.end
