model int1_noise: OTA1 input-referred noise in the P2 configuration, an estimate from .noise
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
xib2 IB2 IB2 VDDA VDDA sg13_hv_pmos w=16u l=4u ng=4        ; int2's own bias diode

* PHASES HELD IN P2
vp1   P1   0 0
vp1d  P1D  0 0
vp1b  P1B  VDDA 0
vp1db P1DB VDDA 0
vp2   P2   VDDA 0
vp2d  P2D  VDDA 0
vp2b  P2B  0 0
vp2db P2DB 0 0
vrst  RST  0 0
vd    D    VDDA 0
vdb   DB   0 0

* DM PROBE
* One source drives both gates in antiphase, because .noise refers its output to a single source.
vinjp GP VGP dc 0 ac 1
einjn GN VGN GP VGP -1

* DC SERVOS
* The summing and sense nodes have no DC path in P2. The servos set the operating point through
* 1 GOhm and sit below 0.1 Hz.
eservp SVP 0 value={v(VCMI) + v(OUTN) - v(VCMO)}
eservn SVN 0 value={v(VCMI) + v(OUTP) - v(VCMO)}
eservc SVC 0 value={0.9 + 20*((v(OUTP) + v(OUTN))/2 - v(VCMO))}
rservp SVP VGP 1G
rservn SVN VGN 1G
rservc SVC CMS 1G
.nodeset v(OUTP)={vdd*5/11} v(OUTN)={vdd*5/11} v(VGP)={vdd*2/11} v(VGN)={vdd*2/11} v(VCMO)={vdd*5/11} v(VCMI)={vdd*2/11}

xdut INP INN VREF OUTP OUTN VGP VGN GP GN CMS CMS D DB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB VCMI VCMO VDDA 0 int1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* OPERATING POINT
op
let ib1_ua = -1e6*i(vib1)
let servo_na = abs(v(SVC) - v(CMS))
if abs(v(SVP) - v(VGP)) > servo_na
  let servo_na = abs(v(SVP) - v(VGP))
end
if abs(v(SVN) - v(VGN)) > servo_na
  let servo_na = abs(v(SVN) - v(VGN))
end
let outcm_err = abs((v(OUTP) + v(OUTN))/2 - v(VCMO))
print ib1_ua servo_na outcm_err > int1_noise_op.values

* NOISE
* The default solver, because KLU breaks .noise. The output is the differential summing node, which
* C1 samples at the end of P2. The input is the DM gate injection, whose differential drive is twice
* the source, so inoise is half of the differential input-referred noise (the OTA's, with the
* summing-node resistors and switches referred the same way).
noise v(VGP,VGN) vinjp dec 20 10 1g
setplot noise1
wrdata int1_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
