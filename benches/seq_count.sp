nelka-sigma sequencer at transistor level from PD release to DVALID, for the logic's VDDL current

.include $ROOT/benches/fixture.inc

* The wakeup bench co-simulates the sequencer, so its count at transistor level and the current that it
* draws while counting come from this run. The sequencer has a VDDL source of its own, and clkgen
* loads ACLK, BIAS_EN_L and RST_L as in the macro.

.param tper=195.3125n
.param tramp=1u
.param trel=2u
.param tstop={trel+72*tper}
.csparam tstop={tstop}

* SUPPLIES
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 pwl(0 0 {tramp} {vddl})
vseq vseq 0 pwl(0 0 {tramp} {vddl})

* STIMULUS
* DL alternates at every period, so the bitstream register toggles at every gated clock.
vclk clkin 0 pulse(0 {vddl} {tper/2} 0.3n 0.3n {tper/2-0.3n} {tper})
vpd pdin 0 pwl(0 {vddl} {trel} {vddl} {trel+0.3n} 0)
vdl dlin 0 pulse(0 {vddl} {tper/4} 0.3n 0.3n {tper-0.3n} {2*tper})
vsrc src 0 0.6

* SEQUENCER AND ITS LOADS
xdrive vddl 0 clkin pdin src src clk pd inp inn vref dout dvalid nelka_drive
rdl dlin dl_in 1k
xbdl dl dl_in vddl 0 sg13g2_buf_1
xseq clk pd dl bias_en_l rst_l aclk dout dvalid vseq 0 nelka_seq
xclk aclk bias_en_l rst_l p1 p1b p1d p1db p2 p2b p2d p2db latch rst bias_en vdda vddl 0 clkgen

* WIRE LOADS
* As in the macro level
cwp1 p1 0 60f
cwp1b p1b 0 60f
cwp1d p1d 0 60f
cwp1db p1db 0 60f
cwp2 p2 0 60f
cwp2b p2b 0 60f
cwp2d p2d 0 60f
cwp2db p2db 0 60f
cwlat latch 0 15f
cwrst rst 0 40f
cwen bias_en 0 10f
cwdl dl 0 10f
cwaclk aclk 0 10f
cwenl bias_en_l 0 10f
cwrstl rst_l 0 10f

.include $ROOT/benches/tolerance.inc

* A 2 ns step limit, not the whole-macro 10 ns. With 10 ns the run at ss_cold stopped with a time step
* too small at the exact start of a CLK source edge (4.199 us, and 5.762 us with DL held low), and
* the same deck with 2 ns finished.
.tran 2n {tstop} 0 2n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(pd) v(dvalid) i(vseq)
print tstop > seq_count.stop
run
wrdata seq_count.dat v(clk) v(pd) v(dvalid) i(vseq)
.endc
.end
