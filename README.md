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

The figures below come from one run of .ci/run on a clean clone on 2026-12-23 and 24 (`signoff run` on
signoff/nelka_sigma.toml and signoff/int1.toml), unless a row says otherwise. int1 is drawn, and
every bench that uses it simulates its extracted layout (capacitance only). The other blocks are
schematics with estimated wire loads. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, slow R
and C) and ff_hot (3.6 V, 125 C, fast R and C), and the power-down rows run at 125 C at every
corner. The model does not exist yet, so there is no SNDR figure. signoff/pending lists what is
not met or not built.

| row (limit) | source | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| 256-bit mean error at +0.6 / -0.6 V DC, dc_mean (at most 2 %FS) | extracted int1 | 0.00 / 0.00 | 0.00 / run stopped at 39.07 us | 0.00 / 0.00 | not met: one run stops |
| the same at tt, dc_mean_tt (at most 2 %FS) | extracted int1 | 0.00 / 0.00 | | | met |
| the same over 3 mismatch samples at tt, dc_mean_mismatch (at most 2 %FS) | extracted int1 | 0.00 in all six runs | | | met |
| supply current while converting at tt, supply_current (at most 330 uA) | extracted int1 | 265.6 / 265.7 | | | met |
| power-down current at 125 C, powerdown_current (at most 2 uA) | schematic | 0.348 | 0.124 | 1.424 | met |
| power-down at 125 C with VDDL at 0 V, worse of drivers off and on, powerdown_novddl (own row, at most 2 uA) | schematic | 0.032 | 0.023 | 0.062 | met |
| wake-up, PD release to DVALID, worse of two, wakeup (at most 20 us) | extracted int1 | 12.94 | run stopped at 23.44 us | 12.94 | not met: a run stops |
| first-integrator virtual-ground peak, vg_peak (at most 80 mV) | extracted int1 | 42.3 | 32.6 | 50.3 | met |
| first-OTA net charge per step, ota1_charge, stretch (at most 10 %) | extracted int1 | 11.9 | 12.0 | 12.1 | missed, gates nothing |
| first OTA DC gain, ota1_gain (at least 60 dB) | extracted int1 | 78.0 | 75.6 | 78.8 | met |
| first integrator loop phase margin, ota1_pm (at least 60 deg) | extracted int1 | 92.6 | 93.1 | 92.0 | met |
| first OTA common-mode phase margin, ota1_cm_pm (at least 45 deg) | extracted int1 | 91.3 | 91.3 | 91.2 | met |
| second integrator loop phase margin, ota2_pm (at least 60 deg) | schematic | 90.8 | 90.7 | 91.0 | met |
| second OTA common-mode phase margin, ota2_cm_pm (at least 45 deg) | schematic | 90.8 | 90.8 | 90.9 | met |
| bias start-up, current within 1 % and VCMI, VCMO, VCMC within 1 mV, bias_startup (at most 10 us) | schematic | 4.18 | 4.94 | 3.51 | met |
| bit held at the DAC gates before P2D rises, dac_timing (own row, at least 0 ns) | extracted int1 | 2.23 | 2.53 | 2.09 | met |
| C1 over C2 of int1, int1_k1 (own row, 0.1225 to 0.1275) | extracted int1 | 0.1251 | 0.1251 | 0.1251 | met |
| SNDR on the model, sndr (at least 84 dB) | model | | | | model not built |

supply_current holds VDDA and every transistor-level part on VDDL, including the fixture's CLK
and PD buffers. The co-simulated sequencer draws nothing in it. The logic's current while it
counts is idd_logic_ua of the wake-up bench, the whole VDDL supply during the 64 reset clocks with
the transistor-level sequencer and the fixture's buffers (2.40 uA at tt and 2.06 uA at ss_cold in
`signoff sim` runs before this landing's last changes). ota1_loop and ota2_loop print loop unity-gain
frequencies of 8.6 to 10.5 MHz and 11.3 to 14.9 MHz over the corners.

