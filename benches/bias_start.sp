bias_start: bias settling after BIAS_EN and after a VDDA ramp, into the integrators' own bias devices
.include ../cells/bias.sp

* CASE A, BIAS_EN STEP
vdda_a VDDA_A 0 {vdd}
ven_a  en_src 0 pwl(0 0 2u 0 2.001u {vdd})
ren_a  en_src EN_A 5k
xa     EN_A IB1_A IB2_A VCMI_A VCMO_A VCMC_A VDDA_A 0 bias
vm_a   nd1_a IB1_A 0
etail_a TAIL_A 0 value={v(VDDA_A) - 1.5}
etop_a  TOP_A  0 value={v(VDDA_A) - 0.4}

* int1 bias, tail and top sources on IB1
xa1bp    nd1_a nd1_a  VDDA_A VDDA_A sg13_hv_pmos w=16u l=4u ng=1
xa1bpn   VBN1_A nd1_a VDDA_A VDDA_A sg13_hv_pmos w=8u l=4u ng=1
xa1bpnc  VBNC1_A nd1_a VDDA_A VDDA_A sg13_hv_pmos w=8u l=4u ng=1
xa1bn    VBN1_A VBN1_A 0 0 sg13_hv_nmos w=4u l=4u ng=1
xa1bnc   VBNC1_A VBNC1_A 0 0 sg13_hv_nmos w=0.5u l=3u ng=1
xa1cbn   VBN1_A 0 cap_cmim w=26u l=26u
xa1tail  TAIL_A nd1_a VDDA_A VDDA_A sg13_hv_pmos w=100u l=4u ng=4
xa1topp  TOP_A nd1_a VDDA_A VDDA_A sg13_hv_pmos w=50u l=4u ng=2
xa1topn  TOP_A nd1_a VDDA_A VDDA_A sg13_hv_pmos w=50u l=4u ng=2

* int2 bias, tail and top sources on IB2
xa2bp    IB2_A IB2_A  VDDA_A VDDA_A sg13_hv_pmos w=16u l=4u ng=4
xa2bpn   VBN2_A IB2_A VDDA_A VDDA_A sg13_hv_pmos w=4u l=4u ng=1
xa2bpnc  VBNC2_A IB2_A VDDA_A VDDA_A sg13_hv_pmos w=4u l=4u ng=1
xa2bn    VBN2_A VBN2_A 0 0 sg13_hv_nmos w=2u l=4u ng=1
xa2bnc   VBNC2_A VBNC2_A 0 0 sg13_hv_nmos w=0.5u l=6u ng=1
xa2cbn   VBN2_A 0 cap_cmim w=18u l=18u
xa2tail  TAIL_A IB2_A VDDA_A VDDA_A sg13_hv_pmos w=16u l=4u ng=4
xa2topp  TOP_A IB2_A VDDA_A VDDA_A sg13_hv_pmos w=8u l=4u ng=2
xa2topn  TOP_A IB2_A VDDA_A VDDA_A sg13_hv_pmos w=8u l=4u ng=2

cwib1_a IB1_A 0 20f
cwib2_a IB2_A 0 20f
cwcmi_a VCMI_A 0 40f
cwcmo_a VCMO_A 0 40f
cwcmc_a VCMC_A 0 10f

* CASE B, VDDA RAMP WITH BIAS_EN HIGH
vdda_b VDDA_B 0 pwl(0 0 2u {vdd})
ren_b  VDDA_B EN_B 5k
xb     EN_B IB1_B IB2_B VCMI_B VCMO_B VCMC_B VDDA_B 0 bias
vm_b   nd1_b IB1_B 0
etail_b TAIL_B 0 value={v(VDDA_B) - 1.5}
etop_b  TOP_B  0 value={v(VDDA_B) - 0.4}

xb1bp    nd1_b nd1_b  VDDA_B VDDA_B sg13_hv_pmos w=16u l=4u ng=4
xb1bpn   VBN1_B nd1_b VDDA_B VDDA_B sg13_hv_pmos w=8u l=4u ng=1
xb1bpnc  VBNC1_B nd1_b VDDA_B VDDA_B sg13_hv_pmos w=8u l=4u ng=1
xb1bn    VBN1_B VBN1_B 0 0 sg13_hv_nmos w=4u l=4u ng=1
xb1bnc   VBNC1_B VBNC1_B 0 0 sg13_hv_nmos w=0.5u l=3u ng=1
xb1cbn   VBN1_B 0 cap_cmim w=26u l=26u
xb1tail  TAIL_B nd1_b VDDA_B VDDA_B sg13_hv_pmos w=100u l=4u ng=25
xb1topp  TOP_B nd1_b VDDA_B VDDA_B sg13_hv_pmos w=50u l=4u ng=10
xb1topn  TOP_B nd1_b VDDA_B VDDA_B sg13_hv_pmos w=50u l=4u ng=10

