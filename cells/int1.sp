.subckt int1 INP INN VREF OUTP OUTN VGP VGN GP GN CMS CMFB D DB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB VCMI VCMO VDDA VSS

* BIAS
xbp    IB   IB   VDDA VDDA sg13_hv_pmos w=16u l=4u ng=1
xbpn   VBN  IB   VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1
xbpnc  VBNC IB   VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1
xbn    VBN  VBN  VSS  VSS  sg13_hv_nmos w=4u l=4u ng=1
xbnc   VBNC VBNC VSS  VSS  sg13_hv_nmos w=0.5u l=3u ng=1      ; weak diode, leaves about 0.3 V on the sinks
xbnp   VBPC VBN  VSS  VSS  sg13_hv_nmos w=4u l=4u ng=1
xbpc   VBPC VBPC VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1      ; weak diode, leaves about 0.3 V on the top sources
xcbn   VBN  VSS  cap_cmim w=26u l=26u                         ; 1 pF, holds VBN against CMFB refresh kicks

* INPUT PAIR
* The large devices have few wide fingers because the extractor gives one transistor per finger, and the
* whole-macro benches simulate this cell extracted.
xtail  TAIL  IB VDDA VDDA sg13_hv_pmos w=100u l=4u ng=4    ; 62.5 uA, recovers the P2 settling the C3 resistors cost
xinp   FOLDN GP TAIL TAIL sg13_hv_pmos w=120u l=1.5u ng=4     ; large gate area for flicker noise
xinn   FOLDP GN TAIL TAIL sg13_hv_pmos w=120u l=1.5u ng=4
xctail TAIL  VDDA cap_cmim w=36.5u l=36.5u                   ; 2 pF, gives the summing-node common mode the gate capacitance

* FOLDED CASCODE
xtopp  TOPP  IB   VDDA  VDDA sg13_hv_pmos w=50u l=4u ng=2    ; scaled with the tail
xtopn  TOPN  IB   VDDA  VDDA sg13_hv_pmos w=50u l=4u ng=2
xpcp   OUTP  VBPC TOPP  VDDA sg13_hv_pmos w=12.5u l=0.5u ng=1 ; scaled to keep the top headroom
xpcn   OUTN  VBPC TOPN  VDDA sg13_hv_pmos w=12.5u l=0.5u ng=1
xncp   OUTP  VBNC FOLDP VSS  sg13_hv_nmos w=12.5u l=1u ng=1
xncn   OUTN  VBNC FOLDN VSS  sg13_hv_nmos w=12.5u l=1u ng=1
xsnp   FOLDP VBN  VSS   VSS  sg13_hv_nmos w=25u l=4u ng=2     ; scaled with the tail
xsnn   FOLDN VBN  VSS   VSS  sg13_hv_nmos w=25u l=4u ng=2
xcmp   FOLDP CMFB VSS   VSS  sg13_hv_nmos w=25u l=4u ng=2
xcmn   FOLDN CMFB VSS   VSS  sg13_hv_nmos w=25u l=4u ng=2

* CMFB
xccp   CMS  OUTP cap_cmim w=8.1u l=8.1u
xccn   CMS  OUTN cap_cmim w=8.1u l=8.1u
xcsp   CSGP CSOP cap_cmim w=8.1u l=8.1u
xcsn   CSGN CSON cap_cmim w=8.1u l=8.1u
* The output-side switches run on the delayed phases so the refresh caps keep their charge when the
* gate side opens. Otherwise every edge kicks VBN and moves both output common modes.
xsop1  CSOP P1D  OUTP VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xsop1b CSOP P1DB OUTP VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xson1  CSON P1D  OUTN VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xson1b CSON P1DB OUTN VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xsop2  CSOP P2D  VCMO VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xsop2b CSOP P2DB VCMO VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xson2  CSON P2D  VCMO VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xson2b CSON P2DB VCMO VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xsgp1  CSGP P1   CMS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
xsgn1  CSGN P1   CMS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
xsgp2  CSGP P2   VBN  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
xsgn2  CSGN P2   VBN  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1

* INPUT SWITCHES
xsip   BOTP P1D  INP  VSS  sg13_hv_nmos w=4u l=0.45u ng=1
xsin   BOTN P1D  INN  VSS  sg13_hv_nmos w=4u l=0.45u ng=1

* DAC GATING
* DREF sends the P plates to VREF and the N plates to VSS (D = 1), DGND the reverse.
xgrp1  GRX  P2DB VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xgrp2  DREF DB   GRX  VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xgrn1  DREF P2DB VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xgrn2  DREF DB   VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xggp1  GGX  P2DB VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xggp2  DGND D    GGX  VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xggn1  DGND P2DB VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xggn2  DGND D    VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1

* DAC SWITCHES
xdrp   BOTP DREF VREF VSS sg13_hv_nmos w=10u l=0.45u ng=1      ; only 1.8 V of drive at 3.0 V with body effect
xdgn   BOTN DGND VREF VSS sg13_hv_nmos w=10u l=0.45u ng=1
xdzp   BOTP DGND VSS  VSS sg13_hv_nmos w=5u l=0.45u ng=1
xdzn   BOTN DREF VSS  VSS sg13_hv_nmos w=5u l=0.45u ng=1

