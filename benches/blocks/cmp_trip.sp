* Comparator trip delay and node charge
.include $ROOT/cells/narsen_cmp.spice
.include $ROOT/cells/narsen_trim.spice
.option method=gear reltol=1e-4
.param vctrl=1.1 step_at=2u

* Supplies
Vsup VDD 0 {vdd}
Vcmp VDDC 0 {vdd}
Vtrim VDDT 0 {vdd}

* Bias line stand-in
Iref PBIAS 0 2u
XPD1 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XPD2 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XPD3 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XPD4 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u

* Trim at midscale
Vt4 TRIM4 0 {vdd}
Vt3 TRIM3 0 0
Vt2 TRIM2 0 0
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Xtrim VDDT 0 PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 I1 I2 narsen_trim

* Regulator output held by the bench
Vctrl CTRLX 0 {vctrl}
Vsink CTRLX CTRL 0

* Follower stand-in
* It carries the measured sink current less the overshoot current, so M10 stays in the path.
Ffollow SNS CTRLX Vsink 1
Iov CTRLX SNS PWL(0 0 {step_at} 0 {step_at+10n} 3.333u)

Xdut VDDC 0 SNS CTRL I1 I2 OVP PBIAS 0 narsen_cmp

* Output load
XLN OVPL OVP 0 0 sg13_hv_nmos w=0.5u l=0.5u
XLP OVPL OVP VDD VDD sg13_hv_pmos w=1u l=0.5u
Cload OVP 0 50f

.control
save v(vdd) v(sns) v(ctrl) v(ovp) v(xdut.trip) v(xdut.mid) v(xdut.ncas) v(xdut.pcas) v(xdut.replica) i(vsink) i(vcmp) @n.xdut.xm8c.nsg13_hv_pmos[ids] @n.xdut.xm11c.nsg13_hv_nmos[ids]
tran 0.2n 2.4u
let trip_share = v(xdut.trip)/v(vdd)
let ovp_share = v(ovp)/v(vdd)
meas tran isink_ua find i(vsink) at=1.9u
meas tran idd_ua find i(vcmp) at=1.9u
meas tran sns_v find v(sns) at=1.9u
meas tran mid_v find v(xdut.mid) at=1.9u
meas tran replica_v find v(xdut.replica) at=1.9u
meas tran ncas_v find v(xdut.ncas) at=1.9u
meas tran trip_v find v(xdut.trip) at=1.9u
meas tran t_node when trip_share=0.5 fall=1 from=2u
meas tran t_ovp when ovp_share=0.5 rise=1 from=2u
let delay_ns = (t_ovp - 2u)*1e9
let node_ns = (t_node - 2u)*1e9
let isink_ua = isink_ua*1e6
let idd_ua = -idd_ua*1e6
echo "isink_ua = $&isink_ua"
echo "idd_ua = $&idd_ua"
echo "sns_v = $&sns_v mid_v = $&mid_v replica_v = $&replica_v ncas_v = $&ncas_v trip_v = $&trip_v"
echo "node_ns = $&node_ns"
echo "delay_ns = $&delay_ns"
let inet = @n.xdut.xm8c.nsg13_hv_pmos[ids] - @n.xdut.xm11c.nsg13_hv_nmos[ids]
meas tran charge integ inet from=1.9u to=t_node
let charge_fc = abs(charge) * 1e15
echo "charge_fc = $&charge_fc"
.endc
.end
