ota2_loop: second integrator loop gain in its P2 configuration
.include ../cells/int2.sp
.include ../cells/qsum.sp
.include ../cells/bias.sp

* SUPPLIES AND REFERENCES
vdda VDDA 0 {vdd}

* BIAS
* vib2 only reads IB2. IB1 carries int1's bias diode.
ren VDDA BIAS_EN 10k
xbias BIAS_EN IB1 IB2 VCMI VCMO VCMC VDDA 0 bias
vib2 IB2 IB 0
xib1 IB1 IB1 VDDA VDDA sg13_hv_pmos w=16u l=4u ng=4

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
* Voltage injection in series from the summing node to the gate, current injection into the gate.
vinjp GP VGP dc 0 ac 1
vinjn GN VGN dc 0 ac 1 180
iinjp 0 GP dc 0 ac 0
iinjn GN 0 dc 0 ac 0

* CM PROBE
vinjc CMFB CMS dc 0 ac 0
iinjc 0 CMFB dc 0 ac 0

* DC SERVOS
* The summing and sense nodes have no DC path in P2. The servos set the operating point through
* 1 TOhm, which puts them below 1 Hz, far under the band of interest.
eservp SVP 0 value={v(VCMI) + v(OUTN) - v(VCMO)}
eservn SVN 0 value={v(VCMI) + v(OUTP) - v(VCMO)}
eservc SVC 0 value={0.9 + 20*((v(OUTP) + v(OUTN))/2 - v(VCMO))}
rservp SVP VGP 1T
rservn SVN VGN 1T
rservc SVC CMS 1T

* Starting guesses at the divider's levels. Without them the outputs settle at a rail at ss_cold or
* ff_hot, held there by node leakage against the weak servos.
* The bias core and divider top are placed near their running levels too. With the divider at half
* its former resistance, gmin and source stepping found no point at ss_cold without them.
.nodeset v(xbias.top)={vdd-0.05} v(BIAS_EN)={vdd}
.nodeset v(OUTP)={vdd*5/11} v(OUTN)={vdd*5/11} v(VGP)={vdd*2/11} v(VGN)={vdd*2/11} v(VCMO)={vdd*5/11} v(VCMI)={vdd*2/11}

* DEVICE UNDER TEST
vdd2 VDDA VDD2 0
xdut W1P W1N OUTP OUTN VGP VGN GP GN CMS CMFB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB VCMI VCMO VDD2 0 int2
cww2p OUTN 0 20f
cww2n OUTP 0 20f

* NEXT STAGE
* The sum cell in P2, so each output carries the junctions of its idle W2 switches.
xsum INP INN W1P W1N OUTN OUTP SP SN P1 P1B P1D P1DB P2 P2B P2D P2DB VCMI VCMO VCMC VDDA 0 qsum

.control
set num_threads=1

* OPERATING POINT
op
let ib2_ua = -1e6*i(vib2)
let vcmi_v = v(VCMI)
let vcmo_v = v(VCMO)
let outcm = (v(OUTP) + v(OUTN))/2
if ib2_ua < 2
  echo "IB2 of $&ib2_ua uA: the bias cell did not start"
  quit 1
end
if abs(outcm - vcmo_v) > 0.03
  echo "output common mode $&outcm V against VCMO $&vcmo_v V"
  quit 1
end
let idd = 1e6*i(vdd2)
if idd < 20 or idd > 60
  echo "supply current out of range: $&idd uA"
  quit 1
end
echo "ota2_idd_ua = $&idd"
echo "ib2_ua = $&ib2_ua"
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

* DM FIGURES
setplot ac2
let adb = db(ac1.adm)
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
let gain10 = -1e9
meas ac gain10 find adb at=10
if gain10 < -1e8
  echo "DC gain not found"
  quit 1
end
let fdm = -1
meas ac fdm when tdb=0 fall=1
if fdm < 0
  echo "DM loop crossing not found"
  quit 1
end
let phdm = 1e9
meas ac phdm find tph at=fdm
if phdm > 1e8
  echo "DM loop phase not found"
  quit 1
end
* The phase is taken modulo 360 because cph can start a turn away at low frequency.
while phdm > 0
  let phdm = phdm - 360
end
while phdm <= -360
  let phdm = phdm + 360
end
let pm_deg = 180 + phdm

* CM FIGURES
setplot ac4
let tcdb = db(tcm)
let tcph = 180/pi*cph(tcm)
let fcm = -1
meas ac fcm when tcdb=0 fall=1
if fcm < 0
  echo "CM loop crossing not found"
  quit 1
end
let phcm = 1e9
meas ac phcm find tcph at=fcm
if phcm > 1e8
  echo "CM loop phase not found"
  quit 1
end
while phcm > 0
  let phcm = phcm - 360
end
while phcm <= -360
  let phcm = phcm + 360
end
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
