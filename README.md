# velt

velt is a 10-bit voltage DAC, delivered as hard IP on IHP SG13G2, that sets the varactor tuning
voltage of a radio's LC VCO: codes 0 to 1023 span 0.5 to 2.498 V in 1.953 mV steps. It is a
resistor-resistor string DAC with current compensation, no buffers between its strings, and a
unity-gain output buffer with a fast mode for band hops and a quiet mode for low noise.

```
 vrefh -+ [gstring]* 64 x R1, taps t0..t64 -+--[dec6 VL]*-- vl --+     d9..d0, mode (1.2 V)
 vrefl -+                                   +--[dec6 VH]*-- vh --+          |
                                                                 |     [lshift] x 11 -> 3.3 V
        +--------------------------- core* ----------------------+
        | compout: PMOS source I -> vh,  NMOS sink I <- vl        |
        | cstring: 16 x R2 from vl to vh;  dec4 -> dac            |
        +------------------------------+--------------------------+
 [comp]* replica 1024 x R2 from vrefh to foot;         dac
        amplifier + NMOS sense hold foot = vrefl;   [buffer] -> out -- 1 kohm -- vcap -- cload
        mirror gates pg pcg ng ncg -> compout
 [bias] constant-gm master with start-up -> comp, buffer

 * drawn: layout/NAME.py, signed off alone by signoff/NAME.toml, simulated from its extraction
```

The compensation current I = (vrefh - vrefl) / (1024 R2) equals the channel string's own current
(VH - VL) / (16 R2), so it is sourced into the top of the channel string and sunk from its bottom,
and almost no static current loads the global taps. The method follows "A 10b
Resistor-Resistor-String DAC with Current Compensation for Compact LCD Driver ICs" (section on
the global compensation current source).

velt is velt_ctrl, a 1.2 V input latch on the kit's standard cells, followed by velt_analog, the
analog macro with its eleven level shifters. Its pins:

| pin | direction | domain | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply and the shifters' high side |
| vddd | supply | 1.08 to 1.32 V | the latch and the shifters' low side |
| vss | supply | 0 V | ground |
| vrefh, vrefl | input | 2.5 V, 0.5 V | the strings' references, each through its source resistance |
| d9..d0 | input | vddd | binary code, d9 the MSB |
| mode | input | vddd | 1 fast, 0 quiet |
| ld | input | vddd | latch enable: transparent while high, holding while low |
| rst_n | input | vddd | clears the latch to code 0 and fast mode while low, whatever ld does |
| out | output | 0.5 to 2.5 V | buffer output; drives 10 to 50 pF through 1 kohm |

`make datasheet` writes the datasheet (`doc/datasheet.md`) from the last whole sign-off run: the
operating conditions, the power-up order, every row with its view and run, offset and gain
error, and the main curves.

## Results

