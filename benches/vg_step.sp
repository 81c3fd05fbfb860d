vg_step: first integrator summing-node excursion for full-scale DAC steps
.include ../cells/int1.sp
.include ../cells/clkgen.sp
.include ../cells/qsum.sp

* SUPPLIES AND REFERENCES
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}
vcmi VCMI 0 0.6
vcmo VCMO 0 1.5
vcmc VCMC 0 1.5
ibias IB 0 10u
vrefsrc REFSRC 0 1.2
rref REFSRC VREF 20
cref VREF 0 100p

* CLOCKS
* RST_L is released at the rising clock edge that starts clock 2.
vaclk ACLK 0 pulse(0 {vddl} 10n 1n 1n 96.65625n 195.3125n)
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
* The operating point needs the clock generator latches placed in P2 and reset.
.nodeset v(P1)=0 v(P1D)=0 v(P1B)={vdd} v(P1DB)={vdd} v(P2)={vdd} v(P2D)={vdd} v(P2B)=0 v(P2DB)=0 v(RST)={vdd}

* BIT
* Changes 2.5 ns after ACLK falls, shortly after P1, as the comparator would.
vd D 0 pwl(
+ 0.0000n {vdd} 305.4688n {vdd} 305.9688n 0 696.0938n 0 696.5938n {vdd} 891.4062n {vdd} 891.9062n 0
+ 1086.7188n 0 1087.2188n {vdd} 1282.0312n {vdd} 1282.5312n 0 1477.3438n 0 1477.8438n {vdd}
+ 1672.6562n {vdd} 1673.1562n 0 2063.2812n 0 2063.7812n {vdd} 2258.5938n {vdd} 2259.0938n 0
+ 2649.2188n 0 2649.7188n {vdd} 3235.1563n {vdd} 3235.6562n 0 3430.4688n 0 3430.9688n {vdd}
+ 3821.0938n {vdd} 3821.5938n 0 4407.0312n 0 4407.5312n {vdd} 4602.3438n {vdd} 4602.8438n 0)
vdb DB 0 pwl(
+ 0.0000n 0 305.4688n 0 305.9688n {vdd} 696.0938n {vdd} 696.5938n 0 891.4062n 0 891.9062n {vdd}
+ 1086.7188n {vdd} 1087.2188n 0 1282.0312n 0 1282.5312n {vdd} 1477.3438n {vdd} 1477.8438n 0
+ 1672.6562n 0 1673.1562n {vdd} 2063.2812n {vdd} 2063.7812n 0 2258.5938n 0 2259.0938n {vdd}
+ 2649.2188n {vdd} 2649.7188n 0 3235.1563n 0 3235.6562n {vdd} 3430.4688n {vdd} 3430.9688n 0
+ 3821.0938n 0 3821.5938n {vdd} 4407.0312n {vdd} 4407.5312n 0 4602.3438n 0 4602.8438n {vdd})
cwd D 0 20f
cwdb DB 0 20f

* INPUT
* Each value is set 30 ns into P2 of the clock before the one that samples it.
vsrcp SRCP 0 pwl(
+ 0.0000n 0.6 332.9688n 0.6 333.9688n 0.3 528.2812n 0.3 529.2812n 0.6 1700.1562n 0.6 1701.1562n 0.78
+ 1895.4688n 0.78 1896.4688n 0.6 2481.4062n 0.6 2482.4062n 0 2872.0312n 0 2873.0312n 0.84
+ 3067.3438n 0.84 3068.3438n 0.6 3653.2812n 0.6 3654.2813n 1.2 3848.5937n 1.2 3849.5937n 0.03
+ 4043.9062n 0.03 4044.9062n 0.9 4239.2188n 0.9 4240.2188n 0.3 4434.5312n 0.3 4435.5312n 0.6)
vsrcn SRCN 0 pwl(
+ 0.0000n 0.6 332.9688n 0.6 333.9688n 0.9 528.2812n 0.9 529.2812n 0.6 1700.1562n 0.6 1701.1562n 0.42
+ 1895.4688n 0.42 1896.4688n 0.6 2481.4062n 0.6 2482.4062n 1.2 2872.0312n 1.2 2873.0312n 0.36
+ 3067.3438n 0.36 3068.3438n 0.6 3653.2812n 0.6 3654.2813n 0 3848.5937n 0 3849.5937n 1.17
+ 4043.9062n 1.17 4044.9062n 0.3 4239.2188n 0.3 4240.2188n 0.9 4434.5312n 0.9 4435.5312n 0.6)
rinp SRCP INP 1k
rinn SRCN INN 1k

