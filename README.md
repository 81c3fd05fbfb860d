# nelka-sigma

nelka-sigma is a second-order, single-bit, discrete-time delta-sigma modulator macro on IHP
SG13G2 for sensor interfaces. It samples at 5.12 MHz with an oversampling ratio of 256 (10 kHz
band), takes a ±1.2 V differential input against a 1.2 V reference, runs from 3.0 to 3.6 V over
-40 to 125 °C, and has a power-down pin with a defined wake-up. The first integrator uses passive
charge compensation: a replica of its input network, C3 = C1 (1 + CL/C2) / (1 - C1/C2), delivers
the integration charge from the input driver, so the OTA only settles a residue (M. Kareppagoudr, "Switched Capacitor Circuit
Techniques for High Performance CMOS Analog Circuits", PhD dissertation, Section 4.2).

```
          +--------------------------------------------------------------+
 INP ---->| int1 -----> int2              qsum: u + 16 w1 + 16 w2        |
 INN ---->| C1 DAC  w1   k2 = 1/2   w2 --> SP/SN --> comp --+--> DL      |
 VREF --->| C2, C3                                          |            |
          |   ^  k1 = 1/8                                    |            |
          |   +----------------- D, DB (bit) ----------------+            |
          |                                                               |
 CLK ---->| nelka_seq (VDDL) --ACLK, BIAS_EN_L, RST_L--> clkgen (VDDA)    |---> DOUT
 PD  ---->|   sync, clock gate, 64-clock reset, DOUT register   phases    |---> DVALID
          |                                   bias: IB1 IB2 VCMI VCMO VCMC |
          +--------------------------------------------------------------+
```

The loop is the low-distortion feedforward structure, with NTF = (1 - z^-1)^2 and STF = 1:

    w1[n+1] = w1[n] + k1 (u[n] - v[n])      k1 = 1/8
    w2[n+1] = w2[n] + k2 w1[n]              k2 = 1/2
    y[n]    = u[n] + 16 w1[n] + 16 w2[n],   v[n] = sign(y[n])

## Results

The datasheet, with every row's figure at each corner and the plots, is doc/datasheet.rst.

The figures below come from the run of .ci/run on a clean clone of commit c7c9064 on 2026-12-25
(`signoff run` on signoff/nelka_sigma.toml and signoff/int1.toml), which ended SIGNOFF PASS for
both. The CI run of d071f9c, with the same design and decks, ended SIGNOFF PASS as well and gave
every value of signoff's values.csv the same. The design and decks of this commit are those of
both runs. int1 is drawn, and every bench that uses it simulates its extracted layout
(capacitance only). The other blocks are schematics with estimated wire loads. SNDR comes from the
behavioural model (doc/model.rst), whose parameters the model bench takes from block runs at the
same corner. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, slow R and C) and ff_hot (3.6 V,
125 C, fast R and C), and the power-down rows run at 125 C at every corner. signoff/pending lists
what is not met.

