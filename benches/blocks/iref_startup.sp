* Reference converter start-up

.include $ROOT/cells/narsen_iref.spice
.option method=gear reltol=1e-4 noinit

* Supply ramp
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddl vddl 0 pwl(0 0 10u {vdd})

* Reference present from the start
Vref vref_source 0 0.6
Rref vref_source vref 1k
Xdut vdd 0 vref pbias rstr rstr su narsen_iref
Xload drain_load pbias vddl vddl sg13_hv_pmos w=2u l=8u m=26  $ gate load only, no matching
Cw_pbias pbias 0 40f
Xcopy1 copy pbias vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy2 copy pbias vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy3 copy pbias vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy4 copy pbias vddl vddl sg13_hv_pmos w=2u l=8u
Vcopy copy 0 0.6

* Reference applied after the supply
Vref_late vref_late_source 0 pwl(0 0 40u 0 41u 0.6)
Rref_late vref_late_source vref_late 1k
Xlate vdd 0 vref_late pbias_late rstr_late rstr_late su_late narsen_iref
Xload_late drain_load pbias_late vddl vddl sg13_hv_pmos w=2u l=8u m=26  $ gate load only, no matching
Cw_pbias_late pbias_late 0 40f
Xcopy_late1 copy_late pbias_late vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy_late2 copy_late pbias_late vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy_late3 copy_late pbias_late vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy_late4 copy_late pbias_late vddl vddl sg13_hv_pmos w=2u l=8u
Vcopy_late copy_late 0 0.6

* Bias line held at VDD through the ramp, then released
* Hold the line with a bench switch, because the dead state is a DC solution of the loop without its start-up.
Vhold hold 0 pwl(0 1 20u 1 20.01u 0)
Shold pbias_dead vdd hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
Xdead vdd 0 vref pbias_dead rstr_dead rstr_dead su_dead narsen_iref
Xload_dead drain_load pbias_dead vddl vddl sg13_hv_pmos w=2u l=8u m=26  $ gate load only, no matching
Cw_pbias_dead pbias_dead 0 40f
Xcopy_dead1 copy_dead pbias_dead vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy_dead2 copy_dead pbias_dead vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy_dead3 copy_dead pbias_dead vddl vddl sg13_hv_pmos w=2u l=8u
Xcopy_dead4 copy_dead pbias_dead vddl vddl sg13_hv_pmos w=2u l=8u
Vcopy_dead copy_dead 0 0.6

Vload drain_load 0 1.5

.control
save vdd pbias rstr pbias_late rstr_late pbias_dead rstr_dead su su_late su_dead i(Vcopy) i(Vcopy_late) i(Vcopy_dead)
tran 20n 150u

* Settle after the supply
let iref = i(Vcopy)
let ifinal = iref[length(iref)-1]
let iref_error = abs(iref/ifinal - 1)
let vdd_final = v(vdd)[length(iref)-1]
let vdd_90 = 0.9*vdd_final
meas tran supply_up when v(vdd)=$&vdd_90 rise=1
meas tran settled when iref_error=0.01 cross=last
let settle_us = (settled - supply_up)*1e6
echo "settle_us = $&settle_us"

* Settle after a late reference
let iref_late = i(Vcopy_late)
let ifinal_late = iref_late[length(iref_late)-1]
let iref_late_error = abs(iref_late/ifinal_late - 1)
meas tran settled_late when iref_late_error=0.01 cross=last
let late_settle_us = (settled_late - 40u)*1e6
echo "late_settle_us = $&late_settle_us"

* Settle after the bias line is released
let iref_dead = i(Vcopy_dead)
let ifinal_dead = iref_dead[length(iref_dead)-1]
let iref_dead_error = abs(iref_dead/ifinal_dead - 1)
meas tran settled_dead when iref_dead_error=0.01 cross=last
let dead_settle_us = (settled_dead - 20u)*1e6
echo "dead_settle_us = $&dead_settle_us"

let ifinal_ua = ifinal*1e6
let ifinal_late_ua = ifinal_late*1e6
let ifinal_dead_ua = ifinal_dead*1e6
echo "final currents: $&ifinal_ua uA, late reference $&ifinal_late_ua uA, released line $&ifinal_dead_ua uA"
wrdata startup.txt v(vdd) v(pbias) v(rstr) v(pbias_late) v(rstr_late) v(su) v(su_late) iref iref_late v(pbias_dead) v(su_dead) iref_dead
.endc
.end
