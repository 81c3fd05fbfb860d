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

dac_timing drove its ACLK buffer straight from a PULSE source as well, and stopped at tt at
0.696 us in the first CI run of this landing. With 1 kOhm ahead of the buffer it reads 2.23,
2.53 and 2.09 ns of margin at tt, ss_cold and ff_hot (signoff sim, schematic).

This mend does not cover every stop. In the same CI run, the co-simulated conversion at ss_cold
and -0.6 V stopped at 39.0665 us, 200.02 clock periods into the run and so 4 ns after a CLK
source falling edge began, with the cause unrecorded by ngspice. It is on the pending list. The
runs are deterministic, so the case can be taken up again from a copy of its run folder.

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

Power-down margin at ff_hot
---------------------------

powerdown read 1.96 uA at ff_hot against the 2 uA limit. We split the current by block with a
0 V source in each supply branch (a copy of the ff_hot run). VDDA drew 0.071 uA in all. VDDL drew
1.80 uA, of which the sequencer took 1.45 uA and the fixture 0.35 uA (its CLK and PD buffers and
the two flip-flops that loaded DOUT and DVALID). The sequencer still clocked its two synchroniser
flops and the clock gate's latch from CLK in power-down. PD now stops the clock ahead of the
synchroniser and the clock gate (one gate, the same cell count), which brought the sequencer to
1.22 uA. The power-down bench now feeds the fixture's drivers and loads from a supply of their own,
which equals VDDL while both supplies are up. powerdown prints that supply apart (idd_driver_ua),
but idd_ua, the row's figure, still adds it to VDDA and VDDL, so the row errs on the safe side by
the fixture's share. Its figure at ff_hot is 1.43 uA (signoff sim at ff_hot, int1 extracted), and
leakage of the sequencer's kit cells at 125 C is what remains.

Bias levels settling after the start-up time
--------------------------------------------

Once bias_start loaded IB1 and IB2 with the integrators' own mirror devices and also held VCMI,
VCMO and VCMC to 1 mV, it read 14.8, 17.2 and 12.5 us at tt, ss_cold and ff_hot against 10 us.
The current settled in 0.1 to 0.3 us. The levels came from a divider of eleven 100 kOhm units
against 4 pF of decoupling on VCMI and VCMO and 2 pF on VCMC, whose slowest mode has a time
constant of about 2 us, and 1 mV of 1.5 V takes over seven time constants. The divider units are
now about 28 kOhm (10.7 uA at 3.3 V in place of 3 uA), and bias_start reads 4.18, 4.94 and
3.51 us.

Second-integrator loop bench without an operating point
-------------------------------------------------------

With the bias cell in place of ideal sources, ota2_loop's operating point landed the outputs at a
rail at ss_cold or ff_hot, or did not converge at all, whichever servo feed was used (1 TOhm,
10 GOhm with 1e12 H, 1 Ohm with 1e12 H). The common-mode servo had a gain of 100 around 0.7 V, which
at ss_cold held the CMFB devices off during the Newton iterations. It now has the first
integrator's gain of 20 around 0.9 V, the feeds are 1 TOhm again, and the summing nodes and outputs
get starting guesses at the divider's levels. The loop reads 90.8, 90.7 and 91.0 degrees at tt,
ss_cold and ff_hot.

Summing-node offset in the first int1 layout
--------------------------------------------

The first extracted int1 gave vg_step a differential summing-node level of 6.9 to 7.4 mV at tt,
which the schematic does not have, and peak_mv rose from 62 to 70 mV. The channel tracks were in
alphabetical net order, so VDDA ran beside VGN only (35 fF against 0.5 fF on VGP), and each C3
column line of the capacitor array ran beside the VGP line. The tracks are now in a mirrored
order about a VSS centre track with the same neighbours for each side of a pair, and VGP and VGN
take the outer slots of every array column. The level is now within 0.03 mV and peak_mv reads
42 mV at tt on the extracted netlist. The bottom-plate row lines are still not mirrored (OUTN to
BOTP is 62.6 fF against 44.9 fF for OUTP to BOTN), because the unit plan is point-symmetric.

