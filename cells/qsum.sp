.subckt qsum INP INN W1P W1N W2P W2N SP SN P1 P1B P1D P1DB P2 P2B P2D P2DB VCMI VCMO VCMC VDDA VSS

* UNIT CAPACITORS
* Unit 4 x 4 um (about 25 fF). Ratio u : w1 : w2 is 1 : 16 : 16, each coefficient a count of units.
xcup   SP bup cap_cmim w=4u l=4u
xcw1p1  SP bw1p cap_cmim w=4u l=4u
xcw1p2  SP bw1p cap_cmim w=4u l=4u
xcw1p3  SP bw1p cap_cmim w=4u l=4u
xcw1p4  SP bw1p cap_cmim w=4u l=4u
xcw1p5  SP bw1p cap_cmim w=4u l=4u
xcw1p6  SP bw1p cap_cmim w=4u l=4u
xcw1p7  SP bw1p cap_cmim w=4u l=4u
xcw1p8  SP bw1p cap_cmim w=4u l=4u
xcw1p9  SP bw1p cap_cmim w=4u l=4u
xcw1p10 SP bw1p cap_cmim w=4u l=4u
xcw1p11 SP bw1p cap_cmim w=4u l=4u
xcw1p12 SP bw1p cap_cmim w=4u l=4u
xcw1p13 SP bw1p cap_cmim w=4u l=4u
xcw1p14 SP bw1p cap_cmim w=4u l=4u
xcw1p15 SP bw1p cap_cmim w=4u l=4u
xcw1p16 SP bw1p cap_cmim w=4u l=4u
xcw2p1  SP bw2p cap_cmim w=4u l=4u
xcw2p2  SP bw2p cap_cmim w=4u l=4u
xcw2p3  SP bw2p cap_cmim w=4u l=4u
xcw2p4  SP bw2p cap_cmim w=4u l=4u
xcw2p5  SP bw2p cap_cmim w=4u l=4u
xcw2p6  SP bw2p cap_cmim w=4u l=4u
xcw2p7  SP bw2p cap_cmim w=4u l=4u
xcw2p8  SP bw2p cap_cmim w=4u l=4u
xcw2p9  SP bw2p cap_cmim w=4u l=4u
xcw2p10 SP bw2p cap_cmim w=4u l=4u
xcw2p11 SP bw2p cap_cmim w=4u l=4u
xcw2p12 SP bw2p cap_cmim w=4u l=4u
xcw2p13 SP bw2p cap_cmim w=4u l=4u
xcw2p14 SP bw2p cap_cmim w=4u l=4u
xcw2p15 SP bw2p cap_cmim w=4u l=4u
xcw2p16 SP bw2p cap_cmim w=4u l=4u
xcun   SN bun cap_cmim w=4u l=4u
xcw1n1  SN bw1n cap_cmim w=4u l=4u
xcw1n2  SN bw1n cap_cmim w=4u l=4u
xcw1n3  SN bw1n cap_cmim w=4u l=4u
xcw1n4  SN bw1n cap_cmim w=4u l=4u
xcw1n5  SN bw1n cap_cmim w=4u l=4u
xcw1n6  SN bw1n cap_cmim w=4u l=4u
xcw1n7  SN bw1n cap_cmim w=4u l=4u
xcw1n8  SN bw1n cap_cmim w=4u l=4u
xcw1n9  SN bw1n cap_cmim w=4u l=4u
xcw1n10 SN bw1n cap_cmim w=4u l=4u
xcw1n11 SN bw1n cap_cmim w=4u l=4u
xcw1n12 SN bw1n cap_cmim w=4u l=4u
xcw1n13 SN bw1n cap_cmim w=4u l=4u
xcw1n14 SN bw1n cap_cmim w=4u l=4u
xcw1n15 SN bw1n cap_cmim w=4u l=4u
xcw1n16 SN bw1n cap_cmim w=4u l=4u
xcw2n1  SN bw2n cap_cmim w=4u l=4u
xcw2n2  SN bw2n cap_cmim w=4u l=4u
xcw2n3  SN bw2n cap_cmim w=4u l=4u
xcw2n4  SN bw2n cap_cmim w=4u l=4u
xcw2n5  SN bw2n cap_cmim w=4u l=4u
xcw2n6  SN bw2n cap_cmim w=4u l=4u
xcw2n7  SN bw2n cap_cmim w=4u l=4u
xcw2n8  SN bw2n cap_cmim w=4u l=4u
xcw2n9  SN bw2n cap_cmim w=4u l=4u
xcw2n10 SN bw2n cap_cmim w=4u l=4u
xcw2n11 SN bw2n cap_cmim w=4u l=4u
xcw2n12 SN bw2n cap_cmim w=4u l=4u
xcw2n13 SN bw2n cap_cmim w=4u l=4u
xcw2n14 SN bw2n cap_cmim w=4u l=4u
xcw2n15 SN bw2n cap_cmim w=4u l=4u
xcw2n16 SN bw2n cap_cmim w=4u l=4u

* TOP PLATE RESET
* Released on P2D rather than P2. LATCH falls at the end of P2, and the precharge kick of the comparator
* must die out while the top plates are still held, otherwise the last decision leaves charge on SP and SN.
xtpn  SP   P2D  VCMC VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xtpp  SP   P2DB VCMC VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xtnn  SN   P2D  VCMC VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xtnp  SN   P2DB VCMC VDDA sg13_hv_pmos w=2u l=0.4u ng=1

* INPUT BRANCH
xsup  bup  P1D  INP  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xsun  bun  P1D  INN  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xrup  bup  P2D  VCMI VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
xrun  bun  P2D  VCMI VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1

* W1 BRANCH
xs1pn bw1p P1D  W1P  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xs1pp bw1p P1DB W1P  VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xs1nn bw1n P1D  W1N  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xs1np bw1n P1DB W1N  VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xr1p  bw1p P2D  VCMO VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xr1n  bw1n P2D  VCMO VSS  sg13_hv_nmos w=1u l=0.45u ng=1

* W2 BRANCH
xs2pn bw2p P1D  W2P  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xs2pp bw2p P1DB W2P  VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xs2nn bw2n P1D  W2N  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xs2np bw2n P1DB W2N  VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xr2p  bw2p P2D  VCMO VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xr2n  bw2n P2D  VCMO VSS  sg13_hv_nmos w=1u l=0.45u ng=1

* WIRING
cwsp  SP VSS 10f
cwsn  SN VSS 10f

.ends qsum
