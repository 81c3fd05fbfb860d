dac_timing: comparator decision against the DAC gating edge, for a sub-millivolt input of either sign
.include ../cells/clkgen.sp
.include ../cells/comp.sp
.include ../cells/bias.sp
.include ../cells/qsum.sp
.include ../cells/int1.sp
.include ../cells/int2.sp

.param tper=195.3125n
.param tramp=1u
.param twake=2u
.param tstart={twake+10n+61*tper}
.param tstop={tstart+10*tper}
.csparam tstop={tstop}

* SUPPLIES AND REFERENCE
vdda VDDA 0 pwl(0 0 {tramp} {vdd})
vddl VDDL 0 pwl(0 0 {tramp} {vddl})
vrefsrc REFSRC 0 1.2
rref REFSRC VREF 20
cref VREF 0 100p

* CLOCK AND BIAS
* ACLK reaches clkgen from a kit buffer on VDDL, as it leaves the sequencer, through 1 kOhm as in the
* whole-macro fixture, so no kit gate sees the corner of an ideal ramp. The run starts from zero with the
* supplies ramping in power-down, as the whole-macro decks do, and wakes up as the macro does: BIAS_EN_L
* rises just ahead of the first ACLK edge, and RST is released at the 64th. The table is written from
* tstart, two clocks before that release.
vaclk ACLKSRC 0 pulse(0 {vddl} {twake+10n} 0.3n 0.3n {tper/2-0.3n} {tper})
raclk ACLKSRC ACLKIN 1k
xbaclk ACLK ACLKIN VDDL 0 sg13g2_buf_4
venl BIAS_EN_L 0 pwl(0 0 {twake+5n} 0 {twake+5.3n} {vddl})
vrstl RST_L 0 pwl(0 {vddl} {tstart+2*tper-1n} {vddl} {tstart+2*tper} 0)
xclk ACLK BIAS_EN_L RST_L P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH RST BIAS_EN VDDA VDDL 0 clkgen
xbias BIAS_EN IB1 IB2 VCMI VCMO VCMC VDDA 0 bias

* SUM INPUT
* The w2 inputs step by 2 mV differential around VCMO in P2, with the sign alternating every clock, so
* about 1 mV reaches SP and SN and every decision moves D and DB. u and w1 sit at their common modes.
vsrcp SRCP 0 0.6
vsrcn SRCN 0 0.6
rinp SRCP INP 1k
rinn SRCN INN 1k
vw1p W1P VCMO 0
vw1n W1N VCMO 0
vw2p W2P VCMO pulse(-1m 1m {twake+10n+0.7*tper} 1n 1n {tper-1n} {2*tper})
vw2n W2N VCMO pulse(1m -1m {twake+10n+0.7*tper} 1n 1n {tper-1n} {2*tper})
xsum INP INN W1P W1N W2P W2N SP SN P1 P1B P1D P1DB P2 P2B P2D P2DB VCMI VCMO VCMC VDDA 0 qsum

* COMPARATOR
xcomp SP SN LATCH BIAS_EN D DB DL VDDA VDDL 0 comp
xldl DLB DL VDDL 0 sg13g2_inv_1

* INTEGRATORS AS LOADS
* They carry the DAC gating on D and DB and the switch gates on every phase line. Their outputs do
* not reach the sum, so the comparator input stays the one set above.
xint1 INP INN VREF O1N O1P VG1P VG1N VG1P VG1N CM1 CM1 D DB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB1 VCMI VCMO VDDA 0 int1
xint2 O1P O1N O2N O2P VG2P VG2N VG2P VG2N CM2 CM2 P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB2 VCMI VCMO VDDA 0 int2

* WIRE LOADS
cwp1 P1 0 60f
cwp1b P1B 0 60f
cwp1d P1D 0 60f
cwp1db P1DB 0 60f
cwp2 P2 0 60f
cwp2b P2B 0 60f
cwp2d P2D 0 60f
cwp2db P2DB 0 60f
cwlat LATCH 0 15f
cwrst RST 0 40f
cwen BIAS_EN 0 10f
cwib1 IB1 0 20f
cwib2 IB2 0 20f
cwcmi VCMI 0 40f
cwcmo VCMO 0 40f
cwcmc VCMC 0 10f
cwo1p O1P 0 20f
cwo1n O1N 0 20f
cwo2p O2P 0 20f
cwo2n O2N 0 20f
cwd D 0 20f
cwdb DB 0 20f
cwdl DL 0 10f
cwaclk ACLK 0 10f

* STEP CONTROL
* The deck takes the whole-macro decks' step control instead of a fixed step limit. Each P1, ACLK
* and LATCH edge posts a breakpoint through an ADC and DAC bridge pair, and the comparator's, the
* bit's and the ACLK level shifter's differential voltages are copied onto 1 pF through ideal
* sources, so the step stays short where a latch regenerates and at every phase edge. A fixed
* 0.05 ns limit also ran through, but it held over the 64 reset clocks as well and took several
* times the CPU time (doc/failures.rst). Nothing here loads the circuit.
abrk_p1 [P1] [brk_p1] brk_vdda
abrk_aclk [ACLK] [brk_aclk] brk_vddl
abrk_lat [LATCH] [brk_lat] brk_vdda
abrk_out [brk_p1 brk_aclk brk_lat] [brk_p1_a brk_aclk_a brk_lat_a] brk_dac
rbrk_p1 brk_p1_a 0 1meg
rbrk_aclk brk_aclk_a 0 1meg
rbrk_lat brk_lat_a 0 1meg
.model brk_vdda adc_bridge(in_low=0.3 in_high={vdd-0.3} rise_delay=1p fall_delay=1p)
.model brk_vddl adc_bridge(in_low=0.3 in_high={vddl-0.3} rise_delay=1p fall_delay=1p)
.model brk_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
esop sop 0 xcomp.op xcomp.on 1
csop sop 0 1p
esxp sxp 0 xcomp.xp xcomp.xn 1
csxp sxp 0 1p
esdd sdd 0 D DB 1
csdd sdd 0 1p
essh ssh 0 xclk.sh xclk.shb 1
cssh ssh 0 1p

.tran 2n {tstop} {tstart} 10n uic

.control
set num_threads=1
* ngspice drops trtol to 1 once an XSPICE device is present. xtrtol keeps the default.
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(aclkin) v(aclk) v(latch) v(d) v(db) v(sp) v(sn) v(vdda) v(vddl) v(vcmc)
+ v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
print tstop > dac_timing.stop
run
wrdata dac_timing.dat v(aclkin) v(aclk) v(latch) v(d) v(db) v(sp) v(sn) v(vdda) v(vddl) v(vcmc)
+ v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
.endc
.end
