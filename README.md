# velt

velt is a 10-bit voltage DAC, delivered as hard IP on IHP SG13G2, that sets the varactor tuning
voltage of a radio's LC VCO: codes 0 to 1023 span 0.5 to 2.498 V in 1.953 mV steps. It is a
resistor-resistor string DAC with current compensation, no buffers between its strings, and a
unity-gain output buffer with a fast mode for band hops and a quiet mode for low noise.

```
 vrefh -+ [gstring] 64 x R1, taps t0..t64 --+--[dec6 VL]-- vl --+     d9..d0, mode (1.2 V)
 vrefl -+                                   +--[dec6 VH]-- vh --+          |
                                                                |     [lshift] x 11 -> 3.3 V
        +--------------------------- core -----------------------+
        | compout: PMOS source I -> vh,  NMOS sink I <- vl        |
        | cstring: 16 x R2 from vl to vh;  dec4 -> dac            |
        +------------------------------+--------------------------+
 [comp] replica 1024 x R2 from vrefh to foot;          dac
        amplifier + NMOS sense hold foot = vrefl;   [buffer] -> out -- 1 kohm -- vcap -- cload
        mirror gates pg pcg ng ncg -> compout
 [bias] constant-gm master with start-up -> comp, buffer
```

The compensation current I = (vrefh - vrefl) / (1024 R2) equals the channel string's own current
(VH - VL) / (16 R2), so it is sourced into the top of the channel string and sunk from its bottom,
and almost no static current loads the global taps. The method follows "A 10b
Resistor-Resistor-String DAC with Current Compensation for Compact LCD Driver ICs" (section on
the global compensation current source).

## Results

Run line: `bash .ci/run` in a fresh clone of commit 4213b19 with an empty HOME, on 8 cores with
eight runs at once, 2026-12-25; corners typ, slow_cold, slow_hot and fast_cold; 30 mismatch
samples a corner for carry_dnl and offset_sigma; the core (cstring, dec4, compout) from its
drawn layout's extraction, every other block from its schematic; wall time 39 minutes 55 seconds
(aim 30, ceiling 60); `signoff run signoff/core.toml` SIGNOFF PASS, `signoff run
signoff/velt.toml` SIGNOFF OPEN; exit status 0.

The run is pytest on the extractors and scripts, `make rules` on the drawn core, then `signoff
run` on each configuration in `signoff/`. Only SIGNOFF PASS is signed off. velt's run ended
SIGNOFF OPEN: every binding row that has a bench is met at every corner it names, and what stays
open is on `signoff/pending`: the INL and model-match rows wait for the Verilog-A model, the
logic and flow rows for velt_ctrl, and the missed stretch figures, the two crossing runs that
stopped (`doc/crossings.md`, failure F13) and a find in the kit's DRC deck stand there too. Both
planted faults of velt's configuration (the bias start-up leg removed, under which the
noise_100k and phase_margin rows must fail) and the layout fault of the core's (a channel strap
drawn two units long, shorting taps c7 and c9, which LVS catches) were caught in this run; the
faults took 387 s of the wall time. The clean-clone run of 7d18d2a on the same machine took 46
minutes 3 seconds and gave the same figures in every row; the two commits differ in the noise
and pm benches taking their supplies from one include, `make test` drawing the core once, and
docs.

Which view each figure comes from: every bench of velt's table holds the core (through velt_path, or
beside comp in comploop), simulated from the extraction of `build/layout/core.gds` (capacitance
only), and its other blocks (gstring, dec6, comp, bias, buffer, and the level shifters where the
bench has them) from their schematics with estimated wire loads. signoff's status column calls such a run "on the schematic", since some
blocks are schematic; the View column says which part is extracted. carry_dnl and step_settle,
the two rows that the specification names on the extracted core, are of that view.

