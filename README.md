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

The table below is signoff's spec/table.md from one run of `make test` (pytest, then
`signoff run signoff/velt.toml`) in a fresh clone of commit 0a91ecd with an empty HOME, on
2026-12-24, at the corners typ, slow_cold, slow_hot and fast_cold (the rows that name fewer say
so), on the schematic netlists. It ended SIGNOFF OPEN: every binding row that ran is met; the
carry-DNL row did not complete (its runs are cut at two minutes, doc/failures.md F3 and F5), and
the INL and model-match rows wait for the model. Only SIGNOFF PASS is signed off; what is open
stands in `signoff/pending`. Stretch rows gate nothing: the integrated noise is over its stretch
limit at slow_hot, and the worst gate voltages at fast_cold (3.6 V) are over the 3.3 V rating, for
the datasheet's exceptions.

A later CI run, of commit 8c2b634 in a fresh clone with an empty HOME on 2026-12-24, took 119
minutes and ended SIGNOFF FAIL: each figure it made equals the table's, but every run of the
residue and mode-change benches stopped at signoff's default time-out of 30 minutes. The step and
mode-change decks kept every node of their transients (their save list was set before the
`reset` in their loops), about 4 GB a mode-change run, and one run was killed for want of memory
when four ran at once. Both decks now set the list after each reset, and the tapshift, residue,
transfer and mode-change benches allow 90 minutes a run. Then `signoff sim signoff/velt.toml
residue` gave 0.0849 % at slow_cold (met at all four corners); `signoff sim signoff/velt.toml
modechange` gave 1.0048, 1.2512 and 1.3084 us at typ, slow_cold and slow_hot with the deck before
this change, and the changed deck gave 0.781 us at fast_cold (about 75 MB); `signoff sim
signoff/velt.toml step --corner typ` with the changed deck gave 1.3018 us (all on 2026-12-24).
A whole CI run with these changes has not been made.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| global tap shift with the channel string connected and compensated, worst tap over all 64 positions; transistors | at most 0.25 | 0.027967 | LSB | fast_cold | 0.022596 | 0.027967 | met on the schematic |
| static current out of either global tap into the channel string, as a share of the channel current, times R1/R2; worst over all 64 positions | at most 1.6 | 0.084941 | % | slow_cold | 0.072902 | 0.084941 | met on the schematic |
| DNL at each of the 63 global carry codes at the buffer input, endpoint LSB, with mismatch; extracted core once drawn | at least -0.5, at most 0.5 |  | LSB |  |  |  | not measured |
| worst INL over all codes at the buffer input, endpoint fit, 99th percentile of 200 model seeds; model parameters from this run's block simulations | at most 1 |  | LSB |  |  |  | not measured |
| worst difference between the model's and the transistors' DNL over the 63 carry codes, same mismatch sample | at most 0.15 |  | LSB |  |  |  | not measured |
| output noise density at the load capacitor, code 512, quiet mode, 100 kHz; load 1 kohm and cload | at most 60 | 42.312 | nV/rtHz | typ cload=50p | 33.823 | 42.312 | met on the schematic |
| fast mode, code 0 to 1023, into 50 pF through 1 kohm: time from the code edge until the capacitor stays within 1 LSB of its final value; extracted core once drawn | at most 2 | 1.655 | us | slow_cold | 0.4348 | 1.655 | met on the schematic |
| buffer loop phase margin at codes 0, 512 and 1023, load 1 kohm and cload, in both modes | at least 50 | 65.669 | deg | slow_hot cload=50p mode=1 | 65.669 | 91.749 | met on the schematic |
| fast mode, from vdd and vddd together, reference current excluded, at codes 0, 512 and 1023, from a transient | at most 400 | 318.03 | uA | typ | 309.15 | 318.03 | met on the schematic |
| integrated output noise from 1 kHz to 1 MHz, code 512, quiet mode | at most 30 | 32.142 | uV | slow_hot | 25.013 | 32.142 | missed on the schematic (stretch) |
| untrimmed buffer offset, output minus buffer input at code 512, fast mode; sigma over samples | at most 3 | 2.773 | mV | typ, sigma of 30 samples | 2.773 | 2.773 | met on the schematic (stretch) |
| error of vcap from the ideal line at codes 0, 32 .. 992 and 1023; whole macro, fast mode, 50 pF | at least -5, at most 5 | 1.6694 | LSB | typ | -1.5043 | 1.6694 | met on the schematic |
| phase margin of the compensation loop (amplifier, sense gate, replica foot), broken in place | at least 60 | 76.144 | deg | slow_hot | 76.144 | 82.018 | met on the schematic |
| after a mode edge, settled or mid-step, time until vcap stays within 1 LSB of its final value | at most 2 | 1.3084 | us | slow_hot | 0 | 1.3084 | met on the schematic |
| vcap at code 512 after a power-up with vdd first and the references 14 us later | at least -1, at most 1 | 0.10445 | LSB | slow_hot | -0.0128 | 0.10445 | met on the schematic |
| largest gate-source voltage of any MOS at codes 0 and 1023 in both modes; the rating of the thick-oxide devices | at most 3.3 | 3.6 | V | fast_cold | 3.6 | 3.6 | missed on the schematic (stretch) |
| largest gate-drain voltage of any MOS at codes 0 and 1023 in both modes | at most 3.3 | 3.6 | V | fast_cold | 3.6 | 3.6 | missed on the schematic (stretch) |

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
2026-12-24, from the circuit and benches of commit 0a91ecd.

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
| `doc/` | design review, design failures, plots |
