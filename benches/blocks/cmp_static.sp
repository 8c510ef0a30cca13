* Comparator static thresholds and saturation margins
.include $ROOT/cells/narsen_cmp.spice
.include $ROOT/cells/narsen_trim.spice
.option method=gear reltol=1e-4
.param vctrl=1.1 iov=2u

* Supplies
Vsup VDD 0 {vdd}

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
Xtrim VDD 0 PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 I1 I2 narsen_trim

* Regulator output held by the bench
Vctrl CTRLX 0 {vctrl}
Vsink CTRLX CTRL 0

* Follower stand-in carrying the sink current less the overshoot current
Ffollow SNS CTRLX Vsink 1
Iov CTRLX SNS {iov}

* Comparator node held at and on either side of the inverter threshold
* Hold TRIP by its flattened name, because the cell has no port for it. The source's current
* is then the difference of the compared currents.
Vtrip xdut.trip 0 {vdd/2}
Xdut VDD 0 SNS CTRL I1 I2 OVP PBIAS 0 narsen_cmp

.control
* Find the decision stage's threshold
* Hold TRIP only 50 mV above it, because the clamp XFP conducts a few hundred mV higher.
dc vtrip 0.8 2.2 0.005
let half = v(vdd)/2
meas dc vm when v(xdut.flag)=half
let above = vm + 0.05
let below = vm - 0.2
set vm_v = $&vm
set above_v = $&above
set below_v = $&below

* Margins at the threshold, then each threshold current from the held node's current
foreach vc 0.43 0.47 0.66 0.78 1.4 1.1
  alter vctrl dc=$vc
  alter vtrip dc=$vm_v
  alter iov dc=2u
  op
  let m_xm10a = @n.xdut.xm10a.nsg13_hv_nmos[vds] - @n.xdut.xm10a.nsg13_hv_nmos[vdss]
  let m_xm11a = @n.xdut.xm11a.nsg13_hv_nmos[vds] - @n.xdut.xm11a.nsg13_hv_nmos[vdss]
  let m_xm11c = @n.xdut.xm11c.nsg13_hv_nmos[vds] - @n.xdut.xm11c.nsg13_hv_nmos[vdss]
  let m_xnb = @n.xdut.xnb.nsg13_hv_nmos[vds] - @n.xdut.xnb.nsg13_hv_nmos[vdss]
  let m_xncb = @n.xdut.xncb.nsg13_hv_nmos[vds] - @n.xdut.xncb.nsg13_hv_nmos[vdss]
  let m_xnrf = @n.xdut.xnrf.nsg13_hv_nmos[vds] - @n.xdut.xnrf.nsg13_hv_nmos[vdss]
  let m_xns = @n.xdut.xns.nsg13_hv_nmos[vds] - @n.xdut.xns.nsg13_hv_nmos[vdss]
  let m_xm7a = abs(@n.xdut.xm7a.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm7a.nsg13_hv_pmos[vdss])
  let m_xm8a = abs(@n.xdut.xm8a.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm8a.nsg13_hv_pmos[vdss])
  let m_xm8c = abs(@n.xdut.xm8c.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm8c.nsg13_hv_pmos[vdss])
  let m_xpb1 = abs(@n.xdut.xpb1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xpb1.nsg13_hv_pmos[vdss])
  let m_xpb2 = abs(@n.xdut.xpb2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xpb2.nsg13_hv_pmos[vdss])
  let m_xpr1 = abs(@n.xdut.xpr1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xpr1.nsg13_hv_pmos[vdss])
  echo "ctrl $vc V, margins in V at the trip"
  echo "  nMOS m10a $&m_xm10a m11a $&m_xm11a m11c $&m_xm11c nb $&m_xnb ncb $&m_xncb nrf $&m_xnrf ns $&m_xns"
  echo "  pMOS m7a $&m_xm7a m8a $&m_xm8a m8c $&m_xm8c pb1 $&m_xpb1 pb2 $&m_xpb2 pr1 $&m_xpr1"
  alter vtrip dc=$above_v
  op
  let rise = 2e-6 + i(vtrip)
  set rise_v = $&rise
  alter vtrip dc=$below_v
  alter iov dc=0.5u
  op
  let fall = 0.5e-6 + i(vtrip)
  let ratio = fall / $rise_v
  let rise_ua = $rise_v * 1e6
  echo "  rises at $&rise_ua uA, release ratio $&ratio"
end

* Figures in regulation, CTRL at 1.1 V
echo "rise_ua = $&rise_ua"
echo "release_ratio = $&ratio"
.endc
.end