A sine clock source
-------------------

To take the corners of the stimulus away altogether, we tried a sine CLK source squared by the
fixture's kit buffer. The co-simulated conversion at ss_cold and -0.6 V converted at 0.00 %FS with
it, but both wake-up runs with the transistor-level sequencer stopped within 4 us, each a few ns
before a falling crossing of the sine, while the buffer input passed slowly through its switching
region. The decks went back to the 0.3 ns PULSE through 1 kOhm.

ota1_loop without an operating point at ss with bcs passives
-------------------------------------------------------------

At the ss_passives_bcs crossing, ota1_loop reported an output common mode of 1.01 V against
VCMO at 1.49 V. The direct operating point, gmin stepping and source stepping had all failed,
and ngspice had returned the end of its transient start, where the 1 GOhm servos were still
carrying 9.7 nA. The OTA itself was sound: started from the divider levels it settles at 1.496 V
output common mode. The bench now gives the same starting guesses as ota2_loop and stops with
"no operating point" when any servo carries more than 0.1 nA. Its sign-off figures at tt,
ss_cold and ff_hot did not change beyond the third decimal.

Stops during a regeneration at ss_cold
--------------------------------------

Two whole-macro runs still stop with "timestep too small", both at ss_cold: the conversion at
-0.6 V at 39.0665 us and the wake-up at 23.4396 us, 4 ns and 2 ns after a CLK falling edge. We
reran both from copies of their run folders, paused them two time points before the stop with
``stop after`` and dumped every node. With ``set ngdebug`` the whole solution turns to NaN at
every step size, so the first node that ngspice names is only the first in node order.

- In the wake-up, the ACLK level shifter in clkgen is regenerating. At 1.08 V and -40 C its
  VDDL-side inverter raises ACLKB at only 0.57 V/ns, SH falls slowly against the cross-coupled
  PMOS, and SHB has been pulled to -0.43 V through the PMOS gate-drain capacitance while its
  pull-down is off.
- In the conversion, the comparator is regenerating (its outputs fall at 12 V/ns) and clkgen's
  phase-1 delay node is moving.
- In both, floating series nodes of int1's DAC gating NOR gates sit 85 to 124 mV above VDDA,
  and a few flip-flop internal nodes of the sequencer sit up to 0.24 V outside VDDL.

What we tried, each on a copy of the run folder:

- A 1 pS shunt on every node (``rshunt=1e12``): the conversion then converts to the end at
  0.00 %FS, but the wake-up stops later, at 31.2521 us, again 2 ns after a CLK falling edge.
- KLU in place of the default solver, on a tt case that stops at 6.25236 us with reltol 2e-3:
  it stops at the same time, so the NaN does not come from the pivoting of one solver.
- Looser tolerances (reltol 2e-3, chgtol 1e-13, trtol 10) make runs at tt stop as well, each a
  few ns after a CLK falling edge, while clkgen's phase-1 NOR output with its delay capacitor
  is switching.

- On the same tt case, itl4 = 100 stops at the same time, and extra source breakpoints 1.5 and
  3.5 ns after every CLK edge, which restart the step there, move the stop to 6.6431 us, again
  2.5 ns after a CLK falling edge.

The device that produces the NaN is not identified, because ngspice does not report which
device stamped it. ngspice also does not restore the last accepted solution after a rejected
step, and the kit's MOS models, which are compiled Verilog-A, take their first Newton point
from the last iterate rather than from a prediction, so one attempt that ends at NaN leaves
every smaller step at NaN as well. We read this in ngspice's transient and OSDI load routines
and have not confirmed it in a build of our own. Both runs now finish, with the decks of the
next entry.

Stops at a comparator decision with a looser tolerance
------------------------------------------------------

To bring a conversion run towards its CPU budget we loosened the tolerances (reltol 2e-3, trtol 10
through xtrtol, chgtol 1e-13) and raised the step limit between edges from 2 to 10 ns. Nearly
every such run stopped with "timestep too small", at tt 2.0 to 2.7 ns after a CLK falling edge,
where P1 falls and LATCH rises, and at ff_hot 2.2 ns after it. Runs with the same options but the
int1 fingers merged, the MIM series resistance removed or probes added stopped at the same place
in the clock, each at another clock.

