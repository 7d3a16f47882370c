# Design review

The plan was reviewed before any circuit existed, by reading it against the specification and the
kit, and again by a second reading of the plan and the specification. Each finding below names the
failing case, its severity, the fix taken into the design and the bench or test that answers it.
A bench named here is in `signoff/velt.toml` and runs in CI unless the last column says otherwise.

## First review

| id | failing case | severity | fix | answered by |
|---|---|---|---|---|
| DR1 | The compensation loop (amplifier, sense gate, 4 Mohm foot) has two slow poles and about 70 dB of gain, so it crosses over with a few degrees of margin. A ripple on the mirror gates turns into a wrong average current. | serious | Miller capacitor from foot to the sense gate with a low-gm amplifier and a nulling resistor | `comploop` bench: loop phase margin in place at every corner, project row `comp_loop_pm` >= 60 deg; `powerup` bench prints the foot ripple after start-up |
| DR2 | A mode change that switches the output-stage current, or reconnects a charged Miller capacitor, kicks the varactor by tens of LSB for 10 us or more. | serious | The output-stage current is equal in both modes; the quiet capacitor's plates are held at their working voltages while it is out | `modechange` bench, project row `mode_change_settle` <= 2 us |
| DR3 | The beta multiplier's zero-current state is a DC solution; a dead circuit gives a quiet noise figure and no crossover. | serious | Start-up leg that conducts while the master current is missing; every .op, .dc, .ac and .noise bench prints its running checks and its figure only when they hold | running checks in transfer, tapshift, residue, carrydnl, noise, pm, offset, comploop; the planted fault without start-up is still to be written (pending) |
| DR4 | Slew and single-pair bandwidth at the slow corners make the 0 to 1023 step miss 2 us. | serious | Fast-mode first stage at low gm/ID, GBW >= 3 MHz with one pair on, SR >= 4 V/us | `step` bench, step_settle row at every corner |
| DR5 | Gates see 3.6 V at the fast corner; references applied before vdd forward-bias the PMOS junctions of the trees. | serious | Full-swing gates at L >= 0.6/0.5 um; worst VGS and VGD printed; power-up order stated (vdd first, references <= vdd + 0.3 V) | `stress` bench (stretch rows `gate_stress`, `gate_drain_stress`: 3.6 V at fast_cold, over the 3.3 V rating, for the datasheet's exceptions), `powerup` bench (both orders, project row `powerup_state`) |
| DR6 | A mode-scaled compensation bias moves the cascode gates and re-settles the compensation at every mode change. | serious | comp takes an unscaled bias and has no mode input | `residue` bench prints the residue in both modes |
| DR7 | A latch loaded on an edge, or an undriven reset, makes the code edge at the pins do nothing; ideal 1.2 V code sources hide the level shifters. | serious | Input latch transparent while `ld` is high; benches drive the codes at the corner's vddd through 1 kohm | `carrydnl` at the corner's vddd (its row is pending: docs/failures.md F5); the latch is not built yet (pending) |
| DR8 | The quiet-mode noise margin was 1.3x, not 2x. | moderate | Quiet point with a ~50 pF Miller capacitor, gm1 12.5 to 20 uS | noise_100k row at every corner |
| DR9 | The mirror mismatch reaches the carry DNL through the tree on-resistance. | moderate | NMOS sense and copies >= 200 um^2, PMOS >= 80 um^2 | carry_dnl row, 30 samples at every corner (pending: docs/failures.md F5) |
| DR10 | The INL budget missed the sawtooth from eps x Ron. | moderate | Budget 0.7 LSB; the model carries eps and Ron per position | inl and model_dnl_match rows (the model is not built yet, pending) |
| DR11 | Small sums in the budgets were wrong. | minor | Budgets corrected | none needed |

## Second review

| case | failing case | severity | fix | answered by |
|---|---|---|---|---|
| 1 | A 5 mV window on out - dac in a bench with mismatch samples discards the very samples that the offset and carry-DNL rows must count, so the row fails for missing figures or is judged on a cut sample set. | serious | Benches with mismatch samples use \|out - dac\| < 50 mV with the bias and foot checks, which offset cannot trip; sign-off fails a row for any sample that prints no figure | `offset` and `carrydnl` benches |
