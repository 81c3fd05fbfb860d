* The cells of bench model
* int1, extracted by Magic
.subckt int1 INP INN OUTP OUTN VGP VGN
X1 c1tp botp cap_cmim l=10u w=10u
X2 c1tp botp cap_cmim l=10u w=10u
X3 c1tn botn cap_cmim l=10u w=10u
X4 c1tn botn cap_cmim l=10u w=10u
X5 VGP OUTN cap_cmim l=10u w=10u
X6 VGP OUTN cap_cmim l=10u w=10u
X7 VGP OUTN cap_cmim l=10u w=10u
X8 VGP OUTN cap_cmim l=10u w=10u
X9 VGN OUTP cap_cmim l=10u w=10u
X10 VGN OUTP cap_cmim l=10u w=10u
X11 VGN OUTP cap_cmim l=10u w=10u
X12 VGN OUTP cap_cmim l=10u w=10u
X13 VSS VSS cap_cmim l=10u w=10u
.ends int1
* A schematic of the same cell after the extracted one is not simulated.
.subckt int1 INP INN OUTP OUTN VGP VGN
xc1p1 C1TP BOTP cap_cmim w=20u l=20u
.ends int1
.subckt int2 IN1P IN1N OUTP OUTN VGP VGN
xc4p1 C4TP BOTP cap_cmim w=5u l=5u
xc4n1 C4TN BOTN cap_cmim w=5u l=5u
xc5p1 VGP OUTN cap_cmim w=5u l=5u
xc5p2 VGP OUTN cap_cmim w=5u l=5u
xc5n1 VGN OUTP cap_cmim w=5u l=5u
xc5n2 VGN OUTP cap_cmim w=5u l=5u
.ends int2