The tables below are signoff's spec/table.md of the two configurations from that run, with a
margin column (`python3 scripts/results_table.py --view VIEW TABLE.md`). The margin is the
distance from the least or greatest figure to the limit, from the table's own columns. Stretch
rows gate nothing: the integrated noise is over its stretch limit at slow_hot, and the worst
gate voltages at fast_cold (3.6 V) are over the 3.3 V rating, for the datasheet's exceptions.
Each bench's run times in that run are in `doc/bench_times.md`; the clean-clone CI run of
cfb1be5 (schematic core, without the core's configuration and the faults) took 37 minutes 26
seconds on the same machine. Since then the noise and phase-margin benches start the circuit
with a 25 us supply-ramp transient before their analyses (failure F12), the step and
mode-change extractors read their edge time from the stepping source's trace, and the core is
drawn; the figures at typ that those changes touched were checked against the earlier ones with
`signoff sim signoff/velt.toml BENCH --corner typ` (2026-12-25: step 1.30225 us with the edge
from the trace and 1.30232 us on the extracted core, against 1.3023 us; mode-change case 6
1.0352 us, against 1.035 us; noise and phase margin as failure F12 gives). The review findings
and the tests that cover them are in `doc/design_review.rst`.

velt (`signoff/velt.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Margin at the worst corner | Status | View |
|---|---|---|---|---|---|---|---|---|---|
| global tap shift with the channel string connected and compensated, worst tap over all 64 positions; transistors | at most 0.25 | 0.027967 | LSB | fast_cold | 0.022596 | 0.027967 | 0.222 | met on the schematic | extracted core; other blocks schematic |
| static current out of either global tap into the channel string, as a share of the channel current, times R1/R2; worst over all 64 positions | at most 1.6 | 0.084941 | % | slow_cold | 0.072902 | 0.084941 | 1.515 | met on the schematic | extracted core; other blocks schematic |
| DNL at each of the 63 global carry codes at the buffer input, endpoint LSB, with mismatch; extracted core once drawn | at least -0.5, at most 0.5 | -0.091541 | LSB | fast_cold sample 21 | -0.091541 | 0.079606 | 0.4085 | met on the schematic | extracted core; other blocks schematic |
| worst INL over all codes at the buffer input, endpoint fit, 99th percentile of 200 model seeds; model parameters from this run's block simulations | at most 1 |  | LSB |  |  |  |  | not measured | extracted core; other blocks schematic |
| worst difference between the model's and the transistors' DNL over the 63 carry codes, same mismatch sample | at most 0.15 |  | LSB |  |  |  |  | not measured | extracted core; other blocks schematic |
| output noise density at the load capacitor, code 512, quiet mode, 100 kHz; load 1 kohm and cload | at most 60 | 42.312 | nV/rtHz | typ cload=50p | 33.823 | 42.312 | 17.69 | met on the schematic | extracted core; other blocks schematic |
| fast mode, code 0 to 1023, into 50 pF through 1 kohm: time from the code edge until the capacitor stays within 1 LSB of its final value; extracted core once drawn | at most 2 | 1.6556 | us | slow_cold | 0.43366 | 1.6556 | 0.3444 | met on the schematic | extracted core; other blocks schematic |
| buffer loop phase margin at codes 0, 512 and 1023, load 1 kohm and cload, in both modes | at least 50 | 65.649 | deg | slow_hot cload=50p mode=1 | 65.649 | 91.749 | 15.65 | met on the schematic | extracted core; other blocks schematic |
| fast mode, from vdd and vddd together, reference current excluded, at codes 0, 512 and 1023, from a transient | at most 400 | 317.56 | uA | typ | 308.69 | 317.56 | 82.44 | met on the schematic | extracted core; other blocks schematic |
| error of vcap from the ideal line (0.5 V plus code x 1.953 mV) at the code; whole macro with its logic, fast mode, 50 pF | at least -5, at most 5 | 1.6694 | LSB | typ code=0 | -1.5043 | 1.6694 | 3.331 | met on the schematic | extracted core; other blocks schematic |
| error of vcap from the ideal line at the code, reached from its bitwise complement by one edge at the pins in a transient; whole macro with its logic, fast mode, 50 pF | at least -5, at most 5 | 1.8274 | LSB | fast_cold code=0 | -1.7612 | 1.8274 | 3.173 | met on the schematic | extracted core; other blocks schematic |
| phase margin of the compensation current source's loop (amplifier, sense device, replica foot), broken in place | at least 60 | 76.029 | deg | slow_hot | 76.029 | 81.909 | 16.03 | met on the schematic | extracted core; other blocks schematic |
| vcap at code 512 after a power-up from zero with vdd first and the references later, from a transient; start-up of the bias and of both loops | at least -1, at most 1 | 0.10342 | LSB | slow_hot | -0.022528 | 0.10342 | 0.8966 | met on the schematic | extracted core; other blocks schematic |
| mismatches of velt_ctrl's self-checking bench in Icarus against its reference model, plus outputs that are unknown after reset | at most 0 |  | count |  |  |  |  | not measured | extracted core; other blocks schematic |
| worst setup or hold slack of velt_ctrl after the kit's stock OpenROAD flow, slow Liberty corner, 5 % derate | at least 0 |  | ns |  |  |  |  | not measured | extracted core; other blocks schematic |
| worst setup or hold slack of velt_ctrl after the kit's stock OpenROAD flow, fast Liberty corner, 5 % derate | at least 0 |  | ns |  |  |  |  | not measured | extracted core; other blocks schematic |
| routing DRC violations plus unrouted nets of velt_ctrl after detailed routing | at most 0 |  | count |  |  |  |  | not measured | extracted core; other blocks schematic |
| integrated output noise from 1 kHz to 1 MHz, code 512, quiet mode | at most 30 | 32.143 | uV | slow_hot | 25.013 | 32.143 | -2.143 | missed on the schematic (stretch) | extracted core; other blocks schematic |
| untrimmed buffer offset, output minus buffer input at code 512, fast mode; sigma over samples | at most 3 | 2.5156 | mV | typ, sigma of 30 samples | 2.5156 | 2.5156 | 0.4844 | met on the schematic (stretch) | extracted core; other blocks schematic |
| level-shifter outputs (b, bb, fast, fastb) not at the rail that the code and mode call for, once settled at the code and at its complement, with the mode line in both states; whole macro | at most 0 | 0 | count | typ code=0 | 0 | 0 | 0 | met on the schematic | extracted core; other blocks schematic |
| after a mode edge, settled or mid-step, time until vcap stays within 1 LSB of its final value; case 0 to 2 fast to quiet settled at codes 0, 512, 1023, case 3 to 5 quiet to fast settled, case 6 and 7 mid-step; one case a run, 50 pF through 1 kohm | at most 2 | 1.256 | us | slow_hot case=6 | 0 | 1.256 | 0.744 | met on the schematic | extracted core; other blocks schematic |
| largest gate-source voltage of any MOS at codes 0 and 1023 in both modes; the rating of the thick-oxide devices | at most 3.3 | 3.6 | V | fast_cold | 3.6 | 3.6 | -0.3 | missed on the schematic (stretch) | extracted core; other blocks schematic |
| largest gate-drain voltage of any MOS at codes 0 and 1023 in both modes | at most 3.3 | 3.6 | V | fast_cold | 3.6 | 3.6 | -0.3 | missed on the schematic (stretch) | extracted core; other blocks schematic |

The core alone (`signoff/core.toml`), in the same run: DRC of the kit's KLayout deck 0 errors, LVS matched,
area 10830 um^2, 582.4 fF of extracted wiring capacitance; `make rules` found 0 LU.b and 0
wide-metal spacing violations, with the farthest N+ point 16.680 um from a substrate tie.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Margin at the worst corner | Status | View |
|---|---|---|---|---|---|---|---|---|---|
| DNL of each of the 15 steps between the core's 16 channel taps at dac, endpoint LSB, codes 0..15 with .dc; ends fed from the global string's taps 32 and 33 through six on gates each, mirror gates from comp's diode devices; extracted core | at least -0.01, at most 0.01 | -9.3877e-05 | LSB | slow_cold | -9.3877e-05 | 9.1783e-05 | 0.009906 | met | extracted core |

At the specification's crossings (MOS ss at -40 C and ff at 85 C, both at 3.0 V; passives wcs
with MOS ff, and bcs with MOS ss), each block's shortest bench met its rows in 22 of 24 runs; at
ss, -40 C, 3.0 V with typical passives the power-up and noise benches stopped in the solver
(`doc/crossings.md`, made by `make crossings` on commit f7a5b5d, 2026-12-25; failure F13).

## The drawn core

![velt's drawn core](doc/core.png)

The core as `layout/core.py` draws it: the channel string above (16 R2 units of rppd, 1 um by
15.295 um, side by side in one orientation, with a dummy unit at each end, joined as a
serpentine so that the current runs up and down in turn), the 4-bit tree of 30 transmission
gates below with its N-well ties between the four groups of gates, and compout at the right
(each mirror output beside its cascode, the PMOS pair above the NMOS pair). The plot is
`make layout-png` (layout/plot.py) of the layout drawn at commit e3c08af, 2026-12-25; later
commits do not change the drawing. The script places the kit's PCells (layout/pcell.py runs one
PCell a process under the kit's KLayout Python) and draws the wires, contacts, ties and port
labels with gdstk; `make layout` writes `build/layout/core.gds`, which is never committed.

`signoff/core.toml` (kind analog) signs the core off alone: the kit's KLayout DRC deck, LVS by
Magic and netgen against `spice/core.spice`, the capacitance extraction, and the row
core_tap_dnl on the extracted core. `make drc`, `make lvs` and `make pex` run those checks;
`make rules` runs the project's own measure of two kit rules (`scripts/rules.py`: LU.b, every
part of an N+ area outside a well within 20 um of a substrate tie, and the wide-metal spacing
rules) and fails on any violation. In velt's own run the core is simulated from its extraction
(capacitance only): every bench that holds velt_path uses it, so carry_dnl, step_settle and the
other figures of the table below come from the extracted core with every other block on its
schematic (with its estimated wire loads).

## Use

Run the DAC (a code staircase on the whole macro at the typical corner, plotted in
`doc/staircase.png`):

    make tran

Pass the tests (pytest on the extractors and scripts, `make rules` on the drawn core, then
`signoff run` on `signoff/core.toml` and `signoff/velt.toml`, then the list of what is not met or
not built):

    make test

`make layout` draws the core into `build/layout/core.gds` (make tran, noise and test do it
first); `make drc`, `make lvs` and `make pex` run signoff's DRC, LVS and extraction of it;
`make rules` measures LU.b and the wide-metal spacing on it; `make layout-png` plots it into
`doc/core.png`; `make crossings` runs each block's shortest bench at the four crossings, outside
CI, into `doc/crossings.md`.

`make noise` plots the output noise density at code 512 in both modes (`doc/noise.png`), and
`make tables` rebuilds the sizing tables in `tables/` from ngspice sweeps.
The two committed plots were made by `make tran` (197 s) and `make noise` (50 s) at the typical
corner in a fresh clone of commit 7d15468 with an empty HOME, 2026-12-25, with the core from its
extraction; both README commands ran there with exit status 0.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine: it runs every bench at every corner and judges each figure against the specification's limits. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means every failure is on the pending list `signoff/pending` |
| ngspice 45 | every simulation, with the kit's models under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy, matplotlib, pytest, gdstk | sizing tables, extractors, plots, tests, the layout script and the rules script (`requirements.txt`) |
| KLayout's Python (`$PYTHON_EXE`) | the kit's PCells, one a process (`layout/pcell.py`) |
| KLayout, Magic, netgen | DRC, extraction and LVS of the drawn core, run by signoff |
| make | the targets above |

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one hand-written subcircuit per block; `velt_analog.spice` joins them |
| `benches/` | ngspice decks, one per figure of the specification and of the project's own rows |
| `scripts/` | sizing tables, the DNL/INL, settling and device-stress extractors, plots |
| `layout/` | `core.py`, the script that draws the core; `pcell.py` (one kit PCell); `plot.py` |
| `tests/` | pytest cases of the extractors and scripts (`tests/cases/` holds their inputs); `tests/faults/` the planted faults' patches |
| `signoff/` | `velt.toml` (cells, benches, project rows, faults), the locked `velt.limits.toml`, `core.toml` (the drawn core alone), `pending` |
| `tables/` | sizing tables, written by `scripts/tables.py` |
| `doc/` | the review table `design_review.rst`, the design failures `failures.md`, the bench times of the CI run `bench_times.md` (written by `scripts/bench_times.py`), the crossing runs `crossings.md` (written by `scripts/crossings.py`), plots and the core's layout |
