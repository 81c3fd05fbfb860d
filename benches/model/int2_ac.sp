model int2_ac: OTA2 DC gain and loop crossover in the P2 configuration
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
vdda VDDA 0 {vdd}

* BIAS
ren VDDA BIAS_EN 10k
xbias BIAS_EN IB1 IB2 VCMI VCMO VCMC VDDA 0 bias
vib2 IB2 IB 0
xib1 IB1 IB1 VDDA VDDA sg13_hv_pmos w=16u l=4u ng=4        ; int1's own bias diode

* FIRST INTEGRATOR OUTPUTS AND INPUT
vw1p SRC1P VCMO 0
vw1n SRC1N VCMO 0
rw1p SRC1P W1P 1k
rw1n SRC1N W1N 1k
vinp SRCP 0 0.6
vinn SRCN 0 0.6
rinp SRCP INP 1k
rinn SRCN INN 1k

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

* DM PROBE
vinjp GP VGP dc 0 ac 1
vinjn GN VGN dc 0 ac 1 180
iinjp 0 GP dc 0 ac 0
iinjn GN 0 dc 0 ac 0

* DC SERVOS
* 1 TOhm puts them below 1 Hz. The starting guesses keep the outputs off the rails at the extremes.
eservp SVP 0 value={v(VCMI) + v(OUTN) - v(VCMO)}
eservn SVN 0 value={v(VCMI) + v(OUTP) - v(VCMO)}
eservc SVC 0 value={0.9 + 20*((v(OUTP) + v(OUTN))/2 - v(VCMO))}
rservp SVP VGP 1T
rservn SVN VGN 1T
rservc SVC CMS 1T
.nodeset v(xbias.top)={vdd-0.05} v(BIAS_EN)={vdd}
.nodeset v(OUTP)={vdd*5/11} v(OUTN)={vdd*5/11} v(VGP)={vdd*2/11} v(VGN)={vdd*2/11} v(VCMO)={vdd*5/11} v(VCMI)={vdd*2/11}

* DEVICE UNDER TEST
xdut W1P W1N OUTP OUTN VGP VGN GP GN CMS CMS P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB VCMI VCMO VDDA 0 int2
cww2p OUTN 0 20f
cww2n OUTP 0 20f
xsum INP INN W1P W1N OUTN OUTP SP SN P1 P1B P1D P1DB P2 P2B P2D P2DB VCMI VCMO VCMC VDDA 0 qsum

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* OPERATING POINT
op
let ib2_ua = -1e6*i(vib2)
let servo_na = 1e-3*abs(v(SVC) - v(CMS))
if 1e-3*abs(v(SVP) - v(VGP)) > servo_na
  let servo_na = 1e-3*abs(v(SVP) - v(VGP))
end
if 1e-3*abs(v(SVN) - v(VGN)) > servo_na
  let servo_na = 1e-3*abs(v(SVN) - v(VGN))
end
let outcm_err = abs((v(OUTP) + v(OUTN))/2 - v(VCMO))
print ib2_ua servo_na outcm_err > int2_ac_op.values

save v(VGP) v(VGN) v(GP) v(GN) v(OUTP) v(OUTN) i(vinjp) i(vinjn)

* DM VOLTAGE INJECTION
ac dec 20 10 1g
let tv = -(v(VGP) - v(VGN))/(v(GP) - v(GN))
let adm = (v(OUTN) - v(OUTP))/(v(GP) - v(GN))

* DM CURRENT INJECTION
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 20 10 1g
let ia = i(vinjp) - i(vinjn)
let ib = (1 - i(vinjp)) - (-1 - i(vinjn))
let ti = ia/ib
let tdm = (ac1.tv*ti - 1)/(2 + ac1.tv + ti)
let adb = db(ac1.adm)
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
wrdata int2_ac.dat adb tdb tph
.endc
.end