A run that saved every node showed the event. With reltol 2e-3 and trtol 10 one accepted step of
174 ps took LATCH from 0 to 1.25 V while the comparator's first stage left VDDA, and the next step
of 120 ps reversed the sign of xp - xn. The step after that converged at no size, because the
compiled MOS models start each retry from the failed iterate. For a step that starts an edge from
rest, the gear-2 truncation estimate allows about sqrt(45 trtol reltol) times the step tried, so
such a step is accepted once trtol times reltol passes about 0.018. The default, 7 times 1e-3,
rejects it, which is why the runs at tt with the default tolerance finished. chgtol 1e-13 lifts the
charge floor above every node charge of the comparator and has the same effect. The earlier stop
at ss_cold had short steps of 14 to 43 ps while the latch regenerated, close to its own time
constant, where the differential part of the Newton matrix is nearly singular.

What we tried, on copies of run folders and on `signoff sim` runs:

- itl4 from 3 to 6: the same stop at the same time. ngspice raises the transient iteration limit
  to 100 whatever itl4 says, so each failed attempt runs 100 iterations.
- The comparator's and the ACLK level shifter's differential voltages copied through ideal
  sources onto 1 pF, alone: three runs stopped at a decision again. With 100 pF on the shifter's
  copy, a run stopped at 3.2 us with that source's branch named.
- Breakpoints posted by an ADC and DAC bridge pair at every P1 and ACLK edge, with reltol 2e-3
  and the 10 ns limit: both runs at tt stopped (35.2 and 37.7 us), while the run at ss_cold and
  -0.6 V that had stopped before converted to the end.
- Both together, with a breakpoint at every LATCH edge added: the four runs at tt and ss_cold at
  +0.6 and -0.6 V converted to the end at 0.00 %FS, with about 310 time points a clock against
  376 at the default tolerance.

The conversion decks now take reltol 2e-3 and the 10 ns limit together with the breakpoints
(benches/steps.inc) and the latch probes (benches/latch.inc). The probes and bridges draw no
current from the circuit. The wake-up and power-down decks take only the tolerance and the step
limit, with which all six of their runs finished. vg_step and dac_timing went from a 0.1 ns to a
0.5 ns step limit, which moved vg_peak by 0.06 mV and dac_margin by 5 ps at tt. The CI run in the README covers every
corner and mismatch sample with these decks.

No operating point for vg_step under the C3 fault at ss_cold
------------------------------------------------------------

After int1's fingers were reduced, vg_step at ss_cold with the planted c3_on_outn fault found no
operating point: gmin and source stepping failed, and so did ngspice's transient fallback with
its default 100 ns steps. The fault then gave an error instead of a failed vg_peak, and the CI
run counted it as not caught. vg_step then ran that fallback with 10 ns steps, and the faulted run
read 416 mV at ss_cold. The present deck takes no operating point (below) and reads 420.6 mV under
the fault at ss_cold.

vg_step without an operating point stops at ss_cold
---------------------------------------------------

To shorten the fault phase of CI, vg_step was changed to start as the whole-macro decks do, with no
operating point and both supplies ramping from zero over 1 us in power-down. The wake-up and every
later event come 2 us later than before. At tt the run gave the figures of the CI run within
0.01 mV (peak_mv 42.64 against 42.63), and under the c3_on_outn fault it read 420 mV at ss_cold.
Without the fault, ss_cold stopped with "timestep too small" at 9.72654 us (node vref), 1.4 ns
after the ACLK source falls in the 40th clock of the wake-up.

A rerun of that run folder with every node saved stopped at the same time. Every node was static
except the ACLK level shifter in clkgen, which was regenerating, with SH falling through 1.8 V and
SHB pulled to -0.45 V. This is the shifter event of "Stops during a regeneration at ss_cold", and
vref is only the first free node in node order. The deck with the operating point passed every
ACLK edge of the same wake-up at ss_cold. The whole-macro decks pass that edge with the
breakpoints of benches/steps.inc, which vg_step did not take.

