* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.option seed=1 method=gear
.temp 27
.param dcin=0.6
.include cells.spice
.subckt nelka_sigma VDDA VDDL VSS INP INN VREF CLK PD DOUT DVALID
.ends
