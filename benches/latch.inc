* STEP CONTROL AT THE COMPARATOR
* A LATCH edge also posts a breakpoint, and each latch of the loop copies its differential voltage
* onto a 1 pF capacitor through an ideal source. The truncation error of those capacitors is relative
* to the differential alone, so the step stays short while a latch regenerates instead of following
* the slow common mode. Nothing here loads the circuit.
abrk_lat [xfix.xdut.xana.latch] [brk_lat] brk_vdda
abrk_out2 [brk_lat] [brk_lat_a] brk_dac
rbrk_lat brk_lat_a 0 1meg
esop sop 0 xfix.xdut.xana.xcomp.op xfix.xdut.xana.xcomp.on 1
csop sop 0 1p
esxp sxp 0 xfix.xdut.xana.xcomp.xp xfix.xdut.xana.xcomp.xn 1
csxp sxp 0 1p
esdd sdd 0 xfix.xdut.xana.d xfix.xdut.xana.db 1
csdd sdd 0 1p
essh ssh 0 xfix.xdut.xana.xclk.sh xfix.xdut.xana.xclk.shb 1
cssh ssh 0 1p