vg_step now restarts the step at every ACLK edge through an ADC and DAC bridge pair, as dac_timing
does, and sets xtrtol to 7. It needs no breakpoint at P1 because it has no comparator. All three
corners finish, with the figures of the CI run within 0.09 mV in peak_mv and 0.001 points in
charge_pct:

======== ============== ============ ==================== ================
corner   peak_mv (CI)   peak_mv      charge_pct (CI)      charge_pct
======== ============== ============ ==================== ================
tt       42.63          42.72        10.876               10.876
ss_cold  31.30          31.32        10.881               10.881
ff_hot   51.52          51.45        10.831               10.830
======== ============== ============ ==================== ================

Under the c3_on_outn fault it reads 420.6 mV at ss_cold and fails vg_peak. The breakpoints add
about 6% time points, and a run takes 360 to 390 CPU seconds here (328 s at tt without them).

dac_timing stops at the comparator decision with a 0.5 ns step limit
--------------------------------------------------------------------

The `make crossings` run of 2026-12-24 stopped dac_timing at the crossing of ss transistors with
bcs passives (3.3 V, 27 C): "timestep too small" at 1.08712 us, 2.9 ns after the ACLK falling edge
of clock 5, as the comparator decided. It is the same stop as the conversion decks met with their
looser tolerance (above). A copy of that run folder stopped at the same time with the 0.5 ns step
limit and finished with 0.1 ns. The bench went back to the 0.1 ns limit that it had before, and
the crossings were run again with it (doc/crossings.rst). The three CI corners had finished with
0.5 ns; at tt the figure moved from 2.20 to 2.199 ns, and ss_cold and ff_hot were not run again
outside CI (README).

vg_peak over its limit at ff transistors with wcs passives
----------------------------------------------------------

The same `make crossings` run read vg_step's peak_mv at 81.53 mV at ff transistors with wcs
resistors and capacitors (3.3 V, 27 C), against 80 mV, on the schematic of int1. The run of
2026-12-23 had read 75.3 mV there, before int1's large devices got few wide fingers. A copy of the
run folder with a 0.1 ns step limit read 80.87 mV, so the step limit is not the cause. The worst
window is a full-scale step (window 10): VGN rises 80.9 mV within 0.1 ns of the P2 rising edge.
Every window shows a common-mode rise of 41 to 45 mV on both summing nodes at that edge, and the
full-scale step adds a differential part, taken here to be the difference between the C1 and C3
charge paths, which fast switches and high-valued poly resistors would widen; that reading was not
tested on its own. Attempts on copies of that run folder, each a change to int1's schematic alone
(peak_mv, 0.5 ns step limit as in the deck):

- int1 as it was before the finger change: 75.91 mV.
- output cascodes with 2 fingers: 82.04 mV; with the C3 switch PMOS on 2 fingers as well: 82.20;
  with the DAC switches too: 82.28.
- input pair with 12 fingers: 81.13; with 8: 81.40.
- tail source with 25 fingers: 79.72.
- folding sinks and CMFB devices with 5 fingers: 77.85.
- tail capacitor of 3, 4 and 6 pF instead of 2: 79.71, 78.71 and 77.66.

None of these goes at the cause, the common-mode kick at the P2 edge, and each would change the
drawn int1 and the trajectory of every whole-macro run. The case stays open in signoff/pending
(crossing_vg_peak) with its figure. The three sign-off corners meet the row with the extracted
int1 (README).

Wake-up count slip at ff_hot
----------------------------

The ff_hot wake-up read 70.25 clock periods where the sequencer counts 66.25. A cut of the run
with the sequencer's nodes saved showed count_0, and later release_sync_0, losing their state in
the first step of a CLK source edge, after a step of 5 to 10 ns and with no clock at the flop. The
lost synchroniser level dropped BIAS_EN_L for one period, and the clock gate skipped an edge. With
reltol 2e-3 and the 10 ns step limit together, four counts were lost. reltol 1e-3 with the same
limit, or reltol 2e-3 with a 2 ns limit, gave the designed 67 edges. Every whole-macro deck now
runs at reltol 1e-3, and the wake-up measurement fails on any other count.

