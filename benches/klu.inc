* Solver of the .dc, .ac and transient benches: KLU, about a fifth faster than Sparse on this
* circuit, with the same voltages to 1 nV (carry sweep, typ, 2026-12-24). KLU gives wrong .noise
* results in this ngspice, so no .noise deck includes it; the power-up deck stays on Sparse
* (design failures, F8).
.option klu