int1 passes DRC with no violation and LVS with 181 devices and 27 ports matched, and its
extraction holds 3589 fF of wiring (signoff/int1.toml). It measures 347 by 311 um
(107,283 um2). The planted faults tests/faults/c3_on_outn.patch and
tests/faults/int1_c3_on_c1.patch are both caught in the same run.

![int1 layout](doc/int1_layout.png)

### Run time

The CI run took 1 h 9 min 47 s on 8 cores and 435 CPU minutes (26,096 s, /usr/bin/time around
.ci/run). That is past the 180 CPU minutes that keep a 2-core machine inside CI's 120 minutes, so
the budget stands in signoff/pending. That run ended SIGNOFF FAIL, because dac_timing stopped at tt
and the stopped dc_mean and wakeup runs were not yet on the pending list. Both were then listed,
and the dac_timing deck was mended. The second CI run below covers both changes.

| run | CPU time | note |
|---|---|---|
| one conversion at tt, sequencer co-simulated | 16.9 min | `make seq-compare`, run alone, 376 time points a clock; the budget is 10 min and is not met |
| one conversion at tt, sequencer as kit transistors | about 38 min | the same target |
| first 40 clocks at tt, co-simulated, default solver against KLU | 120 s against 115 s | 12,022 time points each; the decks keep the default solver |
| one wake-up run (about 200 clocks, sequencer as kit transistors) | about 30 min | CI run, wall time of the run with 8 runs at once, where a conversion at tt also took 29 min |

The two views of the sequencer were compared bit for bit at tt and +0.6 V (`make seq-compare`,
before the source impedance went into the fixture). Both give 192 ones in 256 bits and the same
first-bit time, but 28 bits differ, at positions 61 to 98 and 201 to 218, where the idle pattern
of the half-scale input shifts phase locally. The cause is not established.

We also measured where a conversion run's time goes, on copies of the sign-off deck at tt and
+0.6 V (schematic blocks with the extracted int1), with 5 to 13 other runs on the machine, so
runs are compared by time points and iterations. Over the first 40 clocks, device evaluation
takes 81 % of the time and the matrix 15 %, which is why KLU gains little. The extracted int1
holds 164 of the 422 MOS, because each finger is its own transistor, and 171 of the 263 MIM
units. Two thirds of the time points fall within 2 ns after an edge of CLK, ACLK, P1, P2 or
LATCH.

| change, first 40 clocks | time points tried | iterations |
|---|---|---|
| none | 20,063 | 69,886 |
| reltol 2e-3 | 15,236 | 53,677 |
| chgtol 1e-13 | 13,593 | 55,416 |
| trtol 10 | 17,788 | 62,729 |
| abstol 1e-10, vntol 1e-5, rshunt 1e12 or maxord 2 | within 0.1 % of none | within 2 % of none |
| int1 fingers and MIM units merged | 20,242 | 70,436, at 19 % less CPU |

No tolerance qualifies yet. A tight run (reltol 1e-4) and the default run give the same 0.00 %FS
but differ in 52 of the 256 bits, because the half-scale input switches between idle patterns
with the same mean, so the bit test cannot tell a tolerance apart at this input. Of the full
runs with a looser tolerance or the merged int1, only reltol 2e-3 alone reached the end (24 %
less CPU). The six others stopped 1.8 to 2.6 ns after a CLK falling edge, the same failure that
keeps dc_mean and wakeup open (doc/failures.rst). Merging the int1 fingers together with reltol
2e-3 came to about 9.3 CPU minutes on the probe, so that is the route to the budget once the
stop is mended.

A second CI run on a clean clone, on 2026-12-23 and 24 with the ota1_loop and crossing changes,
ended with exit status 0 after 2 h 17 min on 8 cores and 868 CPU minutes (52,055 s), the signoff
run of nelka_sigma ending SIGNOFF OPEN on the pending list. The machine was shared with other
runs for its first hour, and under that load one conversion took about 50 CPU minutes.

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
