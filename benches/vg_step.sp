vg_step: first integrator summing-node excursion for full-scale DAC steps
.include ../cells/int1.sp
.include ../cells/clkgen.sp
.include ../cells/qsum.sp
.include ../cells/bias.sp

* SUPPLIES AND REFERENCES
* The run takes no operating point, as in the whole-macro decks. Both supplies ramp from zero with
* the block held in power-down, and the wake-up comes 1 us after the ramp.
.param tramp=1u
.param twake=2u
vdda VDDA 0 pwl(0 0 {tramp} {vdd})
vddl VDDL 0 pwl(0 0 {tramp} {vddl})
vrefsrc REFSRC 0 pwl(0 0 {tramp} 1.2)
rref REFSRC VREF 20
cref VREF 0 100p

* CLOCKS
* ACLK reaches clkgen from a kit buffer on VDDL, as in dac_timing. The block wakes up as the macro
* does: BIAS_EN_L rises just ahead of the first ACLK edge, and RST_L is released at the 64th. The step
* sequence below counts its clocks from tstart, two clocks before that release.
.param tper=195.3125n
.param tstart={twake+10n+61*tper}
.param tstop={tstart+3550n}
.csparam tstart={tstart}
.csparam tstop={tstop}
vaclk ACLKIN 0 pulse(0 {vddl} {twake+10n} 0.3n 0.3n {tper/2-0.3n} {tper})
xbaclk ACLK ACLKIN VDDL 0 sg13g2_buf_4
venl BIAS_EN_L 0 pwl(0 0 {twake+5n} 0 {twake+5.3n} {vddl})
vrstl RST_L 0 pwl(0 0 {tramp} {vddl} {tstart+390.625n} {vddl} {tstart+391.625n} 0)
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
* buffer at that corner. tfirst is the settling time in clock 0 of the sequence.
.param tbit=4.50n
.param tfirst={tstart+tper/2+0.15n+tbit}
vd D 0 pwl(
+ 0 0 {tramp} {vdd} {tfirst+1*tper-0.5n} {vdd} {tfirst+1*tper} 0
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
+ 0 0.6 {tstart+322.9688n} 0.6 {tstart+323.9688n} 0.3 {tstart+518.2812n} 0.3 {tstart+519.2812n} 0.6
+ {tstart+1690.1562n} 0.6 {tstart+1691.1562n} 0.8 {tstart+1885.4688n} 0.8 {tstart+1886.4688n} 0.3 {tstart+2080.7812n} 0.3
+ {tstart+2081.7812n} 0.55 {tstart+2471.4062n} 0.55 {tstart+2472.4062n} 0.9 {tstart+2666.7188n} 0.9 {tstart+2667.7188n} 0.2
+ {tstart+2862.0312n} 0.2 {tstart+2863.0312n} 0.9 {tstart+3057.3438n} 0.9 {tstart+3058.3438n} 0.3 {tstart+3447.9688n} 0.3
+ {tstart+3448.9688n} 0.6)
vsrcn SRCN 0 pwl(
+ 0 0.6 {tstart+322.9688n} 0.6 {tstart+323.9688n} 0.9 {tstart+518.2812n} 0.9 {tstart+519.2812n} 0.6
+ {tstart+1690.1562n} 0.6 {tstart+1691.1562n} 0.4 {tstart+1885.4688n} 0.4 {tstart+1886.4688n} 0.9 {tstart+2080.7812n} 0.9
+ {tstart+2081.7812n} 0.65 {tstart+2471.4062n} 0.65 {tstart+2472.4062n} 0.3 {tstart+2666.7188n} 0.3 {tstart+2667.7188n} 1
+ {tstart+2862.0312n} 1 {tstart+2863.0312n} 0.3 {tstart+3057.3438n} 0.3 {tstart+3058.3438n} 0.9 {tstart+3447.9688n} 0.9
+ {tstart+3448.9688n} 0.6)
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
xcsense 0 0 cap_cmim w=8.1u l=8.1u

* STEP RESTART AT THE ACLK EDGES
* Each ACLK edge posts a breakpoint through an ADC and DAC bridge pair, so the time step restarts
* small before clkgen's ACLK level shifter regenerates. Without it the run at ss_cold stopped in that
* regeneration, 1.4 ns after ACLK fell (doc/failures.rst). Nothing here loads the circuit.
abrk_aclk [ACLK] [brk_aclk] brk_vddl
abrk_out [brk_aclk] [brk_aclk_a] brk_dac
rbrk_aclk brk_aclk_a 0 1meg
.model brk_vddl adc_bridge(in_low=0.3 in_high={vddl-0.3} rise_delay=1p fall_delay=1p)
.model brk_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)

.control
set num_threads=1
* ngspice drops trtol to 1 once an XSPICE device is present. xtrtol keeps the default.
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(p1) v(p1d) v(p2) v(p2d) v(vgp) v(vgn) v(outp) v(outn) v(cms) v(inp) v(inn) v(srcp) v(srcn)
+ v(xdut.c3tp) v(xdut.c3tn) v(xdut.botp) v(xdut.botn) i(vib1) v(vcmi) v(vcmo) v(vdda)

print tstop > vg_step.stop
* The truncation error sets the step at each phase edge, so the limit between edges is 10 ns. With a
* 0.5 ns limit the run at tt read peak_mv 0.11 mV higher and took 1.4 times the CPU time.
tran 2n $&tstop 0 10n uic

* CAPACITORS AT THIS CORNER
* Read from unit devices of the bench once the run has set them up, so that the charge figures follow
* the capacitor corner. The extracted int1 renames its own.
let cunit = @c.xc4p1.c1[capacitance]
let csense = @c.xcsense.c1[capacitance]
let start = tstart
print cunit csense start > vg_step.values
wrdata vg_step.dat v(p1) v(p1d) v(p2) v(p2d) v(vgp) v(vgn) v(outp) v(outn) v(cms) v(inp) v(inn) v(srcp) v(srcn)
+ v(xdut.c3tp) v(xdut.c3tn) v(xdut.botp) v(xdut.botn) i(vib1) v(vcmi) v(vcmo) v(vdda)
.endc
.end
