Narsen comparator delay from a current step
.param vctrl=1.1 step_at=2u iov=3.333u

* Supply
Vsup VDD 0 {vdd}

* Bias line stand-in
.include $ROOT/benches/cells/pbias_line.spice

* Reference sinks at midscale, I1 of 0.5 uA and I2 of 1.5 uA
* The sinks are nMOS copies rather than ideal sources, so I2 has a real compliance once XM9 opens.
Iunit VDD NSINK 0.5u
XSD NSINK NSINK 0 0 sg13_hv_nmos w=2u l=4u
XS1 I1 NSINK 0 0 sg13_hv_nmos w=2u l=4u
XS2 I2 NSINK 0 0 sg13_hv_nmos w=2u l=4u
XS3 I2 NSINK 0 0 sg13_hv_nmos w=2u l=4u
XS4 I2 NSINK 0 0 sg13_hv_nmos w=2u l=4u

* Regulator output held by the bench
Vctrl CTRLX 0 {vctrl}
Vsink CTRLX CTRL 0

* Follower stand-in
* It carries the measured sink current less the overshoot current, so the sink stays in the path.
* The step is 200 mV over R1 = 60 kOhm with a 10 ns edge, at 2 us as the measures assume.
Ffollow SNS CTRLX Vsink 1
Iov CTRLX SNS PWL(0 0 {step_at} 0 {step_at+10n} {iov})

Xdut VDD 0 SNS CTRL I1 I2 OVP PBIAS 0 narsen_cmp

* Next stage and pin load
XLN OVPL OVP 0 0 sg13_hv_nmos w=0.5u l=0.5u
XLP OVPL OVP VDD VDD sg13_hv_pmos w=1u l=0.5u
Cload OVP 0 50f

.control
save v(vdd) v(ovp) v(sns) v(xdut.trip)
tran 0.2n 2.6u
let ovp_share = v(ovp)/v(vdd)
meas tran t_ovp when ovp_share=0.5 rise=1 from=2u
let delay_ns = (t_ovp - 2u)*1e9
echo "delay_ns = $&delay_ns"
.endc
.end