Last run: `bash .ci/run` in a fresh clone of commit bb4b2b4 (main's head when it ran) with an
empty HOME and CI=true, on 8 cores, 2026-12-27 from 15:00 UTC: 2426 s wall (40.4 minutes; ceiling
60), 296 core-minutes (budget 360), exit status 0, velt SIGNOFF OPEN (the four blocks SIGNOFF
PASS, all six planted faults caught), every figure equal to 2b6baf6's. The tables, the datasheet
and `doc/bench_times.md` are from this run. The CI run of f64e301 on its landing exited 2 with
velt SIGNOFF OPEN: a drawn block's configuration had failed, which the printed tail did not name.
Rounds of the four blocks' sign-offs at once failed twice in ten on a planted fault's drawing, as
core's and gstring's faults draw at once and the kit's PCell library shares fixed file names in
the temporary folder (F85); each PCell now runs with a temporary folder of its own, and make test
ends with each configuration's exit status. Commit bb4b2b4 differs from 2b6baf6 only in that,
docs, comments, a docstring, two project rows of `signoff/pending`, the datasheet script with its
tests, and the about of mode_change_settle. Before it, runs of 0b05b86 (from 14:08 UTC: 2815 s,
46.9 minutes, 346 core-minutes), 82da52f (from 11:00 UTC: 3328 s, 55.5 minutes, 406
core-minutes), 5484708 (from 09:55 UTC: 3136 s, 52.3 minutes, 384 core-minutes) and 25b5dfa
(from 00:55 UTC: 4035 s, 67.2 minutes, 494 core-minutes), each exit status 0 in a fresh clone,
gave the same figures. The rest of this
paragraph is from the clean-clone run of 2b6baf6 (2026-12-26 from 23:47 UTC: 3909 s wall, 65.2 minutes, 477
core-minutes, exit status 0). The four drawn blocks' configurations passed (SIGNOFF PASS each);
velt ended SIGNOFF OPEN, every failing item on `signoff/pending`: 32 of 39 spec items passed, and
all six planted faults were caught, among them quiet_plate_tr (the quiet capacitor's plate on tr
fails psrr_fast_10k_typ) and no_startup_pm. Every locked row but the two stretch rows (below) was
met at every corner, transfer_error at all 33 codes with the pivot bounds of F82 (worst 1.6694
LSB at code 0). Open: mode_change_residue (0.585 LSB), mode_change_mismatch (two samples at
slow_hot off at the record's end), psrr_quiet_1k, 10k, 100k and 1m (33.09, 13.28, 0.63 and -0.17
dB at worst), pm_inner (no figure, F70, F81). Every figure equals that of the clean-clone run of
2265b6c made just before (2026-12-26 from 22:24 UTC: 3640 s, 60.7 minutes, 455 core-minutes, exit
status 0, SIGNOFF OPEN), whose fault stage still reran the parent rows (330 s and 38 core-minutes
against 209 s and 8 here) and whose blocks' configurations ran one after another; the same spec
stage took 465 core-minutes here against 415 there, the carry-DNL bench's 120 identical runs 55.3
against 46.4, so the machine ran about 12 % slower in this run. Against the run of 1e63c97 (73.8
minutes, 552 core-minutes): modelmatch and inl leave the buffer's noise deck out of their block
runs (47.3 to 27.3 and 33.4 to 27.6 core-minutes here), so the noise deck's stop at fast_cold
sample 3 with the pivot bounds no longer reaches them (F84; a clean-clone `signoff run --only
spec` of cf43324 stopped there, and the landing run of cf43324 ended SIGNOFF FAIL on its spec
check, the printed tail of which names no item), and power-up, offset and idd solve on KLU with
the same figures (67.1 to 28.0, 19.8 to 8.3 and 7.1 to 3.0 core-minutes; F83). The mode-change
bench is now 31 % of the work (148.7 core-minutes, 58 runs of 115 to 188 s), of which its two
whole-macro operating points a run, each reached by some 3000 iterations of dynamic gmin
stepping, take about half; a 20 ns largest step in place of 10 ns saved 0 to 22 % of a run and
moved case 9's residue at typ by 0.024 LSB (typ cases 0 and 9, fast_cold cases 0 and 11, by hand
on copies of the 2265b6c run's folders), and was not taken.

The run is pytest on the extractors and scripts, `make rules` on the four drawn blocks, the
latch's synthesis and the model's compilation, then `signoff run` on each configuration in
`signoff/`: the four drawn blocks' at once, each printed whole when all four have ended, then
velt's; the output ends with each configuration's exit status, its last line and every failed
item that is not open. Only SIGNOFF PASS is signed off. Each planted fault of velt names a row at typ that
shares one run (two for model_midcode_typ) with its parent row (noise_typ, pm_typ,
comp_residue_typ, psrr_fast_10k_typ, model_midcode_typ), so that the fault stage reruns that
run alone and not the parent's every corner.

Which view each figure comes from: the benches on velt_path and the whole-macro benches simulate
the four drawn blocks (core, gstring, both dec6 trees, comp) from their extraction (capacitance
only) and the buffer, bias and level shifters from their schematics with estimated wire loads,
which signoff's status column calls "on the schematic" (it names any block not extracted). The
function, transfer, step, supply-current and mode-change benches hold velt, with velt_ctrl's
synthesised netlist on the kit's standard cells; the power-up and stress benches hold
velt_analog. comp_residue comes from the residue bench's path rebuilt from the core's schematic
parts with comp extracted. inl is the Verilog-A model with parameters from that run's block
simulations, model_dnl_match and model_midcode_match compare it with the transistors on the same
sample, ctrl_bench is velt_ctrl's RTL in Icarus, and the flow rows are its routed layout. The
datasheet (`doc/datasheet.md`, from this run) names the view of each row.

The tables below are signoff's spec/table.md of each configuration from that run, with a margin
column (`python3 scripts/results_table.py TABLE.md`), the distance from the least or greatest
figure to the limit.

velt (`signoff/velt.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Margin at the worst corner | Status |
|---|---|---|---|---|---|---|---|---|
| global tap shift with the channel string connected and compensated, worst tap over all 64 positions; transistors | at most 0.25 | 0.027972 | LSB | fast_cold | 0.022598 | 0.027972 | 0.222 | met on the schematic |
| static current out of either global tap into the channel string, as a share of the channel current, times R1/R2; worst over all 64 positions | at most 1.6 | 0.083376 | % | slow_cold | 0.070429 | 0.083376 | 1.517 | met on the schematic |
| DNL at each of the 63 global carry codes at the buffer input, endpoint LSB, with mismatch; extracted core once drawn | at least -0.5, at most 0.5 | 0.094891 | LSB | slow_cold sample 14 | -0.064191 | 0.094891 | 0.4051 | met on the schematic |
| worst INL over all codes at the buffer input, endpoint fit, 99th percentile of 200 model seeds; model parameters from this run's block simulations | at most 1 | 0.41871 | LSB | slow_cold sample 1 | 0.37374 | 0.41871 | 0.5813 | met on the schematic |
| worst difference between the model's and the transistors' DNL over the 63 carry codes, same mismatch sample | at most 0.15 | 0.000698 | LSB | slow_hot sample 2 | 7.7e-05 | 0.000698 | 0.1493 | met on the schematic |
| output noise density at the load capacitor, code 512, quiet mode, 100 kHz; load 1 kohm and cload | at most 60 | 42.572 | nV/rtHz | typ cload=50p | 34.089 | 42.572 | 17.43 | met on the schematic |
| fast mode, code 0 to 1023, into 50 pF through 1 kohm: time from the code edge until the capacitor stays within 1 LSB of its final value; extracted core once drawn | at most 2 | 1.3115 | us | slow_cold | 0.53979 | 1.3115 | 0.6885 | met on the schematic |
| buffer loop phase margin at codes 0, 512 and 1023, load 1 kohm and cload, in both modes | at least 50 | 65.304 | deg | slow_hot cload=50p mode=1 | 65.304 | 90.245 | 15.3 | met on the schematic |
| fast mode, from vdd and vddd together, reference current excluded, at codes 0, 512 and 1023, from a transient | at most 400 | 359.78 | uA | typ | 352.33 | 359.78 | 40.22 | met on the schematic |
| error of vcap from the ideal line (0.5 V plus code x 1.953 mV) at the code; whole macro with its logic, fast mode, 50 pF | at least -5, at most 5 | 1.6694 | LSB | typ code=0 | -1.5042 | 1.6694 | 3.331 | met on the schematic |
| error of vcap from the ideal line at the code, reached from its bitwise complement by one edge at the pins in a transient; whole macro with its logic, fast mode, 50 pF | at least -5, at most 5 | 1.8442 | LSB | fast_cold code=0 | -1.7674 | 1.8442 | 3.156 | met on the schematic |
| phase margin of the compensation current source's loop (amplifier, sense device, replica foot), broken in place | at least 60 | 74.505 | deg | slow_hot | 74.505 | 80.409 | 14.5 | met on the schematic |
| vcap at code 512 after a power-up from zero with vdd first and the references later, from a transient; start-up of the bias and of both loops | at least -1, at most 1 | 0.10291 | LSB | slow_hot | -0.02304 | 0.10291 | 0.8971 | met on the schematic |
| mismatches of velt_ctrl's self-checking bench in Icarus against its reference model, plus outputs that are unknown after reset | at most 0 | 0 | count | typ | 0 | 0 | 0 | met |
| worst setup or hold slack of velt_ctrl after the kit's stock OpenROAD flow, slow Liberty corner, 5 % derate | at least 0 | 0.9536 | ns | typ | 0.9536 | 0.9536 | 0.9536 | met |
| worst setup or hold slack of velt_ctrl after the kit's stock OpenROAD flow, fast Liberty corner, 5 % derate | at least 0 | 0.4328 | ns | typ | 0.4328 | 0.4328 | 0.4328 | met |
| routing DRC violations plus unrouted nets of velt_ctrl after detailed routing | at most 0 | 0 | count | typ | 0 | 0 | 0 | met |
| integrated output noise from 1 kHz to 1 MHz, code 512, quiet mode | at most 30 | 31.864 | uV | slow_hot | 24.861 | 31.864 | -1.864 | missed on the schematic (stretch) |
| untrimmed buffer offset, output minus buffer input at code 512, fast mode; sigma over samples | at most 3 | 3.1575 | mV | typ, sigma of 30 samples | 3.1575 | 3.1575 | -0.1575 | missed on the schematic (stretch) |
| fast mode, from vdd and vddd together, reference current excluded, at codes 0, 512 and 1023, from a transient; the design's bar inside the row supply_current | at most 360 | 359.78 | uA | typ | 352.33 | 359.78 | 0.22 | met on the schematic |
| output noise density at the load capacitor, code 512, quiet mode, 100 kHz, load 1 kohm and cload; the design's bar inside the row noise_100k | at most 45 | 42.572 | nV/rtHz | typ cload=50p | 34.089 | 42.572 | 2.428 | met on the schematic |
| level-shifter outputs (b, bb, fast, fastb) not at the rail that the code and mode call for, once settled at the code and at its complement, with the mode line in both states; whole macro | at most 0 | 0 | count | typ code=0 | 0 | 0 | 0 | met on the schematic |
| error of vcap from the ideal line at code 0, 2.5 us after rst_n falls with the code still on the pins (the latch clears to code 0 in fast mode); whole macro with its logic, 50 pF, read in each run of the function bench | at least -5, at most 5 | 1.8485 | LSB | fast_cold code=1023 | 1.4194 | 1.8485 | 3.151 | met on the schematic |
| after a mode edge, settled, mid-step or after a full-scale hop, time until vcap stays within 1 LSB of its final value; case 0 to 2 fast to quiet settled at codes 0, 512, 1023, case 3 to 5 quiet to fast settled, case 6 and 7 mid-step; case 8 and 9 fast to quiet with a full-scale step up and down in the same latch event, case 10 and 11 fast to quiet 2.0 us after a full-scale step up and down in fast mode; one case a run through the latch, 50 pF through 1 kohm; every case starts from its start mode's operating point: the fast-to-quiet cases from fast mode's, with fw charged and the slew detector armed | at most 2 | 1.3117 | us | slow_cold case=9 | 0 | 1.3117 | 0.6883 | met on the schematic |
| after a mode edge, every case of mode_change_settle: time until vcap stays within 1 LSB of its final value, at most 1.7 us, 0.3 us inside that row's 2 us | at most 1.7 | 1.3117 | us | slow_cold case=9 | 0 | 1.3117 | 0.3883 | met on the schematic |
| largest distance of vcap from its final value (the final state's operating point) from 2 us after the mode edge to the record's end 4 us after it; cases 0 to 5 settled at codes 0, 512, 1023 in either direction, cases 10 and 11 fast to quiet 2.0 us after a full-scale hop; 50 pF through 1 kohm | at most 0.25 | 0.58479 | LSB | fast_cold case=0 | 3.1e-05 | 0.58479 | -0.3348 | missed on the schematic |
| mode_change_settle's worst case (case 9, a full-scale step down with a fast-to-quiet edge in the same latch event) with mismatch: time until vcap stays within 1 LSB of its final value, every sample | at most 2 |  | us |  |  |  |  | not measured |
| output noise density at the load capacitor, codes 0 and 1023, quiet mode, 100 kHz; load 1 kohm and cload | at most 60 | 45.65 | nV/rtHz | fast_cold cload=50p | 31.895 | 45.65 | 14.35 | met on the schematic |
| integrated output noise from 1 kHz to 1 MHz, codes 0 and 1023, quiet mode; load 1 kohm and cload | at most 30 | 41.661 | uV | slow_hot cload=10p | 28.221 | 41.661 | -11.66 | missed on the schematic (stretch) |
| supply rejection from vdd to vcap, -20 log10 \|v(vcap)/v(vdd)\|, quiet mode, 1 kHz, code 512, 1 kohm and 10 or 50 pF; code and mode lines at vdd | at least 40 | 33.087 | dB | slow_hot | 33.087 | 38.213 | -6.913 | missed on the schematic |
| supply rejection from vdd to vcap, -20 log10 \|v(vcap)/v(vdd)\|, quiet mode, 10 kHz, code 512, 1 kohm and 10 or 50 pF; code and mode lines at vdd | at least 30 | 13.276 | dB | slow_hot | 13.276 | 18.267 | -16.72 | missed on the schematic |
| supply rejection from vdd to vcap, -20 log10 \|v(vcap)/v(vdd)\|, quiet mode, 100 kHz, code 512, 1 kohm and 10 or 50 pF; code and mode lines at vdd | at least 20 | 0.63185 | dB | slow_hot | 0.63185 | 2.0059 | -19.37 | missed on the schematic |
| supply rejection from vdd to vcap, -20 log10 \|v(vcap)/v(vdd)\|, quiet mode, 1 MHz, code 512, 1 kohm and 10 or 50 pF; code and mode lines at vdd | at least 20 | -0.16859 | dB | fast_cold | -0.16859 | 1.3073 | -20.17 | missed on the schematic |
| supply rejection from vdd to vcap, -20 log10 \|v(vcap)/v(vdd)\|, fast mode, 10 kHz, code 512, 1 kohm and 10 or 50 pF; code and mode lines at vdd | at least 40 | 43.504 | dB | slow_hot | 43.504 | 46.543 | 3.504 | met on the schematic |
| supply rejection from vdd to vcap, -20 log10 \|v(vcap)/v(vdd)\|, fast mode, 100 kHz, code 512, 1 kohm and 10 or 50 pF; code and mode lines at vdd | at least 20 | 23.781 | dB | slow_hot | 23.781 | 26.554 | 3.781 | met on the schematic |
| phase margin of the loop broken at the output device's gate (Tian's probe, voltage and current runs), outer loop closed, at codes 0, 512 and 1023, load 1 kohm and cload, in both modes; no figure where the return ratio has a pole in the right half plane | at least 50 |  | deg |  |  |  |  | not measured |
| largest gate-source voltage of any MOS at codes 0 and 1023 in both modes; the rating of the thick-oxide devices | at most 3.3 | 3.6 | V | fast_cold | 3.6 | 3.6 | -0.3 | missed on the schematic (stretch) |
| largest gate-drain voltage of any MOS at codes 0 and 1023 in both modes | at most 3.3 | 3.6 | V | fast_cold | 3.6 | 3.6 | -0.3 | missed on the schematic (stretch) |
| noise_100k at the typical corner with 50 pF: output noise density at the load capacitor, code 512, quiet mode, 100 kHz; load 1 kohm and 50 pF | at most 60 | 42.572 | nV/rtHz | typ cload=50p | 42.572 | 42.572 | 17.43 | met on the schematic |
| phase_margin at the typical corner with 50 pF in fast mode: buffer loop phase margin at codes 0, 512 and 1023, load 1 kohm and 50 pF | at least 50 | 66.198 | deg | typ cload=50p mode=1 | 66.198 | 68.067 | 16.2 | met on the schematic |
| worst difference between the model's and the transistors' endpoint INL over the 64 mid-segment codes 16p + 8, which the model's fit never sees, same mismatch sample | at most 0.15 | 0.000641 | LSB | slow_hot sample 1 | 0.000262 | 0.000641 | 0.1494 | met on the schematic |
| model_midcode_match at the typical corner on its first two mismatch samples: worst difference between the model's and the transistors' endpoint INL over the 64 mid-segment codes 16p + 8, same mismatch sample | at most 0.15 | 0.000263 | LSB | typ sample 2 | 0.000262 | 0.000263 | 0.1497 | met on the schematic |
| comp_residue at the typical corner: static current out of either global tap into the channel string, as a share of the channel current, times R1/R2; worst over all 64 positions | at most 1.6 | 0.070432 | % | typ | 0.070429 | 0.070432 | 1.53 | met on the schematic |
| psrr_fast_10k at the typical corner: supply rejection from vdd to vcap, -20 log10 \|v(vcap)/v(vdd)\|, fast mode, 10 kHz, code 512, 1 kohm and 10 or 50 pF; code and mode lines at vdd | at least 40 | 45.135 | dB | typ | 45.135 | 45.135 | 5.135 | met on the schematic |

The drawn blocks alone (`signoff/core.toml`, `gstring.toml`, `dec6.toml`, `comp.toml`), in the
same run: the kit's KLayout DRC deck 0 errors and LVS matched on each; areas core 10830,
gstring 9169, dec6 21274 (placed twice) and comp 65911 um^2, 128548 um^2 drawn in all; `make
rules` found 0 LU.b and 0 wide-metal spacing violations on each; the planted faults (the core's
strap drawn two units long, gstring's unit drawn 0.2 % long) were caught by LVS and by
gstring_tap_dnl.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Margin at the worst corner | Status |
|---|---|---|---|---|---|---|---|---|
| DNL of each of the 15 steps between the core's 16 channel taps at dac, endpoint LSB, codes 0..15 with .dc; ends fed from the global string's taps 32 and 33 through six on gates each, mirror gates from comp's diode devices; extracted core | at least -0.01, at most 0.01 | -9.3877e-05 | LSB | slow_cold | -9.3877e-05 | 9.1783e-05 | 0.009906 | met |
| difference of each of the 64 unit steps of the global string from the mean step, in LSB (a unit is 16 LSB), .op on the string alone through the references' 100 ohm, nominal; extracted string | at least -0.01, at most 0.01 | 0.00014706 | LSB | slow_hot | -0.00011243 | 0.00014706 | 0.009853 | met |
| worst on-resistance over the 64 inputs to out through six on gates, (V(in) - V(out)) / 1 uA drawn from out, every input at the test voltage, 0.5 to 2.5 V in 0.1 V steps, select lines at vdd or 0; .dc over codes 0..63; extracted dec6; 6.48 kohm at slow_hot, 1.9 V (signoff run signoff/dec6.toml) | at most 8 | 6.4751 | kohm | slow_hot | 1.0704 | 6.4751 | 1.525 | met |
| current of a compout twin (its schematic as the load) fed comp's pg, pcg, ng and ncg, vh held at 2.5 V and vl at 0.5 V, against the replica current into comp's vrefh pin: the larger of the source's and the sink's error; .op, nominal; extracted comp | at most 1 | 0.26646 | % | fast_cold | 0.09421 | 0.26646 | 0.7335 | met |

### What is not met

- mode_change_residue (project row, at most 0.25 LSB from 2 to 4 us after a mode edge, cases
  settled before it): 0.585 LSB at fast_cold case 0, 14 of 32 values over the limit, all in the
  fast-to-quiet cases (quiet-to-fast cases end within 0.002 LSB). After a fast-to-quiet edge the
  quiet capacitor's plate joins g1 with a small charge error (the replica's g1 - vg and the hold
  switch's channel charge), which the quiet loop removes in ~5 us. Three recorded attempts:
  F43, F45, F46 in `doc/failures.md`. On `signoff/pending`.
- mode_change_mismatch (project row, case 9 at slow_cold and slow_hot with 5 mismatch samples,
  at most 2 us): at slow_hot samples 3 and 4 stay 1.95 and 1.29 LSB from their final value to the
  record's end, samples 1, 2 and 5 settle in 0.934, 0.934 and 0.914 us; at slow_cold all five
  settle, in 1.214 to 1.368 us. Its larger part is the residue's cause, the
  plate's charge error at the connection, which mismatch between the replica and the output
  device makes larger, with up to ~0.5 LSB of offset that differs between the modes (F52); the
  attempts at that charge error are F43, F45, F46. On `signoff/pending`.
- Supply rejection in quiet mode (project rows psrr_quiet_1k, 10k, 100k, 1m: at least 40, 30,
  20 and 20 dB): 33.09, 13.28, 0.63 and -0.17 dB at worst, as the 50 pF Miller capacitor holds
  g1 to out and vdd's ripple moves out with g1; in fast mode both rows are met (43.50 and 23.78
  dB at slow_hot). The attempts are the cascode-compensated buffer's, F53 to F59 and F71 to F79
  (above, "The buffer's two modes"). On `signoff/pending`.
- pm_inner (project row, the return ratio at the output device's gate, at least 50 deg): no
  figure, since the buffer signed off carries no loop-break probe (F81) and its return ratio
  there has a pole in the right half plane (F70). On `signoff/pending`.
- CI time: the last clean-clone run (of bb4b2b4) took 40.4 minutes and 296 core-minutes against
  60 minutes and 360 core-minutes; the six before it, of the same work and figures, 46.9 minutes
  and 346 (0b05b86), 55.5 and 406 (82da52f), 52.3 and 384 (5484708), 67.2 and 494 (25b5dfa), 65.2
  and 477 (2b6baf6), and 60.7 minutes and 455 core-minutes (2265b6c): the machine's speed varies
  by up to ~40 % between runs (the carry-DNL bench's 120 identical runs took 32.6 core-minutes in
  the last run, 36.7 in the run of 5484708, 55.3 in the run of 2b6baf6), and the core time is over
  its budget in five of the seven, so it is not held (`doc/bench_times.md`). The mode-change bench
  (93.3 core-minutes in the last run), the carry-DNL bench (32.6, 120 runs that the locked row's 30
  samples at four corners set), the function bench (25.1) and the noise bench (24.7, whose three
  noise analyses a run each solve their operating point on Sparse) lead. On `signoff/pending`
  (ci_core_minutes), with the runs that exceed twice their bench's median in that run
  (bench_run_spread, design review R22): transfer at typ code 64 (130 s, median 31 s) and
  modelmatch at fast_cold sample 3 (235 s, median 61 s).
- Stretch rows, which gate nothing: noise_integrated 31.86 uV at slow_hot (limit 30), and at the
  code ends noise_integrated_ends 41.66 uV (slow_hot, 10 pF);
  offset_sigma 3.157 mV at typ (limit 3); gate_stress and gate_drain_stress 3.6 V at fast_cold
  (the 3.3 V rating). The datasheet lists the gate voltages at vdd 3.6 V as an exception.
  offset_sigma moves with the draws of its 30 samples as the netlist changes (2.590, 3.030 and now
  3.157 mV; failure F42).
- At the specification's crossings (MOS ss at -40 C and ff at 85 C, both at 3.0 V; passives wcs
  with MOS ff, and bcs with MOS ss), each block's shortest bench met its rows in 23 of 24 runs
  (`doc/crossings.md`, made by `make crossings` on commit 12d00de, 2026-12-26, the four drawn
  blocks extracted). The power-up bench at ss, -40 C, 3.0 V with typical passives, which stopped
  at e4fdc88, now gives a figure (-0.019 LSB, met). The noise bench's operating point there still
  does not converge after its start-up transient (dynamic gmin, true gmin and source stepping all
  fail), so that run gives no figure. A hand run of that deck with the start-up transient's end
  state as nodesets converges to the live state and gives 37.638 nV/rtHz at 100 kHz (met) and
  25.637 uV integrated: the operating point from ngspice's zero initial guess is the cause, and
  the bench does not take those nodesets yet (failure F13, attempts 5 and 6). These runs are
  outside CI.
- The kit's KLayout DRC deck drops a wide-metal spacing violation where both lines are wide;
  `scripts/rules.py` stands in and finds none on any drawn block. This stands on
  `signoff/pending` as a 'tool:' row under core:drc, and signoff notes that nothing fails under
  it.

## The buffer's two modes

The buffer (`spice/buffer.spice`) is a folded-cascode amplifier with both input pairs and a
class-A output (150 uA). In fast mode its first stage runs at 16 uA with a 3.5 pF Miller
capacitor (GBW ~3.4 MHz) and a class-B boost that sinks up to 360 uA on a falling hop; in quiet
mode the first stage runs at 0.8 uA and a 50 pF Miller capacitor is switched in at its gate
plate (loop ~50 kHz). In fast mode both plates of that capacitor are held: the output plate
stays on out, and the gate plate sits on a replica of the output device's gate with a class-AB
clamp that sources and sinks a hop's plate current. The replica's current follows out (MVT, an
NMOS follower of out over 520 kohm), so that its gate moves with g1's settled value over the
output range: g1 - vg stays within -0.5 to +2.7 mV at every corner and code, where a fixed
replica current left +5.2 to -3.5 mV at slow_hot (a hand .dc of spice/buffer.spice with the bias
block, fast mode, input 0.5 to 2.5 V, schematic, the four corners' models, 2026-12-26; F43).

A fast-to-quiet edge sets a latch once fast has been low for ~0.15 us and the output has
stopped slewing (a detector on the output device's current and on the boost, held 0.3 us past
its last trip and armed only within ~2.4 us of the edge, and only once fast mode has been on
long enough for fw, which follows fast through 400 kohm and 8 pF, to cross its inverter's
threshold). After a shorter fast period, one that a reset starts included, the latch sets while
a hop written with the edge still slews, and the hop finishes at the quiet loop's speed, a large
one outside mode_change_settle's 2 us, whose cases all start from their start mode's operating
point: write the hop in fast mode and select quiet mode once it has settled. Once set, the
latch first drops the first-stage current to its quiet value (~0.5 us) while the loop still
runs on the 3.5 pF capacitor alone, which removes the drop's charge in well under 1 us, and only then connects the 50 pF capacitor;
quiet-to-fast acts at once. What the connection leaves, the plate's charge error (g1 - vg and
the hold switch's channel charge), is removed by the quiet loop (~5 us at slow_hot): that is the
row mode_change_residue's miss, with three recorded attempts (F43, F45, F46). The design failures
F18 to F33, F41 and F43 to F46 record how the sequence got here.

Cascode compensation, with both capacitors from out to the source of a common-gate device of
their own (MCG, a fixed 4 uA, so that its source does not move with the mode or the code), met
every supply-rejection row, the inner loop's margin and the noise aim at every corner, but left
the output up to 5.8 LSB off 58 us into a power-up, where the locked row allows 1 LSB (failure
F74, with F53 to F59 and F71 to F73 on the way there). With its bias lines' filters bypassed by
switches in fast mode and its bias stacks at their fast-mode current in both modes (commit
99fd7d9, F76 to F78), the whole macro's power-up met at every corner (0.185 LSB at worst,
`signoff sim signoff/velt.toml powerup --corner C`, 2026-12-26), with the rejection rows met at
typ, slow_hot and fast_cold and pm_inner 56.6 deg at typ; but a falling hop's kick on the bias
line, which the bypass carries into the quiet entry, raised mode_change_residue at typ case 9
from 0.487 to 0.608 LSB (F79), and that buffer has not been through the whole sign-off. The
buffer therefore keeps the Miller compensation above, without the inner loop's probe, whose
zero-volt source took the function bench's operating point at slow_cold code 682 (F81); the
rejection rows and pm_inner stand on `signoff/pending`.

## The drawn blocks

Four blocks are drawn, each by a short script of its own (`layout/NAME.py`, sharing the few
drawing functions of `layout/common.py`), each signed off alone by `signoff/NAME.toml` (kind analog: the
kit's KLayout DRC deck, LVS by Magic and netgen against its schematic, the capacitance
extraction, and one row on the block alone), and each simulated from its extraction
(capacitance only) in every bench of velt that holds it. The scripts place the kit's PCells
(layout/pcell.py runs one PCell a process under the kit's KLayout Python, each with a temporary
folder of its own, as the kit's PCell library writes its modules to fixed names there, F85) and
draw the wires,
contacts, ties and port labels with gdstk; `make layout` writes `build/layout/NAME.gds`, which is
never committed. `make drc`, `make lvs` and `make pex` run signoff's checks of every block; `make
rules` runs the project's own measure of two kit rules (`scripts/rules.py`: LU.b, every part of
an N+ area outside a well within 20 um of a substrate tie, and the wide-metal spacing rules) on
every block and fails on any violation. The areas are signoff's LVS figure NAME.area_um2 (the
bounding box), from the run named under Results.

| block | drawing and matching | area, um^2 | row on the block alone (nominal) |
|---|---|---|---|
| core | cstring (16 R2 units, rppd 1 x 15.295 um, one orientation, end dummies, serpentine), dec4 (30 gates in one row), compout | 10830 | core_tap_dnl: DNL of the 15 channel tap steps within 0.01 LSB |
| gstring | 64 R1 units (rppd 4 x 15.16 um) side by side at 6 um in one orientation, a dummy at each end, serpentine; taps t1..t63 down Metal3 links to the bottom edge at the 6 um pitch | 9169 | gstring_tap_dnl: every unit step within 0.01 LSB of the mean, through the references' 100 ohm |
| dec6 | 126 gates in one row under the 64 inputs at gstring's 6 um pitch, in tree order, every input with the same wire; drawn once, placed twice (VL and VH trees) | 21274 (placed twice) | dec6_ron: worst on-resistance over the 64 inputs from 0.5 to 2.5 V at most 8 kohm |
| comp | the replica's 1024 R2 units (cstring's unit and orientation) as 8 rows of 128 in a ring of dummies; the amplifier pair and its load each split in two, A B B A; the sense device beside its copy, each one 20 um finger like compout's sink (F48); the Miller capacitor and an 18-unit nulling resistor | 65911 | comp_copy_error: a compout twin's current against the replica's, at vh 2.5 V and vl 0.5 V, within 1 % |

The rows run without mismatch, so that their figure comes from the geometry that the extraction
reads back: a gstring unit drawn 0.2 % long (inside LVS's 1 % size tolerance) fails
gstring_tap_dnl at 0.031 LSB (slow_hot) while LVS still matches (`signoff run
signoff/gstring.toml`, 2026-12-26, extracted; caught again in the CI run above), which is the
planted layout fault of `signoff/gstring.toml` (`tests/faults/gstring_unit_long.patch`); the core's planted fault, strap
7 of the channel string drawn two units long, must fail its LVS.

Magic's extraction gives each rppd body a node of its own that only capacitors join to the rest
(1318 in comp); with them the whole-macro operating points at slow_cold failed on ngspice's
Sparse solver, so the function, mode-change, step and transfer benches run on KLU (failures F51
and F60), and so does the model's buffer run up to its noise deck (F63); power-up, offset and idd
take it too, with Sparse's figures in less time (F83). The .noise decks stay on Sparse, on which
KLU gives wrong results in this ngspice, and so does the compensation-loop bench.

comp's cell carries its loop open (ports foot and sense, the amplifier's sensing input), and
velt_path ties the two, so that the compensation-loop bench opens the loop in the drawn block
itself. The residue bench rebuilds the path from the core's schematic parts, so that ammeters sit
at the channel string's ends; every other bench of velt simulates all four drawn blocks from
their extraction, and the buffer, bias, level shifters and the nets between blocks from their
schematics with estimated wire loads.

![the core](doc/core.png)
![the global string](doc/gstring.png)
![the 6-bit tree](doc/dec6.png)
![the compensation source](doc/comp.png)

The plots are `make layout-png` (layout/plot.py); each title names the commit of the script that
drew it.

## The input latch

velt_ctrl (`rtl/velt_ctrl.sv`) latches d9..d0 and mode on the 1.2 V side, ahead of the eleven
level shifters: it is transparent while ld is high, holds while ld is low, and rst_n low clears
it to code 0 in fast mode whatever ld does, so that the reset state is reached at the fast
step's speed; the next write selects the mode. A write in quiet mode soon after rst_n rises
finishes at the quiet loop's speed, since the buffer's slew detector arms only after fast mode
has been on for a while (section "The buffer's two modes"). `velt` (`spice/velt.spice`) is
velt_ctrl's synthesised netlist on the kit's standard cells at vddd, joined with velt_analog. `make
ctrl-netlist` synthesises it with the flow's own synthesis step and writes
`build/ctrl/velt_ctrl.spice` (eleven sg13g2_dlhrq_1 latches with the kit's cell subcircuits,
`scripts/ctrl_netlist.py`). The function, transfer, step, supply-current and staircase benches
drive velt with ld and rst_n held high through 1 kohm; the function bench then pulls rst_n low
with the code still on the pins and reads vcap against code 0 in fast mode 2.5 us later. The
mode-change bench drives velt too, so that a code edge and a mode edge in the same instant are
one latch event. The power-up and stress benches drive velt_analog, the macro below the latch.
Every bench of velt holds the latch's outputs and the shifters' latch nodes at its start state
while the operating point is solved (`benches/holdlogic.inc`, failure F28).

`make ctrl` runs the self-checking bench `tb/velt_ctrl_tb.sv` in Icarus (a reference model,
random sequences from a fixed seed and a reset test that fails on any x or z output), and `make
flow` runs the kit's stock OpenROAD flow on velt_ctrl (`flow/`, ld as a 10 MHz clock) and times
the routed design at the slow and fast Liberty corners with a 5 % derate. Both are command
benches of velt's configuration (rows ctrl_bench, flow_slack_slow, flow_slack_fast and
flow_violations).

## The model

`model/velt.va` is a Verilog-A model of the path at the buffer input and of the buffer: the 65
global taps from the 64 R1 units with the residue currents eps_t and eps_b injected at the
selected position, the channel taps from the 16 R2 units, the trees' on-resistances Ron_H and
Ron_L at each position, and the buffer's offset, gain-bandwidth, output pole and white and
flicker noise in each mode. OpenVAF takes no array parameters, so the file is written by
`model/velt_va.py` with one scalar parameter a unit and a position; `make model` compiles it to
`build/model/velt.osdi`.

Its parameters come from block runs of the same corner and mismatch sample (`model/fit.py`): a
.dc over the 128 carry codes on velt_path, built exactly as the carry-DNL deck builds it so that
ngspice draws the same sample, gives the tap voltages, the residues and the trees' resistances;
the buffer deck gives loop gain and noise in both modes. The static benches modelmatch and inl
leave the buffer's noise deck out of their block runs, since they read no noise parameter (it
took 110 s of a modelmatch run's 196 s at typ in the clean-clone run of 1e63c97); `make params`
runs every block run, noise too, and writes the whole card at typ (bench params,
`model/params.py`). The `inl` bench (`make inl`) adds 12 independent copies of the compensation
source (`model/mirror.sp`) for the mirror spread, then runs all 1024 codes on the model over 200
fixed seeds, with the units drawn at the sigma of the kit's rppd mismatch card, and prints the
99th percentile of the worst endpoint INL. The `modelmatch` bench compares the model's carry DNL
with the transistors' on the same sample (row model_dnl_match), and the endpoint INL at the 64
mid-segment codes 16p + 8, which the fit never sees, on that sample too (row
model_midcode_match). The carry, path and mid-segment decks sweep at reltol 1e-7 and vntol 1e-9
(as tapshift, residue and offset solve), so that the DNL and the comparison read the circuit, not
Newton's stopping point at the configuration's reltol 1e-4. The buffer deck solves its operating
point and loop gain on KLU and hands the operating point to a noise deck on Sparse as nodesets
(failure F63); modelmatch and inl run the loop-gain deck alone. The planted fault
core_select_swap swaps the core's select lines b2 and b3 in velt_path: the carry codes and code
512, which the fit sees, read as before, and the project row model_midcode_typ
(model_midcode_match's own runs at typ) must fail. With the patch applied to a copy, `signoff sim
signoff/velt.toml modelmatch --corner typ --samples 2` gives model_midcode_typ 3.9997 and 4.0265
LSB (missed); without it 0.000262 and 0.000263 LSB (2026-12-26, schematic of the buffer and bias,
the four drawn blocks extracted).

The model takes a linear gradient of R1 across the global string's drawn positions (grad_r1:
unit 63 less unit 0 as a share of a unit, about the string's middle), zero in every row. `make
gradient` runs the bench inlgradient (`model/inl_bench.py --gradients`, 0 to 0.8 % end to end,
200 seeds each) at typ on two mismatch samples and writes `doc/gradient.json`, which the
datasheet shows with the gradient at which the INL p99 reaches 1 LSB. From that run (commit
158f265, typ, 2026-12-26): the INL p99 rises from 0.402 and 0.374 LSB without a gradient (samples
1 and 2) by ~0.13 LSB per 0.1 % and reaches 1 LSB at 0.48 and 0.53 % end to end; the tolerance
is therefore a gradient of about 0.48 % across the string's 390 um.

## Use

Run the DAC (a code staircase on velt, latch and macro, at the typical corner, plotted in
`doc/staircase.png`):

    make tran

The committed `doc/staircase.png` and `doc/noise.png` are from `make tran` and `make noise` on
commit 9fcf27a (the circuits and benches of 12d00de), 2026-12-26, with the four drawn blocks
extracted.

Pass the tests (pytest on the extractors and scripts, `make rules` on the four drawn blocks, the
latch's netlist and the model, then `signoff run` on `signoff/core.toml`, `gstring.toml`,
`dec6.toml` and `comp.toml` at once and on `velt.toml`, then the list of what is not met and
each configuration's exit status):

    make test

Other targets:

| target | what it does |
|---|---|
| `make noise` | output noise density at code 512 in both modes (`doc/noise.png`) |
| `make tables` | the sizing tables in `tables/`, from ngspice sweeps |
| `make layout`, `drc`, `lvs`, `pex` | draws the four blocks into `build/layout/NAME.gds` (`make layout-NAME` one of them), then signoff's DRC, LVS and extraction of each |
| `make rules`, `layout-png` | the project's own measure of LU.b and the wide-metal spacing on each drawn block; their plots `doc/NAME.png` |
| `make model`, `inl` | compiles the Verilog-A model; the INL over 200 seeds on it at typ |
| `make params` | the model card at typ with the buffer's noise in both modes, outside CI (`build/signoff/velt.sim.params/`) |
| `make gradient` | the model's INL p99 against a linear gradient of the global string, at typ, outside CI (`doc/gradient.json`, read by the datasheet) |
| `make ctrl`, `flow`, `ctrl-netlist` | the latch's Icarus bench, its OpenROAD flow, its synthesised SPICE netlist |
| `make datasheet` | `doc/datasheet.md` and its plots from the last whole run (`RUN_NAME="..."` names the run) |
| `make crossings` | each block's shortest bench at the four crossings, outside CI (`doc/crossings.md`) |

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine: it runs every bench at every corner and judges each figure against the specification's limits. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means every failure is on the pending list `signoff/pending` |
| ngspice 45 | every simulation, with the kit's models under `$PDK_ROOT/ihp-sg13g2` |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Icarus Verilog | the latch's self-checking bench |
| OpenROAD flow scripts (`$FLOW_HOME`), Yosys, OpenROAD, OpenSTA | the latch's synthesis, place and route, and timing at the slow and fast Liberty corners |
| Python 3 with numpy, matplotlib, pytest, gdstk | sizing tables, extractors, the model's fit, plots, tests, the layout and rules scripts (`requirements.txt`) |
| KLayout's Python (`$PYTHON_EXE`) | the kit's PCells, one a process (`layout/pcell.py`) |
| KLayout, Magic, netgen | DRC, extraction and LVS of the drawn blocks, run by signoff |
| make | the targets above |

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one hand-written subcircuit per block; `velt_analog.spice` joins them, `velt.spice` adds the latch |
| `benches/` | ngspice decks, one per figure of the specification and of the project's own rows |
| `model/` | the Verilog-A model and its generator, the block-run decks, the fit and the inl and modelmatch benches |
| `rtl/`, `tb/`, `flow/` | velt_ctrl in SystemVerilog, its self-checking bench, its flow configuration and script |
| `scripts/` | sizing tables, the DNL/INL, settling and device-stress extractors, the latch's bench and netlist converter, plots, the datasheet |
| `layout/` | `core.py`, `gstring.py`, `dec6.py`, `comp.py`, the scripts that draw the blocks; `common.py` (the drawing functions they share); `pcell.py` (one kit PCell); `plot.py` |
| `tests/` | pytest cases of the extractors and scripts (`tests/cases/` holds their inputs); `tests/faults/` the planted faults' patches |
| `signoff/` | `velt.toml` (cells, benches, project rows, faults), the locked `velt.limits.toml`, `core.toml`, `gstring.toml`, `dec6.toml`, `comp.toml` (each drawn block alone), `pending` |
| `tables/` | sizing tables, written by `scripts/tables.py` |
| `doc/` | the datasheet, the review table `design_review.rst`, the design failures `failures.md`, the bench times of the CI run (`scripts/bench_times.py`), the crossing runs (`scripts/crossings.py`), plots and the drawn blocks' layouts |