| row (limit) | source | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| SNDR in 10 kHz at -6 dBFS, sndr (at least 84 dB) | model, parameters from extracted int1 and schematic blocks; OTA1 noise estimate low, so optimistic | 91.08 | 92.54 | 89.83 | met |
| the same, sndr_stretch, stretch (at least 90 dB) | model; OTA1 noise estimate low, so optimistic | 91.08 | 92.54 | 89.83 | missed at ff_hot, gates nothing |
| model against transistors on the 256-bit mean at +0.6 / -0.6 V, model_agreement (at most 1.5 %FS) | model and extracted int1 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | met |
| 256-bit mean error at +0.6 / -0.6 V DC, dc_mean (at most 2 %FS) | extracted int1 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | met |
| the same at tt, dc_mean_tt (at most 2 %FS) | extracted int1 | 0.00 / 0.00 | | | met |
| the same over 3 mismatch samples at tt, dc_mean_mismatch (at most 2 %FS) | extracted int1 | 0.00 in all six runs | | | met |
| supply current while converting at tt, supply_current (at most 330 uA) | extracted int1 | 280.4 / 280.5 | | | met |
| power-down current at 125 C, powerdown_current (at most 2 uA) | extracted int1 | 0.326 | 0.106 | 1.406 | met |
| power-down at 125 C with VDDL at 0 V, worse of drivers off and on, powerdown_novddl (own row, at most 2 uA) | extracted int1 | 0.016 | 0.009 | 0.044 | met |
| wake-up, PD release to DVALID, worse of two, wakeup (at most 20 us) | extracted int1, sequencer co-simulated | 12.94 | 12.94 | 12.94 | met |
| the same with the sequencer as kit transistors, wakeup_gates (own row, at most 20 us, exact count) | schematic (sequencer and clkgen) | 12.94 | 12.94 | 12.94 | met |
| worst reference error at DVALID, ref_err_mv (own row, at most 5 mV) | extracted int1 | 1.69 | 1.12 | 2.24 | met |
| first-integrator virtual-ground peak, vg_peak (at most 80 mV) | extracted int1 | 42.7 | 31.3 | 51.4 | met |
| first-OTA net charge per step, ota1_charge, stretch (at most 10 %) | extracted int1 | 10.9 | 10.9 | 10.8 | missed, gates nothing |
| first OTA DC gain, ota1_gain (at least 60 dB) | extracted int1 | 78.6 | 76.2 | 79.4 | met |
| first integrator loop phase margin, ota1_pm (at least 60 deg) | extracted int1 | 92.5 | 93.1 | 92.0 | met |
| first OTA common-mode phase margin, ota1_cm_pm (at least 45 deg) | extracted int1 | 91.2 | 91.2 | 91.1 | met |
| second integrator loop phase margin, ota2_pm (at least 60 deg) | schematic | 90.8 | 90.7 | 91.0 | met |
| second OTA common-mode phase margin, ota2_cm_pm (at least 45 deg) | schematic | 91.0 | 91.1 | 91.1 | met |
| bias start-up, current within 1 % and VCMI, VCMO, VCMC within 1 mV, bias_startup (at most 10 us) | extracted int1 in reset | 4.88 | 5.86 | 4.30 | met |
| bit held at the DAC gates before P2D rises, dac_timing (own row, at least 0 ns) | extracted int1 | 2.29 | 2.59 | 2.17 | met |
| worst skew of a phase and its complement, skew_ps (own row, at most 50 ps) | extracted int1 | 8.5 | 19.6 | 24.2 | met |
| sequencer testbench and reset tests, seq_bench (no failure) | logic, RTL and gate level | 0 | | | met |
| worst setup slack at the slow corner with 5 % derate, seq_setup (at least 0 ns) | logic, stock OpenROAD flow | 48.90 | | | met |
| worst hold slack at the fast corner with 5 % derate, seq_hold (at least 0 ns) | logic, stock OpenROAD flow | 0.13 | | | met |
| routing DRC violations after the stock flow, seq_route (none) | logic, stock OpenROAD flow | 0 | | | met |
| C1 over C2 of int1, int1_k1 (own row, 0.1225 to 0.1275) | extracted int1 | 0.1251 | 0.1251 | 0.1251 | met |

