.subckt nelka_seq_cosim CLK PD DL BIAS_EN_L RST_L ACLK DOUT DVALID VDDL VSS

* LOGIC
* Both input thresholds sit at VDDL/2, because an adc_bridge gives Icarus an unknown level between
* in_low and in_high, and a flop clocked through an unknown level can take X.
ain [CLK PD DL ACLK] [clk_d pd_d dl_d aclk_d] seq_in
alogic [clk_d pd_d dl_d aclk_d] [bias_en_d rst_d dout_d dvalid_d clock_d] seq_logic
aout [bias_en_d ~rst_d dout_d dvalid_d clock_d] [bias_en_a released_a dout_a dvalid_a clock_a] seq_out

.model seq_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
* The kit's Verilog cells have no delay, so the delay of the clock gate ahead of the clock buffer is
* lumped into the co-simulation's output delay (kit Liberty, typical).
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/nelka_seq_gl.vvp"] delay=100p)
.model seq_out dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=50p t_fall=50p)

* OUTPUT CELLS
* xclock replaces the logic's clock_buffer, which synth_seq.ys cuts out of the gate-level netlist, so
* ACLK is buffered once and the logic's flops clock on this transistor-level edge.
xclock ACLK clock_a VDDL VSS sg13g2_buf_4
xbias_en BIAS_EN_L bias_en_a VDDL VSS sg13g2_buf_1
xrst RST_L released_a VDDL VSS sg13g2_inv_1
xdout DOUT dout_a VDDL VSS sg13g2_buf_1
xdvalid DVALID dvalid_a VDDL VSS sg13g2_buf_1

* INPUT LOADS
* DL sees the input of a delay gate in place of the bitstream register's D pin: 8 MOS instead of the
* 32 of a whole flop. Its first stage has the same 420 nm devices as the flop's D input, and the kit
* Liberty gives 1.48 against 1.42 fF at typical (1.39 against 1.35 fF slow, 1.59 against 1.51 fF
* fast), the nearest of any single cell.
xdl_load dl_delayed DL VDDL VSS sg13g2_dlygate4sd2_1
* Clock pins of the nine flops on ACLK (kit Liberty, 2.8 fF each)
cpin_aclk ACLK VSS 25f
.ends nelka_seq_cosim