* DEVICE UNDER TEST
xdut INP INN VREF OUTP OUTN VGP VGN VGP VGN CMS CMS D DB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB VCMI VCMO VDDA 0 int1
cww1p OUTN 0 20f
cww1n OUTP 0 20f

* P1 LOADS
* The sum is the real cell. The second integrator C4 (0.7 pF a side) is modelled by its sampling switches.
xsum INP INN OUTN OUTP VCMO VCMO SP SN P1 P1B P1D P1DB P2 P2B P2D P2DB VCMI VCMO VCMC VDDA 0 qsum
xc4sp  C4P P1D  OUTN 0    sg13_hv_nmos w=2u l=0.45u
xc4spb C4P P1DB OUTN VDDA sg13_hv_pmos w=4u l=0.4u
xc4rp  C4P P2D  VCMO 0    sg13_hv_nmos w=2u l=0.45u
xc4rpb C4P P2DB VCMO VDDA sg13_hv_pmos w=4u l=0.4u
cc4p   C4P VCMI 0.7p
xc4sn  C4N P1D  OUTP 0    sg13_hv_nmos w=2u l=0.45u
xc4snb C4N P1DB OUTP VDDA sg13_hv_pmos w=4u l=0.4u
xc4rn  C4N P2D  VCMO 0    sg13_hv_nmos w=2u l=0.45u
xc4rnb C4N P2DB VCMO VDDA sg13_hv_pmos w=4u l=0.4u
cc4n   C4N VCMI 0.7p

.control
set num_threads=1
save v(VDDA) v(VGP) v(VGN) v(OUTP) v(OUTN) v(CMS) v(P1) v(P1D) v(P2) v(INP) v(INN) v(SRCP) v(SRCN)
+ v(xdut.c3tp) v(xdut.c3tn) v(xdut.botp) v(xdut.botn)
tran 0.1n 4697.500n

* OUTPUT CHARGE
* Charge on each output net and the C3 top plate that joins it in P2, from the drawn capacitors.
* Only the differential part is counted, the common-mode part is the CMFB at work.
let ctwo = 4.0040e-12
let cthree = 1.4014e-12
let csense = 0.997e-13
let qn = ctwo*(v(OUTN) - v(VGP)) + csense*(v(OUTN) - v(CMS)) + 30e-15*v(OUTN) + cthree*(v(xdut.c3tn) - v(xdut.botn)) + 15e-15*v(xdut.c3tn)
let qp = ctwo*(v(OUTP) - v(VGN)) + csense*(v(OUTP) - v(CMS)) + 30e-15*v(OUTP) + cthree*(v(xdut.c3tp) - v(xdut.botp)) + 15e-15*v(xdut.c3tp)
let qdm = (qn - qp)/2
let qstep = 1.0010e-12*0.6
* Charge on C2 is held in P1, so OUT1 still has to move by the summing-node error times (C2 + Cp)/C2.
let vgdm = v(VGP) - v(VGN)
let cinput = 0.5e-12

* WINDOW EDGES AND EXCURSIONS
* C1 holds its charge from the moment the top-plate switch opens, so the input error is read just
* before P1 starts to fall. The P1D edge that follows only kicks the already isolated bottom plates.
let mvdd = -1e9
meas tran mvdd find v(VDDA) at=1e-9
if mvdd < -1e8
  quit 1
