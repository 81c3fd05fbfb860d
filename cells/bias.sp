.subckt bias BIAS_EN IB1 IB2 VCMI VCMO VCMC VDDA VSS

* ENABLE
xein  enb BIAS_EN VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xeip  enb BIAS_EN VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xoffn ng  enb     VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xoffp pg  BIAS_EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xoffk kick enb    VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1

* BETA MULTIPLIER
xmn1  ng ng VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xmn2  pg ng rs  VSS sg13_hv_nmos w=8u l=2u ng=4           ; four times mn1
xmp1  ng pg VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1
xmp2  pg pg VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1
xrb   rs VSS VSS rppd w=1u l=27u b=3                 ; about 33 kOhm, sets 4.9 uA per core branch at tt
cwng  ng VSS 20f
cwpg  pg VSS 20f

* START-UP
* kick pulls pg down while the core is off. Once ng is up, xsd outruns the weak pull-up and turns kick off. The
* pull-up hangs from the switched divider top, so it draws nothing in power-down.
xsp   kick tap12 top VDDA sg13_hv_pmos w=0.3u l=20u ng=1       ; weak, about 0.2 uA
xsd   kick ng VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xst   pg kick ng VSS sg13_hv_nmos w=1u l=0.45u ng=1
cwk   kick VSS 5f

* CURRENT OUTPUTS
* Pulled to VDDA in power-down, so every PMOS source in the OTAs is hard off and their nodes are defined.
xib1  IB1 ng VSS VSS sg13_hv_nmos w=4u l=2u ng=2
xib2  IB2 ng VSS VSS sg13_hv_nmos w=4u l=2u ng=2
xpd1  IB1 BIAS_EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xpd2  IB2 BIAS_EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
cwib1 IB1 VSS 30f
cwib2 IB2 VSS 30f

* DIVIDER
* Eleven equal units of about 14 kOhm, so the taps are ratios of VDDA (1.5 V, 1.2 V and 0.6 V at 3.3 V).
* The switches of the running loop pump the references, so the levels move by a few mV when RST falls.
* Units of 28 kOhm left VCMC 5.8 mV from its settled level at DVALID at ff_hot, and 100 kOhm units missed
* the bias start-up time by 5 to 7 us.
xsw   top enb VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xr1   top d1   VSS rppd w=2u l=23u b=3
xr2   d1  d2   VSS rppd w=2u l=23u b=3
xr3   d2  d3   VSS rppd w=2u l=23u b=3
xr4   d3  d4   VSS rppd w=2u l=23u b=3
xr5   d4  d5   VSS rppd w=2u l=23u b=3
xr6   d5  VCMO VSS rppd w=2u l=23u b=3
xr7   VCMO tap12 VSS rppd w=2u l=23u b=3
xr8   tap12 d8 VSS rppd w=2u l=23u b=3
xr9   d8  VCMI VSS rppd w=2u l=23u b=3
xr10  VCMI d10 VSS rppd w=2u l=23u b=3
xr11  d10 VSS  VSS rppd w=2u l=23u b=3
xrc   VCMO VCMC VSS rppd w=1u l=23u b=3                   ; isolates VCMO from comparator kickback

* DECOUPLING
xcmi  VCMI VSS cap_cmim w=51.6u l=51.6u
xcmo  VCMO VSS cap_cmim w=51.6u l=51.6u
xcmc  VCMC VSS cap_cmim w=36.5u l=36.5u
cwdiv tap12 VSS 20f

.ends bias