xb2bp    IB2_B IB2_B  VDDA_B VDDA_B sg13_hv_pmos w=16u l=4u ng=4
xb2bpn   VBN2_B IB2_B VDDA_B VDDA_B sg13_hv_pmos w=4u l=4u ng=1
xb2bpnc  VBNC2_B IB2_B VDDA_B VDDA_B sg13_hv_pmos w=4u l=4u ng=1
xb2bn    VBN2_B VBN2_B 0 0 sg13_hv_nmos w=2u l=4u ng=1
xb2bnc   VBNC2_B VBNC2_B 0 0 sg13_hv_nmos w=0.5u l=6u ng=1
xb2cbn   VBN2_B 0 cap_cmim w=18u l=18u
xb2tail  TAIL_B IB2_B VDDA_B VDDA_B sg13_hv_pmos w=16u l=4u ng=4
xb2topp  TOP_B IB2_B VDDA_B VDDA_B sg13_hv_pmos w=8u l=4u ng=2
xb2topn  TOP_B IB2_B VDDA_B VDDA_B sg13_hv_pmos w=8u l=4u ng=2

cwib1_b IB1_B 0 20f
cwib2_b IB2_B 0 20f
cwcmi_b VCMI_B 0 40f
cwcmo_b VCMO_B 0 40f
cwcmc_b VCMC_B 0 10f

.control
set num_threads=1
save i(vm_a) i(vm_b) v(VCMI_A) v(VCMO_A) v(VCMC_A) v(VCMI_B) v(VCMO_B) v(VCMC_B)
tran 5n 25u

* FINAL VALUES
let ref = -1
let fin_b = -1
meas tran ref avg i(vm_a) from=23u to=25u
meas tran fin_b avg i(vm_b) from=23u to=25u
if ref < 5e-6
  echo "bias_start: reference current $&ref A is below 5 uA"
  quit 1
end
if abs(fin_b - ref) > 0.05*ref
  echo "bias_start: case B settles at $&fin_b A against $&ref A"
  quit 1
end

* BANDS
* Each error is scaled to its band, 1% of the current or 1 mV, so a positive value lies outside.
let ia = (abs(i(vm_a) - ref) - 0.01*ref)/(0.01*ref)
let ib = (abs(i(vm_b) - ref) - 0.01*ref)/(0.01*ref)
foreach node vcmi_a vcmo_a vcmc_a vcmi_b vcmo_b vcmc_b
  let fin = -1
  meas tran fin avg v($node) from=23u to=25u
  if fin <= 0
    echo "bias_start: no final value for $node"
    quit 1
  end
  let e_$node = (abs(v($node) - fin) - 1e-3)/1e-3
end

* LAST EXIT FROM EACH BAND
* Scanned from the end so that a signal which never leaves its band needs no failed measure.
let last = length(time) - 1
let settle_en = 0
let settle_ramp = 0
foreach err ia e_vcmi_a e_vcmo_a e_vcmc_a ib e_vcmi_b e_vcmo_b e_vcmc_b
  let errv = $err
  if errv[last] > 0
    echo "bias_start: $err ends outside its band"
    quit 1
  end
  let k = last
  while k > 0
    if errv[k] > 0
      break
    end
    let k = k - 1
  end
  let settle = (time[k + 1] - 2u)*1e6
  if settle < 0
    let settle = 0
  end
  echo "bias_start: $err settles at $&settle us"
  let settle_$err = settle
end

* FIGURES
let settle_en = settle_ia
foreach err e_vcmi_a e_vcmo_a e_vcmc_a
  if settle_$err > settle_en
    let settle_en = settle_$err
  end
end
let settle_ramp = settle_ib
foreach err e_vcmi_b e_vcmo_b e_vcmc_b
  if settle_$err > settle_ramp
    let settle_ramp = settle_$err
  end
end
let settle_all = settle_en
if settle_ramp > settle_all
  let settle_all = settle_ramp
end
let ib1 = ref*1e6
let ib_en = settle_ia
let ib_ramp = settle_ib
echo "settle_ib_en_us = $&ib_en"
echo "settle_ib_ramp_us = $&ib_ramp"
echo "settle_en_us = $&settle_en"
echo "settle_ramp_us = $&settle_ramp"
echo "settle_us = $&settle_all"
echo "ib1_ua = $&ib1"
.endc
.end
