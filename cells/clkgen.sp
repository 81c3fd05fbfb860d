.subckt clkgen ACLK BIAS_EN_L RST_L P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH RST BIAS_EN VDDA VDDL VSS

* ACLK SHIFTER
xlia  aclkb ACLK VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xlip  aclkb ACLK VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1
xsn1  shb ACLK  VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1   ; wide, it must overpower the pull-up at VDDL 1.08 V
xsn2  sh  aclkb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xsp1  sh  shb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
xsp2  shb sh  VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
xsf   sh  enb   VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1      ; holds ACLK low while BIAS_EN is low, also with VDDL absent
xan   ab  sh  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xap   ab  sh  VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u ng=1
xbn   a   ab  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xbp   a   ab  VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u ng=1
cwa   a   VSS 10f
cwab  ab  VSS 10f

* PHASE 1
xn1a  x1 ab  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xn1b  x1 P2D VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xp1a  n1 ab  VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xp1b  x1 P2D n1 VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xcx1  x1 VSS cap_cmim w=9.6u l=9.6u             ; slows the gate so the gap reaches 3 ns
xi1n  xb1 x1 VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xi1p  xb1 x1 VDDA VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xs1n  s1 xb1 VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xs1p  s1 xb1 VDDA VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xo1n  P1 m1 VSS  VSS  sg13_hv_nmos w=8u l=0.45u ng=2
xo1p  P1 m1 VDDA VDDA sg13_hv_pmos w=20u l=0.4u ng=4
* The always-on pass gates ahead of the P1 and P1D drivers stand in for the inverters ahead of
* P1B and P1DB, so each phase and its complement switch together (likewise in phase 2). The n widths
* differ from pair to pair because they balance each pair's own line loads in the macro.
xm1n  xb1 VDDA m1 VSS  sg13_hv_nmos w=1.1u l=0.45u ng=1
xm1p  xb1 VSS  m1 VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xo1bn P1B s1 VSS  VSS  sg13_hv_nmos w=8u l=0.45u ng=2
xo1bp P1B s1 VDDA VDDA sg13_hv_pmos w=20u l=0.4u ng=4
xd1an d1 xb1 VSS  VSS  sg13_hv_nmos w=0.5u l=1u ng=1     ; long gates and xcd1 set the P1 to P1D delay
xd1ap d1 xb1 VDDA VDDA sg13_hv_pmos w=1.2u l=1u ng=1
xd1bn xd1 d1 VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xd1bp xd1 d1 VDDA VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xt1n  sd1 xd1 VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xt1p  sd1 xd1 VDDA VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xo1dn P1D md1 VSS  VSS  sg13_hv_nmos w=8u l=0.45u ng=2
xo1dp P1D md1 VDDA VDDA sg13_hv_pmos w=20u l=0.4u ng=4
xmd1n xd1 VDDA md1 VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xmd1p xd1 VSS  md1 VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xo1en P1DB sd1 VSS  VSS  sg13_hv_nmos w=8u l=0.45u ng=2
xo1ep P1DB sd1 VDDA VDDA sg13_hv_pmos w=20u l=0.4u ng=4
xcd1  d1 VSS cap_cmim w=5.5u l=5.5u
cw1a  xb1 VSS 10f
cw1c  xd1 VSS 10f

