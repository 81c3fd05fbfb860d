Behavioural model
=================

model/nelka_model.sv runs the loop of the macro once per sampling clock, with u, v, w1 and w2
normalised to the 1.2 V differential full scale. It writes one bit a line (1 for a positive
decision, as DOUT), and with ``+states`` also w1 and w2 in volts differential. The same source
runs in Verilator and in Icarus and gives the same bits in both.

Every parameter must be given as a plusarg. A missing, empty or non-numeric one stops the run
before any output is written.

============== ===== ==========================================================================
parameter      unit  meaning
============== ===== ==========================================================================
ota1_gain_db   dB    DC gain of OTA1, sets leak and static gain error of int1
ota2_gain_db   dB    the same for OTA2 and int2
int1_gain            factor on k1 from the capacitor ratio and incomplete settling
int2_gain            the same on k2
slew1                fraction of the int1 step lost in the clock of the step
comp_offset    V     comparator offset at its own input
c1             F     C1 per side
temp_k         K     temperature for kT/C, 0 turns kT/C off
ota1_noise     V     OTA1 input-referred noise, rms per sample, differential
amplitude            sine amplitude, fraction of full scale
frequency      Hz    sine frequency
fs             Hz    sampling clock
clocks               clocks to run
seed                 seed of $dist_normal
out                  bit file
============== ===== ==========================================================================

Loop with its errors
--------------------

Each clock computes::

    y[n]    = u[n] + 16 w1[n] + 16 w2[n] + 33 Vos / 1.2,   v[n] = sign(y[n])
    d[n]    = u[n] + e[n] - v[n]
    w1[n+1] = p1 w1[n] + g1 k1 (1 - slew1) d[n]
    w2[n+1] = p2 w2[n] + g2 k2 w1[n]

Charge balance of a delaying SC integrator whose OTA has a DC gain A and whose ratio is
k = C1/C2 (C4/C5 for int2) gives::

    p = (1 + 1/A) / (1 + (1 + k)/A)        leak = 1 - p = k / (A + 1 + k), about k/A
    g = gain / (1 + (1 + k)/A)

so at the 78.6 dB of ota1_gain at tt the int1 leak is 1.5e-5. (1 + k)/A is the static gain
error, not the leak. A parasitic capacitance on the summing node does not change the leak to first
order, because it holds the same charge in both phases.

The comparator sees y through the passive sum of 33 unit capacitors, so an offset Vos at its input
is 33 Vos in y. The loop suppresses it like quantization noise, and it mainly shifts the DC level
of the bitstream.

The noise e[n] is referred to the modulator input and drawn once per clock:

- kT/C of C1. Each phase leaves kT/C1 on each side, 2 kT/C1 differential, so a sample carries
  4 kT/C1. C3 delivers its charge to OUT1, not to the summing node, so its kT/C is not counted.
- OTA1 input-referred noise, sampled at the end of phase 2, when C1 sits on the summing node.
  The bench that characterises it gives the rms per sample.

The second integrator's noise and offset are shaped by the first integrator and left out.

The slewing term is linear in the step as it stands, so it acts like a gain error of int1 and
cannot make distortion. It is kept apart from int1_gain because it comes from a different bench
(the charge figures of vg_step).

SNDR
----

scripts/sndr.py takes the spectrum of the whole file under a periodic 4-term Blackman-Harris
window. A coherent tone then lies in its bin and three bins each side, and those seven bins are the
signal. Bins 0 to 3 carry the window's copy of the DC level and are left out. Noise and
distortion are summed over the remaining bins up to N/(2 OSR), which is 10 kHz.

With no leak, noise or offset the loop gives 98.3 dB at -6 dBFS and bin 37 of 2^16 clocks. Over
the odd bins 5 to 125 it ranges from 97.9 to 102.7 dB. The linear formula for a second-order
single-bit loop, 6.02 + 1.76 - 10 log10(pi^4/5) + 50 log10(OSR), gives 115.3 dB at full scale and
so 109.3 dB at -6 dBFS. The one-bit quantizer's error power is about 0.55 instead of 1/3 and its
gain is not one, which puts the loop 6 to 12 dB below the formula. The test accepts 3 to 13 dB
below it.

Running
-------

::

    make model
    python3 scripts/model_run.py tests/cases/model/ideal.params --dbfs -6 --bin 37 --clocks 65536 --out build/model/bits.txt
    python3 scripts/sndr.py build/model/bits.txt

model_run.py reads a file of ``name = value`` lines holding every loop parameter from
ota1_gain_db to seed above, and adds the sine and clock from its options. The bin must be odd, so
the tone is coherent and shares no factor with a power-of-two length. ``--simulator icarus`` runs
the same source in Icarus.

The parameters are not yet taken from block runs, and no signoff row reads the model.
