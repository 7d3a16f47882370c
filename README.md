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

Run line: `bash .ci/run` in a fresh clone of commit cfb1be5 with an empty HOME, on 8 cores with
eight runs at once, 2026-12-24; corners typ, slow_cold, slow_hot and fast_cold; 30 mismatch samples
a corner for carry_dnl and offset_sigma; schematic view; wall time 37 minutes 26 seconds; SIGNOFF
OPEN.

The table below is signoff's spec/table.md from that run, with a margin column added. The run is
pytest on the extractors, then `signoff run signoff/velt.toml` at the corners typ, slow_cold,
slow_hot and fast_cold (rows that name fewer say so; carry_dnl and offset_sigma with 30 mismatch
samples a corner), on the schematic netlists; no figure here is extracted, since nothing is drawn
yet. It ended SIGNOFF OPEN: every binding row that has a bench is met at every corner it names, and
what stays open is listed in `signoff/pending`: the INL and model-match rows wait for the Verilog-A
model, the logic and flow rows for velt_ctrl, and the three missed stretch figures stand there too.
Only SIGNOFF PASS is signed off. The margin column is the distance from the least or greatest
figure to the limit, taken from the table's own columns. Stretch rows gate nothing: the integrated
noise is over its stretch limit at slow_hot, and the worst gate voltages at fast_cold (3.6 V) are
over the 3.3 V rating, for the datasheet's exceptions.

Each bench's run times in that run are in `doc/bench_times.md`. The clean-clone CI run of commit
ae4db08 on the same machine took 67 minutes and ended SIGNOFF OPEN; commit fba3277 shortened the
settled time before each edge and the record after a timed edge, took the phase-margin bench's
checks from the operating point of its ac analysis, and set the KLU solver in the .dc and transient
benches, each change checked at typ against the earlier figures (`signoff sim signoff/velt.toml
BENCH --corner typ`, 2026-12-24: all equal but the settling times, which read the final value 3 us
after the edge in place of 3.5 us (mode change) or 5 us (step): 0.679 to 0.644 us in mode-change
case 0, 1.029 to 1.035 us in case 6, and 1.3021 to 1.3023 us for the step); its CI run took 39
minutes and failed on the power-up bench at slow_cold, which went back to Sparse in c416cbd
(`doc/failures.md`, F8). The CI run of c416cbd took 38 minutes 34 seconds and ended SIGNOFF OPEN
with the figures of the table; cfb1be5 moved the KLU option into one include file and put the
missed stretch figures on the pending list. The review findings and the tests that cover them are
in `doc/design_review.rst`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Margin at the worst corner | Status |
|---|---|---|---|---|---|---|---|---|
| global tap shift with the channel string connected and compensated, worst tap over all 64 positions; transistors | at most 0.25 | 0.027967 | LSB | fast_cold | 0.022596 | 0.027967 | 0.222 | met on the schematic |
| static current out of either global tap into the channel string, as a share of the channel current, times R1/R2; worst over all 64 positions | at most 1.6 | 0.084941 | % | slow_cold | 0.072902 | 0.084941 | 1.515 | met on the schematic |
| DNL at each of the 63 global carry codes at the buffer input, endpoint LSB, with mismatch; extracted core once drawn | at least -0.5, at most 0.5 | -0.093054 | LSB | fast_cold sample 7 | -0.093054 | 0.08971 | 0.4069 | met on the schematic |
| worst INL over all codes at the buffer input, endpoint fit, 99th percentile of 200 model seeds; model parameters from this run's block simulations | at most 1 |  | LSB |  |  |  |  | not measured |
| worst difference between the model's and the transistors' DNL over the 63 carry codes, same mismatch sample | at most 0.15 |  | LSB |  |  |  |  | not measured |
| output noise density at the load capacitor, code 512, quiet mode, 100 kHz; load 1 kohm and cload | at most 60 | 42.312 | nV/rtHz | typ cload=50p | 33.823 | 42.312 | 17.69 | met on the schematic |
| fast mode, code 0 to 1023, into 50 pF through 1 kohm: time from the code edge until the capacitor stays within 1 LSB of its final value; extracted core once drawn | at most 2 | 1.6555 | us | slow_cold | 0.4341 | 1.6555 | 0.3445 | met on the schematic |
| buffer loop phase margin at codes 0, 512 and 1023, load 1 kohm and cload, in both modes | at least 50 | 65.668 | deg | slow_hot cload=50p mode=1 | 65.668 | 91.749 | 15.67 | met on the schematic |
| fast mode, from vdd and vddd together, reference current excluded, at codes 0, 512 and 1023, from a transient | at most 400 | 317.56 | uA | typ | 308.69 | 317.56 | 82.44 | met on the schematic |
| error of vcap from the ideal line (0.5 V plus code x 1.953 mV) at the code; whole macro with its logic, fast mode, 50 pF | at least -5, at most 5 | 1.6694 | LSB | typ code=0 | -1.5043 | 1.6694 | 3.331 | met on the schematic |
| error of vcap from the ideal line at the code, reached from its bitwise complement by one edge at the pins in a transient; whole macro with its logic, fast mode, 50 pF | at least -5, at most 5 | 1.8275 | LSB | fast_cold code=0 | -1.7612 | 1.8275 | 3.173 | met on the schematic |
| phase margin of the compensation current source's loop (amplifier, sense device, replica foot), broken in place | at least 60 | 76.144 | deg | slow_hot | 76.144 | 82.018 | 16.14 | met on the schematic |
| vcap at code 512 after a power-up from zero with vdd first and the references later, from a transient; start-up of the bias and of both loops | at least -1, at most 1 | 0.10342 | LSB | slow_hot | -0.022528 | 0.10342 | 0.8966 | met on the schematic |
| mismatches of velt_ctrl's self-checking bench in Icarus against its reference model, plus outputs that are unknown after reset | at most 0 |  | count |  |  |  |  | not measured |
| worst setup or hold slack of velt_ctrl after the kit's stock OpenROAD flow, slow Liberty corner, 5 % derate | at least 0 |  | ns |  |  |  |  | not measured |
| worst setup or hold slack of velt_ctrl after the kit's stock OpenROAD flow, fast Liberty corner, 5 % derate | at least 0 |  | ns |  |  |  |  | not measured |
| routing DRC violations plus unrouted nets of velt_ctrl after detailed routing | at most 0 |  | count |  |  |  |  | not measured |
| integrated output noise from 1 kHz to 1 MHz, code 512, quiet mode | at most 30 | 32.142 | uV | slow_hot | 25.013 | 32.142 | -2.142 | missed on the schematic (stretch) |
| untrimmed buffer offset, output minus buffer input at code 512, fast mode; sigma over samples | at most 3 | 2.7487 | mV | typ, sigma of 30 samples | 2.7487 | 2.7487 | 0.2513 | met on the schematic (stretch) |
| level-shifter outputs (b, bb, fast, fastb) not at the rail that the code and mode call for, once settled at the code and at its complement, with the mode line in both states; whole macro | at most 0 | 0 | count | typ code=0 | 0 | 0 | 0 | met on the schematic |
| after a mode edge, settled or mid-step, time until vcap stays within 1 LSB of its final value; case 0 to 2 fast to quiet settled at codes 0, 512, 1023, case 3 to 5 quiet to fast settled, case 6 and 7 mid-step; one case a run, 50 pF through 1 kohm | at most 2 | 1.2563 | us | slow_hot case=6 | 0 | 1.2563 | 0.7437 | met on the schematic |
| largest gate-source voltage of any MOS at codes 0 and 1023 in both modes; the rating of the thick-oxide devices | at most 3.3 | 3.6 | V | fast_cold | 3.6 | 3.6 | -0.3 | missed on the schematic (stretch) |
| largest gate-drain voltage of any MOS at codes 0 and 1023 in both modes | at most 3.3 | 3.6 | V | fast_cold | 3.6 | 3.6 | -0.3 | missed on the schematic (stretch) |