* PHASE 2
xn2a  x2 a   VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xn2b  x2 P1D VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xp2a  n2 a   VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xp2b  x2 P1D n2 VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xcx2  x2 VSS cap_cmim w=9.6u l=9.6u             ; slows the gate so the gap reaches 3 ns
xi2n  xb2 x2 VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xi2p  xb2 x2 VDDA VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xs2n  s2 xb2 VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xs2p  s2 xb2 VDDA VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xo2n  P2 m2 VSS  VSS  sg13_hv_nmos w=8u l=0.45u ng=2
xo2p  P2 m2 VDDA VDDA sg13_hv_pmos w=20u l=0.4u ng=4
xm2n  xb2 VDDA m2 VSS  sg13_hv_nmos w=0.9u l=0.45u ng=1
xm2p  xb2 VSS  m2 VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xo2bn P2B s2 VSS  VSS  sg13_hv_nmos w=8u l=0.45u ng=2
xo2bp P2B s2 VDDA VDDA sg13_hv_pmos w=20u l=0.4u ng=4
xd2an d2 xb2 VSS  VSS  sg13_hv_nmos w=0.5u l=1u ng=1
xd2ap d2 xb2 VDDA VDDA sg13_hv_pmos w=1.2u l=1u ng=1
xd2bn xd2 d2 VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xd2bp xd2 d2 VDDA VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xt2n  sd2 xd2 VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xt2p  sd2 xd2 VDDA VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xo2dn P2D md2 VSS  VSS  sg13_hv_nmos w=8u l=0.45u ng=2
xo2dp P2D md2 VDDA VDDA sg13_hv_pmos w=20u l=0.4u ng=4
xmd2n xd2 VDDA md2 VSS  sg13_hv_nmos w=0.75u l=0.45u ng=1
xmd2p xd2 VSS  md2 VDDA sg13_hv_pmos w=5u l=0.4u ng=1
xo2en P2DB sd2 VSS  VSS  sg13_hv_nmos w=8u l=0.45u ng=2
xo2ep P2DB sd2 VDDA VDDA sg13_hv_pmos w=20u l=0.4u ng=4
xcd2  d2 VSS cap_cmim w=5.5u l=5.5u
cw2a  xb2 VSS 10f
cw2c  xd2 VSS 10f

* LATCH
* Keyed to the shifted ACLK so that it falls several ns before P1 rises. It is held low while RST is
* high, which covers power-down too, so the comparator rests precharged until the loop runs. Released
* with BIAS_EN instead, it evaluated SP = SN while ACLK was still stopped, and the simulator stopped in
* that balanced regeneration.
xln1  LATCH P1  VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xln2  LATCH a   VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xln3  LATCH RST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xlp0  nl0   RST VDDA VDDA sg13_hv_pmos w=12u l=0.4u ng=2      ; wider, three in series set the LATCH rise
xlp1  nl    a   nl0  VDDA sg13_hv_pmos w=12u l=0.4u ng=2
xlp2  LATCH P1  nl   VDDA sg13_hv_pmos w=12u l=0.4u ng=2

* BIAS_EN SHIFTER
* Ratioed rather than cross-coupled, so there is one stable state with VDDL absent (BIAS_EN low) and the
* operating point cannot land in the other. The weak pull-up draws current only while BIAS_EN_L is high.
* With VDDL absent, the unpowered logic still sees CLK and PD, and BIAS_EN_L is not a defined low.
* Each pull-down is therefore in series with a device gated by VDDL itself.
xeu   enb VDDL VDDA VDDA sg13_hv_pmos w=0.3u l=20u ng=1         ; gate on VDDL trims the on-state current
xed   enb BIAS_EN_L ens VSS sg13_hv_nmos w=2u l=0.45u ng=1
xes   ens VDDL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xec   enb VDDA cap_cmim w=5u l=5u                      ; carries enb up with a fast VDDA ramp
xeon  BIAS_EN enb VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xeop  BIAS_EN enb VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1

* RST SHIFTER
* Same scheme, RST high unless VDDL is up and RST_L is low.
xrin  rstlb RST_L VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xrip  rstlb RST_L VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1
xru   rsb VDDL VDDA VDDA sg13_hv_pmos w=0.3u l=20u ng=1
xrd   rsb rstlb rss VSS sg13_hv_nmos w=2u l=0.45u ng=1
xrs   rss VDDL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xrc   rsb VDDA cap_cmim w=5u l=5u
xr1n  rs  rsb VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xr1p  rs  rsb VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xr2n  RST rs  VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xr2p  RST rs  VDDA VDDA sg13_hv_pmos w=5u l=0.4u ng=1

.ends clkgen