* C1 TOP PLATES
* In P2 the C1 and C3 top plates reach their nodes through poly resistors, so both charges arrive with
* time constants set by matched resistors. The C3 switches sit near mid-supply and lose most of their
* drive at 3.0 V and -40 C. Without the resistors C3 lags C1 there and the summing node takes the difference.
xtip   C1TP P1 VCMI VSS sg13_hv_nmos w=2u l=0.45u ng=1
xtin   C1TN P1 VCMI VSS sg13_hv_nmos w=2u l=0.45u ng=1
xr1p   C1TP C1SP VSS rppd w=2u l=13.6u                         ; 1.8 kOhm
xr1n   C1TN C1SN VSS rppd w=2u l=13.6u
xtvp   C1SP P2 VGP  VSS sg13_hv_nmos w=4u l=0.45u ng=1
xtvn   C1SN P2 VGN  VSS sg13_hv_nmos w=4u l=0.45u ng=1
* Dummies on the summing nodes return the channel charge that the P2 switches draw when they close.
* The summing-node common mode has little capacitance of its own until the CMFB responds.
xdvp   VGP  P2B VGP VSS sg13_hv_nmos w=4u l=0.45u ng=1
xdvn   VGN  P2B VGN VSS sg13_hv_nmos w=4u l=0.45u ng=1

* C3 TOP PLATES
* INP's C3 lands on OUTP, the output that moves with its bottom plate.
xtcp   C3TP P1  VCMO VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xtcpb  C3TP P1B VCMO VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xtcn   C3TN P1  VCMO VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xtcnb  C3TN P1B VCMO VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xr3p   C3TP C3SP VSS rppd w=2u l=11.3u                        ; 1.5 kOhm, its switch has the higher resistance
xr3n   C3TN C3SN VSS rppd w=2u l=11.3u
xtop   C3SP P2  OUTP VSS  sg13_hv_nmos w=4u l=0.45u ng=1
xtopb  C3SP P2B OUTP VDDA sg13_hv_pmos w=8u l=0.4u ng=1
xton   C3SN P2  OUTN VSS  sg13_hv_nmos w=4u l=0.45u ng=1
xtonb  C3SN P2B OUTN VDDA sg13_hv_pmos w=8u l=0.4u ng=1

* RESET
* OUTP is shorted to OUTN and the CMFB keeps running on the clock phases, so the output common mode
* stays at VCMO without drawing on it. The summing nodes are shorted and held at VCMI, which carries no
* DC current while the input common mode is VREF/2. Left to the C1 charge alone, the first summing
* node took about 11 clocks a time constant and was still 5 mV off when RST fell.
xrin   RSTB RST VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xrip   RSTB RST VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xrvg   VGP  RST VGN  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xrvcm  VGN  RST VCMI VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xrout  OUTP RST  OUTN VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xroutb OUTP RSTB OUTN VDDA sg13_hv_pmos w=4u l=0.4u ng=1

* C1, 5 UNITS A SIDE
xc1p1  C1TP BOTP cap_cmim w=11.5u l=11.5u
xc1p2  C1TP BOTP cap_cmim w=11.5u l=11.5u
xc1p3  C1TP BOTP cap_cmim w=11.5u l=11.5u
xc1p4  C1TP BOTP cap_cmim w=11.5u l=11.5u
xc1p5  C1TP BOTP cap_cmim w=11.5u l=11.5u
xc1n1  C1TN BOTN cap_cmim w=11.5u l=11.5u
xc1n2  C1TN BOTN cap_cmim w=11.5u l=11.5u
xc1n3  C1TN BOTN cap_cmim w=11.5u l=11.5u
xc1n4  C1TN BOTN cap_cmim w=11.5u l=11.5u
xc1n5  C1TN BOTN cap_cmim w=11.5u l=11.5u

* C2, 40 UNITS A SIDE
xc2p1  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p2  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p3  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p4  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p5  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p6  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p7  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p8  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p9  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p10 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p11 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p12 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p13 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p14 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p15 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p16 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p17 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p18 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p19 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p20 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p21 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p22 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p23 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p24 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p25 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p26 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p27 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p28 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p29 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p30 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p31 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p32 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p33 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p34 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p35 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p36 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p37 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p38 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p39 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2p40 VGP  OUTN cap_cmim w=11.5u l=11.5u
xc2n1  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n2  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n3  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n4  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n5  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n6  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n7  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n8  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n9  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n10 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n11 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n12 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n13 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n14 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n15 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n16 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n17 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n18 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n19 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n20 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n21 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n22 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n23 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n24 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n25 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n26 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n27 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n28 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n29 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n30 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n31 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n32 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n33 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n34 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n35 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n36 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n37 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n38 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n39 VGN  OUTP cap_cmim w=11.5u l=11.5u
xc2n40 VGN  OUTP cap_cmim w=11.5u l=11.5u

* C3, 6 UNITS A SIDE
xc3p1  C3TP BOTP cap_cmim w=11.5u l=11.5u
xc3p2  C3TP BOTP cap_cmim w=11.5u l=11.5u
xc3p3  C3TP BOTP cap_cmim w=11.5u l=11.5u
xc3p4  C3TP BOTP cap_cmim w=11.5u l=11.5u
xc3p5  C3TP BOTP cap_cmim w=11.5u l=11.5u
xc3p6  C3TP BOTP cap_cmim w=11.5u l=11.5u
xc3n1  C3TN BOTN cap_cmim w=11.5u l=11.5u
xc3n2  C3TN BOTN cap_cmim w=11.5u l=11.5u
xc3n3  C3TN BOTN cap_cmim w=11.5u l=11.5u
xc3n4  C3TN BOTN cap_cmim w=11.5u l=11.5u
xc3n5  C3TN BOTN cap_cmim w=11.5u l=11.5u
xc3n6  C3TN BOTN cap_cmim w=11.5u l=11.5u
.ends int1
