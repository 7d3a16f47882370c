* Solver of the .op, .dc and transient benches: KLU, about a fifth faster than Sparse on this
* circuit, with the same voltages to 1 nV (carry sweep, typ, 2026-12-24); on the operating points
* of transfer, idd and stress a third faster, with their figures unchanged to the digits printed
* (2026-12-25). The kit notes bar KLU from .noise; the power-up deck stays on Sparse (design
* failures, F8).
.option klu
