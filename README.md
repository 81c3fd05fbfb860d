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

RESULTS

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
| comp | cells/comp.sp | StrongARM comparator, NAND SR latch, bit down-shifter to VDDL |
| clkgen | cells/clkgen.sp | ACLK level shifter, non-overlapping phases with delayed copies, BIAS_EN and RST shifters |
| bias | cells/bias.sp | beta multiplier on rppd with start-up, OTA currents, VCMI, VCMO and VCMC |
| nelka_seq | rtl/nelka_seq.sv | wake-up sequencer and DOUT register, synthesised onto sg13g2_stdcell |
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
