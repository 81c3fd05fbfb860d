model int1_step: first integrator on full-scale DAC steps with ideal phases, int2 and the sum as loads
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND REFERENCES
vdda VDDA 0 {vdd}
vrefsrc REFSRC 0 1.2
rref REFSRC VREF 20
cref VREF 0 100p
vinp SRCP 0 0.6
vinn SRCN 0 0.6
rinp SRCP INP 1k
rinn SRCN INN 1k

* BIAS
ren VDDA BIAS_EN 10k
xbias BIAS_EN IB1 IB2 VCMI VCMO VCMC VDDA 0 bias
vib1 IB1 IB 0
cwcmi VCMI 0 40f
cwcmo VCMO 0 40f

* PHASES
* Ideal sources with clkgen's order: P1 and P1D fall, then P2 and P2D rise about 3 ns later. The
* analysis knows these times, so they are parameters.
.param tper=195.3125n tedge=0.3n twidth=92.7n
.param tp1=1n tp1d=2.5n tp2=98.6n tp2d=100.1n tbit=97n
.csparam tper={tper}
.csparam tp2={tp2}
.csparam twidth={twidth}
.csparam tstop={10*tper}
vp1   P1   0 pulse(0 {vdd} {tp1} {tedge} {tedge} {twidth} {tper})
vp1b  P1B  0 pulse({vdd} 0 {tp1} {tedge} {tedge} {twidth} {tper})
vp1d  P1D  0 pulse(0 {vdd} {tp1d} {tedge} {tedge} {twidth} {tper})
vp1db P1DB 0 pulse({vdd} 0 {tp1d} {tedge} {tedge} {twidth} {tper})
vp2   P2   0 pulse(0 {vdd} {tp2} {tedge} {tedge} {twidth} {tper})
vp2b  P2B  0 pulse({vdd} 0 {tp2} {tedge} {tedge} {twidth} {tper})
vp2d  P2D  0 pulse(0 {vdd} {tp2d} {tedge} {tedge} {twidth} {tper})
vp2db P2DB 0 pulse({vdd} 0 {tp2d} {tedge} {tedge} {twidth} {tper})

* RESET AND BIT
* Two clocks of reset, then the bit alternates from 1 in clock 2, so w1 steps between 0 and -0.15 V
* and every transfer is a full-scale DAC step.
vrst RST 0 pwl(0 {vdd} {2*tper} {vdd} {2*tper+tedge} 0)
vd  D  0 pulse({vdd} 0 {3*tper+tbit} {tedge} {tedge} {tper-tedge} {2*tper})
vdb DB 0 pulse(0 {vdd} {3*tper+tbit} {tedge} {tedge} {tper-tedge} {2*tper})
cwd D 0 20f
cwdb DB 0 20f

* FIRST INTEGRATOR
xdut INP INN VREF OUTP OUTN VGP VGN VGP VGN CMS CMS D DB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB VCMI VCMO VDDA 0 int1
cww1p OUTN 0 20f
cww1n OUTP 0 20f

* LOADS
xint2 OUTN OUTP W2P W2N V2GP V2GN V2GP V2GN CMS2 CMS2 P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB2 VCMI VCMO VDDA 0 int2
cww2p W2N 0 20f
cww2n W2P 0 20f
xsum INP INN OUTN OUTP W2N W2P SP SN P1 P1B P1D P1DB P2 P2B P2D P2DB VCMI VCMO VCMC VDDA 0 qsum

* Starting guesses at the running levels. Without the bias core among them no point is found at ss_cold.
.nodeset v(xbias.top)={vdd-0.05} v(BIAS_EN)={vdd}
.nodeset v(OUTP)={vdd*5/11} v(OUTN)={vdd*5/11} v(VGP)={vdd*2/11} v(VGN)={vdd*2/11} v(VCMO)={vdd*5/11} v(VCMI)={vdd*2/11}
.nodeset v(W2P)={vdd*5/11} v(W2N)={vdd*5/11} v(V2GP)={vdd*2/11} v(V2GN)={vdd*2/11}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* The transient fallback for the operating point takes 10 ns steps, as in vg_step.
optran 1 1 1 10n 10u 0
save v(vgp) v(vgn) v(outp) v(outn) v(cms) v(xdut.c3tp) v(xdut.c3tn) v(xdut.botp) v(xdut.botn) i(vib1)
tran 0.1n $&tstop 0 1n
print tper tp2 twidth > int1_step.values
wrdata int1_step.dat v(vgp) v(vgn) v(outp) v(outn) v(cms) v(xdut.c3tp) v(xdut.c3tn) v(xdut.botp) v(xdut.botn) i(vib1)
.endc
.end
