* RUN TOLERANCE
* The whole-macro decks keep ngspice's default reltol of 1e-3 and take a 10 ns step limit between
* edges on their .tran line. reltol 2e-3 together with that limit flipped transistor-level flops with
* no clock edge: in the ff_hot wake-up, count_0 and then release_sync_0 lost their state in the first
* step of a CLK source edge after a step of 5 to 10 ns, and DVALID came 4 clocks late. Either change
* alone gave the designed count on a cut of the same run. That wake-up had the sequencer at transistor
* level, and the conversion deck now adds tolerance_cosim.inc.
.option reltol=1e-3