end
let hivolt = 0.98*mvdd
let peak_nom = 0
let peak_pre = 0
let peak_six = 0
let charge = 0
let phi1 = 0
let out1err = 0
let inperr = 0
foreach n 3 4 5 6 7 8
  let ta = 1.0000e-08 + $n*1.9531250e-07
  let tb = ta - 20e-9
  let tc = ta + 50e-9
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
  let mg0P = -1e9
  meas tran mg0P find v(VGP) at=$&mtr2
  if mg0P < -1e8
    echo "measurement mg0P failed"
    quit 1
  end
  let mghiP = -1e9
  meas tran mghiP max v(VGP) from=$&mtr2 to=$&mtf2
  if mghiP < -1e8
    echo "measurement mghiP failed"
    quit 1
  end
  let mgloP = -1e9
  meas tran mgloP min v(VGP) from=$&mtr2 to=$&mtf2
  if mgloP < -1e8
    echo "measurement mgloP failed"
    quit 1
  end
  let tmp = 1e3*(mghiP - mg0P)
  if tmp > peak_nom
    let peak_nom = tmp
  end
  let tmp = 1e3*(mg0P - mgloP)
  if tmp > peak_nom
    let peak_nom = tmp
  end
  let mg0N = -1e9
  meas tran mg0N find v(VGN) at=$&mtr2
  if mg0N < -1e8
    echo "measurement mg0N failed"
    quit 1
  end
  let mghiN = -1e9
  meas tran mghiN max v(VGN) from=$&mtr2 to=$&mtf2
  if mghiN < -1e8
    echo "measurement mghiN failed"
    quit 1
  end
  let mgloN = -1e9
  meas tran mgloN min v(VGN) from=$&mtr2 to=$&mtf2
  if mgloN < -1e8
    echo "measurement mgloN failed"
    quit 1
  end
  let tmp = 1e3*(mghiN - mg0N)
  if tmp > peak_nom
    let peak_nom = tmp
  end
  let tmp = 1e3*(mg0N - mgloN)
  if tmp > peak_nom
    let peak_nom = tmp
  end
  let tq0 = (mtfd1 + mtr2)/2
  let tq1 = mtf2 - 1e-9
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
  let tmp = 100*abs(mqdm1 - mqdm0)/qstep
  if tmp > charge
    let charge = tmp
  end
  let tsp = mtss1 - 0.2e-9
  let mvgdm = -1e9
  meas tran mvgdm find vgdm at=$&mtf1
  if mvgdm < -1e8
    echo "measurement mvgdm failed"
    quit 1
  end
  let tmp = 1e3*abs(mvgdm)*(1 + cinput/ctwo)
  if tmp > out1err
    let out1err = tmp
  end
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
  let tmp = 1e3*(mhhiP - mh0P)
  if tmp > phi1
    let phi1 = tmp
  end
  let tmp = 1e3*(mh0P - mhloP)
  if tmp > phi1
    let phi1 = tmp
  end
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
  let tmp = 1e6*abs(mpinP - msrcP)
  if tmp > inperr
    let inperr = tmp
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
  let tmp = 1e3*(mhhiN - mh0N)
  if tmp > phi1
    let phi1 = tmp
  end
  let tmp = 1e3*(mh0N - mhloN)
  if tmp > phi1
    let phi1 = tmp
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
  let tmp = 1e6*abs(mpinN - msrcN)
  if tmp > inperr
    let inperr = tmp
  end
