nelka-sigma power-down current with the clock running

.include $ROOT/top/nelka_sigma.sp
.include $ROOT/benches/fixture.inc

* The run starts from zero with both supplies ramping and PD high, as the macro powers up, and takes
* no operating point. In power-down many nodes are held only by open switches, and the solver does
* not find one reliably.

* Trapezoidal integration, which needs about 30% less time here than the configuration's gear.
.option method=trap

.param tper=195.3125n
.param tramp=1u

* SUPPLIES
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 pwl(0 0 {tramp} {vddl})

* STIMULUS
vclk clkin 0 pulse(0 {vddl} {tper/2} 0.3n 0.3n {tper/2-0.3n} {tper})
vpd pdin 0 {vddl}
vsrcp srcp 0 0.6
vsrcn srcn 0 0.6

xfix vdda vddl 0 clkin pdin srcp srcn clk pd dout dvalid nelka_fixture

* The current is averaged over the last 10 whole periods of 24
.tran 1n {tramp+24*tper} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clkin) i(vdda) i(vddl)
run
wrdata powerdown.dat v(clkin) i(vdda) i(vddl)

* Logic supply absent, so the drivers of CLK and PD are unpowered as well
alter @vddl[pwl] = [ 0 0 1e-6 0 ]
run
wrdata powerdown_novddl.dat v(clkin) i(vdda) i(vddl)
.endc
.end
