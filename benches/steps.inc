* STEP RESTART AT THE PHASE EDGES
* Each P1 and ACLK edge posts a breakpoint through an ADC and DAC bridge pair, so the time step
* restarts small just before the comparator and the ACLK level shifter regenerate. A step that
* entered the comparator decision at full length was accepted once, and the next step then failed
* to converge at every size (doc/failures.rst). The bridges draw no current, and their outputs drive
* only their own loads.
abrk_p1 [xfix.xdut.xana.p1] [brk_p1] brk_vdda
abrk_aclk [xfix.xdut.aclk] [brk_aclk] brk_vddl
abrk_out [brk_p1 brk_aclk] [brk_p1_a brk_aclk_a] brk_dac
rbrk_p1 brk_p1_a 0 1meg
rbrk_aclk brk_aclk_a 0 1meg

.model brk_vdda adc_bridge(in_low=0.3 in_high={vdd-0.3} rise_delay=1p fall_delay=1p)
.model brk_vddl adc_bridge(in_low=0.3 in_high={vddl-0.3} rise_delay=1p fall_delay=1p)
.model brk_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
