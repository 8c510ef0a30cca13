* Trim DAC against code
.include $ROOT/cells/narsen_trim.spice

* Supplies
Vsup VDD 0 {vdd}
Vtrim VDDT 0 {vdd}

* Bias line stand-in
Iref PBIAS 0 2u
XPD1 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XPD2 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XPD3 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u
XPD4 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=8u

* Trim pins
Vt4 TRIM4 0 0
Vt3 TRIM3 0 0
Vt2 TRIM2 0 0
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0

* Outputs held near the sense node
Vi1 OUT1 0 {vdd-1.2}
Vi2 OUT2 0 {vdd-1.2}
Vm1 OUT1 I1 0
Vm2 OUT2 I2 0

Xdut VDDT 0 PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 I1 I2 narsen_trim

.control
op
set vdd_level = $&v(vdd)
set previous = 0
set step_low = 1e9
set step_high = 0

* Step through every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let supply_level = $vdd_level
  let level4 = floor(c/16)*supply_level
  let level3 = (floor(c/8)-2*floor(c/16))*supply_level
  let level2 = (floor(c/4)-2*floor(c/8))*supply_level
  let level1 = (floor(c/2)-2*floor(c/4))*supply_level
  let level0 = (c-2*floor(c/2))*supply_level
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  op
  let sum = (i(vm1)+i(vm2))*1e6
  let ratio = i(vm1)/(i(vm1)+i(vm2))
  let supply = -i(vtrim)*1e6
  let step = sum - $previous
  echo "code $code: i1+i2 $&sum uA, ratio $&ratio, supply $&supply uA"
  if c > 0
    let low = $step_low
    let high = $step_high
    if step < low
      set step_low = $&step
    end
    if step > high
      set step_high = $&step
    end
  end
  set previous = $&sum
  set sum$code = $&sum
  set ratio$code = $&ratio
  set supply$code = $&supply
end

* Report the listed codes
echo "i12_code0_ua = $sum0"
echo "i12_code8_ua = $sum8"
echo "i12_code16_ua = $sum16"
echo "i12_code24_ua = $sum24"
echo "i12_code31_ua = $sum31"
echo "ratio_code0 = $ratio0"
echo "ratio_code16 = $ratio16"
echo "ratio_code31 = $ratio31"
echo "idd_ua = $supply16"

* Compare steps and range with the ideal law
let lsb = $sum16/40
let step_min_lsb = $step_low/lsb
let step_max_lsb = $step_high/lsb
let range_low = $sum0/$sum16
let range_high = $sum31/$sum16
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "range_low = $&range_low"
echo "range_high = $&range_high"
.endc
.end
