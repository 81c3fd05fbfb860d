.subckt nelka_fixture VDDA VDDL VSS CLKIN PDIN SRCP SRCN CLK PD DOUT DVALID

* DRIVERS
* The chip's logic drives CLK and PD from the same VDDL as the macro.
xbclk CLK CLKIN VDDL VSS sg13g2_buf_1
xbpd PD PDIN VDDL VSS sg13g2_buf_1

* INPUT AND REFERENCE
rinp SRCP INP 1k
rinn SRCN INN 1k
vref REFSRC VSS 1.2
rref REFSRC VREF 20
cref VREF VSS 100p

xdut VDDA VDDL VSS INP INN VREF CLK PD DOUT DVALID nelka_sigma

* OUTPUT LOADS
* Each output sees one flip-flop D input. The load flops are held in reset with a quiet clock.
xldout qdout qndout VSS DOUT VSS VDDL VSS sg13g2_dfrbp_1
xldvalid qdvalid qndvalid VSS DVALID VSS VDDL VSS sg13g2_dfrbp_1
.ends nelka_fixture
