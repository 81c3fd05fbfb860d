* int2: second integrator, plain folded-cascode OTA with SC CMFB

.subckt int2 IN1P IN1N OUTP OUTN VGP VGN GP GN CMS CMFB P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB VCMI VCMO VDDA VSS

* BIAS
xbp    IB   IB   VDDA VDDA sg13_hv_pmos w=16u l=4u ng=4
xbpn   VBN  IB   VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1       ; 2.5 uA branches keep the OTA near 40 uA with IB
xbpnc  VBNC IB   VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1
xbn    VBN  VBN  VSS  VSS  sg13_hv_nmos w=2u l=4u ng=1
xbnc   VBNC VBNC VSS  VSS  sg13_hv_nmos w=0.5u l=6u ng=1      ; weak diode, leaves about 0.3 V on the sinks
xbnp   VBPC VBN  VSS  VSS  sg13_hv_nmos w=2u l=4u ng=1
xbpc   VBPC VBPC VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1    ; weak diode, leaves about 0.3 V on the top sources
xcbn   VBN  VSS  cap_cmim w=18u l=18u                         ; 0.5 pF, holds VBN against CMFB refresh kicks

* INPUT PAIR
xtail  TAIL  IB VDDA VDDA sg13_hv_pmos w=16u l=4u ng=4
xinp   FOLDN GP TAIL TAIL sg13_hv_pmos w=16u l=1u ng=4      ; small gate keeps the feedback factor near 0.6
xinn   FOLDP GN TAIL TAIL sg13_hv_pmos w=16u l=1u ng=4

* FOLDED CASCODE
xtopp  TOPP  IB   VDDA  VDDA sg13_hv_pmos w=8u l=4u ng=2
xtopn  TOPN  IB   VDDA  VDDA sg13_hv_pmos w=8u l=4u ng=2
xpcp   OUTP  VBPC TOPP  VDDA sg13_hv_pmos w=2u l=0.5u ng=1
xpcn   OUTN  VBPC TOPN  VDDA sg13_hv_pmos w=2u l=0.5u ng=1
xncp   OUTP  VBNC FOLDP VSS  sg13_hv_nmos w=2u l=1u ng=1
xncn   OUTN  VBNC FOLDN VSS  sg13_hv_nmos w=2u l=1u ng=1
xsnp   FOLDP VBN  VSS   VSS  sg13_hv_nmos w=4u l=4u ng=1
xsnn   FOLDN VBN  VSS   VSS  sg13_hv_nmos w=4u l=4u ng=1
xcmp   FOLDP CMFB VSS   VSS  sg13_hv_nmos w=4u l=4u ng=1
xcmn   FOLDN CMFB VSS   VSS  sg13_hv_nmos w=4u l=4u ng=1
cwfp   FOLDP VSS 5f
cwfn   FOLDN VSS 5f
cwtail TAIL  VSS 5f

* CMFB
xccp   CMS  OUTP cap_cmim w=8.1u l=8.1u
xccn   CMS  OUTN cap_cmim w=8.1u l=8.1u
xcsp   CSGP CSOP cap_cmim w=8.1u l=8.1u
xcsn   CSGN CSON cap_cmim w=8.1u l=8.1u
* Output-side switches run on the delayed phases so the refresh caps keep their charge when the gate side opens.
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
cwcms  CMS  VSS 10f

* C4 BOTTOM PLATES
* Transmission gates, because w1 swings around 1.5 V where an NMOS alone has little overdrive at 3.0 V.
xsbp   BOTP P1D  IN1P VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xsbpb  BOTP P1DB IN1P VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xsbn   BOTN P1D  IN1N VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xsbnb  BOTN P1DB IN1N VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xrbp   BOTP P2D  VCMO VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xrbpb  BOTP P2DB VCMO VDDA sg13_hv_pmos w=4u l=0.4u ng=1
xrbn   BOTN P2D  VCMO VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xrbnb  BOTN P2DB VCMO VDDA sg13_hv_pmos w=4u l=0.4u ng=1
cwbotp BOTP VSS 15f
cwbotn BOTN VSS 15f

* C4 TOP PLATES
xtip   C4TP P1 VCMI VSS sg13_hv_nmos w=1u l=0.45u ng=1
xtin   C4TN P1 VCMI VSS sg13_hv_nmos w=1u l=0.45u ng=1
xtvp   C4TP P2 VGP  VSS sg13_hv_nmos w=1u l=0.45u ng=1
xtvn   C4TN P2 VGN  VSS sg13_hv_nmos w=1u l=0.45u ng=1
cwc4tp C4TP VSS 10f
cwc4tn C4TN VSS 10f
cwvgp  VGP  VSS 10f
cwvgn  VGN  VSS 10f
cwoutp OUTP VSS 20f
cwoutn OUTN VSS 20f

* RESET
* As in int1, OUTP is shorted to OUTN with the CMFB running, and the summing nodes are shorted and
* held at VCMI.
xrin   RSTB RST VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xrip   RSTB RST VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xrvg   VGP  RST VGN  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xrvcm  VGN  RST VCMI VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xrout  OUTP RST  OUTN VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xroutb OUTP RSTB OUTN VDDA sg13_hv_pmos w=4u l=0.4u ng=1

* C4, 2 UNITS A SIDE
* The 0.2 pF unit is the one int1 uses, so k2 is a ratio of whole units and both arrays share one cell.
xc4p1  C4TP BOTP cap_cmim w=11.5u l=11.5u
xc4p2  C4TP BOTP cap_cmim w=11.5u l=11.5u
xc4n1  C4TN BOTN cap_cmim w=11.5u l=11.5u
xc4n2  C4TN BOTN cap_cmim w=11.5u l=11.5u

* C5, 4 UNITS A SIDE
xc5p1  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc5p2  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc5p3  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc5p4  VGP  OUTN cap_cmim w=11.5u l=11.5u
xc5n1  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc5n2  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc5n3  VGN  OUTP cap_cmim w=11.5u l=11.5u
xc5n4  VGN  OUTP cap_cmim w=11.5u l=11.5u
.ends int2
