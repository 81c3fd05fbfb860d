nelka-sigma power-down current with the clock running

.include $ROOT/top/nelka_sigma.sp
.include $ROOT/benches/fixture.inc

* The OTA and switch nodes float in power-down, where the operating point has no solution without
* a path to ground. 1 TOhm on every node gives it one and moves no current that the benches read.
.option rshunt=1e12

.param tper=195.3125n

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vdrv vdrv 0 {vddl}

* STIMULUS
vclk clkin 0 pulse(0 {vddl} {tper/2} 0.3n 0.3n {tper/2-0.3n} {tper})
vpd pdin 0 {vddl}
vsrcp srcp 0 0.6
vsrcn srcn 0 0.6

xfix vdda vddl vdrv 0 clkin pdin srcp srcn clk pd dout dvalid nelka_fixture

* The current is averaged over the last 10 whole periods of 24
.tran 1n {24*tper}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) i(vdda) i(vddl)
run
wrdata powerdown.dat v(clk) i(vdda) i(vddl)

* Logic supply absent, analog supply and clock present
alter vddl dc=0
run
wrdata powerdown_novddl.dat v(clk) i(vdda) i(vddl)
.endc
.end
