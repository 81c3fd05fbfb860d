nelka-sigma whole macro converting a DC input

.include $ROOT/top/nelka_sigma.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/steps.inc

* The run starts from zero with both supplies ramping and PD high, as the macro powers up, and takes
* no operating point. In power-down many nodes are held only by open switches, and the solver does
* not find one reliably.

.param tper=195.3125n
.param tramp=1u
.param trel=2u
.param tstop={trel+324*tper}
.csparam tstop={tstop}

* SUPPLIES
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 pwl(0 0 {tramp} {vddl})

* STIMULUS
vclk clkin 0 pulse(0 {vddl} {tper/2} 0.3n 0.3n {tper/2-0.3n} {tper})
vpd pdin 0 pwl(0 {vddl} {trel} {vddl} {trel+0.3n} 0)
vsrcp srcp 0 {0.6+dcin/2}
vsrcn srcn 0 {0.6-dcin/2}

xfix vdda vddl 0 clkin pdin srcp srcn clk pd dout dvalid nelka_fixture_cosim

.include $ROOT/benches/tolerance.inc
.include $ROOT/benches/tolerance_cosim.inc
.include $ROOT/benches/latch.inc

* PD release, synchroniser, 64 reset clocks, then 256 bits; the window ends 322.8 periods after release
.tran 2n {tstop} 0 10n uic

.control
set num_threads=1
* ngspice drops trtol from 7 to 1 once an XSPICE device is present, which adds time points to every
* analog node. xtrtol keeps the default that the transistor-level runs use.
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(dout) v(dvalid) v(srcp) v(srcn) i(vdda) i(vddl)
print tstop > conversion.stop
run
wrdata conversion.dat v(clk) v(dout) v(dvalid) v(srcp) v(srcn) i(vdda) i(vddl)
.endc
.end
