* RUN TOLERANCE
* The whole-macro decks run at reltol 2e-3 and take a 10 ns step limit between edges on their .tran
* line. In the conversion runs this only holds together with the step control at the phase edges
* and the comparator (doc/failures.rst, stops at a comparator decision).
.option reltol=2e-3
