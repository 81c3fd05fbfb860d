nelka-sigma whole macro converting a DC input

.include $ROOT/top/nelka_sigma.sp
.include $ROOT/benches/fixture.inc

* The OTA and switch nodes float in power-down, where the operating point has no solution without
* a path to ground. 1 TOhm on every node gives it one and moves no current that the benches read.
.option rshunt=1e12

.param tper=195.3125n
.param trel=1u

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vdrv vdrv 0 {vddl}

* STIMULUS
vclk clkin 0 pulse(0 {vddl} {tper/2} 0.3n 0.3n {tper/2-0.3n} {tper})
vpd pdin 0 pwl(0 {vddl} {trel} {vddl} {trel+0.3n} 0)
vsrcp srcp 0 {0.6+dcin/2}
vsrcn srcn 0 {0.6-dcin/2}

xfix vdda vddl vdrv 0 clkin pdin srcp srcn clk pd dout dvalid nelka_fixture

* PD release, synchroniser, 64 reset clocks, then 256 bits with a few periods to spare
.tran 2n {trel+330*tper}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(dvalid) v(srcp) v(srcn) i(vdda) i(vddl)
run
wrdata conversion.dat v(clk) v(dout) v(dvalid) v(srcp) v(srcn) i(vdda) i(vddl)
.endc
.end
