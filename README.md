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

All figures below come from schematic runs with estimated wire loads (int1 is not drawn yet), in
the CI run of `signoff run signoff/nelka_sigma.toml` on 2026-12-23 unless the row says otherwise.
Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, slow R and C) and ff_hot (3.6 V, 125 C, fast R
and C). The power-down rows run at 125 C at every corner. The model and the layout do not exist yet,
so there is no SNDR figure and no extracted figure. signoff/pending lists what is not met or not
built.

| row (specification limit) | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|
| 256-bit mean error at +0.6 V / -0.6 V DC (at most 2 %FS) | 0.00 / 0.00 | 0.00 / not measured | not measured | met at tt; runs stopped in ngspice elsewhere |
| supply current while converting, tt only (at most 330 uA) | 258.0 / 258.1 | | | met |
| power-down current at 125 C (at most 2 uA) | 0.68 | 0.38 | 1.96 | met |
| power-down current at 125 C with VDDL at 0 V (own row, at most 2 uA) | 0.045 | 0.037 | 0.072 | met |
| wake-up, PD release to DVALID (at most 20 us) | not measured | not measured | 12.94 | runs at tt and ss_cold stopped in ngspice |
| first-integrator virtual-ground peak (at most 80 mV) | 53.1 | 54.4 | 70.1 | met |
| first-OTA net charge per step, stretch (at most 10 %) | 11.7 | 12.1 | 11.7 | missed, gates nothing |
| first OTA DC gain (at least 60 dB) | 78.0 | 77.0 | 78.2 | met |
| first integrator loop phase margin (at least 60 deg) | 96.1 | 99.6 | 93.4 | met |
| first OTA common-mode phase margin (at least 45 deg) | 91.5 | 91.9 | 91.0 | met |
| second integrator loop phase margin (at least 60 deg) | 90.8 | 91.6 | 90.1 | met |
| second OTA common-mode phase margin (at least 45 deg) | 89.0 | 89.4 | 88.7 | met |
| bias start-up, worst of enable and supply ramp (at most 10 us) | 0.077 | 0.085 | 0.076 | met |
| SNDR on the model (at least 84 dB) | | | | model not built |

Beside the rows, vg_step prints the phase-1 figures at ss_cold: a summing-node peak of 80.2 mV
as phase 1 opens, an OUT1 error of 0.012 mV at the end of phase 1 and an input sampling error of
90.7 uV. The loop unity-gain frequency of OTA1 is 13.9 to 17.2 MHz over the corners, and OTA1
draws about 150 uA at tt.

One whole-macro conversion run at tt (332 clocks from power-up, 769 MOS in the macro, 504 of them
in the sequencer, 845 with the bench fixture) took 2366 s of CPU on one thread, 39 minutes
against the 14 minutes planned, with 242 time points a clock (82,144 in all). The whole CI run
took 55 minutes 40 seconds on 8 cores (341 CPU minutes), against the aim of 30 minutes.

Many whole-macro runs do not finish yet. In the CI run, 8 of the 12 conversion runs and 2 of the 3
wake-up runs stopped in ngspice with "timestep too small" at a clock edge, so dc_mean,
dc_mean_mismatch and wakeup are not measured at every corner and stand in signoff/pending. The
runs are deterministic, so the same runs stop at the same times on every CI run.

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
| int1 | cells/int1.sp | folded-cascode OTA (PMOS input), SC CMFB, C1 with the DAC switches, C2, the C3 compensation network, reset |
| int2 | cells/int2.sp | folded-cascode OTA, SC CMFB, C4, C5, reset |
| qsum | cells/qsum.sp | passive feedforward sum on unit capacitors (1 : 16 : 16) |
| comp | cells/comp.sp | StrongARM comparator, NAND SR latch held by BIAS_EN in power-down, bit down-shifter to VDDL |
| clkgen | cells/clkgen.sp | ACLK level shifter, non-overlapping phases with delayed copies, BIAS_EN and RST shifters |
| bias | cells/bias.sp | beta multiplier on rppd with start-up, OTA currents, VCMI, VCMO and VCMC |
| nelka_seq | rtl/nelka_seq.sv | wake-up sequencer, clock gate and buffer for ACLK, DOUT register, synthesised onto sg13g2_stdcell |
| macro | top/nelka_sigma.sp | connects the blocks, with estimated wire loads |

## Running

Two commands do all set-up and work on a fresh machine of the project's kind (the tools and the
IHP SG13G2 kit in $PDK_ROOT come with the machine):

    make main            # the whole macro converting a DC input at tt, prints the bit mean
    make test            # CI: set-up, build, own tests, signoff run on each configuration

`make main DCIN=-0.6` converts another DC level (volts, differential). The project needs
`signoff`, the sign-off command installed on the machine. Only its verdict SIGNOFF PASS (the last
line of `signoff run`) is signed off. SIGNOFF OPEN means that every item still failing is on
the pending list, signoff/pending, which CI prints.
