vg_step: first integrator summing-node excursion for full-scale DAC steps
.include ../cells/int1.sp
.include ../cells/clkgen.sp
.include ../cells/qsum.sp
.include ../cells/bias.sp

* SUPPLIES AND REFERENCES
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}
vrefsrc REFSRC 0 1.2
rref REFSRC VREF 20
cref VREF 0 100p

* CLOCKS
* ACLK reaches clkgen from a kit buffer on VDDL, as in dac_timing. RST_L is released at the rising
* clock edge that starts clock 2.
.param tper=195.3125n
vaclk ACLKIN 0 pulse(0 {vddl} 10n 0.3n 0.3n {tper/2-0.3n} {tper})
xbaclk ACLK ACLKIN VDDL 0 sg13g2_buf_4
venl BIAS_EN_L 0 {vddl}
vrstl RST_L 0 pwl(0 {vddl} 400.6250n {vddl} 401.6250n 0)
xclk ACLK BIAS_EN_L RST_L P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH RST BIAS_EN VDDA VDDL 0 clkgen
cwp1 P1 0 60f
cwp1b P1B 0 60f
cwp1d P1D 0 60f
cwp1db P1DB 0 60f
cwp2 P2 0 60f
cwp2b P2B 0 60f
cwp2d P2D 0 60f
cwp2db P2DB 0 60f
cwrst RST 0 40f
cwen BIAS_EN 0 10f
cwaclk ACLK 0 10f
* The operating point needs the clock generator latches placed in P2 and reset.
.nodeset v(P1)=0 v(P1D)=0 v(P1B)={vdd} v(P1DB)={vdd} v(P2)={vdd} v(P2D)={vdd} v(P2B)=0 v(P2DB)=0 v(RST)={vdd}

* BIAS
* The bias cell is enabled through the clock generator's own BIAS_EN shifter. vib1 only reads IB1.
xbias BIAS_EN IB1 IB2 VCMI VCMO VCMC VDDA 0 bias
vib1 IB1 IB 0
xib2 IB2 IB2 VDDA VDDA sg13_hv_pmos w=16u l=4u ng=4        ; int2's own bias diode
cwib1 IB1 0 20f
cwib2 IB2 0 20f
cwcmi VCMI 0 40f
cwcmo VCMO 0 40f
cwcmc VCMC 0 10f

* REFERENCE HOLD
* In reset the OTA outputs are tied to VCMO with their common-mode loop open, and the operating point
* leaves VCMO about 0.45 V high, which the divider takes several microseconds to recover. These clamps
* hold the three levels at the divider's own ratio until just after RST falls, and carry no current after.
vhold HOLD 0 pwl(0 1 410n 1 420n 0)
bhcmi VCMI 0 i=1m*v(HOLD)*(v(VCMI) - 2/11*v(xbias.top))
bhcmo VCMO 0 i=1m*v(HOLD)*(v(VCMO) - 5/11*v(xbias.top))
bhcmc VCMC 0 i=1m*v(HOLD)*(v(VCMC) - 5/11*v(xbias.top))

* STEP SEQUENCE
* w1 = OUTN - OUTP and u are differential, v is +1.2 V for D = 1, and each step adds (u - v)/8.
*   clock  2      u = -0.6  v = -1.2   centres w1 at +0.075 V
*   clocks 3-8    u =  0    v = +-1.2  full-scale DAC steps, w1 alternates between +-0.075 V
*   clock  9      u = +0.4  v = -1.2   w1 to +0.275 V
*   clock  10     u = -0.6  v = +1.2   step from the positive extreme
*   clocks 11-12  u = -0.1  v = +1.2   w1 to -0.275 V
*   clock  13     u = +0.6  v = -1.2   step from the negative extreme
*   clock  14     u = -0.8  v = -1.2   w1 back to 0
*   clocks 15-17  u = +-0.6 v = -+1.2  0.9 V per side steps from w1 = 0, +0.225 V and 0
* The extremes come from a behavioural run of the loop (k1 = 1/8, k2 = 1/2, a1 = a2 = 16) with a -6 dBFS
* sine between 1 and 10 kHz over 2^17 clocks. There w1 stays within -0.275 to +0.267 V differential, and
* every clock within 5% of an extreme takes a step of the opposite sign, up to 1.8 V.

