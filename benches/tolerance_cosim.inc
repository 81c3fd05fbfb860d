* RUN TOLERANCE WITH THE SEQUENCER CO-SIMULATED
* Included after tolerance.inc. With the sequencer in d_cosim no transistor-level flop can lose its
* state in a long step, which is what set reltol 1e-3, so these decks take 2e-3. trtol times reltol
* stays at 0.014, under the 0.018 at which a step can enter a comparator decision whole
* (doc/failures.rst).
.option reltol=2e-3