Transistor-level count stopping at a clock edge
-----------------------------------------------

seq_count, the sequencer alone at transistor level, stopped at ss_cold with "timestep too small"
at the exact start of a CLK source edge (4.199 us), and again at 5.762 us with DL held low, with
the 10 ns step limit. With a 2 ns limit it finished with the designed count. The cause was not
found. It resembles the earlier stop at the start of a clock source edge with every node static.

Reset that pulled the references
--------------------------------

The integrators' reset tied each output to VCMO with the common-mode loop open, so each OTA's
imbalance flowed into the divider. The new reset shorts the outputs and the summing nodes and
keeps the CMFB running. With the shorted summing nodes left to the charge of C1 alone, the first
summing node settled with about 11 clocks a time constant and was still 5.5 mV above VCMI when RST
fell, so the short is also held at VCMI, which carries no DC current. Once the clamps left
vg_step, its operating point in reset had no DC solution for the output common mode, because the
CMFB is switched-capacitor, and vg_peak read 86.8 mV after two reset clocks. vg_step and
dac_timing now start in power-down and run the macro's 64 reset clocks first.

Comparator evaluating a balanced input at wake-up
-------------------------------------------------

With the new reset and phase drivers, a conversion at tt stopped 0.63 us after PD release. LATCH
followed BIAS_EN, so the comparator entered evaluation while ACLK was still stopped, with SP equal
to SN as the sum's common mode rose. The nominal circuit is symmetric, and the step collapsed as
the regeneration left that balance. LATCH is now held low while RST is high, so the comparator
stays precharged until the loop runs, and the run converts at 0.00 %FS.

Operating point of dac_timing
-----------------------------

With the pass gates of the new phase drivers, dac_timing found no operating point at ss_cold, and
whether the transient fallback got through depended on small changes in clkgen. Nodesets for
ACLK, LATCH, BIAS_EN and VREF cured that. Started in power-down, the operating point failed again
at tt, so dac_timing now starts from a supply ramp without one, as the whole-macro decks do.

Second-integrator loop bench at ss_cold with the new divider
------------------------------------------------------------

Once the bias divider had half its former resistance, ota2_loop found no operating point at
ss_cold in CI: gmin and source stepping and the transient fallback all failed with every bias
node at NaN. The bench now places the divider top near VDDA and BIAS_EN at VDDA with nodesets, and
it then reads 90.71 deg and 91.04 deg at ss_cold, with tt and ff_hot unchanged.

Bias start-up row at ss_cold after the divider change
-----------------------------------------------------