* BIT
* D and DB reach their final level tbit after the ACLK source falls. That is the slowest settling that
* dac_timing measured (ss_cold, 4.32 ns after ACLK falls at clkgen's input) plus 0.18 ns of the ACLK
* buffer at that corner. tfirst is the settling time in clock 0.
.param tbit=4.50n
.param tfirst={10n+tper/2+0.15n+tbit}
vd D 0 pwl(
+ 0 {vdd} {tfirst+1*tper-0.5n} {vdd} {tfirst+1*tper} 0
+ {tfirst+3*tper-0.5n} 0 {tfirst+3*tper} {vdd} {tfirst+4*tper-0.5n} {vdd} {tfirst+4*tper} 0
+ {tfirst+5*tper-0.5n} 0 {tfirst+5*tper} {vdd} {tfirst+6*tper-0.5n} {vdd} {tfirst+6*tper} 0
+ {tfirst+7*tper-0.5n} 0 {tfirst+7*tper} {vdd} {tfirst+8*tper-0.5n} {vdd} {tfirst+8*tper} 0
+ {tfirst+10*tper-0.5n} 0 {tfirst+10*tper} {vdd} {tfirst+13*tper-0.5n} {vdd} {tfirst+13*tper} 0
+ {tfirst+16*tper-0.5n} 0 {tfirst+16*tper} {vdd})
vdb DB 0 pwl(
+ 0 0 {tfirst+1*tper-0.5n} 0 {tfirst+1*tper} {vdd}
+ {tfirst+3*tper-0.5n} {vdd} {tfirst+3*tper} 0 {tfirst+4*tper-0.5n} 0 {tfirst+4*tper} {vdd}
+ {tfirst+5*tper-0.5n} {vdd} {tfirst+5*tper} 0 {tfirst+6*tper-0.5n} 0 {tfirst+6*tper} {vdd}
+ {tfirst+7*tper-0.5n} {vdd} {tfirst+7*tper} 0 {tfirst+8*tper-0.5n} 0 {tfirst+8*tper} {vdd}
+ {tfirst+10*tper-0.5n} {vdd} {tfirst+10*tper} 0 {tfirst+13*tper-0.5n} 0 {tfirst+13*tper} {vdd}
+ {tfirst+16*tper-0.5n} {vdd} {tfirst+16*tper} 0)
cwd D 0 20f
cwdb DB 0 20f

* INPUT
* Each value is set 30 ns into P2 of the clock before the one that samples it.
vsrcp SRCP 0 pwl(
+ 0.0000n 0.6 332.9688n 0.6 333.9688n 0.3 528.2812n 0.3 529.2812n 0.6 1700.1562n 0.6
+ 1701.1562n 0.8 1895.4688n 0.8 1896.4688n 0.3 2090.7812n 0.3 2091.7812n 0.55 2481.4062n 0.55
+ 2482.4062n 0.9 2676.7188n 0.9 2677.7188n 0.2 2872.0312n 0.2 2873.0312n 0.9 3067.3438n 0.9
+ 3068.3438n 0.3 3457.9688n 0.3 3458.9688n 0.6)
vsrcn SRCN 0 pwl(
+ 0.0000n 0.6 332.9688n 0.6 333.9688n 0.9 528.2812n 0.9 529.2812n 0.6 1700.1562n 0.6
+ 1701.1562n 0.4 1895.4688n 0.4 1896.4688n 0.9 2090.7812n 0.9 2091.7812n 0.65 2481.4062n 0.65
+ 2482.4062n 0.3 2676.7188n 0.3 2677.7188n 1 2872.0312n 1 2873.0312n 0.3 3067.3438n 0.3
+ 3068.3438n 0.9 3457.9688n 0.9 3458.9688n 0.6)
rinp SRCP INP 1k
rinn SRCN INN 1k

* DEVICE UNDER TEST
xdut INP INN VREF OUTP OUTN VGP VGN VGP VGN CMS CMS D DB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB VCMI VCMO VDDA 0 int1
cww1p OUTN 0 20f
cww1n OUTP 0 20f

* P1 LOADS
* The sum is the real cell. The second integrator's C4 is its 2 units a side with int2's switches, and
* its summing node, which sits at VCMI, is taken as VCMI itself.
xsum INP INN OUTN OUTP VCMO VCMO SP SN P1 P1B P1D P1DB P2 P2B P2D P2DB VCMI VCMO VCMC VDDA 0 qsum
xc4sp  C4P P1D  OUTN 0    sg13_hv_nmos w=2u l=0.45u
xc4spb C4P P1DB OUTN VDDA sg13_hv_pmos w=4u l=0.4u
xc4rp  C4P P2D  VCMO 0    sg13_hv_nmos w=2u l=0.45u
xc4rpb C4P P2DB VCMO VDDA sg13_hv_pmos w=4u l=0.4u
xc4tp  C4TP P1 VCMI 0 sg13_hv_nmos w=1u l=0.45u
xc4vp  C4TP P2 VCMI 0 sg13_hv_nmos w=1u l=0.45u
xc4p1  C4TP C4P cap_cmim w=11.5u l=11.5u
xc4p2  C4TP C4P cap_cmim w=11.5u l=11.5u
xc4sn  C4N P1D  OUTP 0    sg13_hv_nmos w=2u l=0.45u
xc4snb C4N P1DB OUTP VDDA sg13_hv_pmos w=4u l=0.4u
xc4rn  C4N P2D  VCMO 0    sg13_hv_nmos w=2u l=0.45u
xc4rnb C4N P2DB VCMO VDDA sg13_hv_pmos w=4u l=0.4u
xc4tn  C4TN P1 VCMI 0 sg13_hv_nmos w=1u l=0.45u
xc4vn  C4TN P2 VCMI 0 sg13_hv_nmos w=1u l=0.45u
xc4n1  C4TN C4N cap_cmim w=11.5u l=11.5u
xc4n2  C4TN C4N cap_cmim w=11.5u l=11.5u

* CAPACITOR REFERENCE
* The charge figures take the unit and sense capacitance at the corner from these bench devices,
* because the extracted int1 renames its own.
xcsense 0 0 cap_cmim w=8.1u l=8.1u

.control
set num_threads=1
save i(vib1) v(VCMI) v(VCMO) v(VDDA) v(VGP) v(VGN) v(OUTP) v(OUTN) v(CMS) v(P1) v(P1D) v(P2) v(INP) v(INN) v(SRCP) v(SRCN)
+ v(xdut.c3tp) v(xdut.c3tn) v(xdut.botp) v(xdut.botn)
* The transient fallback for the operating point takes 10 ns steps, because its default of 100 ns
* found no point at ss_cold with C3 on the wrong output (the c3_on_outn fault).
optran 1 1 1 10n 10u 0
tran 0.1n 3560n 0 0.5n

* CAPACITORS AT THIS CORNER
* Read from unit devices of the bench, so that the charge figures follow the capacitor corner.
let cunit = @c.xc4p1.c1[capacitance]
let csense = @c.xcsense.c1[capacitance]
if cunit < 1e-13
  echo "unit capacitor not found"
  quit 1
end
if cunit > 4e-13
  echo "unit capacitor not found"
  quit 1
end
if csense < 1e-14
  echo "sense capacitor not found"
  quit 1
end
let cone = 5*cunit
let ctwo = 40*cunit
let cthree = 6*cunit

* OUTPUT CHARGE
* Charge on each output net and the C3 top plate that joins it in P2.
* Only the differential part is counted, the common-mode part is the CMFB at work.
let qn = ctwo*(v(OUTN) - v(VGP)) + csense*(v(OUTN) - v(CMS)) + 20e-15*v(OUTN) + cthree*(v(xdut.c3tn) - v(xdut.botn))
let qp = ctwo*(v(OUTP) - v(VGN)) + csense*(v(OUTP) - v(CMS)) + 20e-15*v(OUTP) + cthree*(v(xdut.c3tp) - v(xdut.botp))
let qdm = (qn - qp)/2
* Charge on C2 is held in P1, so OUT1 still has to move by the summing-node error times (C2 + Cp)/C2.
let vgdm = v(VGP) - v(VGN)
let cinput = 0.5e-12

* WINDOW CLASSES
* 1 for the zero-input steps, 2 for the steps from walked w1, 3 for the 0.9 V steps from w1 = 0.
let wclass = 0*vector(20)
let wclass[3] = 1
let wclass[4] = 1
let wclass[5] = 1
let wclass[6] = 1
let wclass[7] = 1
let wclass[8] = 1
let wclass[10] = 2
let wclass[13] = 2
let wclass[16] = 2
let wclass[15] = 3
let wclass[17] = 3
let vstep = 0*vector(4)
let vstep[1] = 0.6
let vstep[2] = 0.9
let vstep[3] = 0.9

* WINDOW EDGES AND EXCURSIONS
* C1 holds its charge from the moment the top-plate switch opens, so the input error is read just
* before P1 starts to fall. The P1D edge that follows only kicks the already isolated bottom plates.
let mvdd = -1e9
meas tran mvdd find v(VDDA) at=1e-9
if mvdd < -1e8
  echo "measurement mvdd failed"
  quit 1
end
let hivolt = 0.98*mvdd
let peak = 0*vector(4)
let charge = 0*vector(4)
let phi1 = 0
let out1err = 0
let inperr = 0
let nwin = 0
foreach n 3 4 5 6 7 8 10 13 15 16 17
  let cls = wclass[$n]
  let ta = 1.0000e-08 + $n*1.9531250e-07
  let tb = ta - 20e-9
  let tc = ta + 50e-9

  * phase edges
  let mtr1 = -1e9
  meas tran mtr1 when v(P1)=1.5 rise=1 td=$&tb
  if mtr1 < -1e8
    echo "measurement mtr1 failed"
    quit 1
  end
  let mtf1 = -1e9
  meas tran mtf1 when v(P1)=1.5 fall=1 td=$&mtr1
  if mtf1 < -1e8
    echo "measurement mtf1 failed"
    quit 1
  end
  let mtfd1 = -1e9
  meas tran mtfd1 when v(P1D)=1.5 fall=1 td=$&mtr1
  if mtfd1 < -1e8
    echo "measurement mtfd1 failed"
    quit 1
  end
  let mtss1 = -1e9
  meas tran mtss1 when v(P1)=$&hivolt fall=1 td=$&mtr1
  if mtss1 < -1e8
    echo "measurement mtss1 failed"
    quit 1
  end
  let mtr2 = -1e9
  meas tran mtr2 when v(P2)=1.5 rise=1 td=$&tc
  if mtr2 < -1e8
    echo "measurement mtr2 failed"
    quit 1
  end
  let mtf2 = -1e9
  meas tran mtf2 when v(P2)=1.5 fall=1 td=$&mtr2
  if mtf2 < -1e8
    echo "measurement mtf2 failed"
    quit 1
  end
  if mtfd1 > mtr2
    echo "P1D still high when P2 rises"
    quit 1
  end
  let tq0 = (mtfd1 + mtr2)/2
  let tq1 = mtf2 - 1e-9
  let tsp = mtss1 - 0.2e-9

  * P2 summing-node peaks from the level in the non-overlap gap
  let mg0P = -1e9
  meas tran mg0P find v(VGP) at=$&tq0
  if mg0P < -1e8
    echo "measurement mg0P failed"
    quit 1
  end
  let mghiP = -1e9
  meas tran mghiP max v(VGP) from=$&tq0 to=$&mtf2
  if mghiP < -1e8
    echo "measurement mghiP failed"
    quit 1
  end
  let mgloP = -1e9
  meas tran mgloP min v(VGP) from=$&tq0 to=$&mtf2
  if mgloP < -1e8
    echo "measurement mgloP failed"
    quit 1
  end
  let mg0N = -1e9
  meas tran mg0N find v(VGN) at=$&tq0
  if mg0N < -1e8
    echo "measurement mg0N failed"
    quit 1
  end
  let mghiN = -1e9
  meas tran mghiN max v(VGN) from=$&tq0 to=$&mtf2
  if mghiN < -1e8
    echo "measurement mghiN failed"
    quit 1
  end
  let mgloN = -1e9
  meas tran mgloN min v(VGN) from=$&tq0 to=$&mtf2
  if mgloN < -1e8
    echo "measurement mgloN failed"
    quit 1
  end
  let worst = 1e3*(mghiP - mg0P)
  if 1e3*(mg0P - mgloP) > worst
    let worst = 1e3*(mg0P - mgloP)
  end
  if 1e3*(mghiN - mg0N) > worst
    let worst = 1e3*(mghiN - mg0N)
  end
  if 1e3*(mg0N - mgloN) > worst
    let worst = 1e3*(mg0N - mgloN)
  end
  if worst > peak[cls]
    let peak[cls] = worst
  end

  * OTA net charge over P2
  let mqdm0 = -1e9
  meas tran mqdm0 find qdm at=$&tq0
  if mqdm0 < -1e8
    echo "measurement mqdm0 failed"
    quit 1
  end
  let mqdm1 = -1e9
  meas tran mqdm1 find qdm at=$&tq1
  if mqdm1 < -1e8
    echo "measurement mqdm1 failed"
    quit 1
  end
  let share = 100*abs(mqdm1 - mqdm0)/(cone*vstep[cls])
  if share > charge[cls]
    let charge[cls] = share
  end

  * OUT1 error when P1 opens
  let mvgdm = -1e9
  meas tran mvgdm find vgdm at=$&mtf1
  if mvgdm < -1e8
    echo "measurement mvgdm failed"
    quit 1
  end
  if 1e3*abs(mvgdm)*(1 + cinput/ctwo) > out1err
    let out1err = 1e3*abs(mvgdm)*(1 + cinput/ctwo)
  end

  * P1 summing-node peaks
  let mh0P = -1e9
  meas tran mh0P find v(VGP) at=$&mtr1
  if mh0P < -1e8
    echo "measurement mh0P failed"
    quit 1
  end
  let mhhiP = -1e9
  meas tran mhhiP max v(VGP) from=$&mtr1 to=$&mtf1
  if mhhiP < -1e8
    echo "measurement mhhiP failed"
    quit 1
  end
  let mhloP = -1e9
  meas tran mhloP min v(VGP) from=$&mtr1 to=$&mtf1
  if mhloP < -1e8
    echo "measurement mhloP failed"
    quit 1
  end
  let mh0N = -1e9
  meas tran mh0N find v(VGN) at=$&mtr1
  if mh0N < -1e8
    echo "measurement mh0N failed"
    quit 1
  end
  let mhhiN = -1e9
  meas tran mhhiN max v(VGN) from=$&mtr1 to=$&mtf1
  if mhhiN < -1e8
    echo "measurement mhhiN failed"
    quit 1
  end
  let mhloN = -1e9
  meas tran mhloN min v(VGN) from=$&mtr1 to=$&mtf1
  if mhloN < -1e8
    echo "measurement mhloN failed"
    quit 1
  end
  if 1e3*(mhhiP - mh0P) > phi1
    let phi1 = 1e3*(mhhiP - mh0P)
  end
  if 1e3*(mh0P - mhloP) > phi1
    let phi1 = 1e3*(mh0P - mhloP)
  end
  if 1e3*(mhhiN - mh0N) > phi1
    let phi1 = 1e3*(mhhiN - mh0N)
  end
  if 1e3*(mh0N - mhloN) > phi1
    let phi1 = 1e3*(mh0N - mhloN)
  end

  * input settling at the end of P1
  let mpinP = -1e9
  meas tran mpinP find v(INP) at=$&tsp
  if mpinP < -1e8
    echo "measurement mpinP failed"
    quit 1
  end
  let msrcP = -1e9
  meas tran msrcP find v(SRCP) at=$&tsp
  if msrcP < -1e8
    echo "measurement msrcP failed"
    quit 1
  end
  let mpinN = -1e9
  meas tran mpinN find v(INN) at=$&tsp
  if mpinN < -1e8
    echo "measurement mpinN failed"
    quit 1
  end
  let msrcN = -1e9
  meas tran msrcN find v(SRCN) at=$&tsp
  if msrcN < -1e8
    echo "measurement msrcN failed"
    quit 1
  end
  if 1e6*abs(mpinP - msrcP) > inperr
    let inperr = 1e6*abs(mpinP - msrcP)
  end
  if 1e6*abs(mpinN - msrcN) > inperr
    let inperr = 1e6*abs(mpinN - msrcN)
  end
  let nwin = nwin + 1
end

* FIGURES
* A window whose peak or charge came out exactly zero was not measured.
if nwin < 11
  echo "only $&nwin of 11 windows measured"
  quit 1
end
if peak[1] <= 0 | peak[2] <= 0 | peak[3] <= 0 | charge[1] <= 0 | charge[2] <= 0
  echo "a window class has no figure"
  quit 1
end
let peak_all = peak[1]
if peak[2] > peak_all
  let peak_all = peak[2]
end
if peak[3] > peak_all
  let peak_all = peak[3]
end
let peak_nom = peak[1]
let peak_w1 = peak[2]
let peak_six = peak[3]
let charge_nom = charge[1]
let charge_big = charge[2]
if charge[3] > charge_big
  let charge_big = charge[3]
end
* BIAS DURING THE WINDOWS
let tbias = 1.0000e-08 + 3*1.9531250e-07
let ibias = -i(vib1)
let mib1 = -1e9
meas tran mib1 avg ibias from=$&tbias to=3500n
let mvcmi = -1e9
meas tran mvcmi avg v(VCMI) from=$&tbias to=3500n
let mvcmo = -1e9
meas tran mvcmo avg v(VCMO) from=$&tbias to=3500n
let mvcmo0 = -1e9
meas tran mvcmo0 find v(VCMO) at=$&tbias
let mvcmo1 = -1e9
meas tran mvcmo1 find v(VCMO) at=3500n
if mib1 < -1e8 | mvcmi < -1e8 | mvcmo < -1e8 | mvcmo0 < -1e8 | mvcmo1 < -1e8
  echo "bias measurement failed"
  quit 1
end
if mib1 < 2e-6
  echo "IB1 of $&mib1 A: the bias cell did not start"
  quit 1
end
let ib1_ua = 1e6*mib1
let drift = 1e3*(mvcmo1 - mvcmo0)

echo "peak_mv = $&peak_all"
echo "peak_nom_mv = $&peak_nom"
echo "peak_w1_mv = $&peak_w1"
echo "peak_6db_mv = $&peak_six"
echo "charge_pct = $&charge_nom"
echo "charge_6db_pct = $&charge_big"
echo "phi1_peak_mv = $&phi1"
echo "out1_err_mv = $&out1err"
echo "inp_err_uv = $&inperr"
echo "ib1_ua = $&ib1_ua"
echo "vcmi_v = $&mvcmi"
echo "vcmo_v = $&mvcmo"
echo "vcmo_drift_mv = $&drift"
.endc
.end
