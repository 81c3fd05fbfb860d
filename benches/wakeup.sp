nelka-sigma wake-up from power-down release to data-valid, twice

.include $ROOT/top/nelka_sigma.sp
.include $ROOT/benches/fixture.inc

* The run starts from zero with both supplies ramping and PD high, as the macro powers up, and takes
* no operating point. In power-down many nodes are held only by open switches, and the solver does
* not find one reliably.

.param tper=195.3125n
.param tramp=1u
.param trel=2u

* PD is asserted 82 periods after the first release, about 15 converted clocks after DVALID. The run
* ends 12 clocks after the second DVALID (66.14 periods after its release), so that the last 10 whole
* periods, which settle the reference levels, begin after the period judged at DVALID.
.param tsleep={trel+82*tper}
.param trel2={tsleep+1u}
.param tstop={trel2+79*tper}
.csparam tstop={tstop}

* SUPPLIES
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 pwl(0 0 {tramp} {vddl})

* STIMULUS
* 0.6 V differential, so the integrators hold charge when PD cuts the conversion short.
vclk clkin 0 pulse(0 {vddl} {tper/2} 0.3n 0.3n {tper/2-0.3n} {tper})
vpd pdin 0 pwl(0 {vddl} {trel} {vddl} {trel+0.3n} 0 {tsleep} 0 {tsleep+0.3n} {vddl} {trel2} {vddl} {trel2+0.3n} 0)
vsrcp srcp 0 0.9
vsrcn srcn 0 0.3

xfix vdda vddl 0 clkin pdin srcp srcn clk pd dout dvalid nelka_fixture_cosim

.include $ROOT/benches/tolerance.inc
.include $ROOT/benches/steps.inc
.include $ROOT/benches/latch.inc

.tran 2n {tstop} 0 10n uic

.control
set num_threads=1
* ngspice drops trtol from 7 to 1 once an XSPICE device is present, which adds time points to every
* analog node. xtrtol keeps the default that the transistor-level runs use.
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(pd) v(dvalid) v(xfix.xdut.xana.vcmi) v(xfix.xdut.xana.vcmo) v(xfix.xdut.xana.vcmc)
print tstop > wakeup.stop
run
wrdata wakeup.dat v(clk) v(pd) v(dvalid) v(xfix.xdut.xana.vcmi) v(xfix.xdut.xana.vcmo) v(xfix.xdut.xana.vcmc)
.endc
.end
