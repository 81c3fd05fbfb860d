nelka-sigma datasheet
=====================

nelka-sigma is a second-order, single-bit, discrete-time delta-sigma modulator macro on IHP
SG13G2 for industrial sensor interfaces. It samples a ±1.2 V differential input at 5.12 MHz
with an oversampling ratio of 256, so its signal band is 10 kHz, and delivers a bitstream on
DOUT. The loop is the low-distortion feedforward structure (NTF = (1 - z^-1)^2, STF = 1) with a
passive sum in front of a StrongARM comparator. The first integrator uses passive charge
compensation, so its OTA settles only a residue. The analog part runs from VDDA (3.0 to 3.6 V)
over -40 to 125 C, and a wake-up sequencer on VDDL handles power-down, the integrator reset and
DVALID.

Every figure below names its run and its source:

- **extracted int1**: the bench simulates int1 from its extracted layout (capacitance only),
  with every other block as a schematic with estimated wire loads.
- **schematic**: no drawn block takes part in the bench.
- **model**: the SystemVerilog model (doc/model.rst) with numpy SNDR.

The sign-off figures come from the CI run of commit c7c9064 on 2026-12-25 (``signoff run`` on a
clean clone), which ended SIGNOFF PASS; its design and decks are those of this commit. The CI run
of d071f9c, with the same design and decks, gave every value the same. signoff prints every row of
that run as "on the schematic" because the macro as a whole is not drawn, and its values.csv says
schematic in the netlist column for the same reason. The source column below is read from the
cells each bench actually simulated.

Pins
----

=========== ========== ============================= ==================================================
pin         direction  level                         function
=========== ========== ============================= ==================================================
VDDA        supply     3.0 to 3.6 V                  analog supply
VDDL        supply     1.08 to 1.32 V                logic supply
VSS         ground     0 V                           analog, logic and reference ground (one net)
INP, INN    input      0 to 1.2 V, common mode 0.6 V differential input, ±1.2 V full scale
VREF        input      1.2 V                         DAC reference against VSS
CLK         input      VDDL                          5.12 MHz sampling clock
PD          input      VDDL                          power-down, high active, asynchronous
DOUT        output     VDDL                          bitstream, 1 for a positive decision, valid at the rising edge of CLK
DVALID      output     VDDL                          high once the 64 reset clocks after PD release have passed
=========== ========== ============================= ==================================================

Power-up rules:

- PD must be high while either supply ramps, and must stay high until both VDDA and VDDL are in
  range.
- If either supply leaves its range, PD must be asserted again before the next conversion.
- The sequencer runs from VDDL alone. A release with VDDA absent would count out the reset and
  raise DVALID over an unpowered analog part.
- With VDDL absent, the level shifters hold BIAS_EN low and RST high, so VDDA alone never starts
  the bias.

Specification table
-------------------

The table holds every row of the specification and the project's own rows, as signoff judged
them in the CI run of c7c9064. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, slow R and
C) and ff_hot (3.6 V, 125 C, fast R and C). The power-down rows run at 125 C at every corner. A
corner cell holds the worst figure at that corner, and a count in parentheses says how many runs
it was taken over (DC levels, mismatch samples). The margin is the worst figure over all corners
against the limit. An empty cell was not run.

.. include:: datasheet_table.rst

The dc_mean figures are exactly 192 ones or 64 ones in 256 bits, so the error is zero to
rounding.

Supply current and power
------------------------

While converting at tt (3.3 V, 27 C), from the conversion runs of the CI run of c7c9064, with
int1 extracted:

================================================ =========== =========== =====================
figure                                           dcin +0.6 V dcin -0.6 V source
================================================ =========== =========== =====================
VDDA current                                     279.6 uA    279.7 uA    extracted int1
VDDL current at the pins, sequencer co-simulated 0.79 uA     0.79 uA     extracted int1
VDDA plus VDDL (supply_current)                  280.4 uA    280.5 uA    extracted int1
sequencer VDDL while counting (seq_count, tt)    2.37 uA                 schematic
power, VDDA at 3.3 V and VDDL at 1.2 V           0.927 mW                sum of the above
================================================ =========== =========== =====================

The split between VDDA and VDDL was taken from the same runs' conversion.dat over the
256-bit window that gives idd_ua. The co-simulated sequencer draws no current in the conversion
runs, so its own VDDL current comes from seq_count, which runs the sequencer as kit transistors
with clkgen on its outputs (2.04 uA at ss_cold and 4.32 uA at ff_hot). VDDL at the pins includes
the fixture's CLK and PD buffers.

Power-down current at 125 C, from the powerdown runs of the same CI run, with int1 extracted and
the sequencer as kit transistors:

============================================ ======= ======= =======
figure (uA)                                  tt      ss_cold ff_hot
============================================ ======= ======= =======
VDDA plus VDDL, clock running (idd_ua)       0.326   0.106   1.406
of which VDDA                                0.015   0.009   0.043
VDDL at 0 V, worse of drivers off and on     0.016   0.009   0.044
============================================ ======= ======= =======

idd_ua adds the supply of the fixture's CLK and PD buffers (0.147 uA at ff_hot), so it errs on the
safe side.

Wake-up
-------

