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

RESULTS_TABLE

## Use

Run the DAC (a code staircase on the whole macro at the typical corner, plotted in
`docs/staircase.png`):

    make tran

Pass the tests (pytest on the extractors, then the whole sign-off, then the list of what is
not met or not built):

    make test

`make noise` plots the output noise density at code 512 in both modes (`docs/noise.png`), and
`make tables` rebuilds the sizing tables in `tables/` from ngspice sweeps.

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
| `docs/` | design review, design failures, plots |
