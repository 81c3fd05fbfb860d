bias_start: bias settling after BIAS_EN and after a VDDA ramp, into the integrators and the sum in reset
.include ../cells/bias.sp
.include ../cells/int1.sp
.include ../cells/int2.sp
.include ../cells/qsum.sp

* RESET LOADS
* The integrators and the sum are connected as in the macro and held in reset with their phases running,
* because the CMFB and the switched capacitors load the references only with the clock on. The phases are
* ideal levels scaled to VDDA with clkgen's 3 ns gap and 1.5 ns delays, and the clock starts at tclk.
* Before tclk they rest as in power-down, with P2 and P2D high. D and DB stay as the comparator leaves
* them: its SR latch is set to D high in power-down and clkgen holds LATCH low while RST is high, so the
* DAC moves the same plates to VREF and VSS in every P2 of the reset. A D toggling every clock, as this
* bench once had, pumped VCMI by about 1 mV alternately each period and kicked IB1 (doc/failures.rst).
.subckt reset_loads VDDA IB1 IB2 VCMI VCMO VCMC tclk=0
.param tper=195.3125n
vu1  u1  0 pulse(0 1 {tclk+3n} 0.3n 0.3n {tper/2-3.3n} {tper})
vu1d u1d 0 pulse(0 1 {tclk+4.5n} 0.3n 0.3n {tper/2-3.3n} {tper})
vu2  u2  0 pulse(0 1 {tclk} 0.3n 0.3n {tper/2+2.7n} {tper})
vu2d u2d 0 pulse(0 1 {tclk+1.5n} 0.3n 0.3n {tper/2+2.7n} {tper})
bp1   P1   0 v=v(VDDA)*v(u1)
bp1b  P1B  0 v=v(VDDA)*(1 - v(u1))
bp1d  P1D  0 v=v(VDDA)*v(u1d)
bp1db P1DB 0 v=v(VDDA)*(1 - v(u1d))
bp2   P2   0 v=v(VDDA)*(1 - v(u2))
bp2b  P2B  0 v=v(VDDA)*v(u2)
bp2d  P2D  0 v=v(VDDA)*(1 - v(u2d))
bp2db P2DB 0 v=v(VDDA)*v(u2d)
bd    D    0 v=v(VDDA)
vdb   DB   0 0
brst  RST  0 v=v(VDDA)
vin   INC  0 0.6
rinp  INC  INP 1k
rinn  INC  INN 1k
vref  REFSRC 0 1.2
rref  REFSRC VREF 20
cref  VREF 0 100p
xint1 INP INN VREF W1N W1P VG1P VG1N VG1P VG1N CM1 CM1 D DB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB1 VCMI VCMO VDDA 0 int1
xint2 W1P W1N W2N W2P VG2P VG2N VG2P VG2N CM2 CM2 P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB2 VCMI VCMO VDDA 0 int2
xsum  INP INN W1P W1N W2P W2N SP SN P1 P1B P1D P1DB P2 P2B P2D P2DB VCMI VCMO VCMC VDDA 0 qsum
cww1p W1P 0 20f
cww1n W1N 0 20f
cww2p W2P 0 20f
cww2n W2N 0 20f
.ends reset_loads

* CASE A, BIAS_EN STEP
* The clock starts with BIAS_EN, as the sequencer opens the gated clock on the same edge.
vdda_a VDDA_A 0 pwl(0 0 1u {vdd})
ven_a  en_src 0 pwl(0 0 2u 0 2.001u {vdd})
ren_a  en_src EN_A 5k
xa     EN_A IB1_A IB2_A VCMI_A VCMO_A VCMC_A VDDA_A 0 bias
vm_a   nd1_a IB1_A 0
xla    VDDA_A nd1_a IB2_A VCMI_A VCMO_A VCMC_A reset_loads tclk=2u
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
xlb    VDDA_B nd1_b IB2_B VCMI_B VCMO_B VCMC_B reset_loads tclk=0
cwib1_b IB1_B 0 20f
cwib2_b IB2_B 0 20f
cwcmi_b VCMI_B 0 40f
cwcmo_b VCMO_B 0 40f
cwcmc_b VCMC_B 0 10f

.control
set num_threads=1
save i(vm_a) i(vm_b) v(VCMI_A) v(VCMO_A) v(VCMC_A) v(VCMI_B) v(VCMO_B) v(VCMC_B)
tran 5n 25u 0 5n uic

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

* CURRENT BANDS
* Each error is scaled to its band, 1% of the current, so a positive value lies outside.
let ia = (abs(i(vm_a) - ref) - 0.01*ref)/(0.01*ref)
let ib = (abs(i(vm_b) - ref) - 0.01*ref)/(0.01*ref)

* LAST EXIT FROM EACH CURRENT BAND
* Scanned from the end so that a signal which never leaves its band needs no failed measure.
let last = length(time) - 1
foreach err ia ib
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

* REFERENCE BANDS
* The references carry the ripple of the integrators' switched capacitors, so each is judged by its
* average over every clock period, against 1 mV around the average of the last ten periods. Case A
* counts periods from the enable at 2 us, case B from the start of the ramp.
let tper = 195.3125e-9
foreach node vcmi_a vcmo_a vcmc_a
  let t0 = 2e-6
  let nwin = 117
  let fin = -1e9
  let tf0 = t0 + (nwin - 10)*tper
  let tf1 = t0 + nwin*tper
  meas tran fin avg v($node) from=$&tf0 to=$&tf1
  if fin < -1e8
    echo "bias_start: no final value for $node"
    quit 1
  end
  let lastbad = -1
  let k = 0
  while k < nwin
    let w0 = t0 + k*tper
    let w1 = w0 + tper
    let wavg = -1e9
    meas tran wavg avg v($node) from=$&w0 to=$&w1
    if wavg < -1e8
      echo "bias_start: no average for $node in period $&k"
      quit 1
    end
    if abs(wavg - fin) > 1e-3
      let lastbad = k
    end
    let k = k + 1
  end
  if lastbad = nwin - 1
    echo "bias_start: $node ends outside its band"
    quit 1
  end
  let settle = (t0 + (lastbad + 1)*tper - 2u)*1e6
  if settle < 0
    let settle = 0
  end
  echo "bias_start: e_$node settles at $&settle us"
  let settle_e_$node = settle
end
foreach node vcmi_b vcmo_b vcmc_b
  let t0 = 0
  let nwin = 127
  let fin = -1e9
  let tf0 = t0 + (nwin - 10)*tper
  let tf1 = t0 + nwin*tper
  meas tran fin avg v($node) from=$&tf0 to=$&tf1
  if fin < -1e8
    echo "bias_start: no final value for $node"
    quit 1
  end
  let lastbad = -1
  let k = 0
  while k < nwin
    let w0 = t0 + k*tper
    let w1 = w0 + tper
    let wavg = -1e9
    meas tran wavg avg v($node) from=$&w0 to=$&w1
    if wavg < -1e8
      echo "bias_start: no average for $node in period $&k"
      quit 1
    end
    if abs(wavg - fin) > 1e-3
      let lastbad = k
    end
    let k = k + 1
  end
  if lastbad = nwin - 1
    echo "bias_start: $node ends outside its band"
    quit 1
  end
  let settle = (t0 + (lastbad + 1)*tper - 2u)*1e6
  if settle < 0
    let settle = 0
  end
  echo "bias_start: e_$node settles at $&settle us"
  let settle_e_$node = settle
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