After PD is released, the sequencer enables the bias on the next clock through a two-stage
synchroniser, holds both integrators in reset for 64 clocks and then raises DVALID. DVALID rises
67 CLK edges after a release in the low phase of CLK, which is 12.94 us at 5.12 MHz. PD asserted
in a conversion clears the sequencer at once and DVALID falls within one clock.

=================================================== ======== ======== ======== =================================
figure                                              tt       ss_cold  ff_hot   source
=================================================== ======== ======== ======== =================================
PD release to DVALID, worse of two (wakeup)         12.94 us 12.94 us 12.94 us extracted int1, sequencer co-simulated
the same, sequencer as kit transistors (seq_count)  12.94 us 12.94 us 12.94 us schematic
bias settled, current 1 %, references 1 mV          4.88 us  5.86 us  4.30 us  extracted int1 in reset
worst reference error at DVALID (ref_err_mv)        1.69 mV  1.12 mV  2.24 mV  extracted int1
=================================================== ======== ======== ======== =================================

All from the CI run of c7c9064. The bias settles well before RST falls, so the wake-up time is
set by the clock count and not by the analog part.

SNDR and figure of merit
------------------------

The SNDR comes from the model, run for 2^16 clocks on a -6 dBFS sine in bin 37 with its
parameters from block runs at the same corner (the model bench of the CI run of c7c9064,
doc/model.rst). The peak is from ``make model-plots`` on the same runs' parameter files, in 5 dB
steps of input level.

================================= ======== ======== ======== ==============================
figure                            tt       ss_cold  ff_hot   source
================================= ======== ======== ======== ==============================
SNDR at -6 dBFS (sndr)            91.08 dB 92.54 dB 89.83 dB model, block runs at the corner
peak SNDR, at -5 dBFS             91.41 dB 92.83 dB 90.62 dB model
================================= ======== ======== ======== ==============================

We quote the Schreier figure of merit as FoM_S = SNDR + 10 log10(BW / P), with BW = 10 kHz and
P = 0.927 mW at tt from the table above, so 10 log10(BW / P) = 70.3 dB:

==================== ========== ======================================
figure               tt         source
==================== ========== ======================================
FoM_S at -6 dBFS     161.4 dB   model (SNDR), extracted int1 (power)
FoM_S at peak SNDR   161.7 dB   model (SNDR), extracted int1 (power)
==================== ========== ======================================

The sndr row (84 dB) holds at every corner. The stretch row (90 dB) is missed at ff_hot by
0.17 dB, where OTA1's noise and kT/C are highest. The SNDR figures, the figure of merit and that
0.17 dB miss all rest on the OTA1 noise estimate, which is low (see Noise): the SNDR figures and
the figure of merit are optimistic, and the miss is understated.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so OTA1's noise
enters the model as an estimate from .noise at the corner. The model bench reads it at the
summing node in OTA1's phase-2 configuration and turns it into white noise per clock with the
same in-band power (doc/model.rst): 107, 91 and 127 uV rms per clock at tt, ss_cold and ff_hot,
estimates from .noise. Their in-band part comes from a probe that drives both OTA1 gates in
antiphase from one source, so it counts half of the differential input noise (a quarter of its
power), and the estimate and the SNDR figures are optimistic. kT/C of C1 is counted apart, at the
corner's temperature.

Plots
-----

.. figure:: model_spectrum.png

   Output spectrum of the model at -6 dBFS at each corner, 2^16 clocks, parameters from the model
   bench of the CI run of c7c9064.

.. figure:: model_sndr_level.png

   Model SNDR in 10 kHz against input level at each corner, from the same parameter files.

.. figure:: vg_step_tt.png

   First-integrator summing nodes, output and phases over three clocks of vg_step at tt, around
   the step that holds the peak. Extracted int1, CI run of c7c9064.

.. figure:: ota1_loop_tt.png

   Differential loop gain of OTA1 in its phase-2 configuration at tt. Extracted int1, CI run of
   c7c9064. The loop gain at 10 Hz is lower than dc_gain_db because that figure is the OTA gain
   A, not the loop gain T.

.. figure:: wakeup_tt.png

   Power-up, first wake-up, power-down in a conversion and second wake-up at tt, with the
   sequencer co-simulated. Extracted int1, CI run of c7c9064.

.. figure:: int1_layout.png

   The int1 layout from ``make layout`` of this commit.

The plots are made by ``make plots`` with SPEC and RUN naming the sign-off run, the model's plots
by ``make model-plots`` with MODEL_RUN and RUN, and the table by ``make datasheet`` with SPEC and
RUN.

Not met
-------

These items stand in signoff/pending or print as missed stretch rows, which gate nothing:

- **sndr_stretch** (stretch): 89.83 dB at ff_hot against 90 dB on the model.
- **ota1_charge** (stretch): 10.88 % at ss_cold against 10 %.
- **cpu_budget**: the CI run of d071f9c took 1 h 33 min and 647 CPU minutes on the 8-core
  machine (that of c7c9064, with the same decks, 1 h 48 min and 745 CPU minutes), against 180 CPU
  minutes and the 60-minute target. The twelve conversion runs of 32 to 38 minutes each set the
  length.
