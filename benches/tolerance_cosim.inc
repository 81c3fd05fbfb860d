* RUN TOLERANCE WITH THE SEQUENCER CO-SIMULATED
* Included after tolerance.inc by the conversion deck. With the sequencer in d_cosim no
* transistor-level flop can lose its state in a long step, which is what set reltol 1e-3, so the
* conversion takes 2e-3. trtol times reltol stays at 0.014, under the 0.018 at which a step can
* enter a comparator decision whole. The wake-up deck stays at 1e-3, because at 2e-3 its ff_hot
* run stopped in the supply ramp (doc/failures.rst).
.option reltol=2e-3
