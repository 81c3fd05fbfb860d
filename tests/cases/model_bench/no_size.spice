.subckt int2 IN1P IN1N OUTP OUTN VGP VGN
xc4p1 C4TP BOTP cap_cmim w=5u
.ends int2