The model's SNDR peaks at -5 dBFS with 91.4, 92.8 and 90.6 dB at tt, ss_cold and ff_hot (`make
model-plots` on that run's model folders, in 5 dB steps). The model bench prints every parameter it
used; the OTA1 noise in it is an estimate from .noise. Its in-band part comes from a probe that
drives both OTA1 gates in antiphase from one source, so it counts half of the differential input
noise (a quarter of its power), and the estimate and the SNDR figures are optimistic
(doc/model.rst). In the conversion runs the model and the transistors gave the same 256-bit mean in
all twelve runs, with the first 16 to 41 bits equal. supply_current read 279.4 uA in the CI run of
0438b04, when the conversion deck ran at reltol 1e-3; at 2e-3 it reads 1 uA more.

supply_current holds VDDA and every transistor-level part on VDDL, including the fixture's CLK and
PD buffers. The co-simulated sequencer draws nothing in it. The logic's VDDL current while it
counts comes from seq_count, a short run of the sequencer alone as kit transistors with clkgen on
its outputs: 2.37 uA at tt, 2.04 uA at ss_cold and 4.32 uA at ff_hot over the 64 reset clocks (the
CI run). powerdown idd_ua adds the supply of the fixture's CLK and PD buffers and output loads
(idd_driver_ua, 0.147 uA at ff_hot) to VDDA and VDDL, so it errs on the safe side.

vg_step prints the summing-node common-mode kick at the P2 edge and from the P2D edge beside its
peak: cm_kick_p2_mv is 9.1, 7.6 and 9.5 mV and cm_kick_p2d_mv 24.5, 17.8 and 33.2 mV at tt, ss_cold
and ff_hot. With the phase complements one inverter late, the P2 kick read 21.3 mV at tt
(`signoff sim` of the same bench before the new phase drivers). Both block benches, vg_step and
dac_timing, start in power-down and run the macro's 64 reset clocks before they measure, with no
clamp on any reference. At DVALID the references sit within 2.24 mV of the level they settle at
in conversion, because the integrators' reset no longer draws on them.

int1 passes DRC with no violation and LVS, and its extraction passes int1_k1 (signoff/int1.toml,
SIGNOFF PASS in the same run). Its large devices have few wide fingers. Every planted fault is
caught in the same run (faults PASS):

| fault | slip | caught by |
|---|---|---|
| tests/faults/c3_on_outn.patch | int1's C3 networks crossed in schematic and layout | vg_peak, 362 to 421 mV at the three corners |
| tests/faults/int2_c4_units.patch | int2's C4 drawn with C5's four units a side | sndr on the model, 55.2 to 58.8 dB |
| tests/faults/seq_reset_63.patch | a 63-clock reset count in the RTL | seq_bench, 19 failures |
| tests/faults/int1_c3_on_c1.patch (signoff/int1.toml) | the INP side of int1's C3 drawn onto the C1 top-plate net | LVS of int1 |

![int1 layout](doc/int1_layout.png)

### Run time

The CI run of c17d17e on 2026-12-26, on a clean clone with an empty HOME, alone on this session's
8-core machine, ended SIGNOFF PASS for int1 and for nelka_sigma (24 of 24 rows, 3 of 3 faults)
with exit code 0, and every figure of the results table read the same. Its decks differ from those
of d071f9c in one comment. It took 39 min 53 s wall and 265 CPU minutes (15770 s user and 104 s
system under /usr/bin/time, 663 % of the CPU); signoff's benches took 2094 s and the faults 221 s.
Whether it had the machine of the run below is not known here, so the two runs' times are not
compared.

The CI run before it, on a clean clone of d071f9c on 2026-12-25 with an empty HOME, ended SIGNOFF
PASS for int1 and for nelka_sigma (24 of 24 rows, 3 of 3 faults) with exit code 0. It took 1 h 33
min wall (5609 s) and 647 CPU minutes (38672 s user and 169 s system under /usr/bin/time) on that
session's 8-core machine, with nothing else running and eight simulations at a time; /usr/bin/time
put its share of the CPU at 692 %. `signoff run` on nelka_sigma took 84 minutes for its benches
(5040 s) and 8 minutes for the three planted faults (466 s); set-up, the 196 unit tests and int1
took the other 2 minutes. The CI run of c7c9064 on the same machine earlier that day took 1 h 48
min and 745 CPU minutes with the same decks, and its landing reported CI passed in 5851 s on the
machine that ran it; the same machine thus varied by about 13 % between two runs on one day. CI is
inside its 120 minutes on an 8-core machine, but far over the 60-minute target and the 180
CPU-minute budget: at 647 CPU minutes a 2-core machine would need over five hours. cpu_budget stays
in signoff/pending.

Wall time of each run in the CI run of d071f9c, from the times of its run folder's files:

| run | wall time | note |
|---|---|---|
| conversion, 12 runs | 32 to 38 min | reltol 2e-3, 293 to 310 time points a clock (392 to 413 at 1e-3), sequencer co-simulated, model agreement after each; eight at a time, then four |
| wakeup, 3 runs | 22 to 27 min | sequencer co-simulated, two wake-ups each, reltol 1e-3 |
| bias_start, 3 runs | 11 min | real int1, int2 and qsum in reset on the references |
| seq_count, 3 runs | 11 min | sequencer as kit transistors, 2 ns step limit |
| dac_timing, 3 runs | 7 to 9 min | whole-macro step control, 10 ns between edges |
| vg_step, 3 runs | 5 to 6 min | no operating point, supply ramp in power-down, step restart at each ACLK edge |
| powerdown, 3 runs | 1 to 2 min | transistor-level sequencer, 125 C |
| model, 3 runs | 1 min | block runs at the corner and 2^16 clocks of the model |
| seq_flow | 1 min | stock OpenROAD flow, one thread |
| faults | 8 min | c3_on_outn (vg_step), int2_c4_units (model) and seq_reset_63 (seq_bench) at every corner they touch, after the benches |

The twelve conversions set CI's length: they fill the eight cores twice, and the planted faults
run after them. Each bench carries a time-out that makes signoff start the longest runs first. A
conversion run at tt took 36.3 CPU minutes with `signoff sim` and four to six runs on the machine
(doc/failures.rst). CPU figures are only compared within one machine and one run. Every figure
here is a benchmark recorded here, not a timed test.

The two views of the sequencer were compared again on 2026-12-25 (the steps of `make seq-compare`,
with the co-simulated view taken from the CI run of c7c9064). The gate view, the sequencer as kit
transistors, stopped with "timestep too small" at 38.38 us, exactly at the start of a CLKIN source
ramp 119 bits after DVALID, so `make seq-compare` does not finish with the present decks
(doc/failures.rst, signoff/pending seq_compare). Over those 119 bits both views gave the same
first-bit time and the same first 69 bits, and 25 bits differed from bit 69 on, like the
idle-pattern phase drift seen before between tolerances. With the decks of commit cb1c7d1 the gate
view ran to the end: 192 ones in 256 bits in both views, and 80 bits differed from bit 29 on.

doc/crossings.rst is from the `make crossings` run of 2026-12-25 on the design of commit 7ab8fe3,
with int1 extracted. dac_timing was run again at the four crossings with the deck of commit 0438b04
and vg_step with the deck of commit c7c9064, the present one (`signoff sim crossings/crossings.toml
vg_step -j 4`, and the same for dac_timing), and their run folders took the place of the earlier
ones before the report was written. Since 7ab8fe3 the other crossing decks have changed only in
one line of ota1_loop that writes its loop gain for the plot.
Every crossing meets its rows, except the stretch row ota1_charge, which is missed at the sign-off
corners too. bias_start reads 5.86, 4.30, 5.27 and 4.30 us at ss_hot_lv, ff_hot_lv,
ff_passives_wcs and ss_passives_bcs, vg_step 37.5 to 44.8 mV with common-mode kicks of 7.4 to 9.4 mV
at the P2 edge and 15.2 to 25.4 mV from the P2D edge, and dac_timing 2.23 to 3.84 ns of margin and
13.3 to 29.2 ps of skew.

## Macro ports

| port | direction | level | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | 0 V | analog, logic and reference ground (one net) |
| INP, INN | input | 0 to 1.2 V, common mode 0.6 V | differential input, ±1.2 V full scale |
| VREF | input | 1.2 V | DAC reference against VSS |
| CLK | input | VDDL | 5.12 MHz sampling clock |
| PD | input | VDDL | power-down, high active, asynchronous |
| DOUT | output | VDDL | bitstream, 1 for a positive decision, valid at the rising edge of CLK |
| DVALID | output | VDDL | high once the 64 reset clocks after PD release have passed |

PD must be high while either supply ramps, and must stay high until both VDDA and VDDL are in
range. If either supply leaves its range, PD must be asserted again before the next conversion.
The sequencer runs from VDDL alone, so a release with VDDA absent would count out the reset
and raise DVALID over an unpowered analog part.

## Blocks

| block | file | contents |
|---|---|---|
| int1 | cells/int1.sp, layout/int1.py | folded-cascode OTA (PMOS input), SC CMFB, C1 with the DAC switches, C2, the C3 compensation network, reset that shorts the outputs and the summing nodes; drawn, and simulated from its extracted layout |
| int2 | cells/int2.sp | folded-cascode OTA, SC CMFB, C4, C5, reset that shorts the outputs and the summing nodes |
| qsum | cells/qsum.sp | passive feedforward sum on unit capacitors (1 : 16 : 16) |
| comp | cells/comp.sp | StrongARM comparator, NAND SR latch held by BIAS_EN in power-down, bit down-shifter to VDDL |
| clkgen | cells/clkgen.sp | ACLK level shifter, non-overlapping phases with delayed copies, each phase and its complement from matched drivers with aligned edges, LATCH held low in reset, BIAS_EN and RST shifters |
| bias | cells/bias.sp | beta multiplier on rppd with start-up, OTA currents, VCMI, VCMO and VCMC |
| nelka_seq | rtl/nelka_seq.sv | wake-up sequencer, clock gate and buffer for ACLK, DOUT register, synthesised onto sg13g2_stdcell |
| macro | top/nelka_sigma.sp | connects the blocks, with estimated wire loads, in two views: the sequencer as kit transistors (nelka_sigma) or co-simulated (nelka_sigma_cosim, top/nelka_seq_cosim.sp) |

## Running

Two commands do all set-up and work on a fresh machine of the project's kind (the tools and the
IHP SG13G2 kit in $PDK_ROOT come with the machine):

    make main            # the whole macro converting a DC input at tt, prints the bit mean
    make test            # CI: set-up, build, own tests, signoff run on each configuration

`make main DCIN=-0.6` converts another DC level (volts, differential). Other targets:

| target | what it does |
|---|---|
| `make layout` | draws int1 into build/layout/int1.gds with KLayout from the kit's PCells |
| `make layout-png` | writes doc/int1_layout.png from that GDS |
| `make seq-compare` | one conversion at tt with each view of the sequencer, and the 256 bits compared (about two hours; the gate view now stops at 38.38 us, signoff/pending seq_compare) |
| `make crossings` | the shortest bench of each block at the crossings of the ranges, written to doc/crossings.rst |
| `make model` | builds the behavioural model into build/model with Verilator (doc/model.rst), which the unit tests also build on their own |
| `make datasheet SPEC=... RUN=...` | writes doc/datasheet_table.rst from a sign-off run's spec folder, named by RUN |
| `make plots SPEC=... RUN=...` | the vg_step, wake-up and OTA1 loop plots of doc/datasheet.rst from the tt runs of that folder, and the layout image |
| `make model-plots MODEL_RUN=... RUN=...` | the model's spectra and SNDR against input level, rerun from each corner's model.params |

The project needs `signoff`, the sign-off command installed on the machine. Only its verdict SIGNOFF PASS (the last
line of `signoff run`) is signed off. SIGNOFF OPEN means that every item still failing is on
the pending list, signoff/pending, which CI prints.

### Sequencer testbenches

The sequencer logic has its own testbenches in tests/seq, apart from the analog benches.
`python3 scripts/seq_bench.py` synthesises a copy of the RTL with scripts/synth_seq.ys, runs the
three benches below and prints each bench's failures and their sum as its last line
(`failures = N`). It works in $SIGNOFF_DIR under signoff and in build/seq-bench otherwise, and
writes nothing else in the tree. It exits 0 once every bench has run, and 2 when a tool is
missing or a bench does not finish. It also needs Verilator 5, which `make setup` checks for.
`python3 scripts/seq_flow.py` runs the stock OpenROAD flow on the sequencer with its work folder
under $SIGNOFF_DIR (doc/sequencer.rst). Both are the command benches seq_bench and seq_flow.

| bench | simulator | design | checks |
|---|---|---|---|
| tests/seq/seq_tb.sv | Verilator | RTL | clear by PD between clock edges, the edge of BIAS_EN_L, ACLK, RST_L and DVALID after each release, 64 ACLK clocks with RST_L high, DOUT bit for bit against a behavioural loop, PD in a conversion and in the reset count, release pulses shorter than a clock |
| tests/seq/reset_tb.sv | Icarus | RTL | PD high from time zero, no X or Z on any output from 1 ns on (sampled twice a clock and at every output change), DVALID on the 67th CLK edge after a release in either phase |
| tests/seq/reset_tb.sv | Icarus | nelka_seq_gl.v from that synthesis | the same |

DVALID rises on the 67th rising edge of CLK after a release in either phase of CLK.
tests/test_seq_bench.py runs the benches on the design, on a copy with
tests/faults/seq_reset_63.patch, which must fail, and on a copy whose RTL clears on PD without
the simulation delay, which must fail too.