## Use

Run the DAC (a code staircase on the whole macro at the typical corner, plotted in
`doc/staircase.png`):

    make tran

Pass the tests (pytest on the extractors, then the whole sign-off, then the list of what is
not met or not built):

    make test

`make noise` plots the output noise density at code 512 in both modes (`doc/noise.png`), and
`make tables` rebuilds the sizing tables in `tables/` from ngspice sweeps.
The two committed plots were made by `make tran` and `make noise` at the typical corner on
2026-12-24, from the circuit and benches of commit ae4db08 (later commits change neither the
circuit nor these two decks).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine: it runs every bench at every corner and judges each figure against the specification's limits. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means every failure is on the pending list `signoff/pending` |
| ngspice 45 | every simulation, with the kit's models under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy, matplotlib, pytest | sizing tables, extractors, plots, tests (`requirements.txt`) |
| make | the targets above |

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one hand-written subcircuit per block; `velt_analog.spice` joins them |
| `benches/` | ngspice decks, one per figure of the specification and of the project's own rows |
| `scripts/` | sizing tables, the DNL/INL, settling and device-stress extractors, plots |
| `tests/` | pytest cases of the extractors (`tests/cases/` holds their inputs) |
| `signoff/` | `velt.toml` (cells, benches, project rows), the locked `velt.limits.toml`, `pending` |
| `tables/` | sizing tables, written by `scripts/tables.py` |
| `doc/` | the review table `design_review.rst`, the design failures `failures.md`, the bench times of the CI run `bench_times.md` (written by `scripts/bench_times.py`), plots |
