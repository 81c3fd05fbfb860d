.subckt nelka_fixture VDDA VDDL VSS CLKIN PDIN SRCP SRCN CLK PD DOUT DVALID
xdrive VDDL VSS CLKIN PDIN SRCP SRCN CLK PD INP INN VREF DOUT DVALID nelka_drive
xdut VDDA VDDL VSS INP INN VREF CLK PD DOUT DVALID nelka_sigma
.ends nelka_fixture

.subckt nelka_fixture_cosim VDDA VDDL VSS CLKIN PDIN SRCP SRCN CLK PD DOUT DVALID
xdrive VDDL VSS CLKIN PDIN SRCP SRCN CLK PD INP INN VREF DOUT DVALID nelka_drive
xdut VDDA VDDL VSS INP INN VREF CLK PD DOUT DVALID nelka_sigma_cosim
.ends nelka_fixture_cosim

.subckt nelka_drive VDDL VSS CLKIN PDIN SRCP SRCN CLK PD INP INN VREF DOUT DVALID

* DRIVERS
* The chip's logic drives CLK and PD from the same VDDL as the macro. The stimulus reaches the kit
* buffers through 1 kOhm, because a kit gate driven straight by the corner of an ideal ramp went to NaN
* in one run and stopped it (doc/failures.rst).
rclk CLKIN clk_in 1k
rpd PDIN pd_in 1k
xbclk CLK clk_in VDDL VSS sg13g2_buf_1
xbpd PD pd_in VDDL VSS sg13g2_buf_1

* INPUT AND REFERENCE
rinp SRCP INP 1k
rinn SRCN INN 1k
vref REFSRC VSS 1.2
rref REFSRC VREF 20
cref VREF VSS 100p

* OUTPUT LOADS
* Each output sees the input of one kit inverter.
xldout ndout DOUT VDDL VSS sg13g2_inv_1
xldvalid ndvalid DVALID VDDL VSS sg13g2_inv_1
.ends nelka_drive
