* Trim DAC output against its law at codes 0, 16 and 31

* Supply
Vsup VDD 0 {vdd}

* Bias line stand-in
.include $ROOT/benches/cells/pbias_line.spice

* Trim pins through their drivers' resistance
Vt4 DRIVE4 0 0
Vt3 DRIVE3 0 0
Vt2 DRIVE2 0 0
Vt1 DRIVE1 0 0
Vt0 DRIVE0 0 0
Rt4 DRIVE4 TRIM4 1k
Rt3 DRIVE3 TRIM3 1k
Rt2 DRIVE2 TRIM2 1k
Rt1 DRIVE1 TRIM1 1k
Rt0 DRIVE0 TRIM0 1k

* Outputs held near the sense node
Vi1 OUT1 0 {vdd-1.2}
Vi2 OUT2 0 {vdd-1.2}
Vm1 OUT1 I1 0
Vm2 OUT2 I2 0

Xdut VDD 0 PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 I1 I2 narsen_trim

.control
* Code 0
op
set high = $&v(vdd)
let sum = (i(vm1)+i(vm2))*1e6
set sum0 = $&sum
echo "code 0: i1+i2 $sum0 uA"

* Code 16
alter vt4 dc = $high
op
let sum = (i(vm1)+i(vm2))*1e6
set sum16 = $&sum
echo "code 16: i1+i2 $sum16 uA"

* Code 31
alter vt3 dc = $high
alter vt2 dc = $high
alter vt1 dc = $high
alter vt0 dc = $high
op
let sum = (i(vm1)+i(vm2))*1e6
set sum31 = $&sum
echo "code 31: i1+i2 $sum31 uA"

* Compare the ends with the law, one LSB being a fortieth of code 16
let error0 = 40*$sum0/$sum16 - 24
let error31 = 40*$sum31/$sum16 - 55
echo "error at code 0: $&error0 LSB, at code 31: $&error31 LSB"
let law_error_lsb = max(abs(error0), abs(error31))
echo "law_error_lsb = $&law_error_lsb"
.endc
.end
