Design review
=============

The plan was reviewed before design work, and a second review of the plan and the specification
followed once the first blocks existed. Every finding below was shown with a failing case. This
table keeps the case, how serious it is, what was changed, and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C3 kept on OUT1 in phase 1 makes OTA1 slew C3 times the input-to-DAC step every cycle.
       At ss_cold this needs 103 to 147 ns against 94.7 ns of phase 1, and the recharge current
       crosses the 1 kOhm source while C1 samples.
     - serious
     - C3 top plates are shorted at VCMO in phase 1, so the input driver recharges C3 and OTA1
       only settles the phase 2 residue. k1 was lowered, first to 1/4 and then to 1/8 (case S1).
     - vg_step at every corner, ss_cold included, prints peak_mv and charge_pct over phase 2 and
       phi1_peak_mv, out1_err_mv, inp_err_uv and peak_6db_mv beside them.
   * - R2
     - Counter and synchroniser on the free-running clock cost about 0.12 uA a flop, which puts
       power-down at 2.2 to 2.4 uA at ff_hot.
     - serious
     - Only the two synchroniser flops and the clock gate see the free-running CLK. Everything
       else runs on the gated ACLK.
     - powerdown at 125 C at every corner (row powerdown_current).
   * - R3
     - A whole-macro run was planned at 8 CPU minutes, but device count and time points give
       about 14, and both polarities in one deck would near the 30 minute limit of one run.
     - serious
     - One DC polarity a run, three mismatch samples, faults aimed at short benches only. The
       first whole-macro run measures its time points a clock.
     - CPU time and time points of the conversion run at tt, and CI's total time, in the README.
   * - R4
     - The INP network's C3 placed on OUTN is pushed the wrong way, and OTA1 must supply about
       four times the charge of a plain integrator.
     - minor
     - Each C3 sits on the output that moves with its bottom plate (INP's C3 on OUTP).
     - Planted fault tests/faults/c3_on_outn.patch against vg_peak.
   * - R5
     - With VDDA up and VDDL absent, cross-coupled shifters can power up with BIAS_EN high, and
       the macro then draws about 180 uA.
     - minor
     - The BIAS_EN and RST shifters are ratioed, with a single stable state when VDDL is absent
       (BIAS_EN low, RST high), and their pull-downs are in series with a device gated by VDDL.
       The ACLK shifter is held low while BIAS_EN is low.
     - powerdown prints idd_novddl_ua with VDDL at 0 V, held to 2 uA by the project row
       powerdown_novddl.
   * - R6
     - A 1 us averaging window holds 5 or 6 of each clock edge, so the power-down figure moves
       by 7 to 9 %.
     - minor
     - The current is averaged over 10 whole clock periods, rising edge to rising edge.
     - scripts/measure.py and its tests (tests/test_measure.py).
   * - R7
     - Runs that end in different integrator states differ by up to 1.24 % of full scale in the
       256-bit mean with no modelling error, against the 1.5 % agreement row.
     - minor
     - After each conversion run, the model runs on the run's own DC input for its 256 bits, from
       both integrators at zero with bit 0 on the first valid bit, with parameters from block runs
       on that run's netlist and corner (scripts/model_agreement.py).
     - conversion prints model_diff_pct at every corner and dcin (row model_agreement), and
       model_leading_equal_bits beside it.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - C3 enters phase 2 at VCMO while OUT1 sits at VCMO + w1, so the summing node jumps by about
       0.39 w1 before the OTA reacts. With alternating bits at zero input w1 stays small and the
       row read low. At k1 = 1/4 with w1 walked to its -6 dBFS extremes, vg_step gave 148 mV at
       tt against 53 mV for the alternating steps alone.
     - serious
     - k1 = 1/8 (C2 = 40 units, C3 resized, a1 = a2 = 16), which halves w1. peak_mv is now the
       worst phase 2 peak over alternating full-scale steps and steps taken with w1 preset to
       its -6 dBFS extremes, both signs. vg_step reads 53.1 mV at tt, 54.4 mV at ss_cold and
       70.1 mV at ff_hot (schematic).
     - vg_step at every corner (row vg_peak).
   * - S2
     - A start-up circuit triggered by the BIAS_EN edge stays dead after a supply ramp with
       BIAS_EN high, and a 1 % band around a leakage-only final value passes at once.
     - serious
     - The start-up device is driven by level, not by an edge. Both cases are judged against one
       reference, the current after a BIAS_EN step, which must exceed 5 uA. The bench fails if
       the supply-ramp case ends more than 5 % away from it.
     - bias_start at every corner (row bias_startup).
   * - S3
     - Vout over Vvg measured with C2 connected includes C2's feedforward zero and its full load,
       so even a single-pole OTA reads 58 degrees of phase margin instead of 90.
     - serious
     - Both integrators bring their OTA gates (GP, GN) and CMFB gate out apart from the summing
       and sense nodes, and the macro level joins them. The return ratio is measured with a
       Middlebrook probe at that joint, for the differential and the common-mode loop.
     - ota1_loop and ota2_loop at every corner (rows ota1_pm, ota1_cm_pm, ota2_pm, ota2_cm_pm).
   * - S4
     - With VDDL up and PD released, the sequencer counts its 64 clocks and raises DVALID while
       VDDA is still at 0 V, so the integrators start later without a reset.
     - minor
     - The port table states that PD must stay high until both VDDA and VDDL are in range, and
       must be asserted again if either supply leaves its range.
     - A usage rule, so no bench covers it. The README port table carries it.

Review of the first landing
---------------------------

The landed netlists, benches and CI run were read again, and stopped runs were rerun from copies
of their run folders. Figures in the last column come from the CI run named in the README unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Conversion at ss_cold and -0.6 V stopped 3.5 ns after a CLK falling edge on trapezoidal
       ringing. With gear, one run (tt, -0.6 V, mismatch sample 2) still stopped at the exact
       start of a CLK source edge, where Newton found no solution at any step.
     - serious
     - The decks use the configuration's gear. The second stop was a NaN in a kit gate driven
       straight by the corner of the ideal clock ramp, and the fixture now drives its kit buffers
       through 1 kOhm (doc/failures.rst). The stopped case converts to the end at 0.00 %FS.
       Two runs at ss_cold then stopped during a latch regeneration 2 to 4 ns after a CLK falling
       edge, and looser tolerances made runs at tt stop at the comparator decision. The conversion
       decks post breakpoints at every P1, ACLK and LATCH edge and copy each latch's differential
       voltage onto a probe capacitor, so the step stays short while a latch decides
       (doc/failures.rst).
     - Every whole-macro run of CI, at every corner and mismatch sample.
   * - L2
     - A conversion run cost 40 to 44 CPU minutes, and the runs of CI about 540, past the
       120-minute limit on a 2-core machine.
     - serious
     - The conversion runs co-simulate the sequencer's gate-level netlist in Icarus through
       d_cosim, with kit cells at transistor level where the logic drives an analog block, and
       the fixture loads DOUT and DVALID with kit inverter inputs. One run at tt then took
       16.9 CPU minutes. int1 now has few wide fingers (88 extracted MOS instead of 164), and the
       whole-macro decks run at reltol 2e-3 with a 10 ns step limit between edges, with the step
       control of L1 in the conversion decks.
     - The README's CPU figures and `make seq-compare`, which compares the two views bit for bit.
   * - L3
     - vg_step, ota1_loop and ota2_loop ran on an ideal 10 uA and fixed VCMI and VCMO at every
       corner, 32 % more OTA current at ss_cold than the macro gives.
     - serious
     - The three benches instantiate the bias cell with BIAS_EN high and take IB, VCMI, VCMO and
       VCMC from it.
     - vg_step, ota1_loop and ota2_loop at every corner.
   * - L4
     - bias_start loaded IB1 with 4 um2 of PMOS gate against about 928 um2 in the macro, and did
       not look at VCMI, VCMO and VCMC, which took 12.5 to 17.2 us to reach 1 mV.
     - minor
     - The bench loads IB1 and IB2 with the integrators' own mirror devices and holds the three
       levels to 1 mV. The divider units went from 100 to about 28 kOhm.
     - bias_start at every corner (row bias_startup).
   * - L5
     - PD was released only once, after the supply ramps.
     - minor
     - wakeup converts after DVALID, asserts PD in mid-conversion, checks that DVALID falls within
       a clock, releases PD again and takes the worse of the two wake-ups.
     - wakeup at every corner (row wakeup), with dvalid_fall_ns and idd_logic_ua printed.
   * - L6
     - Power-down read 1.96 uA at ff_hot against 2 uA.
     - minor
     - PD stops the clock ahead of the synchroniser and clock gate. The fixture's drivers and
       loads run from a supply of their own, printed apart as idd_driver_ua and still counted in
       idd_ua, which errs on the safe side (doc/failures.rst).
     - powerdown at every corner at 125 C, with idd_vdda_ua, idd_vddl_ua and idd_driver_ua
       printed.
   * - L7
     - vg_step repeats the same measurement lines for each of its windows.
     - minor
     - vg_step writes its waveform table, and measure.py computes its figures from it, as for
       conversion.
     - tests/test_vg_step.py, with known peaks, charges and kicks, both sides swapped, and
       missing or garbled inputs.
   * - L8
     - The VDDL-absent case no longer drove CLK and PD, while the row's description said it did.
     - minor
     - powerdown runs the VDDL-absent case with the drivers unpowered and with them on a supply
       that stays up, and holds the worse to the row. The row's description says so.
     - powerdown at every corner (row powerdown_novddl).
   * - L9
     - No bench held the comparator-to-DAC budget, which by hand was close at ss_cold.
     - minor
     - dac_timing times D and DB against the start of the P2D rise with 0.85 mV at the
       comparator, of both signs, with the macro's loads.
     - dac_timing at every corner (project row dac_timing), and at the four crossings of
       `make crossings`, where a stop with a 0.5 ns step limit sent it back to 0.1 ns.
   * - L10
     - vg_step's C4 stand-in was 0.7 pF a side against int2's 0.4 pF, and its bit moved 2.5 ns
       after ACLK fell.
     - minor
     - vg_step loads OUT1 with two 0.2 pF units a side and int2's switches, and moves its bit
       4.5 ns after ACLK falls, the ss_cold figure of dac_timing plus the ACLK buffer.
     - vg_step at every corner.
   * - L11
     - measure.py averaged whatever the table held, whether or not the run reached its end.
     - minor
     - Every deck writes its stop time beside its table, and measure.py fails on a missing or
       malformed stop file or a table that ends early.
     - tests/test_measure.py, with truncated and garbled cases in tests/cases/.

Review of the corners and int1 landings
---------------------------------------

The landed cells, benches, layout script and sign-off files were read again, the CI run was
repeated on a clean clone, and a conversion run's CPU time was taken apart on copies of its run
folder. Figures in the last column come from the CI run named in the README unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - In reset both integrators tied each output to VCMO and each summing node to VCMI with the
       common-mode loops open, so each OTA's imbalance flowed into the divider. VCMO sat 229, 105
       and 435 mV low at tt, ss_cold and ff_hot and needed about 15 clocks after RST fell. The
       block benches hid it with behavioural clamps.
     - serious
     - Reset shorts OUTP to OUTN and VGP to VGN, and the shorted summing nodes are held at VCMI,
       which carries no DC current. The CMFB keeps running on the phases. vg_step and dac_timing
       lose their clamps and start in power-down with the 64 reset clocks of the macro.
       bias_start loads the references with the real int1, int2 and qsum in reset.
     - wakeup prints ref_err_mv at every corner (project row ref_err_mv), bias_start (row
       bias_startup), vg_step and dac_timing.
   * - N2
     - The ff_hot wake-up read 70.25 clock periods instead of 66.25. With reltol 2e-3 and a 10 ns
       step limit, the first step of a CLK source edge after a long step flipped count_0 and
       release_sync_0 of the transistor-level sequencer with no clock at the flop.
     - serious
     - Every whole-macro deck runs at reltol 1e-3 (benches/tolerance.inc). wakeup fails unless
       DVALID comes exactly 67 CLK edges after each release.
     - wakeup and seq_count at every corner (rows wakeup and wakeup_gates), and tests of the
       count in tests/test_measure.py.
   * - N3
     - The crossings simulated int1's bare schematic, which lost its wire loads when int1 was
       drawn, so crossing_vg_peak was judged on a netlist that is neither view.
     - serious
     - crossings/crossings.toml gives int1's layout, so the crossings simulate the extraction.
     - `make crossings`, recorded in doc/crossings.rst.
   * - N4
     - Each phase complement came one inverter after its phase, 144 to 170 ps late, so the
       summing-node dummies of int1 cancelled nothing while the P2 switches closed.
     - serious
     - Each phase driver sits behind an always-on pass gate that matches the complement's extra
       inverter, and the pass gates are sized for the macro's line loads.
     - dac_timing prints skew_ps at every corner (project row skew_ps), and vg_step prints
       cm_kick_p2_mv and cm_kick_p2d_mv.
   * - N5
     - CI took 96 of its 120 minutes before the model and the flow were added.
     - serious
     - wakeup co-simulates the sequencer, and seq_count keeps a short transistor-level run of it.
       DL is loaded by one kit gate input. The comparator rests precharged through reset.
       dac_timing and vg_step take the whole-macro step control with a 10 ns limit between
       edges. xtrtol 10 and a conversion deck without the latch probes were tried on cuts at tt
       and not kept. CI of 0438b04 then took 116 minutes here and did not finish inside 120 on
       the machine that ran it, so conversion runs at reltol 2e-3, which the co-simulated
       sequencer allows, and ends 1.2 periods after its last bit (doc/failures.rst).
     - CI's wall and CPU time in the README. cpu_budget stays in signoff/pending.
   * - N6
     - `make main` stopped on a clean clone because the int1 layout was not built.
     - minor
     - main, seq-compare and crossings build the layout first.
     - A clean clone, `make main`.
   * - N7
     - The documents said that powerdown idd_ua holds the macro alone, while measure.py adds the
       fixture's driver supply.
     - minor
     - The documents say that idd_ua counts the driver supply, which errs on the safe side.
     - Row L6 above and doc/failures.rst.
   * - N8
     - The README labelled the power-down rows as schematic, while the deck simulates the
       extracted int1.
     - minor
     - The README labels each row with the view its deck simulates.
     - The README results table.
   * - N9
     - bias_start's second case kept int1's old finger counts.
     - minor
     - Both cases instantiate the present int1, int2 and qsum, and hold D high and DB low as the
       comparator leaves them through reset. With D toggling every clock, as the bench first had
       it, VCMI alternated by about 1 mV from one clock period to the next and IB1 carried 1 ns
       spikes just over its band, which missed bias_startup at ss_cold and at three crossings
       (doc/failures.rst).
     - bias_start at every corner and at the crossings.
   * - N10
     - The cpu_budget reason said that a conversion ran alone, while the README said alone for
       15 minutes, and named no machine.
     - minor
     - The reason gives each CPU figure with its run and the machine's load.
     - signoff/pending.
