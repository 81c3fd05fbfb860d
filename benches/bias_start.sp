bias_start: bias settling after BIAS_EN and after a VDDA ramp
.include ../cells/bias.sp

* CASE A, BIAS_EN STEP
vdda_a VDDA_A 0 {vdd}
ven_a  en_src 0 pwl(0 0 2u 0 2.001u {vdd})
ren_a  en_src EN_A 5k
xa     EN_A IB1_A IB2_A VCMI_A VCMO_A VCMC_A VDDA_A 0 bias
vm_a   nd1_a IB1_A 0
xla1   nd1_a nd1_a VDDA_A VDDA_A sg13_hv_pmos w=4u l=1u ng=1   ; stands in for the OTA bias diode
xla2   IB2_A IB2_A VDDA_A VDDA_A sg13_hv_pmos w=4u l=1u ng=1

* CASE B, VDDA RAMP WITH BIAS_EN HIGH
vdda_b VDDA_B 0 pwl(0 0 2u {vdd})
ren_b  VDDA_B EN_B 5k
xb     EN_B IB1_B IB2_B VCMI_B VCMO_B VCMC_B VDDA_B 0 bias
vm_b   nd1_b IB1_B 0
xlb1   nd1_b nd1_b VDDA_B VDDA_B sg13_hv_pmos w=4u l=1u ng=1
xlb2   IB2_B IB2_B VDDA_B VDDA_B sg13_hv_pmos w=4u l=1u ng=1

.control
set num_threads=1
save i(vm_a) i(vm_b)
tran 5n 25u

* REFERENCE AND FINAL VALUES
let ok = 1
meas tran ref avg i(vm_a) from=23u to=25u
meas tran fin_b avg i(vm_b) from=23u to=25u
if ref < 5e-6
  echo "bias_start: reference current $&ref A is below 5 uA"
  let ok = 0
end
if abs(fin_b - ref) > 0.05*ref
  echo "bias_start: case B settles at $&fin_b A against $&ref A"
  let ok = 0
end

* LAST EXIT FROM THE 1 % BAND
* Scanned from the end so that a current which never leaves the band needs no failed measure.
let err_a = abs(i(vm_a) - ref) - 0.01*ref
let err_b = abs(i(vm_b) - ref) - 0.01*ref
let last = length(time) - 1
let ka = last
while ka > 0
  if err_a[ka] > 0
    break
  end
  let ka = ka - 1
end
let kb = last
while kb > 0
  if err_b[kb] > 0
    break
  end
  let kb = kb - 1
end
if ka = last
  echo "bias_start: case A ends outside the band"
  let ok = 0
end
if kb = last
  echo "bias_start: case B ends outside the band"
  let ok = 0
end

* FIGURES
if ok = 0
  quit 1
end
let settle_en = (time[ka + 1] - 2u)*1e6
let settle_ramp = (time[kb + 1] - 2u)*1e6
if settle_ramp < 0
  let settle_ramp = 0
end
let settle = settle_en
if settle_ramp > settle
  let settle = settle_ramp
end
let ib1 = ref*1e6
echo "settle_en_us = $&settle_en"
echo "settle_ramp_us = $&settle_ramp"
echo "settle_us = $&settle"
echo "ib1_ua = $&ib1"
.endc
.end
