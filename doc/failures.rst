Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix that was kept.


Virtual-ground peak at k1 = 1/4
-------------------------------

With k1 = 1/4 (C2 = 20 units) the first vg_step only stepped the DAC at zero input with the bit
alternating, and read 53 mV. Once w1 was walked to its -6 dBFS extremes before the step, the
summing node reached 148 mV at tt. C3 enters phase 2 at VCMO while OUT1 sits at VCMO + w1, so
the summing node jumps in proportion to w1 before the OTA can react. We moved to k1 = 1/8
(C2 = 40 units, C3 = 6 units, a1 = a2 = 16), which halves w1, and vg_step now takes its worst
peak over both kinds of step.

No operating point for the whole macro
--------------------------------------

The first conversion run stopped before time zero with every node at NaN, although each block
found its operating point alone. The run converged once int1 and int2, or qsum, were left out.
In power-down the bias is off and every switch between these blocks is open, so their OTA nodes,
summing nodes and capacitor plates are held only by open switches and capacitors. The
whole-macro decks now set rshunt to 1 TOhm, which gives each node a path to ground and moves
less than 10 nA in all. The short benches do not use it, because 1 TOhm is also the value of
their own DC servo resistors.

Whole-macro transients stopping at clock edges
----------------------------------------------

With the default pivoting, the conversion runs stopped with "timestep too small" at clock edges
at 4.4, 5.2, 7.5 and 12 to 14 us, and one at 50 us, with gear and with trap integration alike.
ngspice names the first node that fails its convergence test, which was always a node of the
fixture buffers. A run that saved every node showed the real event: the flops of the sequencer
on ACLK were switching together, about 1 ns after the clock edge. Neither a larger rshunt, cshunt,
a stronger fixture buffer, slower input edges nor the KLU solver cured it. A relative pivot
threshold of 1e-2 (pivrel, default 1e-3) ran every case that had failed before, so the
configuration sets it for every bench.

Supply current in power-down at ff_hot
--------------------------------------

powerdown read 709 uA at ff_hot and 125 C. The operating point left the comparator's SR latch
at mid-rail (D at 1.51 V, DB at 1.43 V), since both of its inputs hold in power-down and nothing
in a noiseless transient moves it off. Both legs of the down-shifter and the DAC gating in int1
then conducted (441 uA in comp, 217 uA in int1, 50 uA from VDDL). The latch now has a third
input on BIAS_EN, which forces D high in power-down.

Power-down with VDDL absent at ss_cold
--------------------------------------

With VDDL at 0 V, and CLK and PD still driven, the macro drew 281 uA at ss_cold and 125 C,
against 0.02 uA at tt. BIAS_EN_L comes from logic without a supply, so it is not a defined low,
and the ratioed BIAS_EN shifter turned the bias on. The pull-downs of the BIAS_EN and RST
shifters are now in series with a device gated by VDDL, and the figure is 0.009 uA.