With the divider at half its resistance, bias_start read 14.61 us at ss_cold in CI. The current
itself was within 0.01 % of its final value from 3 us on; the reading came from single spikes on
IB1, about 1 ns wide and just over the 1 % band. The same deck at the crossings gave no figure at
ss transistors, 3.0 V and 125 C (VCMI_A never inside its band), 22.46 us at ff transistors, 3.0 V
and 125 C, and no end within 30 minutes at ss transistors with bcs passives. A rerun of the ff
case with the references written out showed the cause: the bench toggled D and DB every clock,
and each clock-period average of VCMI then alternated by about 1.0 mV around its mean (1.5 mV at
ss, 3.0 V, 125 C), with VCMO and the integrator outputs following, while the macro holds D high
through reset (the comparator's latch is set in power-down and LATCH stays low while RST is high).
The bench now holds D and DB as the macro does. At ss_cold the row reads 5.86 us, the
instantaneous current leaves its band last at 0.79 us, and the crossings ss_hot_lv, ff_hot_lv
and ss_passives_bcs read 5.86, 4.30 and 4.30 us (`signoff sim` of bias_start at ss_cold and at
each crossing, 2026-12-24, extracted int1); the ss_passives_bcs run now ends in about
10 minutes, and why the toggling deck ran past 30 there was not looked into. Neither the
criterion nor the circuit was changed. A first try that judged the current by its average over
each clock period was undone once the held D showed that the spikes came from the toggling D.

dac_timing stop at a crossing
-----------------------------

`make crossings` of 2026-12-24 stopped dac_timing at ff transistors, 3.0 V and 125 C with bcs
passives with timestep too small at node vref, at 15.39 us, five clocks after the reset release.
A rerun from its folder with the DAC nodes written out showed VREF at 1.2 V, the DAC gates off
and the C1 bottom plates steady at that instant, with LATCH rising as the comparator decided.
Two reruns of the same deck ran to the end: trapezoidal integration (2.63 ns of margin, 18.7 ps
of skew) and gear with a 0.05 ns step limit (2.63 ns, 15.1 ps). Trapezoidal integration was then
run through `signoff sim` at the sign-off corners: it stopped the same way at ss_cold (14.61 us,
node vref), and it moved skew_ps from 9.0 to 18.1 ps at tt and from 23.6 to 33.6 ps at ff_hot
against the gear runs of CI, so it was not kept. The deck now keeps gear and takes a 0.05 ns
step limit.

In the CI run of that deck (README, Run time) all three dac_timing runs were stopped by the
sign-off's default time-out of 30 minutes, with no figure, so the rows dac_timing and skew_ps
failed. The bench now has a 60-minute limit of its own in signoff/nelka_sigma.toml. The 0.05 ns
step limit costs about twice the time points of 0.1 ns over the 64 reset clocks, where the bench
measures nothing, so a step control that is tight only around the measured edges is the way to
win that time back.

CI over its 120 minutes with the 0.05 ns dac_timing deck
--------------------------------------------------------

With the 60-minute limit, CI on the landing machine ran past its 120 minutes. On this machine a
conversion cut to its first 110 clocks took 769 CPU seconds at tt with four runs at a time, so the
twelve conversions alone fill two rounds of the eight cores, and the three dac_timing runs at
0.05 ns, of about 40 minutes each, came after them.

dac_timing now takes the step control of the whole-macro decks (breakpoints at every P1, ACLK
and LATCH edge, and the comparator's, the bit's and the ACLK shifter's differential voltages on
1 pF) with a 10 ns limit between edges. On a copy of the tt run folder it took 556 CPU seconds,
with 25,201 time points, and `signoff sim` at tt read the same 2.285 ns of margin and 8.5 ps of
skew, against 2.335 ns and 9.3 ps at 0.05 ns. At the four crossings, ff_hot_lv among them, every
run finished, with 2.23 to 3.84 ns of margin and 13.3 to 29.2 ps of skew (doc/crossings.rst). The
skew at ss_hot_lv went from 23.6 to 29.2 ps, so the skew figure still depends on the step control
by several picoseconds. A 0.5 ns limit with the same control took 708 CPU seconds at tt and read
2.290 ns and 8.8 ps.

vg_step went from a 0.5 ns to a 10 ns limit between edges on the same grounds. Its peak_mv at tt
moved from 42.74 to 42.63 mV (`signoff sim` and a copy of the run folder alike), and the copy
took 385 CPU seconds against 531, three runs at a time.
The same deck with breakpoints at the P1, P2 and ACLK edges read 42.70 mV in 447 seconds.

What was tried on the conversion deck, on copies of a CI run folder cut to 110 clocks at tt, four
at a time: xtrtol 10 took 12% less CPU, and the deck without the latch probes 22% less, both with
the same bits, but xtrtol 10 without the probes stopped with timestep too small at 21.1 us. The
conversion deck is unchanged. With the two changed decks, CI on a clean clone took 1 h 56 min and
817 CPU minutes on this machine (README, Run time), 4 minutes inside its 120.

CI over its 120 minutes after the dac_timing fix
------------------------------------------------

CI of 0438b04 took 116 minutes on this machine and did not finish inside 120 on the machine that
ran it: the last output was the nelka_sigma table, during the planted faults. The twelve
conversions were three quarters of its 817 CPU minutes.

A run cut to clocks 80 and 81 after the PD release, with every node saved, showed where a
conversion's time goes at tt. ngspice took 39,063 time points for 29,756 accepted ones, 24% of
them rejected on truncation error, at 4.4 Newton iterations a time point, and spent 80% of its
CPU in loading the devices and 3% in the solver. The steps are short while the phase drivers of
clkgen, the comparator and the switches of the integrators switch, and after each breakpoint of
the step control. No single node holds the step, so no change to one block would remove most of
it.

The sequencer is co-simulated in conversion and wakeup, so the flop slip that set reltol 1e-3
(above) cannot happen there. Both decks were given reltol 2e-3 (benches/tolerance_cosim.inc),
with trtol times reltol at 0.014, under the 0.018 at which a step can enter a comparator decision
whole. `signoff sim` at tt:

- conversion at +0.6 V: the same 256 bits' mean (0.5), idd_ua 280.41 against 279.40 uA, and 299.5
  time points a clock against 392.3, in 36.3 CPU minutes with four to six runs on the machine.
- wakeup: time_us 12.942 as before, ref_err_mv 1.604 against 1.686, in 17.1 CPU minutes.

In the CI run of b5368f9 all twelve conversions finished with their figures unchanged (0.00 %FS,
model_diff_pct 0), but the wake-up at ff_hot stopped with "timestep too small" at 0.707 us,
inside the supply ramp and 1.3 us before the PD release. The wake-up deck went back to reltol
1e-3, with which all three corners had finished in the CI run of 0438b04, and only the
conversion keeps 2e-3.

A conversion run also ends 1.2 periods after the last of its 256 bits (324 periods after the
release, against 330). A longer step limit in bias_start (10 ns for 5 ns) read the same figures in
the same CPU time at tt and was not kept.

The sequencer's gate view stops at a CLK edge
---------------------------------------------

`make seq-compare` runs one conversion at tt and +0.6 V with each view of the sequencer. On
2026-12-25 the co-simulated view was taken from the CI run of c7c9064, whose conversion deck is
the present one, and conversion_gates (the sequencer as kit transistors, reltol 1e-3) was run
with `signoff sim` on this commit's design. It stopped with "timestep too small" at 38.3789 us,
on a rising CLK edge 186 periods after the PD release, 119 bits after DVALID. The run had taken
47 CPU minutes. Up to there both views gave the same first-bit time (15.0393 us) and the same
first 69 bits; from bit 69 on 25 of the 119 bits differ, with 89 and 90 ones, like the
idle-pattern phase drift seen before between tolerances (`seq_compare.py --bits 119`).

The gate view last converted to the end with the decks of commit cb1c7d1. Since then clkgen's
phase drivers, the integrators' reset and the comparator's rest in reset have changed. The stop
time is exactly 196.5 clock periods, the start of a CLKIN source ramp, with a last time step of
1.25e-20 s. The NaN in the fixture's clock buffer (above) came at the same point of a CLKIN ramp;
the 1 kOhm ahead of the buffer removed it from the runs then seen, and a rise time of 0.31 ns
instead of 0.3 ns also passed it. Whether this stop has the same cause was not tested. It was not
investigated further: no row uses conversion_gates and CI does not run it, and each rerun to the
stop takes about 45 CPU minutes. It stays open as seq_compare in signoff/pending.

The OTA1 noise estimate counted half its input noise
----------------------------------------------------

int1_noise drives the two OTA1 gates in antiphase from one source, so the differential drive is
twice the source and inoise, referred to that source, is half of the differential input-referred
noise. noise_per_sample squares inoise below 10 kHz, so the in-band part of ota1_noise enters the
model at a quarter of its power. The documents had said that the estimate errs high because it
holds the phase-2 resistors and switches; they now say that it is low and that the SNDR figures
resting on it are optimistic. The unit tests of noise_per_sample use tables whose two columns are
equal, so the factor was not seen there. The probe and noise_per_sample are not changed yet, and
the model bench's figures are those of the present probe.
