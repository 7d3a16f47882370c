* Solver of the .op, .dc, .ac and transient benches: KLU, about a fifth faster than Sparse on
* this circuit, with the same voltages to 1 nV (carry sweep, typ, 2026-12-24); on the operating
* points of transfer, idd and stress a third faster, with their figures unchanged to the digits
* printed (2026-12-25). KLU gives wrong .noise results in this ngspice, so no .noise deck includes
* it; the power-up deck stays on Sparse (design failures, F8). Of the benches of the whole macro,
* idd and transfer stay on Sparse (with the detector window in the buffer, KLU once failed the
* operating point of 2 of 6 mode-change cases at slow_cold that Sparse solved, design failures,
* F27), while function, mode change and step take KLU: with comp drawn, Sparse failed their
* operating points at slow_cold and KLU solves them (F51); the path and shifter benches keep it.
.option klu
