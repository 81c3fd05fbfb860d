int1_cap: first integrator C1 to C2 ratio from small-signal charge in P1
.include ../cells/int1.sp

* SUPPLIES AND BIAS
vdda VDDA 0 {vdd}
ibias IB 0 10u
vcmi VCMI 0 0.6
vcmo VCMO 0 1.5
vref VREF 0 1.2
vcmfb CMFB 0 0.9
vcms CMS 0 0.9

* PHASES HELD IN P1
vp1   P1   VDDA 0
vp1d  P1D  VDDA 0
vp1b  P1B  0 0
vp1db P1DB 0 0
vp2   P2   0 0
vp2d  P2D  0 0
vp2b  P2B  VDDA 0
vp2db P2DB VDDA 0
vrst  RST  0 0
vd    D    0 0
vdb   DB   VDDA 0

* FORCED NODES
* C1P is driven from INP through its input switch and read at VCMI through the top-plate switch.
* C2P is driven from OUTN and read at VGP, which holds the OTA gate as the macro does.
vinp INP 0 dc 0.6 ac 0
vinn INN 0 dc 0.6 ac 0
vgp  VGP 0 dc 0.6 ac 0
vgn  VGN 0 dc 0.6 ac 0
vgpj GP VGP 0
vgnj GN VGN 0
voutp OUTP 0 dc 1.5 ac 0
voutn OUTN 0 dc 1.5 ac 0

* With P2DB high one DAC gating stack is off at both ends, so its middle node floats on leakage.
* A 1 TOhm shunt on every node gives the operating point a path at ss_cold and ff_hot, and moves
* the measured charge by under 1 ppm.
.option rshunt=1e12

xdut INP INN VREF OUTP OUTN VGP VGN GP GN CMS CMFB D DB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB VCMI VCMO VDDA 0 int1

.control
set num_threads=1

* C1
alter @vinp[acmag] = 1
ac lin 1 1meg 1meg
let c1 = mag(i(vcmi))/(2*pi*1e6)

* C2
alter @vinp[acmag] = 0
alter @voutn[acmag] = 1
ac lin 1 1meg 1meg
let c2 = mag(i(vgp))/(2*pi*1e6)

* FIGURES
let c1f = ac1.c1
let c2f = ac2.c2
if c2f < 1e-12
  echo "C2 not found"
  quit 1
end
let k1 = c1f/c2f
let c1_ff = c1f*1e15
let c2_ff = c2f*1e15
echo "k1 = $&k1"
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
.endc
.end