end
foreach n 10 12 16 18
  let ta = 1.0000e-08 + $n*1.9531250e-07
  let tb = ta - 20e-9
  let tc = ta + 50e-9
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
  let mg0P = -1e9
  meas tran mg0P find v(VGP) at=$&mtr2
  if mg0P < -1e8
    echo "measurement mg0P failed"
    quit 1
  end
  let mghiP = -1e9
  meas tran mghiP max v(VGP) from=$&mtr2 to=$&mtf2
  if mghiP < -1e8
    echo "measurement mghiP failed"
    quit 1
  end
  let mgloP = -1e9
  meas tran mgloP min v(VGP) from=$&mtr2 to=$&mtf2
  if mgloP < -1e8
    echo "measurement mgloP failed"
    quit 1
  end
  let tmp = 1e3*(mghiP - mg0P)
  if tmp > peak_pre
    let peak_pre = tmp
  end
  let tmp = 1e3*(mg0P - mgloP)
  if tmp > peak_pre
    let peak_pre = tmp
  end
  let mg0N = -1e9
  meas tran mg0N find v(VGN) at=$&mtr2
  if mg0N < -1e8
    echo "measurement mg0N failed"
    quit 1
  end
  let mghiN = -1e9
  meas tran mghiN max v(VGN) from=$&mtr2 to=$&mtf2
  if mghiN < -1e8
    echo "measurement mghiN failed"
    quit 1
  end
  let mgloN = -1e9
  meas tran mgloN min v(VGN) from=$&mtr2 to=$&mtf2
  if mgloN < -1e8
    echo "measurement mgloN failed"
    quit 1
  end
  let tmp = 1e3*(mghiN - mg0N)
  if tmp > peak_pre
    let peak_pre = tmp
  end
  let tmp = 1e3*(mg0N - mgloN)
  if tmp > peak_pre
    let peak_pre = tmp
  end
end
foreach n 21 22
  let ta = 1.0000e-08 + $n*1.9531250e-07
  let tb = ta - 20e-9
  let tc = ta + 50e-9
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
  let mg0P = -1e9
  meas tran mg0P find v(VGP) at=$&mtr2
  if mg0P < -1e8
    echo "measurement mg0P failed"
    quit 1
  end
  let mghiP = -1e9
  meas tran mghiP max v(VGP) from=$&mtr2 to=$&mtf2
  if mghiP < -1e8
    echo "measurement mghiP failed"
    quit 1
  end
  let mgloP = -1e9
  meas tran mgloP min v(VGP) from=$&mtr2 to=$&mtf2
  if mgloP < -1e8
    echo "measurement mgloP failed"
    quit 1
  end
  let tmp = 1e3*(mghiP - mg0P)
  if tmp > peak_six
    let peak_six = tmp
  end
  let tmp = 1e3*(mg0P - mgloP)
  if tmp > peak_six
    let peak_six = tmp
  end
  let mg0N = -1e9
  meas tran mg0N find v(VGN) at=$&mtr2
  if mg0N < -1e8
    echo "measurement mg0N failed"
    quit 1
  end
  let mghiN = -1e9
  meas tran mghiN max v(VGN) from=$&mtr2 to=$&mtf2
  if mghiN < -1e8
    echo "measurement mghiN failed"
    quit 1
  end
  let mgloN = -1e9
  meas tran mgloN min v(VGN) from=$&mtr2 to=$&mtf2
  if mgloN < -1e8
    echo "measurement mgloN failed"
    quit 1
  end
  let tmp = 1e3*(mghiN - mg0N)
  if tmp > peak_six
    let peak_six = tmp
  end
  let tmp = 1e3*(mg0N - mgloN)
  if tmp > peak_six
    let peak_six = tmp
  end
end

* FIGURES
let peak = peak_nom
if peak_pre > peak
  let peak = peak_pre
end
echo "peak_mv = $&peak"
echo "peak_w1_mv = $&peak_pre"
echo "peak_nom_mv = $&peak_nom"
echo "charge_pct = $&charge"
echo "phi1_peak_mv = $&phi1"
echo "out1_err_mv = $&out1err"
echo "inp_err_uv = $&inperr"
echo "peak_6db_mv = $&peak_six"
.endc
.end
