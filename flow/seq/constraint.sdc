current_design nelka_seq

# The platform reads the synthesis target from this line by its name, so clk_period stays.
set clk_period 195.3125

# CLOCK
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {PD DL}]
set_load 0.01 [get_ports {BIAS_EN_L RST_L DOUT DVALID}]
set_load 0.02 [get_ports ACLK]

# INPUTS
# PD is asynchronous. Its release reaches the ACLK flops only while the clock gate is shut, and the
# two-flop synchroniser takes it on the free-running clock, so only its setup and recovery are bounded.
set_input_delay -max [expr {0.2 * $clk_period}] -clock CLK [get_ports PD]
set_input_delay -min 0 -clock CLK [get_ports PD]
set_false_path -hold -from [get_ports PD]

# The comparator evaluates while ACLK is low, so DL moves no earlier than the falling edge. It is taken
# to settle within a quarter period after that edge.
set_input_delay -max [expr {0.75 * $clk_period}] -clock CLK [get_ports DL]
set_input_delay -min [expr {0.5 * $clk_period}] -clock CLK [get_ports DL]

# OUTPUTS
set data_outputs [get_ports {BIAS_EN_L RST_L DOUT DVALID}]
set_output_delay -max [expr {0.2 * $clk_period}] -clock CLK $data_outputs
set_output_delay -min 0 -clock CLK $data_outputs
