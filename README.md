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

The figures below come from one run of .ci/run on a clean clone on 2026-12-24 (`signoff run` on
signoff/nelka_sigma.toml and signoff/int1.toml), unless a row says otherwise. int1 is drawn, and
every bench that uses it simulates its extracted layout (capacitance only). The other blocks are
schematics with estimated wire loads. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, slow R
and C) and ff_hot (3.6 V, 125 C, fast R and C), and the power-down rows run at 125 C at every
corner. The model does not exist yet, so there is no SNDR figure. signoff/pending lists what is
not met or not built.

| row (limit) | source | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| 256-bit mean error at +0.6 / -0.6 V DC, dc_mean (at most 2 %FS) | extracted int1 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | met |
| the same at tt, dc_mean_tt (at most 2 %FS) | extracted int1 | 0.00 / 0.00 | | | met |
| the same over 3 mismatch samples at tt, dc_mean_mismatch (at most 2 %FS) | extracted int1 | 0.00 in all six runs | | | met |
| supply current while converting at tt, supply_current (at most 330 uA) | extracted int1 | 266.6 / 266.5 | | | met |
| power-down current at 125 C, powerdown_current (at most 2 uA) | schematic | 0.357 | 0.118 | 1.435 | met |
| power-down at 125 C with VDDL at 0 V, worse of drivers off and on, powerdown_novddl (own row, at most 2 uA) | schematic | 0.032 | 0.023 | 0.061 | met |
| wake-up, PD release to DVALID, worse of two, wakeup (at most 20 us) | extracted int1 | 12.94 | 12.94 | 13.72 | met |
| first-integrator virtual-ground peak, vg_peak (at most 80 mV) | extracted int1 | 42.3 | 31.6 | 51.2 | met |
| first-OTA net charge per step, ota1_charge, stretch (at most 10 %) | extracted int1 | 11.9 | 12.0 | 12.1 | missed, gates nothing |
| first OTA DC gain, ota1_gain (at least 60 dB) | extracted int1 | 78.6 | 76.2 | 79.4 | met |
| first integrator loop phase margin, ota1_pm (at least 60 deg) | extracted int1 | 92.5 | 93.1 | 92.0 | met |
| first OTA common-mode phase margin, ota1_cm_pm (at least 45 deg) | extracted int1 | 91.3 | 91.2 | 91.2 | met |
| second integrator loop phase margin, ota2_pm (at least 60 deg) | schematic | 90.8 | 90.7 | 91.0 | met |
| second OTA common-mode phase margin, ota2_cm_pm (at least 45 deg) | schematic | 90.8 | 90.8 | 90.9 | met |
| bias start-up, current within 1 % and VCMI, VCMO, VCMC within 1 mV, bias_startup (at most 10 us) | schematic | 4.18 | 4.94 | 3.51 | met |
| bit held at the DAC gates before P2D rises, dac_timing (own row, at least 0 ns) | extracted int1 | 2.20 | 2.50 | 2.05 | met (0.5 ns step limit; see below) |
| C1 over C2 of int1, int1_k1 (own row, 0.1225 to 0.1275) | extracted int1 | 0.1251 | 0.1251 | 0.1251 | met |
| SNDR on the model, sndr (at least 84 dB) | model | | | | model not built |

supply_current holds VDDA and every transistor-level part on VDDL, including the fixture's CLK
and PD buffers. The co-simulated sequencer draws nothing in it. The logic's current while it
counts is idd_logic_ua of the wake-up bench, the whole VDDL supply during the 64 reset clocks with
the transistor-level sequencer and the fixture's buffers (2.36 uA at tt, 2.05 uA at ss_cold and 4.46 uA at
ff_hot in the CI run). ota1_loop and ota2_loop print loop unity-gain
frequencies of 8.6 to 10.5 MHz and 11.3 to 14.9 MHz over the corners.

int1 passes DRC with no violation and LVS with 181 devices and 27 ports matched, and its
extraction holds 3488 fF of wiring (signoff/int1.toml). It measures 294 by 352 um
(103,700 um2). Its large devices have few wide fingers, so the extracted netlist holds 88 MOS,
one a finger. The planted faults tests/faults/c3_on_outn.patch and
tests/faults/int1_c3_on_c1.patch are both caught in the same run.

![int1 layout](doc/int1_layout.png)

### Run time

The CI run on a clean clone of commit ca09fbc (2026-12-24, /usr/bin/time around .ci/run) took
1 h 25 min on 8 cores and 628 CPU minutes (37,695 s), with eight simulations at a time. It ended
with int1 SIGNOFF PASS and nelka_sigma SIGNOFF FAIL, because under the planted c3_on_outn fault
the vg_step run at ss_cold found no operating point, so the fault gave an error rather than a
failed vg_peak. vg_step now lets the operating point's transient fallback take 10 ns steps. With
that deck, `signoff sim` of vg_step on a patched copy reads vg_peak of 392, 416 and 359 mV at tt,
ss_cold and ff_hot (limit 80 mV), and vg_step without the fault gives the figures above to the
last digit. The whole of CI was not run again after that change, nor after dac_timing went back
to a 0.1 ns step limit (commit cb1c7d1).

Every whole-macro run of that CI run finished: 12 conversions, 3 wake-ups and 3 power-down runs.
The conversion decks take about 310 time points a clock at every corner, against 376 at the
default tolerance before, and int1 contributes 88 extracted MOS instead of 164.

