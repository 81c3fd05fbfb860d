ota1_loop: first integrator loop gain in its P2 configuration
.include ../cells/int1.sp
.include ../cells/bias.sp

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
* vib1 only reads IB1. IB2 carries int2's bias diode.
ren VDDA BIAS_EN 10k
xbias BIAS_EN IB1 IB2 VCMI VCMO VCMC VDDA 0 bias
vib1 IB1 IB 0
xib2 IB2 IB2 VDDA VDDA sg13_hv_pmos w=16u l=4u ng=4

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
* Voltage injection in series from the summing node to the gate, current injection into the gate.
vinjp GP VGP dc 0 ac 1
vinjn GN VGN dc 0 ac 1 180
iinjp 0 GP dc 0 ac 0
iinjn GN 0 dc 0 ac 0

* CM PROBE
vinjc CMFB CMS dc 0 ac 0
iinjc 0 CMFB dc 0 ac 0

* DC SERVOS
* The summing and sense nodes have no DC path in P2. These set the operating point and sit
* below 0.1 Hz, far under the band of interest.
eservp SVP 0 value={v(VCMI) + v(OUTN) - v(VCMO)}
eservn SVN 0 value={v(VCMI) + v(OUTP) - v(VCMO)}
eservc SVC 0 value={0.9 + 20*((v(OUTP) + v(OUTN))/2 - v(VCMO))}
rservp SVP VGP 1G
rservn SVN VGN 1G
rservc SVC CMS 1G

* Starting guesses at the divider's levels. Without them the operating point fails at ss with bcs
* passives, and ngspice falls back on its transient start, whose end leaves the 1 GOhm servos unsettled.
.nodeset v(OUTP)={vdd*5/11} v(OUTN)={vdd*5/11} v(VGP)={vdd*2/11} v(VGN)={vdd*2/11} v(VCMO)={vdd*5/11} v(VCMI)={vdd*2/11}

xdut INP INN VREF OUTP OUTN VGP VGN GP GN CMS CMFB D DB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB VCMI VCMO VDDA 0 int1

.control
set num_threads=1

* OPERATING POINT
op
let ib1_ua = -1e6*i(vib1)
let vcmi_v = v(VCMI)
let vcmo_v = v(VCMO)
let outcm = (v(OUTP) + v(OUTN))/2
if ib1_ua < 2
  echo "IB1 of $&ib1_ua uA: the bias cell did not start"
  quit 1
end
* At a true operating point the servos carry well under 0.1 nA, which is 0.1 V across 1 GOhm. More
* means ngspice has returned the end of its transient start.
let servo_na = abs(v(SVC) - v(CMS))
if abs(v(SVP) - v(VGP)) > servo_na
  let servo_na = abs(v(SVP) - v(VGP))
end
if abs(v(SVN) - v(VGN)) > servo_na
  let servo_na = abs(v(SVN) - v(VGN))
end
if servo_na > 0.1
  echo "servo current of $&servo_na nA: no operating point"
  quit 1
end
if abs(outcm - vcmo_v) > 0.03
  echo "output common mode $&outcm V against VCMO $&vcmo_v V"
  quit 1
end
echo "ib1_ua = $&ib1_ua"
echo "vcmi_v = $&vcmi_v"
echo "vcmo_v = $&vcmo_v"

save v(VGP) v(VGN) v(GP) v(GN) v(OUTP) v(OUTN) v(CMS) v(CMFB) i(vinjp) i(vinjn) i(vinjc)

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

* CM VOLTAGE AND CURRENT INJECTION
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 20 10 1g
let tvc = -v(CMS)/v(CMFB)
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 10 1g
let tic = i(vinjc)/(1 - i(vinjc))
let tcm = (ac3.tvc*tic - 1)/(2 + ac3.tvc + tic)

* FIGURES
setplot ac2
let adb = db(ac1.adm)
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
wrdata ota1_loop.dat tdb tph
meas ac gain10 find adb at=10
let fdm = -1
meas ac fdm when tdb=0 fall=1
if fdm < 0
  echo "DM loop crossing not found"
  quit 1
end
meas ac phdm find tph at=fdm
let pm_deg = 180 + phdm
setplot ac4
let tcdb = db(tcm)
let tcph = 180/pi*cph(tcm)
let fcm = -1
meas ac fcm when tcdb=0 fall=1
if fcm < 0
  echo "CM loop crossing not found"
  quit 1
end
meas ac phcm find tcph at=fcm
let cm_pm_deg = 180 + phcm
let ug_dm_mhz = ac2.fdm/1e6
let ug_cm_mhz = fcm/1e6
echo "dc_gain_db = $&ac2.gain10"
echo "pm_deg = $&ac2.pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "loop_ugf_mhz = $&ug_dm_mhz"
echo "cm_ugf_mhz = $&ug_cm_mhz"
.endc
.end
