.subckt comp SP SN LATCH EN D DB DL VDDA VDDL VSS

* STRONGARM
xtail tail LATCH VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=2
xinp  xp   SP    tail VSS  sg13_hv_nmos w=4u l=0.45u ng=2   ; offset and speed at 10 mV
xinn  xn   SN    tail VSS  sg13_hv_nmos w=4u l=0.45u ng=2
xlnp  op   on    xp   VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xlnn  on   op    xn   VSS  sg13_hv_nmos w=2u l=0.45u ng=1
xlpp  op   on    VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xlpn  on   op    VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1

* PRECHARGE
xrop  op   LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xron  on   LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xrxp  xp   LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xrxn  xn   LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1

* BUFFERS
* The latch is driven through two inverters so that op and on see the same load whatever bit is stored.
xb1pn opb  op    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
xb1pp opb  op    VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xb1nn onb  on    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
xb1np onb  on    VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xb2pn set  opb   VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1
xb2pp set  opb   VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1
xb2nn rst  onb   VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1
xb2np rst  onb   VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1

* NAND SR LATCH
* EN low forces D high, so the latch has one state in power-down. Left to hold, it can rest with D and
* DB at mid-rail, where the down-shifter and the DAC gating in int1 both conduct.
xsp1  D    set   VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xsp2  D    DB    VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xsp3  D    EN    VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xsn1  D    DB    sd   VSS  sg13_hv_nmos w=3u l=0.45u ng=1
xsn2  sd   set   se   VSS  sg13_hv_nmos w=3u l=0.45u ng=1
xsn3  se   EN    VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=1
xrp1  DB   rst   VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xrp2  DB   D     VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u ng=1
xrn1  DB   D     rd   VSS  sg13_hv_nmos w=3u l=0.45u ng=1
xrn2  rd   rst   VSS  VSS  sg13_hv_nmos w=3u l=0.45u ng=1

* DOWN-SHIFTER
* Both legs are NMOS driven from VDDA levels, so DL reaches VDDL without a PMOS working at 1.08 V of drive.
xdlu  VDDL D     DL   VSS  sg13_hv_nmos w=1u l=0.45u ng=1
xdld  DL   DB    VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1

* WIRING
cwop  op   VSS 3f
cwon  on   VSS 3f
cwd   D    VSS 15f
cwdb  DB   VSS 15f
cwdl  DL   VSS 10f

.ends comp
