nelka-sigma power-down current with the clock running, with and without VDDL

.include $ROOT/top/nelka_sigma.sp
.include $ROOT/benches/fixture.inc

* The run starts from zero with both supplies ramping and PD high, as the macro powers up, and takes
* no operating point. In power-down many nodes are held only by open switches, and the solver does
* not find one reliably.

.param tper=195.3125n
.param tramp=1u
.param tstop={tramp+24*tper}
.csparam tstop={tstop}
.csparam tramp={tramp}
.csparam vdriver={vddl}

* SUPPLIES
* vdrv feeds the CLK and PD drivers. It follows VDDL except in the last run, where it stays up.
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 pwl(0 0 {tramp} {vddl})
vdrv vdrv 0 pwl(0 0 {tramp} {vddl})

* STIMULUS
vclk clkin 0 pulse(0 {vddl} {tper/2} 0.3n 0.3n {tper/2-0.3n} {tper})
vpd pdin 0 {vddl}
vsrcp srcp 0 0.6
vsrcn srcn 0 0.6

* FIXTURE
* The fixture's own drive and load network, on vdrv instead of VDDL. It carries the CLK and PD buffers
* and the output loads, so the loads move to vdrv too.
xdrive vdrv 0 clkin pdin srcp srcn clk pd inp inn vref dout dvalid nelka_drive
xdut vdda vddl 0 inp inn vref clk pd dout dvalid nelka_sigma

.include $ROOT/benches/tolerance.inc

* The currents are averaged over the last 10 whole periods of 24
.tran 1n {tstop} 0 10n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
print tstop > powerdown.stop
save v(clkin) i(vdda) i(vddl) i(vdrv)

* BOTH SUPPLIES UP
run
wrdata powerdown.dat v(clkin) i(vdda) i(vddl) i(vdrv)

* VDDL ABSENT, DRIVERS UNPOWERED WITH IT
alter @vddl[pwl] = [ 0 0 1e-6 0 ]
alter @vdrv[pwl] = [ 0 0 1e-6 0 ]
run
wrdata powerdown_novddl.dat v(clkin) i(vdda) i(vddl) i(vdrv)

* VDDL ABSENT, DRIVERS UP
alter @vdrv[pwl] = [ 0 0 $&tramp $&vdriver ]
run
wrdata powerdown_novddl_driven.dat v(clkin) i(vdda) i(vddl) i(vdrv)
.endc
.end
