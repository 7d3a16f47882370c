* Solver of the .op, .dc, .ac and transient benches: KLU, about a fifth faster than Sparse on
* this circuit, with the same voltages to 1 nV (carry sweep, typ, 2026-12-24); on the operating
* points of transfer, idd and stress a third faster, with their figures unchanged to the digits
* printed (2026-12-25). KLU gives wrong .noise results in this ngspice, so no .noise deck includes
* it; the power-up deck stays on Sparse (design failures, F8).
.option klu