| run | CPU time | note |
|---|---|---|
| one conversion at tt, step control and reltol 2e-3 | about 39 min | with 8 to 10 other runs on the machine; run alone it took about as long (two rows down) |
| two conversions at tt side by side on 2 cores | 35.4 min each | `taskset -c 6,7`, 36 min of wall time; other runs shared the machine for the first 25 min; same bits and figures as CI |
| one conversion at tt, present decks, 2026-12-24 | 37.2 min | run alone for its first 15 min, then beside up to five short runs; 312 time points a clock, 37 min of wall time, 119 MB |
| one conversion at tt, default tolerance, before these changes | 16.9 min | run alone |
| first 40 clocks at tt, co-simulated, default solver against KLU | 120 s against 115 s | 12,022 time points each; the decks keep the default solver |

At about 37 CPU minutes a conversion, the 15 whole-macro runs alone need some 270 minutes of
wall time on 2 cores, so CI's budget (180 CPU minutes, 120 minutes on a 2-core machine) is not
met, and neither is the 10-minute budget of one conversion. Why the 16.9-minute run of the
earlier decks cost less than half as much with more time points a clock was not found. cpu_budget
stays in signoff/pending.

Where the time goes, from copies of the CI run folder at tt and +0.6 V cut to the first 8 us
(2026-12-24): 48,007 Newton iterations for 12,334 time points, of which 2,678 were rejected, at
4.5 ms an iteration, 80 % of it loading the matrix. `perf record` over the first 4 us put 45 % of
the samples in the PSP model's evaluation and another 15 % in its Jacobian and the maths library
it calls, for the 346 MOS of the deck. The attempts so far: the co-simulated sequencer (the first
40 clocks from 305 to 112 CPU seconds), int1 with few wide fingers (164 extracted MOS to 88),
reltol 2e-3 with the step control (376 time points a clock to 312), KLU (120 against 115 s), and
abstol 1e-10 with vntol 10 uV, which took 7 % fewer iterations over the 8 us and no less CPU time
(215 against 214 s), so it was not kept.

The two views of the sequencer were compared bit for bit at tt and +0.6 V with the present
decks on 2026-12-24: the co-simulated run is the one alone above, the transistor-level run was
`signoff sim` of conversion_gates, and scripts/seq_compare.py compared them, as `make seq-compare`
does. Both gave 192 ones in 256 bits (0.00 %FS) and the same first-bit time (15.0393 us), but 80
bits differed, from bit 29 on, where the idle pattern of the half-scale input shifts phase; the
tolerance study below found the same with one view. The transistor-level view took 74.7 CPU
minutes (1 h 15 min of wall time) against 37.2 for the co-simulated one.

The tolerance study at tt and +0.6 V (before the int1 fingers were reduced) found that device
evaluation takes 81 % of a run and the matrix 15 %. A tight run (reltol 1e-4) and the default run
gave the same 0.00 %FS but differed in 52 of the 256 bits, and reltol 2e-3 differed from the
tight run in 74, all from bit 36 on, because the half-scale input switches between idle patterns
with the same mean. So no tolerance, the default included, reproduces the tight run's bits at
this input. The mean, which the rows judge, is the same in all three. Looser tolerances without
the step control stopped at comparator decisions (doc/failures.rst).

doc/crossings.rst is from the `make crossings` run of 2026-12-24 with the present decks (17 CPU
minutes, 7 min of wall time, 3 runs at a time). A first pass stopped dac_timing at ss transistors
with bcs passives with the 0.5 ns step limit; the bench went back to 0.1 ns and every run then
finished (doc/failures.rst). vg_step's peak_mv misses its 80 mV at ff transistors with wcs
passives (81.53 mV, schematic of int1), 75.3 mV before int1's fingers were reduced. That case
is open in signoff/pending (crossing_vg_peak), with the attempts tried on copies of the run in
doc/failures.rst. dac_timing's figures in the table come from the CI run with the 0.5 ns limit;
with 0.1 ns, `signoff sim` at tt gives 2.199 ns. The whole of CI was not run again with that deck
(below).

Every figure is a benchmark recorded here, not a timed test. Speed and CPU figures vary with
the machine's load.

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
| int1 | cells/int1.sp, layout/int1.py | folded-cascode OTA (PMOS input), SC CMFB, C1 with the DAC switches, C2, the C3 compensation network, reset; drawn, and simulated from its extracted layout |
| int2 | cells/int2.sp | folded-cascode OTA, SC CMFB, C4, C5, reset |
| qsum | cells/qsum.sp | passive feedforward sum on unit capacitors (1 : 16 : 16) |
| comp | cells/comp.sp | StrongARM comparator, NAND SR latch held by BIAS_EN in power-down, bit down-shifter to VDDL |
| clkgen | cells/clkgen.sp | ACLK level shifter, non-overlapping phases with delayed copies, BIAS_EN and RST shifters |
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
| `make seq-compare` | one conversion at tt with each view of the sequencer, and the 256 bits compared (about an hour) |
| `make crossings` | the shortest bench of each block at the crossings of the ranges, written to doc/crossings.rst |

 The project needs
`signoff`, the sign-off command installed on the machine. Only its verdict SIGNOFF PASS (the last
line of `signoff run`) is signed off. SIGNOFF OPEN means that every item still failing is on
the pending list, signoff/pending, which CI prints.
