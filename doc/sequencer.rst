Sequencer
=========

The sequencer (rtl/nelka_seq.sv) runs from VDDL on sg13g2_stdcell. PD high clears every flop at
once. A release passes a two-flop synchroniser clocked by CLK & ~PD, the next edge opens the kit's
clock gate for ACLK, and RST_L stays high for 64 ACLK clocks. DVALID rises on the 67th rising edge
of CLK after the release, in either phase of CLK.

Release while CLK is high
-------------------------

A release while CLK is high raises the synchroniser clock in the same instant as the flops leave
reset. In the netlist the clock wins, because the single inverter on RESET_B drives all eleven
flops. We moved the release of the seq_count deck into the high phase (2.1 us) and ran the
synthesised netlist as kit transistors at each corner:

=========  ==================================  =====================
corner     RESET_B after sync_clock (50 %)     BIAS_EN_L
=========  ==================================  =====================
tt         37 ps                               2nd CLK edge
ss_cold    52 ps                               2nd CLK edge
ff_hot     31 ps                               2nd CLK edge
=========  ==================================  =====================

The typical Liberty gives sg13g2_dfrbpq_1 a removal time of about -0.1 ns at sharp slews, so the
edge is ignored with more than 0.1 ns to spare and DVALID comes on the 67th edge. The gate-level
netlist in Icarus gives the same from its event order.

The first cut of the RTL cleared on PD itself, so in simulation the release edge clocked the first
flop and DVALID came on the 66th edge. The RTL now clears on a copy of PD that is 1 ps late in
simulation, which gives the clock the same lead as in the netlist. Under SYNTHESIS the processes
read PD directly, since even an alias wire changed the netlist that ABC mapped. build/seq/nelka_seq.sp
and nelka_seq_gl.v are identical to those of the first cut.

Clear at power-up
-----------------

The kit flops clear on the level of RESET_B, while an RTL process waits for an edge of PD. With PD
high from time zero, as it must be while the supplies ramp, the first cut stayed unknown in RTL
simulation. The delayed clear rises from unknown to 1 at 1 ps, which the processes take as an edge.
The reset test now starts with PD high from time zero and fails on an unknown output at any sample
or output change from 1 ns on.

Benches
-------

Both benches are command benches with rows at tt only, and both work in $SIGNOFF_DIR.

============  ==========================================================  ==================================
bench         run                                                         figures
============  ==========================================================  ==================================
seq_bench     synthesis of a copy of the RTL, seq_tb in Verilator, the    failures (and one per bench)
              reset test on the RTL and on the gate-level netlist in
              Icarus
seq_flow      stock OpenROAD flow for ihp-sg13g2 at the slow and fast     setup_slack_ns, hold_slack_ns,
              Liberty corners with 5 % derate, work folder                violations, timing_violations,
              $SIGNOFF_DIR/flow                                           electrical_violations
============  ==========================================================  ==================================

Routing violations
------------------

The row seq_route judges violations, which is the detailed router's DRC count in the final
routing. It is read from reports/ihp-sg13g2/nelka_seq/base/5_route_drc.rpt and must agree with the
router's own count, detailedroute__route__drc_errors in logs/ihp-sg13g2/nelka_seq/base/5_2_route.json,
because the router leaves the report empty when the routing is clean.

The stock flow for ihp-sg13g2 runs no DRC of the final layout. Its KLayout DRC (the platform's
drc/sg13g2_minimal.lydrc on 6_final.gds, written to 6_drc.lyrdb and 6_drc_count.rpt) is the
separate target ``make drc``, so it adds nothing to the figure. We ran it once by hand on the
flow's result, and it gave 15 violations. Every one is a global density or 800 um window coverage
rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), which a 100 um macro cannot meet
on its own and which the chip-level fill settles.

Timing and electrical violations (setup, hold, max slew, max capacitance and max fanout, at both
corners) are printed apart as timing_violations and electrical_violations. We do not count them in
violations, because the row speaks of routing and DRC, and setup and hold have their own rows
(seq_setup, seq_hold). No row judges slew, capacitance or fanout yet, so electrical_violations is
only printed.
