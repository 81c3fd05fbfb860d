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

Virtual-ground peak at ss_cold
------------------------------

After the move to k1 = 1/8, vg_step met 80 mV at tt (79.6 mV) and ff_hot (76.6 mV) but read
136.5 mV at ss_cold, where even the zero-input steps gave 98 mV. The phase-2 switch of each C3
is a transmission gate at VCMO (about 1.5 V), and at 3.0 V and -40 C it has only 0.5 V (NMOS) and
0.26 V (PMOS) of overdrive. Its resistance was 2.1 times that of the C1 switch at 0.6 V there,
against 1.3 to 1.5 times at the other corners, so C3's charge arrived late and the summing node,
tied to the other output by the 8 pF of C2, took the difference. Wider gates alone could not
hold the ratio over corners (a gate of twice the size gave 70.6 mV at ss_cold and 157 mV at
ff_hot). Both top-plate paths now have an rppd resistor in series (1.8 kOhm for C1, 1.5 kOhm for
C3), so matched resistors set both time constants, and OTA1 has 25% more current to keep the
phase-2 settling. vg_step now reads 54.4 mV at ss_cold, 53.1 mV at tt and 70.1 mV at ff_hot.

No operating point for the whole macro
--------------------------------------

The first conversion run stopped before time zero with every node at NaN, although each block
found its operating point alone. The run converged once int1 and int2, or qsum, were left out.
In power-down the bias was off and every switch between these blocks open, so their OTA nodes,
summing nodes and capacitor plates were held only by open switches and capacitors, and the
comparator rested in evaluation with both inputs at 0 V. A 1 TOhm rshunt on every node got the
operating point through at first, but it failed again after unrelated changes to the fixture
(gmin and source stepping both gave up at tt and 125 C), so it was not a fix. Two changes were
kept. The comparator's LATCH and the OTA bias currents IB1 and IB2 now have defined levels in
power-down (LATCH low, IB at VDDA). The whole-macro benches take no operating point at all and
start from zero with VDDA and VDDL ramping over 1 us and PD high, as the macro powers up. PD is
released 1 us after the ramps end.

Whole-macro transients stopping at clock edges
----------------------------------------------

The conversion runs stopped with "timestep too small" at 4.4, 5.2, 7.5, 12.2 and 13.4 us, and
one at 50 us, with gear and with trap integration alike. ngspice names the first node that fails
its convergence test, which was always a node of the fixture buffers, so the name did not point
at the cause. A run that saved every node showed the real event. Each stop came on a rising
edge of ACLK while the counter flops were switching together, and ACLK was driven straight from
the X1 gate that combines the clock gate with PD, into nine flops and the clock generator. Its
edge took about 0.3 ns to cross mid-rail. Larger rshunt, cshunt, gmin, tighter or looser
tolerances, a smaller maximum step, backward Euler, the KLU solver, stronger fixture buffers and
slower input edges each moved the stop to another edge but never removed it. With ACLK taken
through a kit X4 buffer, three runs with gear and trap passed every edge that had stopped
before, the whole 64-clock reset count included, and the sequencer now contains that buffer.
Stops did not end there. After the changes to the comparator, the shifters and int1, runs
stopped again, now also during comparator decisions (5.67 us in wakeup at ss_cold and ff_hot,
5.87 us in conversion at tt). With the fixture buffers moved from a separate driver supply onto
VDDL, four test runs passed 13 us, and the runs now start from a supply ramp without an
operating point (see above). This is not enough yet. In the CI run, 8 of the 12 conversion
runs and 2 of the 3 wake-up runs still stopped, between 12.3 and 58.6 us, while the three
power-down runs and the conversion runs at tt and at ss_cold with +0.6 V finished. The two
causes are described in the next two entries.

Trapezoidal ringing at the phase edges
--------------------------------------

The whole-macro decks overrode the configuration's gear integration with trap. At ss_cold and
-0.6 V the conversion stopped 3.5 ns after a CLK falling edge, where the VDDL current changed sign
at every time step and grew from 18 uA to 650 uA while the step fell to 2.5e-21 s. Trapezoidal
integration rings on a stiff node after a fast edge. The decks now use the configuration's gear.
With gear, the mismatch sample that had not been rerun (tt, -0.6 V, sample 3) converts at
0.00 %FS.

NaN in the fixture's clock buffer at a source corner
----------------------------------------------------

With gear, one run still stopped (tt, -0.6 V, mismatch sample 2, at 5.17578 us), at the exact
start of a CLKIN ramp with every node static. We reran it from a copy of its run folder,
stopped it after the same number of time points (``stop after``, which keeps the trajectory) and
changed only the source ahead of the resumed step. With ``set ngdebug`` the first stage of the
fixture's CLK buffer (a kit sg13g2_buf_1 whose input was the ideal PULSE source) went to NaN at
every step size, so no tolerance or step could pass it. A rise time of 0.31 ns instead of
0.3 ns, or the same edge 0.1 ns later, passed the point. The failure belongs to a kit gate driven
straight by the corner of an ideal piecewise-linear source, at one exact state. The fixture now
feeds CLK and PD to its kit buffers through 1 kOhm, a real source impedance, so no MOS gate sees
an ideal source corner. The same case then converted to the end at 0.00 %FS (2995 CPU seconds
with the sequencer as kit transistors, under an 8-way load).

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
