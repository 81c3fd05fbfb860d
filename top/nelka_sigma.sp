* MACRO, SEQUENCER AS KIT TRANSISTORS
.subckt nelka_sigma VDDA VDDL VSS INP INN VREF CLK PD DOUT DVALID
xseq CLK PD DL BIAS_EN_L RST_L ACLK DOUT DVALID VDDL VSS nelka_seq
xana VDDA VDDL VSS INP INN VREF DL BIAS_EN_L RST_L ACLK nelka_analog
.ends nelka_sigma

* MACRO, SEQUENCER CO-SIMULATED
.subckt nelka_sigma_cosim VDDA VDDL VSS INP INN VREF CLK PD DOUT DVALID
xseq CLK PD DL BIAS_EN_L RST_L ACLK DOUT DVALID VDDL VSS nelka_seq_cosim
xana VDDA VDDL VSS INP INN VREF DL BIAS_EN_L RST_L ACLK nelka_analog
.ends nelka_sigma_cosim

* ANALOG PART
.subckt nelka_analog VDDA VDDL VSS INP INN VREF DL BIAS_EN_L RST_L ACLK

* CLOCKS AND BIAS
xclk ACLK BIAS_EN_L RST_L P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH RST BIAS_EN VDDA VDDL VSS clkgen
xbias BIAS_EN IB1 IB2 VCMI VCMO VCMC VDDA VSS bias

* LOOP
* Integrator outputs are named by the loop variable, so W1P is int1's OUTN (w1 = OUTN - OUTP).
* The OTA gates and the CMFB gates are joined to their summing and sense nodes here.
xint1 INP INN VREF W1N W1P VG1P VG1N VG1P VG1N CM1 CM1 D DB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB1 VCMI VCMO VDDA VSS int1
xint2 W1P W1N W2N W2P VG2P VG2N VG2P VG2N CM2 CM2 P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB2 VCMI VCMO VDDA VSS int2
xsum INP INN W1P W1N W2P W2N SP SN P1 P1B P1D P1DB P2 P2B P2D P2DB VCMI VCMO VCMC VDDA VSS qsum
xcomp SP SN LATCH BIAS_EN D DB DL VDDA VDDL VSS comp

* WIRE LOADS
* Estimated from a floorplan of about 300 um by 250 um: phase lines run across every block, the rest are local.
cwp1 P1 VSS 60f
cwp1b P1B VSS 60f
cwp1d P1D VSS 60f
cwp1db P1DB VSS 60f
cwp2 P2 VSS 60f
cwp2b P2B VSS 60f
cwp2d P2D VSS 60f
cwp2db P2DB VSS 60f
cwlat LATCH VSS 15f
cwrst RST VSS 40f
cwen BIAS_EN VSS 10f
cwib1 IB1 VSS 20f
cwib2 IB2 VSS 20f
cwcmi VCMI VSS 40f
cwcmo VCMO VSS 40f
cwcmc VCMC VSS 10f
cww1p W1P VSS 20f
cww1n W1N VSS 20f
cww2p W2P VSS 20f
cww2n W2N VSS 20f
cwd D VSS 20f
cwdb DB VSS 20f
cwdl DL VSS 10f
cwaclk ACLK VSS 10f
cwenl BIAS_EN_L VSS 10f
cwrstl RST_L VSS 10f
.ends nelka_analog

.include $ROOT/top/nelka_seq_cosim.sp
