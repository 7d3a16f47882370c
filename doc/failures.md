# Design failures

Each entry is a design failure met while building velt: what failed, its cause and its fix. The
first block runs kept their notes in their run folders, which were not kept; the entries
below are those whose record survives, and each names where it was seen and in which view
(schematic netlists up to F8, the drawn core from F9 on where the entry says so).

## F1: the whole macro's operating point takes a gmin ramp at every code

- What failed: the first carry-DNL bench set the code bits with `alter` and solved `op` for each of
  the 128 carry codes and both ends. Each solution fell back to dynamic gmin stepping (about 3000
  iterations, 20 to 40 s at typ), so one mismatch sample took about 40 minutes, and the row's 30
  samples at four corners could not run in CI's two hours. The same held for a `.dc` sweep of the
  code (the transfer bench: about 20 s per code). Seen in the first block runs with
  `signoff sim ... --corner typ`; not timed again since.
- Cause: not proven. From the last code's solution Newton has to flip the cross-coupled level
  shifters and move the buffer's loop at once; the stops of F3 point at the same devices.
- Fix: the static benches no longer go through the level shifters. velt_analog is split into
  its eleven level shifters and velt_path, and tapshift, residue and carrydnl drive velt_path's
  3.3 V lines from 0 V and vdd sources through 1 kohm and step the codes with `.dc`, each point
  from the last (carrydnl at fast_cold, 30 samples: 81 s for the whole corner with eight runs at
  once, `signoff sim signoff/velt.toml carrydnl --corner fast_cold --samples 30`, 2026-12-24). The
  transfer bench solves one operating point of the whole macro per code (row parameter code).

## F2: singular matrix in the replica string

- What failed: at fast_cold in the comploop and residue benches (the first block runs, noted in those decks), and in typ mismatch sample 19 of the offset bench
  (`signoff sim signoff/velt.toml offset --corner typ`, 2026-12-24), the operating point reported a singular matrix at a node of the replica string and
  stalled in gmin stepping for over six minutes.
- Cause: the replica is 1024 rppd units in series (each with the kit's internal nodes) with its only
  path to ground through the sense device; the pivots along the chain fall below the solver's
  threshold.
- Fix: `rshunt=1e12` in the configuration's spice options for every bench: 2.5 pA against the
  0.49 uA replica current.

## F3: the carry-DNL transient stops while several code bits switch at once

- What failed (ngspice run directly on decks that `signoff sim` wrote, typ, 2026-12-24): the
  transient carry-DNL bench (one slot per code, all code bits switching at the same instant) stopped with "timestep too small" (reported at node vrefh) a few nanoseconds into
  a code edge: at 146 us in its first run at typ, at 226 us with reltol 1e-4, at 63 us with 1 us
  slots; with 20 ns edges it stopped at the second to fourth edge every time.
- Cause: found by cutting the deck down. It stopped the same with vrefh fed through 1 mohm, with
  every rppd replaced by an ideal resistor, without comp, bias and buffer, and with reltol, vntol,
  abstol, gmin, itl4, maxord, trtol, trap integration, KLU and a 20 ns step limit. The smallest
  deck that stops is four level shifters driving the 4-bit channel decoder, with ideal inputs
  (under a second at typ); one level shifter, or four driving capacitors, run 200 us of edges. With
  the transmission gates' PMOS at L = 1 um (0.5 um in the design) two bits switching together run
  through, four still stop at 49 us. With the bits switching 5 ns apart the small deck runs through
  100 edges. The named node is only where the failed Newton step is reported.
- Root cause (found after the CI run of commit 0a91ecd was started, on the small deck and on the
  12-slot macro deck, with a copy of the kit's model files outside the project): the kit's hv PMOS
  card has impact ionization on (PSP switch swimpact = 1). With it off in the PMOS card alone, the
  small deck runs 200 us of four-bit edges; with it off in both hv cards the 12-slot macro deck runs
  all its slots; with it off in the NMOS card alone the small deck still stops (at 63 us). The kit's models are not the project's to
  change, so the way out is in the circuit: longer transmission-gate PMOS (2 um: stops at 104 us),
  weaker bit-line drivers (stops at 24 us) and both (stops at 160 us) only delay the stop.
- Fix: no transient takes more than one code edge where a row is judged. The carry codes are
  swept with `.dc` on velt_path (F1), and the function, step and mode-change benches each take a
  single edge from a settled operating point. A deck with bit k switching k x 5 ns after bit 0
  was tried on the whole macro (typ, slow_cold, slow_hot, fast_cold, two samples each,
  2026-12-24): no run finished within ten minutes, so it was not kept. The `make tran` staircase
  still takes nine edges in one transient at typ.

## F4: the power-up transient stops at slow_cold

- What failed: `signoff sim signoff/velt.toml powerup --corner slow_cold` (2026-12-24): ngspice
  stopped at 7.18 us, while vdd ramps (about 2 V then) and vddd is at 0.7 V, with "timestep too
  small" at code pin d8; the row powerup_state had no figure at that corner. It ran through at typ,
  slow_hot and fast_cold. A 50 ns step limit or reltol 1e-3 stopped it the same way.
- Cause: with the default charge tolerance (1e-14 C, some fF at a volt) the step control takes
  steps too long for the level shifters' nodes while their supplies ramp; the stop is of the same
  kind as F3.
- Fix: the power-up deck sets chgtol=1e-18; `signoff sim signoff/velt.toml powerup` then runs at all
  four corners (error -0.013 to +0.104 LSB, 2026-12-24).

## F5: the carry-DNL row does not complete

- What failed (ngspice runs of 2026-12-24 on decks that `signoff sim` wrote, and
  `signoff sim signoff/velt.toml carrydnl --corner typ --samples 2`): the runs of the transient
  bench (F3) that went through give -0.0098..+0.0079 LSB
  (typ, sample 1) and -0.0131..+0.0080 LSB (slow_cold, sample 1), far inside +-0.5 LSB, but of fourteen
  full runs (typ samples 1 and 2, slow_cold and fast_cold sample 1; 0.1 ns and 1 ns edges; the
  Sparse and KLU solvers; reltol 1e-4 and 1e-3; chgtol 1e-14 and 1e-18) two went through, and one run takes 5 to 10
  minutes, so the row's 120 runs (30 samples at four corners) do not fit CI's two hours on eight
  cores.
- Cause: the stop of F3, and the length of one transient through 128 codes of the whole macro
  (the 1024-unit replica string alone is about a third of it).
- Attempts: (1) `op` for each code (F1): 40 minutes a sample; (2) one transient through the codes
  (F3): stops at an edge; (3) reltol 1e-3 (0.0015 LSB from reltol 1e-4), the KLU solver (2.5 and
  1.6 times faster), 0.1 ns edges, a charge tolerance of 1e-18 C: still stops; (4) bits switched
  5 ns apart: no run finished in ten minutes; (5) a `.dc` sweep of the whole macro through the
  128 codes, bits set by behavioural sources as in the transfer bench (ngspice run directly on a
  deck that `signoff sim` wrote, typ, nominal devices, 2026-12-24): it went through, but 55 of its
  128 points fell back to dynamic gmin stepping and the run took 23 minutes; the carry DNL of that
  run is +0.0025..+0.0046 LSB. With the DC iteration limit itl2 raised to 1000, the first 25 points
  took longer than the 4 minutes of the default, with as many gmin ramps, so it was stopped.
- Fix (attempt 6): the `.dc` sweep of the carry codes on velt_path, with the 3.3 V lines driven
  through 1 kohm (F1). The row is met at all four corners with 30 samples each
  (`signoff sim signoff/velt.toml carrydnl --corner C --samples 30`, 2026-12-24): typ
  -0.058..+0.090 LSB, slow_cold -0.077..+0.088 LSB, slow_hot -0.068..+0.078 LSB, fast_cold
  -0.093..+0.057 LSB, each corner in 70 to 83 s with eight runs at once.

## F6: a false operating point at code 0 at fast_cold

- What failed: the first `.dc` carry-DNL bench on velt_path swept up from code 0, after a
  warm-up operating point at code 512. At fast_cold, 5 of its 30 mismatch samples failed the
  running checks at code 0, with the buffer's output near 2.4 V instead of 0.5 V
  (`signoff sim signoff/velt.toml carrydnl --corner fast_cold --samples 30`, 2026-12-24).
- Cause: not proven. The failing points are a second DC solution at code 0, where the DAC
  voltage sits at vrefl and the buffer's input pair is at the bottom of its range. Whether the
  circuit itself can hold that state has not been checked: no transient was run from it. The
  function bench reaches code 0 by a transient edge from code 1023 at every corner.
- Fix: the sweep runs down from code 1023, so that code 0 is reached from code 15, one small step
  away. All 30 samples then pass at every corner (F5, attempt 6). This only avoids the second
  solution in the bench; a transient check of the state is still open.

## F7: the shifter-levels row failed at code 1023

- What failed: in the clean-clone CI run of commit 283bc85 (2026-12-24), the row shifter_levels
  counted 4 wrong lines at code 1023 at every corner, and the run ended SIGNOFF FAIL, although
  every line that the run printed sat at its rail (at typ the b lines at 3.3 V, the bb lines
  below 1 nV, at the complement and at the code alike).
- Cause: the bench, not the circuit. `.csparam` hands the code to the control section as
  1022.99999999999989, so `floor` took bit 0 of code 1023 as 0, and that bit's four checks were
  counted wrong.
- Fix: the function bench rounds the code before it takes the bits and the ideal level.
  `signoff sim signoff/velt.toml function --corner typ` then gives 0 wrong lines at all four codes
  and the same err_lsb as before (2026-12-24).

## F8: the power-up transient stops at slow_cold with KLU

- What failed: in the clean-clone CI run of commit fba3277 (2026-12-24), which set the KLU solver
  in the power-up deck, the slow_cold run stopped at 7.14 us with "timestep too small" at code pin
  d9, while the supplies ramp; the row powerup_state had no figure there and the run ended SIGNOFF
  FAIL. The typ, slow_hot and fast_cold runs went through, and at typ the figures equalled the
  Sparse run's (`signoff sim signoff/velt.toml powerup --corner typ`, 2026-12-24).
- Cause: not proven. It is the stop of F4, at the same time and place; with KLU the charge
  tolerance of F4 no longer carries the run through. No other setting was tried with KLU.
- Fix: the power-up deck solves with Sparse again, as in commit ae4db08, whose CI run gave the row
  a figure at all four corners. The other .dc and transient benches keep KLU.

## F9: the drawn dec4's PMOS lay over 20 um from an N-well tie

- What failed: the first drawn core (`signoff run signoff/core.toml --only drc,lvs`, 2026-12-25)
  broke the kit's rule LU.a at all 30 PMOS of dec4: the lower ends of the 16 um devices lay about
  23 um from the one N-well tie strip, which ran above their select tracks.
- Cause: the strip was the only tie in the well; the PMOS gate contacts and the eight select
  tracks stand between it and the devices.
- Fix: layout/core.py gives the well a 1 um tie column at each end of the row and between the four
  groups of gates (8, 7, 7, 8), each in a slot of its own, joined to the strip on Metal1. A first
  try put columns in the 1.8 um gaps between gates: they came 0.2 um from the next PMOS's Activ
  (Act.b, pSD.d1) and their contacts overlapped the strip's (Cnt.b). With the slots, DRC found
  no error.

## F10: compout's cascode xmp2 lost its gate in LVS

- What failed: LVS of the same first core: pcg lacked one PMOS gate, and an unmatched net held
  xmp2's gate alone.
- Cause: the gate contact of the 10u/2u cascode was drawn at the top of the 20u/4u source beside
  it, 10 um above its own poly end.
- Fix: the contact sits at y = the cascode's own W. DRC and LVS then passed (the same command).

## F11: the core's tap-DNL bench read solver tolerance

- What failed: the first run of benches/coretaps.sp on the extracted core (`signoff sim
  signoff/core.toml coretaps --corner typ`, 2026-12-25) gave DNL of +0.0068 and -0.0067 LSB at
  the steps into and out of code 8, and below 0.001 LSB elsewhere.
- Cause: solver tolerance, as the fix shows: the configuration's reltol of 1e-4 allows some
  150 uV at 1.5 V, and the tap steps are 2 mV, so the 13 uV seen at code 8 (reached from code 7
  with all four bits switching) is 0.007 LSB.
- Fix: the deck sets `.option reltol=1e-7 vntol=1e-9` after the configuration's options; the
  same run then gave a smooth -8.8e-5 to +8.6e-5 LSB over the 15 steps.

## F12: the start-up fault passed the noise and phase-margin rows

- What failed: with the bias start-up leg (xs1, xs2, xs3) removed, the planted fault that
  makes the master's zero-current state a DC solution, the noise and phase-margin benches still printed their figures at typ, on
  the working state: ibias_ua 2.63411, vn_100k_nv 41.964 and 42.312 nV/rtHz (cload 10p, 50p),
  pm_deg 67.995 to 76.165 (cload 10p, fast mode); `signoff sim signoff/velt.toml noise --corner
  typ` and `signoff sim signoff/velt.toml pm --corner typ --at cload=10p --at mode=1` on a patched
  copy of commit 8345a49, 2026-12-25 (every block on its schematic: the core was not drawn yet).
- Cause: the benches, not the circuit. Their running checks judged the bias state of an operating
  point, and ngspice's gmin stepping reaches the beta multiplier's working state with or without
  the start-up leg. A transient from zero supply without the leg ends at 0.00607 uA: the master
  stays off.
- Fix: both benches first run a 25 us transient from zero, vdd ramped in 10 us and the references
  after it; its end state must show the master current (1.25 to 5 uA) and every operating point
  must lie within 5 % of it, or no figure is printed. Without the leg both benches print
  "running checks fail" and no figure at typ. With it, the transient ends at 2.63411 uA, the
  operating point's value, and the figures at typ equal those of the benches before the change
  on the same tree: vn_100k_nv 41.964 and 42.3117, pm_deg 90.1821 to 90.9593 (quiet mode) and
  67.9945 to 76.165 (fast mode) at cload 10p, 89.7372 to 90.2 and 68.1247 to 69.2554 at cload
  50p (commit 8345a49 with the changed benches, 2026-12-25).
- Seen after the fix: under the fault, at slow_hot (85 C) the master still starts within the
  25 us transient by leakage alone (2.91642 uA), so both benches print figures there; at typ,
  slow_cold and fast_cold the transient ends at 0.0061, 0.0000174 and 0.00053 uA and no figure is
  printed. noise_100k gave no value in 6 of 8 runs and phase_margin in 12 of 16 under the fault,
  and both rows failed (`signoff run signoff/velt.toml --only faults -j 3` on a copy of commit
  8056206, 2026-12-25, read from each fault's own run; the faults check itself ended in ERROR,
  as its clean baseline of every row, one run at a time, was stopped before it finished).

## F13: at crossing x1 (MOS ss, -40 C, 3.0 V, passives typical) the noise bench's operating point fails

- What failed: `make crossings` on commit f7a5b5d (2026-12-25; core extracted, other blocks on
  their schematics): noise at x1_ss_cold_3v0 printed no figure. Dynamic gmin, true gmin and
  source stepping all fail there, and the transient operating point that ngspice falls back on
  starts the ramped sources from zero and ends at zero bias (ibias_ua -0.000247, out_mv 258).
  The deck of the bench before F12 (supplies held at DC, no start-up transient) fails the same
  stepping, and its transient operating point stops with the bias running but the buffer 1.05 V
  above its input (out_mv 1050.05, master current 2.30952 uA): F12's change moves which wrong
  point is reached, not whether the operating point converges.
- Cause: the solver, not the circuit. A transient of the bench's deck at x1 from zero, with the
  supplies and references ramped as in its start-up transient but run on to 80 us, settles to
  out - dac = -0.115 mV in quiet mode (hand run of the x1 run folder's deck with `tran 50n 80u
  uic` in place of its analyses, 2026-12-25).
- Attempts, each a hand run at x1 on 2026-12-25, none of which reached a converged operating
  point: (1) to (3) on the deck before F12: (1) `.option itl1=2000`; (2) `.option gminsteps=100
  srcsteps=100 itl1=500` (its gmin and source stepping failed, and its transient operating point
  was still running after 9 minutes, when it was stopped); (3) `.option gmin=1e-10 itl1=500`;
  (4) on the bench's deck, the operating point taken straight after the start-up transient,
  without reset, so that it starts from the transient's end (it fell to zero bias).
- Attempts on 2026-12-26, at commit 12d00de (four drawn blocks extracted): (5) the pivot bounds
  of F51 in the options: `make crossings` still stops there, after dynamic gmin, true gmin and
  source stepping; (6) a hand run of the x1 run folder's deck in two parts: its start-up
  transient (`tran 50n 25u uic`) followed by ngspice's `wrnodev`, which writes every node's
  voltage at the transient's end (4235 nodes), then the same netlist with those voltages as
  `.nodeset` lines and `op` and `noise` in place of the start-up: the operating point converges
  by dynamic gmin stepping to the live state (master 2.30952 uA, the transient's; foot -0.049 %
  from vrefl; out - dac 0.017 mV) and the noise bench's analyses give 37.638 nV/rtHz at 100 kHz
  and 25.637 uV from 1 kHz to 1 MHz (row 60 nV/rtHz; stretch row 30 uV).
- Cause: an operating point from ngspice's zero initial guess does not reach the live state at
  x1, though the circuit has it and the start-up transient reaches it; with the transient's end
  state as the initial guess it converges.
- Fix: not in the bench yet. benches/noise.sp can write the start-up transient's node voltages
  with `wrnodev` and take them as nodesets for its operating point; that change waits for a
  sign-off run of its own. The crossing is listed under "What is not met" in the README, with
  the crossing runs of `make crossings` (still stopped at commit e4fdc88, and at commit 12d00de,
  where the power-up run at the same crossing gives -0.019 LSB). The locked slow_cold corner
  (the same MOS, temperature and supply with passives wcs) converges and meets the row.

## F14: velt_ctrl's first floorplan left no room for the stock power grid

- What failed: the first run of velt_ctrl's flow (ORFS's stock flow for ihp-sg13g2, flow/) with
  CORE_UTILIZATION = 25 stopped in the power grid step: `[ERROR PDN-0185] Insufficient width
  (34.08 um) to add straps on layer TopMetal1 in grid "grid" with total strap width 40.0 um and
  offset 13.6 um` (hand run of the flow's make in a work folder under /tmp, 2026-12-25).
- Cause: the eleven latches take about 300 um2 after synthesis, so a utilisation-sized core was
  34 um wide, narrower than the stock grid's TopMetal1 straps with their 13.6 um offset need.
- Fix: flow/config.mk gives the die and core areas (a 65 x 65 um core inside 17.5 um margins for
  the stock rings); the flow then ran to the final design in 55 s, met timing at both Liberty
  corners and routed with no violation (`signoff sim signoff/velt.toml flow`, 2026-12-25).

## F15: the model's code sweep read the last code's output at some codes

- What failed: the first model deck of the model-match bench stepped the code with `.dc` one code
  a point. From code 751 up, the model's dac voltage at each carry code equalled the transistors'
  at the code below, 1.95 mV off, although the code lines of every row spelled their code (run
  folder of model/modelmatch.py on typ sample 1, by hand, 2026-12-25).
- Cause: ngspice accepted the first point after a code change with the model's output still at
  the last code's value. The code lines are smooth thresholds with no slope at their levels, so
  the Jacobian does not link the output to them, and the point passed the convergence test. With
  two points a code, the first of the pair differed from the second at 283 of the 1024 codes.
- Fix: the model decks step the code by a quarter code and drop the first point of each code; the
  other points must agree to 1 nV, or the run fails. The model then gives the block run's dac
  voltage to 0.2 uV at all 128 carry codes.

## F16: the INL bench's 200 seeds all kept the one sample's mirror draw

- What failed: the row inl asks for the 99th percentile of 200 model seeds, and each seed drew the
  string units from the kit's rppd card but kept the eps_t and eps_b of the path fit, which carry
  that sample's single mirror and amplifier-offset draw. The percentile then followed the sample's
  own mirror offset: eps_t - eps_b of the path fit was 0.21 % on typ sample 1 and 2.05 % on typ
  sample 2, while twelve copies of the compensation source spread it by 1.9 to 2.0 % sigma
  (`signoff sim signoff/velt.toml inl --corner typ --samples 2`, 2026-12-25).
- Cause: one run is one mismatch sample, so the path's block run shows one mirror; the spread of
  the mirrors was in no block run.
- Fix: the inl bench runs a mirror deck of 12 independent copies of comp, bias and compout (the
  compout schematic, with the drawn devices' W and L), with vh and vl held at code 512, and reads
  each copy's eps_t and eps_b against its own replica current with the foot referred to vrefl.
  Each seed keeps the sample's eps profiles over the positions, with their mean replaced by the
  copies' mean, and adds one source and one sink deviation drawn from the copies' covariance.
  The copies gave eps_t sigma 1.50 to 2.59 %, eps_b sigma 0.96 to 1.24 %, and eps_t - eps_b sigma
  1.67 to 2.27 % over typ, fast_cold and slow_hot (two samples each), against the 1.27 to 2.12 % and
  0.68 to 1.13 % that the INL budget assumed. inl_p99_lsb, samples 1 and 2, before
  (commit c89d947) and after: typ 0.361, 0.415 and 0.417, 0.395; fast_cold 0.352, 0.419 and
  0.411, 0.383; slow_hot 0.365, 0.409 and 0.428, 0.407 LSB (`signoff sim signoff/velt.toml inl
  --corner CORNER --samples 2`, 2026-12-25). The planted fault comp_copy_width still fails the row
  (typ on a patched copy: 2.464 and 2.424 LSB).

## F17: the model's buffer run solved a false operating point at fast_cold

- What failed: the model-match bench at fast_cold stopped on sample 3 of 3: the buffer deck's
  operating point at code 512 put out 873 mV above dac in fast mode and 1.5 V above it in quiet
  mode, with the output device's gate at vdd and the sink nearly off, and the running checks
  held the figure back (`signoff sim signoff/velt.toml modelmatch --corner fast_cold --samples 3`,
  2026-12-25). Nodesets of out and of the buffer's and bias block's nodes still led to that state.
- Cause: a second DC solution that the circuit does not reach from zero. A supply-ramp transient
  of the same sample and deck (vdd first, then the references, 40 us) ends with out - dac =
  -3.30 mV, and an operating point started from the nodesets of its end state gives -3.28 mV.
- Fix: the buffer deck runs one mode at a time. Where a mode's operating point from scratch fails
  its checks, model/buffer_start.sp powers the path up from zero (60 us; in quiet mode a 25 us
  start still left the operating point in a gmin ramp) and the deck is solved again from the
  nodesets of every node of the top and of velt_path's blocks at its end. The nodesets cost about
  50 s a mode, so a run takes them only where the first solution failed.

## F18: after a falling step, a reset leaves vcap far from code 0 for tens of microseconds

- What failed: the function bench's reset case (rst_n low 2.7 us after the code edge, the code
  still on the pins, vcap read against code 0 in quiet mode 35.8 us later) missed the row's
  +-5 LSB at five of 16 runs: 255.663 LSB at slow_cold code 0, 72.150 at slow_hot code 0, 67.033
  at slow_cold code 341, 17.335 at typ code 0 and 5.211 at slow_cold code 682 (4.474 at slow_hot
  code 341; clean-clone CI run of 831c329, 2026-12-25). The runs at code 1023, after a rising
  full-scale edge, read 1.53 to 2.05 LSB, and at typ code 1023 the reset read 1.65 LSB in the
  bench's first runs (`signoff sim signoff/velt.toml function --corner typ --at code=1023`).
- Cause, from the pattern and the circuit, not yet proven by a probe: the reset also clears mode
  to quiet, and the quiet capacitor's output plate is held while out by a follower of out through
  200 kohm (about 10 us with the plate's capacitance). After a large falling step the plate still
  sits near the old level when the capacitor is switched back in, and the slow quiet loop removes
  the charge error over tens of microseconds. The mode-change row's mid-step cases edge the mode
  during a step and are met, so the timing after the step's end matters.
- Fix: rst_n clears velt_ctrl to code 0 in fast mode (rtl/velt_ctrl.sv), so the quiet capacitor
  stays out and the reset is a fast-mode step to code 0. The function bench reads vcap 2.5 us
  after the reset and ends at 7 us. `signoff sim signoff/velt.toml function --corner slow_cold
  --at code=1023`: code reading -1.463 LSB, reset reading +1.455 LSB; `--at code=0`: +1.435 and
  +1.442 LSB; `--corner typ --at code=1023`: -1.500 and +1.664 LSB; shifter lines all at their
  rails after the reset (2026-12-25). The other 13 cases of the row were not rerun with it.
  Those runs used the buffer before F19; the quiet capacitor's output plate now stays on out in
  both modes (F19 to F24), which removes the cause named above from the buffer too.


## F19: a fast-to-quiet edge 2 us after a full-scale hop moved vcap by 1.3 V

- What failed: the mode-change cases with a full-scale hop in fast mode and the fast-to-quiet
  edge 2.0 us after it (cases 10 and 11) gave no figure at slow_cold: 0.5 us after the mode
  edge vcap had jumped from 2.495 V to 1.211 V (case 10, hop up) and from 0.503 V to 1.961 V
  (case 11, hop down), and 4.5 us after it was still 11.9 and 8.5 LSB off, with the tail
  drifting 46.5 and 33.4 mV over its last 2 us (`signoff sim signoff/velt.toml modechange
  --corner slow_cold --at case=10,11`, first cut of the buffer, 2026-12-25).
- Cause: the quiet capacitor's output plate followed out through 200 kohm (tau 10 us with its
  50 pF), so 2 us after a 2 V hop it still held most of the hop; switched back between g1 and
  out, it put that charge on g1, and the quiet loop (tau 3.3 to 6.7 us) removes it slowly.
- Fix: the output plate stays on out in both modes (F20 to F24 for the holder of the gate
  plate, the falling slew and the connection's timing).

## F20: the gate plate's clamp took its reference from the node it clamped

- What failed: with the output plate on out, the hop up of case 10 pushed the gate plate and
  the replica node vg to 3.6 V, above vdd (3.0 V), and the connection 2 us later moved vcap by
  0.70 V (slow_cold, probed).
- Cause: the class-AB clamp's gate was set one VSG below vg itself, so it rose with vg and never
  conducted; the replica's 15 uA sink alone discharged the 50 pF plate (0.3 V/us).
- Fix: the clamp's gate comes from an unloaded copy of the replica (MR2, MB), so the clamp
  sinks as soon as vg rises above the copy.

## F21: the falling hop slowed to 1.05 V/us with the quiet capacitor on out

- What failed: case 11 (hop down in fast mode) fell at about 1.05 V/us and undershot code 0 by
  236 mV (vcap 0.264 V) at slow_cold.
- Cause: in fast mode the quiet capacitor is a second 50 pF on out; the output stage sinks with
  its class-A 150 uA only, so it discharged 100 pF, and g1 sat at the rail until out had passed
  its target.
- Fix: a class-B falling-slew boost: a 1/20 copy of the output device against 3.75 uA detects
  that the output device carries under half its rest current, and the difference, mirrored 1:4
  and 1:24, sinks up to 360 uA from out; off at rest. The hop down then falls at ~3.6 V/us.

## F22: a hop carried with the mode edge finished at the quiet loop's slew

- What failed: with the capacitor switched in at the mode edge, case 8 (0 to 1023 and fast to
  quiet in one latch event) had reached only 1.24 V 4.5 us after the edge (slow_cold).
- Cause: the quiet Miller capacitor (53.5 pF in all) limits the slew to the first stage's
  current over it, about 0.4 V/us, even while the fast current still flows.
- Fix: the capacitor is connected only once the output is not slewing: a set-reset latch, reset
  by fast at once, set once fast has been low for ~0.15 us and a slew detector (the output
  device's current above twice or, through the boost, below about a quarter of its rest value)
  is quiet; the fast current's slow edge now starts from that connection.

## F23: the slew detector connected during the ringing that ends the slew

- What failed: with the detector alone, case 8 dipped 35 LSB after its connection at ~1.1 us
  and case 9 bumped up, both still outside 1 LSB 4 us after the edge (slow_cold).
- Cause: the output device's current falls back inside the detector's window before out has
  stopped ringing, so the capacitor was connected with a charge error of tens of millivolts.
- Fix: the detector's output is held ~0.3 us past its last trip (a 0.5 pF node charged at once,
  discharged by 2.5 uA).

## F24: the gate plate was still returning from a hop when the capacitor was connected

- What failed: with the hold, case 9 (1023 to 0 with the mode edge) bumped up 32 LSB at the
  connection (1.6 us) and was still 1.2 LSB off 3.5 us after the edge (slow_cold, probed).
- Cause: the hop down drew 180 uA from the gate plate through the replica, which drooped 0.64 V;
  at 15 uA its gm returned the 50 pF plate with tau ~0.3 us, so 0.5 us after the hop the plate
  was still 0.13 V low. The boost's diode also lingered in weak inversion after the hop, so the
  boost kept sinking a slowly fading current.
- Fix: the replica runs at 3/10 of the output device (45 uA, three times its gm), and a 0.5 uA
  sink empties the boost's diode. All twelve mode-change cases then settled within the row at
  slow_cold, worst 1.866 us at case 8 (`signoff sim signoff/velt.toml modechange --corner
  slow_cold`, 2026-12-25).

## F25: the quiet loop's tail outlasted the mode-change record

- What failed: with the flat-tail rule of the settling extractor, case 11 gave no figure at
  slow_cold: vcap drifted 0.52 to 0.70 mV over the record's last 2 us, over the 0.49 mV allowed,
  though it had been inside 1 LSB since 1 us after the mode edge.
- Cause: the last tenths of an LSB of the replica's charge error leave at the quiet loop's speed
  (tau 6.7 us at code 0), longer than any record CI can afford.
- Fix: the bench takes the final value from the final state's operating point (the code after
  the edge, in the mode after it) and the extractor requires the trace inside the band over the
  record's last 2 us.

## F26: the quiet-mode operating point failed with the slew detector in the buffer

- What failed: with the slew detector and the reset latch in the buffer, the noise bench gave no
  figure at slow_cold (`signoff sim signoff/velt.toml noise --corner slow_cold`, 2026-12-25):
  after the start-up transient (ibias 2.197 uA), the operating point in quiet mode failed the
  direct Newton solve, gmin stepping and source stepping, and ngspice's transient operating
  point settled the bias at zero current. Fast mode solved at once at every corner.
- Tried, in hand copies of the noise run at slow_cold, typ, slow_hot and fast_cold: gmin steps
  of 4 instead of 10 (slow_cold and typ solved, slow_hot and fast_cold did not); a 100 Gohm node
  shunt instead of 1 Tohm (slow_cold and typ only); pivot thresholds 0.1 and 0.5 and the KLU
  solver (slow_hot only); ngspice's transient operating point (`optran`, with and without its
  supply ramp: the bias stayed at zero current); node sets from the start-up's final state, for
  every node or for the latch alone: fast_cold still failed, and where they solved, the noise
  analysis read 8.35 nV/rtHz at slow_hot against 41.83 from the same operating point without
  them, so node sets are kept out of the noise decks.
- Cause: forcing yh low made the direct solve converge at fast_cold with no stepping, and
  forcing conn high did the same. From its first guess the solver passes through states where
  the amplifier is railed, the detector holds yh high, the set is blocked and the latch is free
  to sit in either state, so the quiet operating point's one latch state (conn high, which the
  transient reaches) cannot be followed. Gating the detector with conn alone still failed at
  fast_cold, since the free latch states have conn low.
- Fix: the detector is armed only inside a window after a fast-to-quiet edge, and outside it
  an NMOS holds yh low. A first form of the window (fw charged at once in fast mode and emptied
  by 0.5 uA from the sink gate into 2 pF, ~6 us) solved the quiet operating point in the direct
  Newton solve at all four corners, with 40.32, 34.08, 41.83 and 42.21 nV/rtHz at 100 kHz
  (fast_cold, slow_cold, slow_hot, typ; hand copies of the noise runs, 2026-12-25), but its fw
  hangs on the bias, so it is not defined while the bias is off. The kept form takes fw from
  fast through 400 kohm and 8 pF (tau 3.2 us, window ~2.4 us), so that in quiet mode the latch
  is set and conn high whatever the amplifier and the bias do. With it the noise bench gave
  40.65 nV/rtHz and 25.22 uV at fast_cold (cload 50p), 42.21 and 28.91 at typ, and the phase
  margin bench 66.9 to 90.2 degrees at slow_cold (`signoff sim`, 2026-12-25).

## F27: KLU failed the whole macro's operating points once the detector window was in

- What failed: with the detector window of F26, `signoff sim signoff/velt.toml modechange
  --corner slow_cold --at case=0,3,6,7,9,11` gave no figure for cases 0 and 3: the operating
  point at code 0 in fast mode (case 0's start, case 3's final state) failed direct Newton, gmin
  stepping, source stepping and the transient operating point, with singular-matrix warnings at
  the internal noise node of a latch PMOS in velt_ctrl (2026-12-25). With an earlier form of the
  window (fw emptied by a current from the sink gate), a run at the same corner had failed cases
  0, 3, 6, 7, 9 and 11 in the same way, and a run on the buffer of F24 had solved all twelve:
  which operating points fail moves with any change.
- Cause: on the whole macro every operating point is a gmin ramp through the cross-coupled level
  shifters and the latch's cells (31 to 35 s an operating point, case 0 at slow_cold); under
  KLU the ramp stopped at the near-singular steps that the warnings name, where the same runs
  under Sparse went on. Why KLU stops there and Sparse does not was not probed further.
- Fix: the benches of the whole macro (function, idd, mode change, step, transfer) use Sparse.
  Cases 0 and 3 at slow_cold then gave 0.651 and 0.266 us, and cases 2, 5, 8 and 10 at
  fast_cold, which had failed under KLU, 0.397, 0.120, 1.003 and 0.386 us (2026-12-25). The
  path and shifter benches, whose operating points solve without the shifters' ramp, keep KLU.

## F28: the whole macro's operating points failed at some codes and corners under Sparse too

- What failed: on Sparse (F27), `signoff sim signoff/velt.toml modechange --corner slow_hot
  --at case=7,8,9,11` gave no figure for cases 7 and 11: the start state's operating point
  (quiet at code 0; fast at code 1023) failed gmin stepping, source stepping and the transient
  operating point (2026-12-25). Node sets on the shifters' and the latch's nodes from the code
  did not make the direct solve converge and made the operating point slower (45 s against
  35 s, case 0, slow_cold).
- Cause: the level shifters' cross-coupled nodes and the latch's cells are bistable, so the
  operating point of the whole macro is a gmin ramp that ends on a singular step at
  some codes and corners; node sets steer only the first iterations.
- Fix: benches/holdlogic.inc holds the latch's outputs and each shifter's two latch nodes at the
  levels of the deck's start state with .ic lines (held while the operating point is solved,
  free in the transient); function, idd, mode change, step and transfer include it, and an
  operating point that a figure reads (the mode change's final state, each transfer code) is the
  first point of a 2 ns transient. All twelve mode-change cases at slow_hot then solved both
  operating points (case 9's figure is F29's), with idd (359.931 uA at typ) and transfer at
  code 0 (1.6695 LSB at typ) as before (2026-12-25).

## F29: after a full-scale hop down with the mode edge, vcap stays ~1 LSB high at slow_hot

- What failed: case 9 of the mode-change bench (1023 to 0 in fast mode, the fast-to-quiet edge
  at the code edge) gave no figure at slow_hot: the capacitor connects 0.9 us after the edge,
  vcap rises to 3.7 LSB above the final state's operating point 1.1 us after the edge and is
  still 1.0 LSB above it 3.9 us after the edge, the record's end (`signoff sim
  signoff/velt.toml modechange --corner slow_hot --at case=9`, 2026-12-25). The other eleven
  cases at slow_hot met the row, worst case 8 at 1.949 us; at typ case 9 gave 1.676 us.
- Cause, found after four attempts by a hand copy of the slow_hot run that also wrote g1, the
  gate plate qg and the replica's vg (2026-12-25): the replica's diode sits at its own VDS, not
  at the output device's, so g1's settled value follows out and vg does not. At slow_hot g1
  settles 5.17 mV above vg at code 0 (out 0.5 V) and 3.5 mV below it at code 1023 (out 2.5 V).
  0.05 us before the connection g1 was 6.1 mV above vg and the held plate 0.9 mV below it; the
  connection pulled g1 down to the plate, the output device's current rose, and vcap went
  3.9 LSB above its final value, 1.17 us after the edge. The loop with 50 pF at the fast first-stage
  current then takes the plate up to g1's value with tau ~0.95 us, and 1.1 LSB is left when
  the fast current drops, which the quiet loop removes at tau ~3 us. In the same copy with an
  ideal 5.2 mV source between vg and the hold switches, the peak fell to 2.0 LSB and case 9
  settled in 1.860 us. The sink gate's slow return (F32, F33) adds little.
- Fix (attempt 6, kept): a third fast branch in the reference, 1.5x the master (7.5 uA), on only
  while slow is high and conn is high, that is for the ~1 us between the connection and the
  fast current's drop, its switch driven from conn through 50 kohm and 1 pF so that it turns on
  over ~50 ns. Every case met the row at every corner: worst 1.948 us at slow_hot case 9, then
  1.830 (slow_hot case 8), 1.750 (slow_cold case 8), 1.494 (typ case 9), 0.981 us (fast_cold
  case 9) (`signoff sim signoff/velt.toml modechange --corner CORNER -j 8` at each corner,
  2026-12-25). Case 9 at slow_hot meets the row by 0.05 us; the replica's offset itself stays.
- Attempt 1: the detector's hold lengthened from 0.3 to ~0.6 us (yh sink 1.25 uA), so that the
  capacitor connects after the fast loop's ringing: case 9 still 0.7 LSB high at the record's
  end, case 8 1.808 us (hand copies of the slow_hot runs, 2026-12-25). Not kept.

## F31: a ~1 us detector hold left case 9 as it was

- What failed: with the detector's hold at ~1 us (yh sink 0.75 uA), case 9 at slow_hot was still
  0.7 LSB above its final value at the record's end, and case 8 gave no figure (-1.2 LSB 1.9 us
  after the edge; hand copies of the slow_hot runs, 2026-12-25).
- Cause: the later connection only moves the step that follows it later (F29); the step and
  its slow return stay.
- Fix: none; not kept (attempt 2 at F29).

## F32: tying the sink gate to the master's diode in fast mode did not speed its return

- What failed: with an NMOS switch from ibias to sg, on while slow is high (fast mode and ~1 us
  after the connection), case 9 at slow_hot ended 1.02 LSB above its final value and case 8 gave
  1.866 us (`signoff sim signoff/velt.toml modechange --corner slow_hot --at case=8,9`,
  2026-12-25).
- Cause: sg still sat 1.3 mV low 1.5 us after the hop with the switch on, so the master's
  diode node carried the same error and came back no faster; why that node is as slow was not
  probed further.
- Fix: none; not kept (attempt 3 at F29).

## F33: the sink gate tied to the master's diode through the detector window

- What failed: the switch of F32 driven from the window node fw in place of slow, so that it
  stays on ~3 us after the edge: case 9 at slow_hot still ended 1.87 mV (0.96 LSB) above its
  final value, and case 9 at typ slowed from 1.676 to 1.850 us (`signoff sim signoff/velt.toml
  modechange --corner slow_hot --at case=8,9`, and at typ, 2026-12-25).
- Cause: at the record's end sg was now 0.97 mV low instead of 1.85, yet out was as high as
  before, so the sink gate's slow return is not what holds out high in F29.
- Fix: none; not kept (attempt 4 at F29). The cause was then found in the gate plate's offset
  from g1 at the connection (F29).

## F41: twice the first-stage current after the connection broke the cold corners

- What failed: a second fast branch in the reference (a 3x mirror as MF, in series with switches
  on slow and conn, so on only in the ~1 us between the connection and the fast current's
  drop), to remove the plate's charge error of F29 at twice gm1. Case 9 met the row at slow_hot
  (1.591 us, from no figure) and at typ (1.466 us, from 1.676), case 8 at slow_hot gave
  1.945 us; but case 9 at slow_cold went from 1.243 to 1.791 us, and at fast_cold cases 6, 10
  and 11 gave no figure, the transient stopping with "timestep too small" at the connection
  (nodes vrefh and the new branch's drain) (`signoff sim signoff/velt.toml modechange --corner
  CORNER -j 8` at each corner, 2026-12-25). With a 4x mirror in a hand copy of the slow_hot
  case 9 run, vcap fell 16.6 LSB below its final value after the connection.
- Cause, probed only in part: the solver stopped at the sharp conn edge, where 15 uA steps into
  the reference at once; why case 9 slowed at slow_cold was not probed (the 4x copy points to
  a first-stage offset that grows with the current).
- Fix: none; not kept (attempt 5 at F29).

## F42: the stretch row offset_sigma moved from 2.590 to 3.030 mV with the first-stage boost

- What failed: offset_sigma (fast mode, sigma of 30 mismatch samples at typ, stretch, at most
  3 mV) read 3.030244 mV in the clean-clone CI run of e4fdc88, against 2.58982 mV before the
  boost of F29's fix (`signoff sim signoff/velt.toml offset --corner typ -j 8`, 2026-12-25).
- Cause: the boost is off in fast mode, but its five devices, placed in the netlist before the
  amplifier, change the mismatch draws that the devices after them take. With the same five
  devices at the end of the buffer's netlist the bench gives 2.58982 mV again, and with them
  beside the reference 3.030244 mV (both runs the same day, same command). The two figures are
  two draws of 30 samples of one circuit.
- Fix: none. The netlist keeps the boost beside the reference; the stretch row gates nothing
  and is listed as missed with its figure.

## F30: the step bench gave no figure once settle.py asked for a flat tail

- What failed: `signoff sim signoff/velt.toml step --corner slow_cold` with the record ending
  3.0 us after the code edge: settle.py stopped on down.dat with "tail still drifts: 284.8 mV
  from the final value within the last 2 us", and row step_settle was not measured (2026-12-25).
- Cause: the falling edge settles to 1 LSB 1.66 us after the edge at slow_cold, so the last 2 us
  of a 3.0 us record still hold the step itself; settle.py counts the final value only over a
  tail that stays within 0.25 LSB for 2 us.
- Fix: the record ends 4.5 us after the edge (5 us), with a 10 ns largest step. The same run
  then gives 1.656371 us (falling) and 0.76156 us (rising), with 0.0095 mV of drift over the last
  2 us; a 5 us record at the old 2 ns step gave 1.655739 and 0.76217 us.

## F40: the mid-segment sweep at the configuration's tolerances stopped off the solution

- What failed: the model's mid-segment deck (model/midcode.sp) steps the transistor path down
  from code 1023 through the 64 codes 16p + 8 to code 0. At the configuration's reltol 1e-4 the
  first step, from code 1023 to code 1016, stopped 66.574 uV (0.034 LSB) off the point that the
  same sweep reaches at reltol 1e-7 and vntol 1e-9; the other 65 codes were within 5.9 uV (typ
  sample 1, `signoff sim signoff/velt.toml modelmatch --corner typ`, 2026-12-25). Judged on that
  sweep, the row model_midcode_match would have read solver tolerance as model error.
- Cause: at reltol 1e-4 a point is accepted once the node voltages move less than 1e-4 of their
  size between iterations, about 250 uV at the 2.5 V reference, so a step can be accepted that
  far from its solution. Only the first step, from the operating point solved from scratch, ended
  that far off; why that step and no other was not probed further.
- Fix: the deck sweeps twice. The first sweep, at the configuration's tolerances, solves code
  1023 from scratch as the carry deck does and so proves the mismatch sample (1 nV apart); the
  second, at reltol 1e-7 and vntol 1e-9 as the path deck of the fit uses, is the one compared.
  With it the worst model-to-transistor difference of endpoint INL over the 64 codes, 3 samples
  a corner, is 0.000262 LSB at typ, 0.000264 at slow_cold, 0.000604 at slow_hot and 0.000473 at
  fast_cold against the row's 0.15 LSB (`signoff sim signoff/velt.toml modelmatch --corner
  CORNER -j 2`, one corner at a time, 2026-12-25; core extracted, other blocks schematic).

## F43: the replica's gate moved against g1 over the output range (mode_change_residue, attempt 1)

- What failed: after a fast-to-quiet edge settled at code 0, vcap left its final value by up to
  0.73 LSB between 2 and 4 us after the edge (slow_hot case 0; `signoff sim signoff/velt.toml
  modechange --corner slow_hot --at case=0`, 2026-12-26, core extracted, other blocks
  schematic), where the row mode_change_residue allows 0.25 LSB.
- Cause, first part: the replica diode MR that holds the quiet capacitor's gate plate in fast mode
  sits at its own VDS (~0.9 V), the output device at vdd - out and the sink at out, so g1's
  settled value moved against vg by 8.7 mV over the output range (+5.2 mV at code 0, -3.5 mV at
  code 1023, slow_hot; .dc of the buffer alone in fast mode, 0.5 to 2.5 V, every corner).
- Fix tried: MVT, an NMOS follower of out with 520 kohm under it, draws (out - VGS)/R more
  through the replica as out rises, and MRS gives 1.4 uA less: g1 - vg then stays within -0.5
  to +2.7 mV at every corner and code. Case 9 settled in 1.675 us (from 1.948) but the residue
  at slow_hot case 0 fell only to 0.57 LSB: most of it came ~1 us after the connection, when
  the first-stage current dropped with the quiet capacitor connected (about 1 LSB: the 1.5x
  boost's own offset, -0.73 mV at slow_hot code 0, and ~60 fC from the internal nodes). The same
  step with the slow RC's capacitor at 2.5 pF and at 10 pF was the same size, only earlier or
  later: charge, not rate. MVT is kept.

## F44: without the boost, case 9 did not settle

- What failed: with MVT (F43) and the 1.5x first-stage boost removed, case 9 at slow_hot never
  entered the 1 LSB band within its record (still outside at 2.57 us), and the residue of case
  0 was 0.51 LSB (same command, cases 0 to 2 and 8 to 11, 2026-12-26).
- Cause: with the capacitor connected while the fast current still ran and then dropped, the
  drop's charge (F43) remained; the boost had been what made up for the old replica offset in
  the hop cases.
- Fix: none in this form; F45 reorders the sequence.

## F45: dropping the fast current before the connection (mode_change_residue, attempt 2)

- What failed: the fast-to-quiet sequence turned round (the latch's set drops the first-stage
  current through slow, tau 0.4 us, while the loop still runs on the 3.5 pF capacitor alone, and
  the quiet capacitor is connected ~0.1 us after the drop, through slow2), with the boost
  removed. Settling improved at every corner (worst case 9, 0.914 us at slow_hot, from 1.948 us;
  typ 1.067, slow_cold 1.312, fast_cold 0.959 us), but the residue stayed over 0.25 LSB in the
  settled cases: 0.53 LSB at slow_hot case 0, 0.58 at fast_cold case 0 (`signoff sim
  signoff/velt.toml modechange --corner CORNER`, 2026-12-26).
- Cause: the drop's charge is now removed by the 0.7 MHz loop on the small capacitor within
  ~0.3 us (vcap within 0.11 LSB of its final value through it, slow_hot case 0), but at the
  connection the plate's charge error, the replica's g1 - vg (F43) together with the hold
  switch's channel charge (~65 fC onto the plate as MHP opens: both plates ended 0.33 mV above
  g1's old value in a hand run of case 0 at slow_hot that wrote g1 and qg), is left to the quiet
  loop, ~5 us at slow_hot, and the residue then tracks g1 - vg at the code (0.53 LSB at code 0
  with +0.96 mV, 0.15 LSB at code 512 with -0.19 mV, slow_hot).
- Fix: kept, for its settling; the residue is listed as not met.

## F46: a follower of g1 on the plate before the connection (mode_change_residue, attempt 3)

- What failed: (a) a follower of g1 (NMOS pair with density-matched PMOS loads, 80 uA) that
  held the plate from the latch's set to the connection, its tail switched on for that window:
  the tail's step kicked g1 through the pair's gate capacitance, +1.1 LSB at vcap 0.3 us after
  the edge, and cases 0, 2, 8, 9 and 10 at slow_hot no longer settled within 2 us; (b) the same
  follower always on at 8 uA, closed on its own output and switched onto the plate, with the
  connection 1.5 us after the set: its output sat 0.01 mV from g1 at rest, but while the current
  dropped the plate drifted 1.1 mV above g1 (gm 110 uS against the plate's current) and vcap 0.85
  LSB off, and the later connection fell inside the 2 to 4 us window: residue 0.60 LSB at slow_hot
  case 0 (`signoff sim signoff/velt.toml modechange --corner slow_hot`, 2026-12-26). A dummy
  switch that takes up the hold switch's channel charge (half of MHP, opposite gate) made the
  residue 0.82 LSB: that charge had been offsetting part of g1 - vg.
- Cause: the plate needs a holder as stiff as the replica (0.45 mS and the class-AB clamp) whose
  level is g1's own; an open-loop replica (F43) misses by up to 2.7 mV over the corners, and a
  follower stiff enough at the plate needs tens of uA idle or a switched tail that kicks g1.
- Fix: none; the follower and the dummy are not in the netlist. mode_change_residue stays on
  signoff/pending with its best figure and these three records (F43, F45, F46).

## F47: dec6_ron at three voltages missed the worst on-resistance

- What failed: the first dec6ron bench swept the 64 inputs at 0.5, 1.5 and 2.5 V only and gave
  5.49 kohm at slow_hot, which its row's words placed at 2.5 V (`signoff run
  signoff/dec6.toml`, 2026-12-26).
- Cause: a gate's on-resistance peaks near 1.9 V, where the NMOS is nearly off and the PMOS not
  yet fully on; the true worst is 6.48 kohm there.
- Fix: the bench sweeps 0.5 to 2.5 V in 0.1 V steps, which holds the three voltages; the 0.1 V
  grid reads about 0.5 % under the peak (5.69 against 5.66 kohm at slow_cold, checked at 0.05 V).

## F48: comp's sense device split into fingers copied 1.6 % low

- What failed: splitting the sense device xms1 and its copy xmc1 (20u/10u) into two 10u halves
  each, to interdigitate them, made a half-width pair carry 1.6 % less than one 20u device at
  0.49 uA (.op at tt; four 5u fingers: 4.4 % less).
- Cause: the narrow-width effect of the kit's hv NMOS; compout's sink xmn1, the twin, is one
  20 um finger, so split sense devices alone would miss comp_copy_error's 1 %.
- Fix: each stays one 20 um finger, the two side by side in one orientation.

## F49: comp_copy_error missed at the slow corners through the shunt conductance

- What failed: the row at slow_cold and slow_hot, 1.02 % and 1.04 % against 1 %.
- Cause: rshunt = 1e12 (the configuration's option) puts ~1.5 pA on every node, and the
  replica string's ~1000 nodes lose 0.6 to 1 % of the 0.49 uA before the foot; without a shunt
  the copy error is 0.03 %.
- Fix: benches/compcopy.sp sets rshunt = 1e13 (a leak near 0.1 %); with 1e14 and 1e15 the
  extraction's ~1300 floating resistor-body nodes kept the gmin stepping running for minutes.
  The 1e12 leak stays in velt's benches that simulate the replica, where it moves the
  compensation current by up to ~1 %.

## F50: comp's PMOS rows failed LU.a, and two rows' links crossed

- What failed: the kit's DRC found 18 LU.a errors (P+ at the bottom of the PMOS rows more than
  20 um from the N-well tie above them); with one shared Metal2 channel, the Metal3 links of the
  NMOS and PMOS rows crossed.
- Fix: a second N-well tie strip below each well; a routing channel for each row, and five
  Metal3 joins to the right of the rows.

## F51: with comp drawn, the mode-change operating points failed at slow_cold

- What failed: `signoff sim signoff/velt.toml modechange` with comp simulated from its
  extraction: 10 of the 12 cases at slow_cold stopped before the transient ("Transient op
  failed, timestep too small", after dynamic gmin, true gmin and source stepping had failed), and
  4 of 5 mismatch samples of case 9 at slow_hot (2026-12-26). With comp's schematic the same case
  solved by dynamic gmin stepping.
- Cause: Magic's extraction gives each rppd body a node of its own that only capacitors join to
  the rest: 1318 in comp (18 in the core, 66 in gstring), each resting on rshunt's 1e-12 S alone
  in an operating point. Removing those capacitors (4829) from a copy of the run's netlist let
  the same operating point converge; so did a looser pivot bound.
- Fix, first: `pivrel=1e-5 pivtol=1e-16` in every configuration's options. A deck of the
  operating point alone of slow_cold case 0 then converged by dynamic gmin stepping to the
  solution of the copy without those nodes, to ten digits (foot 0.50197082532 V, out
  0.50285307259 V); KLU and rshunt 1e11 also converged it (rshunt 1e11 leaks ten times the
  replica current). But in the whole run (`signoff run signoff/velt.toml`, 2026-12-26) the
  benches' own operating points still failed at slow_cold with Sparse: step, function at code
  682, 10 of 12 mode-change cases, and 4 of 5 mismatch samples of case 9 at slow_hot.
- Fix, kept: the function, mode-change and step decks include benches/klu.inc. With KLU the 12
  mode-change cases at slow_cold, step and function at code 682 solve their operating points
  (`signoff sim` of each at slow_cold, 2026-12-26; step 1.3115 us, mode change worst 1.3117 us,
  the figures of the earlier runs with comp's schematic). The pivot bounds stay in the options.

## F52: with mismatch, case 9 at slow_hot does not settle within 1 LSB

- What failed: row mode_change_mismatch, case 9 at slow_hot with 5 mismatch samples: in the
  clean-clone CI run of 12d00de samples 3 and 4 were still outside 1 LSB of their final value at
  the record's end (residue 1.95 and 1.29 LSB); samples 1, 2 and 5 settled in 0.934, 0.934 and
  0.914 us. In an earlier run the bench's running check, which then held the buffer's offset to
  5 mV, gave no trace for samples 1 and 5 (6.2 mV at code 1023 in sample 1).
- Cause: case 0 at slow_hot with the same 5 samples (`signoff sim signoff/velt.toml modechange
  --corner slow_hot --at case=0 --samples 5`, 2026-12-26) starts -0.38 to +0.52 LSB from its
  final value (the buffer's offset in fast mode against quiet mode: with mismatch the folded
  cascode's current error is referred to the input by gm/ID ~9 in fast mode and 22 to 30 in
  quiet mode), yet ends its record up to +1.01 LSB from it (sample 3), further than it started.
  So the larger part is the plate's charge error at the connection, the cause of
  mode_change_residue's miss (F45), which mismatch between the replica MR and the output device
  makes larger (their areas give ~1 mV sigma of g1 - vg), left to the quiet loop (~5 us at
  slow_hot); the mode-dependent offset adds up to ~0.5 LSB.
- Fix: the running check's offset window is 25 mV in the mode-change bench, so that every
  sample gives a trace. The attempts at the plate's charge error are F43, F45 and F46; the
  offset trim's separate fast and quiet words would take the mode-dependent part. The row stays
  on signoff/pending.

## F53: both Miller capacitors on br, nothing else resized (supply rejection, attempt 1)

- What failed: the fast (3.5 pF) and quiet (50 pF) capacitors' inner plates moved from g1 to br,
  the NMOS cascode's source, for quiet-mode supply rejection. The buffer and bias alone (the
  circuit of benches/bufferloop.sp, hand runs of the changed netlist, typ, 2026-12-26) gave the
  rejection that the quiet mode lacks, 76.1, 56.8, 45.6 and 33.1 dB at 1 kHz, 10 kHz, 100 kHz
  and 1 MHz (quiet, code 512, 50 pF; 35.5, 15.6, 1.1 and -0.2 dB before), but the noise at vcap
  at 100 kHz rose from 41.3 to 53.8 nV/rtHz at code 512 and to 70.3 at code 0, and the return
  ratio at the output device's gate had 22.3 degrees at 14.6 MHz (quiet, 10 pF, code 512).
- Cause: with br held to out by the capacitors, MNCB is no longer degenerated. Its gate sits on
  nm, the self-biased mirror's diode node, so it turns the left half's noise (MSA, MCA, MNCA,
  MN1B) into a second current into g1: MSA's share rose from 14.8 to 25.9 nV/rtHz. A current
  into g1 now reaches out through 1/gm_c in series with the capacitor, and MNCB's gm at its
  0.83 uA quiet current (~20 to 34 uS) is below the capacitor's admittance at 100 kHz (34 uS),
  so MSB's share rose from 14.8 to 21 nV/rtHz. br's own pole (1/gm_c against ~0.5 pF) lies
  under the inner loop's crossover at 10 pF.
- Fix: not kept; F54 gives MNCB a gate bias of its own.

## F54: a fixed, filtered gate bias for the NMOS cascodes (supply rejection, attempt 2)

- What failed: MNCA and MNCB on a gate line nc of their own (a stack at the densities of MNCB
  and MNMA, 1 uA from the sink gate, 200 kohm and 20 pF; the mirror's gates on nm, as a wide-swing
  mirror). With the cascodes as before (8 um): rejection 75.3, 56.7, 47.0 and 38.0 dB (quiet,
  code 512, 50 pF), noise at 100 kHz 52.6 nV/rtHz at code 512 and 63.9 at code 0, inner return
  ratio 35.7 degrees (quiet, 10 pF). With the cascodes 32 um wide: 48.3 and 56.7 nV/rtHz, 37.7
  degrees; with the mirror 8/3 in place of 12/2 as well, 47.7 and 55.3 nV/rtHz (typ), over the
  buffer's 45 nV/rtHz aim before any corner. Without the filter the stack's own noise gave 108
  nV/rtHz. Narrower top sources on a longer length (24/3 in place of 36/2) changed the mirror
  ratio and lost the operating point.
- Cause: the transimpedance 1/gm_c from g1 to out (F53) stays as long as gm_c is set by 0.83 uA,
  so every current source that feeds g1 or br (MSB 19.5, MNMA and MNMB 12.3 each, MSA 13.0,
  the reference MPD 11.6 nV/rtHz at vcap) counts more than before. Raising MNCB's current
  raises those sources' noise with it; a lower noise needs quiet-mode sources of low gm (long
  or degenerated parts that the fast mode bypasses), which is a change to the whole first stage.
- Fix: not kept.

## F55: the quiet capacitor's plate on br cannot be held by a replica (quiet entry)

- What failed: the plate holder for a capacitor on br. With the fixed cascode bias of F54, br
  sat at 0.47 to 0.53 V in fast mode and 0.67 to 0.68 V in quiet mode, and within the quiet mode
  0.672 V at code 0 against 0.682 V at code 512 (buffer alone, typ, .op); with MNCB on nm it moved
  from 0.86 to 0.95 V in fast mode to 0.62 V in quiet mode.
- Cause: br is MNCB's source, so it follows MNCB's current, which changes twentyfold with the
  mode and by half the PMOS pair's tail with the code. A connection at the fast current leaves
  the current drop to move 53.5 pF by ~0.2 V (~10 pC for the quiet loop), and a fixed replica
  misses the code's 10 mV (500 fC, against the ~30 fC that mode_change_residue allows). A holder
  has to take br's own quiet value after the current drop, at the replica's stiffness.
- Fix: none yet. The buffer keeps its compensation on g1 (commit 43c28c1) and every row that it
  meets; psrr_quiet stays on signoff/pending with the route's figures above.

## F56: quiet-only degeneration of the first stage's sources (supply rejection, attempt 3)

- What failed: on F54's circuit (cascodes 32 um), source resistors under every device gated by
  pt (MPD, MPN, MPT 240 kohm; MSA, MSB 160 kohm) and under MNMA and MNMB (120 kohm), about 0.2 V
  at the quiet current, as a quiet-mode check only (the switches that would bypass them in fast
  mode were not drawn in): noise at 100 kHz 36.5, 41.2 and 36.7 nV/rtHz at codes 512, 0 and 1023
  and rejection 74.7, 56.5, 46.5 and 35.2 dB (quiet, 50 pF, typ, buffer alone), both inside the
  aims; but the inner return ratio at 10 pF stayed at 34.9 degrees (12.4 MHz) at code 512. A
  capacitor from g1 to vss (0.3, 0.6 and 1 pF) lowered it to 30.3, 27.3 and 24.7 degrees and the
  1 MHz rejection to 22.2, 17.2 and 13.2 dB; a resistor between br and the capacitors (10, 30
  and 60 kohm) lowered it to 28.0, 19.1 and 11.6 degrees; input PMOS pair 10 um in place of 30
  um, nulling resistor 1/10, cascodes at L 0.5 um: 35.5, 34.9 and 36.0 degrees.
- Cause: not proven. The pole that takes the inner loop's phase at 10 pF is neither br's
  (cascode width and length, the PMOS pair's drains) nor the nulling resistor's; with 50 pF the
  same loop has 65.5 degrees, which points at the load itself: below the zero of 1 kohm with
  the load capacitor (16 MHz at 10 pF, 3.2 MHz at 50 pF) out is a capacitor to the inner loop,
  so its crossover at ~12 MHz has two integrators ahead of that zero. This reading was not
  tested further (a larger quiet cascode current, which moves the crossover above the zero, is
  the next run).
- Fix: kept for the PMOS side only (F58); the inner loop's limit at 10 pF went with the
  capacitors' move to MCG's source (F71).
## F70: the return ratio at the output device's gate has a pole in the right half plane

- What failed: row pm_inner (pm bench, scripts/tian.py) gives no figure at typ on the buffer of
  commit 496d57c: at codes 0, 512 and 1023, in both modes, T's phase rises from about 0 deg
  (fast) or +86 deg (quiet) at 10 Hz while its magnitude falls, and leads the minimum phase of
  its magnitude by ~357 deg below the crossover. The angle from -1 at the first 0 dB crossing is
  114 to 122 deg in fast mode at 10 pF (crossover 14 to 18 MHz) and 151 to 154 deg in quiet mode
  at 50 pF (36 to 43 MHz), but it is no stability margin (`signoff sim signoff/velt.toml pm
  --corner typ --at cload=10p --at mode=1`, and `--at cload=50p --at mode=0`, 2026-12-26).
- Cause: both Miller capacitors join g1 to out, so with the gate held by the probe the loop g1 -
  capacitor - out - fb - first stage - g1 stays closed; it is positive feedback (g1 follows fb
  in phase) and unstable alone, which puts a pole of T in the right half plane (fast mode near
  300 Hz, quiet mode below 10 Hz). The closed loop is stable: T's phase passes 180 deg at
  |T| of 35 to 37 dB, one counter-clockwise encirclement of -1.
- Fix: the measure refuses a figure when T's phase leads the minimum phase of its magnitude
  (Bode's gain-phase integral) by over 90 deg, and then prints no pm_inner_deg at any code, so
  that the row is not met on a crossing that is no margin. The row gives a figure only where no
  loop stays closed with the gate held; with the Miller capacitors at br the path br -
  capacitor - out - fb remains, and the rerun on that buffer shows whether it is unstable alone.

## F71: a capacitor on br takes the current drop's charge (quiet entry, attempt 1 on the new route)

- What failed: with both capacitors' inner plates on br, the fast-to-quiet sequence of F45 (current
  drop first, then the connection) moved vcap by -9 to +33 LSB within 1 us of the edge and left
  -1.5 to -3 LSB decaying with ~3 us (buffer alone, the circuit of benches/bufferloop.sp with a
  mode edge at 1 us and the input at 0.5 V, typ, 2026-12-26); the quiet capacitor on MCG's source
  cq with only the fast one on br still gave +15 LSB.
- Cause: br is MNCB's source and falls 0.2 to 0.3 V as the first-stage current drops twentyfold
  (F55), which moves 1 pC through the fast capacitor; only the first stage's quiet gm can supply
  it (Q4), so the output error while br falls is that current over gm1, tens of mV.
- Fix: both capacitors on cq, which MCG's fixed 4 uA holds at one level in both modes: the same
  run then stays within 0.35 LSB of its final value through the edge (0.22 LSB 2 us after it).
  The fast capacitor is 1 pF, so that MCG's 4 uA slews it at 4 V/us rising; MCG's 4 uA, not
  MNCB's twentyfold current, now carries the fast loop's Miller current.
  The 50 pF capacitor is still connected while the current falls: connected only after the drop
  (slow2 from clb with 1.8 us), the quiet loop on the 1 pF capacitor alone rang through it,
  +3.8 LSB at vcap (same run).

## F57: quiet and fast legs of one density, so that br stays put (quiet entry, attempt 2 on the new route)

- What failed: every current source of the first stage split into a quiet leg and a fast leg 18
  times as wide with a drain switch, so that no bias node moves at a mode change. The legs' switches
  (PMOS on one control line, NMOS on another) turned at different times: with the legs opened
  before the fast reference current was cut, pt dipped and recovered with ~1.3 us (the fast legs'
  2 pF of gate on a 0.83 uA diode), and the offset drifted 7 mV over 3 us; with the reference cut
  first, pt rose 0.5 V and the output error reached -96 to -123 mV; with the reference diodes
  quiet-only and the fast legs as slaves, pt held but the loop's quiet current fell 40 % and a
  -33 mV error took over 10 us to decay (buffer alone, typ, 2026-12-26).
- Cause: the old buffer drops all its currents together because every mirror follows one
  reference; separate switches break that, and the quiet reference cannot recharge the large
  gates quickly.
- Fix: none; the buffer keeps the old reference switching (MF through MSW into pt), which no
  longer matters once nothing capacitive sits on a node that moves with it (F71).

## F58: a resistor under the NMOS mirror took the fast inner loop under 50 degrees

- What failed: with 100 kohm under MNMA and MNMB in quiet mode (shorted in fast mode) or 1/18 of it
  under their fast legs, the return ratio at the output device's gate in fast mode at 10 pF had
  47.8 and 48.1 degrees (typ, slow_hot, buffer alone); without it 56.5 to 57.7 degrees, but the
  quiet noise at 100 kHz rose from 39.9 to 44.9 nV/rtHz (code 512, typ).
- Cause: the resistor slows the mirror's diode, which carries the left half's signal.
- Fix: the NMOS mirror has no resistor; the noise is won back at MCG's sinks (MCGS and MDQ at
  0.2 V of their own, which the fast loop does not see): 41.2 nV/rtHz, buffer alone, typ.

## F59: a full-scale hop kicked the plate holder's gate lines into the buffer's bias

- What failed: case 8 of the mode change (0 to 1023 with the fast-to-quiet edge in the same latch
  event) never came within 1 LSB of its final value within the record (-3.7 LSB 1 us after the
  connection, -1.6 LSB at its end; `signoff sim signoff/velt.toml modechange --corner typ`,
  2026-12-26), and cases 9 and 11 drifted 0.5 LSB away from their final value after 2 us.
- Cause: the rising hop drives the held plate and so the holder's node vh up by 0.9 V; the holder
  shared MCG's gate line vgq (8 us filter) and the sinks' gate dq with the signal path, so the kick
  reached them through MCGR's and MHS's gates and moved cq and the balance of MSX and MCGS for
  microseconds; vh itself came back at the sink's 16 uA, 13 mV high at the connection.
- Fix: the holder has gate lines of its own (vgqh, dqh), equal at DC; the clamp idles at 8 uA in
  place of 2 uA; the PMOS line pxf is taken from ibias, not from the sink gate sg, which the
  output stage's drain kicks. Case 8 then settles in 0.637 us and case 9 in 1.086 us (typ).

## F72: the noise bench's operating points fell back to source stepping

- What failed: with the new buffer each operating point of the noise bench failed dynamic and
  true gmin stepping before source stepping found it: 8 minutes a run for the three codes (typ,
  2026-12-26), against ~1.5 minutes before.
- Cause: not found; the buffer alone converges by gmin stepping, the whole path with it does not.
- Fix: the noise and phase-margin benches skip gmin stepping (`optran 1 0 1 50n 30u 0`): Newton,
  then source stepping; noise at typ 1 min 44 s a code, 42.2633 nV/rtHz as before. A pseudo-transient
  operating point alone (`optran 0 0 0`) landed in the bias block's zero-current state, which the
  running checks rejected.

## F73: the mode latch's output loaded by an RC stopped the fast-corner transients

- What failed: at fast_cold, cases 0, 1, 2, 6 and 10 of the mode change stopped 0.139 us after the
  fast-to-quiet edge with "timestep too small" (`signoff sim signoff/velt.toml modechange --corner
  fast_cold --samples 0`, 2026-12-26); the buffer alone with an ideal mode edge ran through.
- Cause: slowi's 100 kohm and 4 pF hung on cl, the latch's own output, whose NOR drives it through
  two 2 um PMOS in series; as the latch set, the node it had to regenerate carried that load.
- Fix, partly: an inverter pair (MI5, MI6, as MI1 and MI2) drives slowi's RC from clb; cases 0, 6
  and 10 at fast_cold then ran through (0.413 us, met), but cases 1 and 2 still stopped at 1.1389
  us, with KLU or Sparse and with or without the pivot bounds. A hand copy of case 1 ran through
  with the mode switches held, or with the source resistors' switches held on, or with the largest
  step 5 ns in place of 10 ns, or with trtol 1: a numerical trap at the latch's set, not a state of
  the circuit. The bench's largest step is now 5 ns.
## F60: transfer's operating point at typ code 832 took 1013 s on Sparse

- What failed: in the clean-clone CI run of 12d00de the transfer bench's run at typ code 832
  took 1013 s against a 38 s median of its 33 runs: its operating point fell from gmin stepping
  to source stepping. transfer was the one whole-macro bench on Sparse.
- Cause: the operating point of the whole macro with comp extracted, on Sparse, as in F51; the
  code decides only which stepping path Newton takes.
- Fix: transfer includes benches/klu.inc, as function, mode change and step do. At typ its 33
  codes then ran in 28 to 68 s, median 59 s (`signoff sim signoff/velt.toml transfer --corner
  typ -j 1`, 2026-12-26, one run at a time on a machine running other simulations, whose load
  stretched every run), code 832 in 68 s, each operating point by dynamic gmin stepping, with
  err_lsb equal to the CI run's to the digits printed (code 0 +1.6694, code 832 -0.93199, code
  1023 -1.5042 LSB).

## F61: a larger shunt than 1e12 failed the static benches' first point

- What failed: the configuration's rshunt of 1e12 leaks part of the replica current to ground
  along comp's 1024-unit string before the foot (F49). Measured on comp alone (compcopy's deck
  with its shunt set by hand, on KLU over 1e12, 1e13, 3e13 and 1e14 at slow_cold and on Sparse
  over 1e12 and 3e13 at every corner, 2026-12-26; the share of the replica current at vrefh that
  the sense copy does not carry, fitted as a - b/rshunt): at 1e12 the leak is 0.94 % at typ, 1.02 % at
  slow_cold, 1.04 % at slow_hot and 0.84 % at fast_cold; at 1e13 0.10 %, at 1.5e13 0.07 %, at
  3e13 0.03 %, at 1e14 0.01 % (slow_cold). Beside the rows it moves, at 1e12 against 3e13
  (`signoff sim` of the residue and tapshift decks at the configuration's tolerances with the
  shunt set in a copy of the configuration, and of compcopy with comp.toml's shunt, slow_cold and
  slow_hot): comp_residue 0.0834 and 0.0809 % against 0.0306 and 0.0289 %; tap_shift 0.02304
  and 0.02260 LSB against no figure at slow_cold (the operating point at one position put out
  1.94 V off dac and the running checks held the figure back) and 0.02245 LSB at slow_hot;
  comp_copy_error 1.020 and 1.038 % against 0.034 and 0.035 %.
- Cause of keeping 1e12: the static benches now sweep at reltol 1e-7 and vntol 1e-9 (R29 of the
  design review), and their first point is an operating point from scratch. With a larger shunt
  that point failed dynamic gmin, true gmin and source stepping and fell into ngspice's transient
  operating point, on KLU: at 3e13 the carry deck of modelmatch at typ sample 1, at 1.5e13
  carrydnl at fast_cold sample 2, and at 1.5e13 with vntol 1e-8 carrydnl at fast_cold sample 1
  (`signoff sim signoff/velt.toml carrydnl --corner typ,slow_cold,slow_hot,fast_cold --samples 2`
  with the shunt set, 2026-12-26); the warning names an inner node of a replica unit
  (n.xdut.xcomp.x598.nr1#i1, singular matrix), a node that rests on the shunt alone. On Sparse
  the same two samples converged at 1.5e13 but took 61 to 66 s against 22 to 40 s on KLU, and
  the carry deck runs 120 times in CI; at 1e14 without the pivot bounds the model's buffer deck
  on Sparse had not solved its operating point after 10 minutes. At 1e12 all eight carry runs
  (two samples at each corner) converged on KLU, and so did 20 more (`--corner
  fast_cold,slow_cold --samples 10`, 21 to 33 s each on the shared machine).
- Fix: rshunt stays 1e12 in every configuration, with the leak above stated in the options'
  comment; compcopy keeps its own 1e13 (0.10 %), solved at tight tolerances on Sparse as before.
  A shunt that leaks less needs the first point of the tight sweeps solved from a state other
  than zero (nodesets from a first solution, as the model's noise deck takes them, F63), which
  a plain deck cannot hand itself.

## F62: tight tolerances from scratch failed the whole macro's operating points

- What failed: transfer with `option reltol=1e-7 vntol=1e-9` before its operating point (on
  KLU): at typ codes 128 and 192 dynamic gmin stepping, true gmin stepping, source stepping and
  the transient operating point all failed ("Transient op failed, timestep too small"; singular
  matrix at an rppd unit's inner node of the global string), and the rows got no figure
  (`signoff sim signoff/velt.toml transfer --corner typ -j 1`, 2026-12-26). At code 128 reltol
  1e-7 with the default vntol, and reltol 1e-7 with vntol 1e-9 and itl1 1000, failed the same
  way. An `option` given between a stopped transient and its `resume` changed nothing (the
  same iteration count with and without it), so the tolerances cannot be tightened after the
  operating point in one analysis.
- Cause: from ngspice's zero initial guess each stepping method must meet the tight tolerance at
  every step, on a matrix with the extraction's floating resistor-body nodes; velt_path's first
  carry point meets it at rshunt 1e12 (F61), the whole macro did not at these two codes.
- Fix: transfer solves its operating point at the configuration's tolerances. An operating point
  solved from scratch ends in Newton's quadratic steps, not at its stopping bound: at the 13
  codes (0 to 448) where both converged, the tight and the configuration's operating points
  gave the same err_lsb to the six digits printed (1e-6 LSB). The function bench reads vcap in
  its transient, 2.5 us after the code edge, as before; the limits of both rows are 5 LSB.

## F63: the model's buffer run took minutes at slow_cold sample 1

- What failed: inl and modelmatch at slow_cold sample 1 took 697 and 613 s in the clean-clone
  CI run of 12d00de against medians of 175 and 135 s. In `signoff sim signoff/velt.toml
  modelmatch --corner slow_cold --samples 2 -j 2` (2026-12-26) the buffer deck alone took 226 s
  in fast mode: on Sparse its operating point failed dynamic gmin, true gmin and source
  stepping, twice (ac, then noise), and ngspice's transient operating point ended with the foot
  1.55 % of the span off vrefl (the compensation loop not yet settled) and a loop gain of 2.69
  MHz and 55.9 deg; in quiet mode the operating point from scratch landed on the false state of
  F17 (out 1312 mV off dac) and the 60 us start-up of F17 followed. Sample 2 took 47 and 36 s.
- Cause: Sparse's operating point of velt_path with comp extracted (F51), here in the model's
  block run.
- Fix: the buffer deck (model/buffer.sp) solves the operating point and the loop gain on KLU
  and writes the operating point's node voltages (an ASCII raw file); a noise deck
  (model/buffer_noise.sp) stays on Sparse, since KLU gives wrong .noise results, and starts from
  those voltages as nodesets (the top's and velt_path's blocks' nodes); the block run fails
  unless both decks reach the same operating point. On the same sample both modes then solved
  without any stepping failure, fast mode with the foot at -0.25 %, 3.15 MHz and 67.0 deg (the
  model's parameters had taken 2.69 MHz and 55.9 deg from the unsettled state), quiet mode at
  the start-up's state (vos 1.5439 mV) without the start-up.
  `signoff sim signoff/velt.toml inl --corner slow_cold --samples 2 -j 1` then took 279 s for
  sample 1 and 263 s for sample 2 on the shared machine (697 s and 147 to 175 s in the CI run),
  with inl_p99_lsb 0.418714 and 0.387811 LSB, sample 1 the CI run's figure.

## F64: the pivot bounds of F51 stayed with no run that needed them

- What failed: `pivrel=1e-5 pivtol=1e-16` stood in every configuration's options after F51,
  where they had not been enough and the whole-macro benches had taken KLU; no recorded run
  still needed them.
- Runs without them, rshunt 1e12, 2026-12-26 (`signoff sim` with a copy of the configuration
  whose options lack them): noise at slow_cold (cload 50p, 34.357 nV/rtHz), slow_hot and
  fast_cold; compcopy at the four corners (0.09421 to 0.26646 %, the CI run's figures); comploop
  at the four corners (80.409 deg at slow_cold); the mode change's case 9 at slow_cold (1.3118
  us); powerup at slow_cold (-0.02304 LSB, the CI run's figure); offset at typ (two samples);
  idd at typ (359.78 uA); and, with the options as committed, modelmatch at typ and the
  gradient sweep of inl at typ (two samples each), and the drawn blocks' own benches (coretaps,
  gstringtaps, dec6ron) at the four corners, their figures the CI run's. Every one solved its
  operating points. With the shunts of F61 they did matter: at 3e13 the noise bench's operating
  point at slow_cold stalled without them for over 5 minutes, where it took 90 s with them.
- Fix: removed from every configuration; the comment above the options says why.

## F74: the cascode-compensated buffer missed the power-up row

- What failed: the buffer with both capacitors on cq (F71, F58, F59, F73 in place) met at every
  corner the rejection rows (quiet 58.1, 39.8, 29.2 and 23.1 dB, fast 46.2 and 26.6 dB at worst),
  pm_inner (53.1 deg), phase_margin (82.0 deg), step_settle (0.867 us), function, mode_change_settle
  and mode_change_target (1.169 us), noise at 100 kHz 43.91 nV/rtHz at worst (typ, 10 pF;
  noise_ends 49.92 nV/rtHz at fast_cold) (`signoff sim
  signoff/velt.toml BENCH --corner typ,slow_cold,slow_hot,fast_cold`, 2026-12-26); but the locked
  row powerup_state read 2.25 LSB at typ and 5.81 LSB at slow_hot 58 us into the power-up, with
  vdd first (limit 1 LSB), and 3.91 LSB at fast_cold with the references first; mode_change_residue
  fell to 0.50 LSB at worst (fast_cold case 11) but stayed over 0.25, and 6 of 10 mismatch
  samples of case 9 did not settle.
- Cause, in part: MCG's gate line vgq charges through its 400 kohm and 20 pF filter from a
  1 uA stack and was still 0.9 V short at 58 us; until it is up, MCG's sink MCGS is out of
  saturation, and the difference between MSX's and MCGS's currents sets the offset (buffer
  alone, power-up from zero, slow_hot). A 4 uA stack with a follower and diodes across the filter
  brought vgq up by ~40 us but left 0.69 LSB at 58 us; a quicker sink-gate filter 0.41 LSB; MNX
  from the sink gate 8.07 LSB. A 5 pF filter in place of 20 pF raised the noise at 100 kHz from 42.9
  to 54.6 nV/rtHz (buffer alone, typ). With the 4 uA stack and the diodes, a 120 us power-up of
  the buffer alone at slow_hot read vcap 1.354, 0.410 and 0.358 mV above the input at 58, 90 and
  119 us, with vgq 1.638, 1.779 and 1.789 V: the error follows vgq's last 150 mV, which the diodes
  leave to the 8 us filter, but by what path vgq moves the fast-mode offset was not found.
- Fix: none in this form. The buffer keeps its Miller compensation (commit 43c28c1's, with the
  loop-break probe); the rejection rows and pm_inner stand on signoff/pending. The next attempt
  needs a bias for the common-gate stage that is up within the power-up bench's 40 us and still
  quiet at 100 kHz, and its offset's dependence on that bias measured through a power-up.

## F75: without the pivot bounds two runs of the whole sign-off failed

- What failed: in the clean-clone CI run of commit 8bad1c4 (2026-12-26), with the pivot bounds
  dropped (F64), function at slow_cold code 682 stopped at its operating point ("Transient op
  failed, timestep too small", trouble at vrefh), and modelmatch at fast_cold sample 3 stopped as
  the buffer's loop-gain deck's operating point landed with out 869 mV from its input; rows
  function, shifter_levels, reset_error, model_dnl_match and model_midcode_match had no figure.
- Cause: the runs of F64 covered fewer corners and samples than the whole sign-off.
- Fix: the pivot bounds (pivrel 1e-5, pivtol 1e-16) are back in velt's options; the drawn
  blocks' configurations, whose runs all passed in that CI run, keep the defaults.
- Later: with the bounds back both runs failed again, each for another cause, the function run
  by the buffer's loop-break probe (F81) and the modelmatch run by the order of the model's
  checks (F80); with those mended the bounds went again (function at slow_cold, the mode change
  at slow_cold and modelmatch at fast_cold met without them), and came back after the next
  whole run (F82).


## F76: fast-mode drivers of their own for the buffer's bias lines (power-up, attempt 1 after F74)

- What failed: each slow bias line of the cascode-compensated buffer put, in fast mode, on a
  driver of its own through a switch on slowi: pxf on a 6x copy of the MNX and MPX stack, vgq and
  vgqh on a 12x copy of the MPX2, MGB1 and MGB2 stack, MSX's gate pxg on rx, and the sink gate
  sg on ibias (a switch on slow); the quiet stacks and their filters as before. The buffer and
  bias block alone came up within ~35 us at every corner (vdd ramped 1 to 11 us, fast mode,
  input 1.5 V, 50 pF; out within 3 uV of its settled offset at 45 us), and the whole macro read
  up_err_lsb 0.177 and refsfirst_err_lsb 0.179 at slow_hot, 0.085 and 0.085 at fast_cold
  (`signoff sim signoff/velt.toml powerup --corner slow_hot`, and `--corner fast_cold`,
  2026-12-26). But a separate driver sets a line's level in fast mode and the quiet stack in
  quiet mode: with the 6x stack's degeneration as one 2 um by 285 um resistor in place of six
  1 um units, pxf sat 2.1 mV lower in fast mode than in quiet mode (typ, operating points of both
  modes); with the units matched, a 2 mV offset on the 6x MNX's gate, standing for its mismatch,
  moved pxf by 8.3 mV and vgq by 3.2 mV between the modes, and after a fast-to-quiet edge the
  output then ran up to 1.0 mV (0.5 LSB) from its course without the offset, 10 us after the
  edge (buffer alone, input 0.5 V, typ, 2026-12-26).
- Cause: after the edge pxf returns to the quiet stack's level through its ~5 us filter; dq, and
  so MCGS, follows pxf at once, MSX's gate only through rx's ~3 us filter, so MSX and MCGS differ
  while pxf moves (16 nA is 1 mV in quiet mode). vgq's drift moves cq, which reaches out only as
  the plate's pA.
- Fix: the stacks themselves carry the fast-mode current in both modes, and a switch only
  bypasses each filter resistor, which carries no DC current, so no line moves with the mode (F77).

## F77: the bias stacks at their fast-mode current behind the old filters raised the quiet noise

- What failed: the stacks of F76's fix (pxf's stack at 6 uA, the vgq stack at 12 uA, in both
  modes) behind the filters as they were (200 kohm and 10 pF on pxf, 400 kohm and 20 pF on vgq):
  noise at vcap at 100 kHz 56.4 nV/rtHz against 42.9 before (buffer and bias block alone, quiet,
  input 1.5 V, 50 pF, typ, 2026-12-26), with the bias block's master (its PMOS diode 20.1, its
  resistor 19.8 nV/rtHz) at the top; with 500 kohm on pxf 48.8, with the pxf stack alone raised
  45.2, with the vgq stack alone raised 44.2 nV/rtHz.
- Cause: a stack at n times the current has 1/n of the source impedance, so the same filter
  resistor puts the corner higher, and the master's noise, which ibias carries into MNX and from
  px into the vgq stack, passes at 100 kHz.
- Fix: longer filters, 1 Mohm on pxf (10 pF) and 1.2 Mohm on vgq (20 pF), bypassed in fast mode
  like the others: 41.3 nV/rtHz (same run); pxf's stack is MSX's twin at 4 uA and the vgq stack
  three twins at 12 uA.

## F78: the power-up bench stopped at slow_cold once the sink gate sat on the bias line

- What failed: with F77's buffer the whole macro's power-up at slow_cold with vdd first stopped
  7.14 us in, as vdd ramped through 1.84 V, with "timestep too small ... trouble with node d8"
  (a code pin); the references-first run went through, refsfirst_err_lsb 0.040 (`signoff sim
  signoff/velt.toml powerup --corner slow_cold`, 2026-12-26). Hand copies of that run to 8 us:
  with sg's bypass across three of its four filter units in place of all four it stopped at
  7.13 us; without sg's bypass, or with the bench's largest step at 10 or 20 ns, it ran through.
- Cause: not proven. At 7.14 us the bias block is still off (ibias 79 mV) and no node of the
  buffer moves fast; the bypass puts sg's 40 pF on ibias from the start of the ramp, and, as in
  F73, a small change to the circuit or to the step runs it through: a numerical trap, not a
  state of the circuit. The bypass stays: without it the buffer alone was still 0.22 mV from its
  settled offset 45 us into a power-up at slow_hot (0.57 against 0.35 mV), and 0.37 mV at 58 us
  with the references-first timing.
- Fix: the power-up bench's largest step is 10 ns. Every corner then ran through: up_err_lsb
  0.104, 0.004, 0.177 and 0.086 LSB and refsfirst_err_lsb 0.104, 0.040, 0.185 and 0.086 LSB at
  typ, slow_cold, slow_hot and fast_cold (`signoff sim signoff/velt.toml powerup --corner C`,
  2026-12-26); at slow_hot and fast_cold the same figures as without the limit.

## F79: the bypassed pxf line carried a hop's kick on ibias into the quiet entry

- What failed: with F77's buffer and F78's bench, case 9 of the mode change (code 1023 to 0 with
  the fast-to-quiet edge at the code edge) read mode_change_residue 0.608 LSB at typ against
  0.487 LSB with the buffer before the bypasses (limit 0.25, missed by both; mode_change_target
  1.086 us with both) (`signoff sim signoff/velt.toml modechange --corner typ --at case=9`, the
  earlier buffer with `--samples 0`, 2026-12-26). The buffer alone with the same falling hop and
  edge (input 2.5 to 0.5 V, 50 pF, typ, error from the quiet operating point): largest error 3
  to 5 us after the edge 0.622 LSB against 0.501 LSB.
- Cause: in fast mode sg's bypass puts the sink gate on ibias, so the falling output's kick
  through the sink's gate-drain capacitance pulls ibias down ~1.8 mV; MNX's current drops, px
  rises ~7 mV and the bypassed pxf follows. The bypasses open with pxf still ~3 mV high, and pxf
  returns through its 10 us filter while dq, and so MCGS, follows at once and MSX's gate lags
  through rx's filter (as in F76). Without pxf's bypass the same run read 0.509 LSB, without both
  bypasses 0.489 LSB. sg's bypass through 100 kohm with pxf's across 12 of its 20 units read
  0.502 LSB, but left the buffer alone 0.30 mV from its settled offset 45 us into a power-up at
  slow_hot (0.66 against 0.35 mV) and 0.64 mV at 58 us with the references-first timing; pxf's
  bypass opened ~2.3 us after the edge (on fwb) read 0.661 LSB.
  A sink-gate driver of its own in fast mode (a 24/2 copy of the first stage's reference into a
  diode at the master's density, switched onto sg in place of ibias) kept the kick off ibias
  (0.43 LSB with the diode 40 um wide) and brought the buffer alone up by 35 us, but sat 16 mV
  above to 38 mV below ibias with the diode 25.6 to 40 um wide (typ, fast mode), a level that the
  mode change would move and the sink's current with it.
- Fix: none yet; the buffer keeps F77's bypasses, which the power-up row needs. The next attempt
  keeps the kick off ibias in fast mode (that driver at a level tied to ibias's, or sg's bypass
  on a power-up window only) or makes px insensitive to ibias's dips. This buffer and its
  power-up bench (F76 to F78) stand in commit 99fd7d9; the buffer signed off is still the
  Miller-compensated one of commit 43c28c1, with the power-up bench's default step.

## F80: the model's buffer run stopped on a false operating point before its retry

- What failed: modelmatch at fast_cold, samples 2 and 3, stopped with "buffer mode 1: the noise
  deck's operating point [2.44676, -0.425336, -5.80481] is not the loop-gain deck's [2.44677,
  -0.426732, 828.955]" (sample 2; sample 3 the same with 891 mV), so model_dnl_match,
  model_midcode_match and model_midcode_typ had no figure there (`signoff sim signoff/velt.toml
  modelmatch --corner fast_cold --samples 3`, 2026-12-26, with the pivot bounds of F75 in place).
- Cause: the loop-gain deck's operating point from scratch landed on the false state of F17 (out
  829 mV off dac), and the comparison with the noise deck (F63), whose nodesets took it to the
  working state, raised an error before the model's check of the working state could start the
  supply-ramp retry of F17.
- Fix: the buffer run returns at once when the loop-gain deck's operating point is off the
  working state (master current, foot, out within 50 mV of dac), so the retry from the start-up's
  nodesets follows; an operating point still off after the retry is an error. The same run then
  met at all three samples: model_dnl_match 0.000122 to 0.000125 LSB, model_midcode_match 0.000472
  to 0.000473 LSB (sample 3 retried in both modes, 10 minutes on a loaded machine).

## F81: the loop-break probe took the function bench's operating point at slow_cold code 682

- What failed: function at slow_cold code 682 stopped at its operating point (dynamic gmin, true
  gmin and source stepping, then the transient operating point: "timestep too small", trouble at
  vrefh), so function, shifter_levels and reset_error had no figure there, with the pivot bounds
  of F75 in place as without them (`signoff sim signoff/velt.toml function --corner slow_cold
  --at code=682`, 2026-12-26). F75 laid this run on the pivot bounds; restoring them did not
  mend it.
- Cause: the zero-volt source and zero current source of the loop-break probe at the output
  stage's gates (Vgo, Igo; MOUT, MSNS and MSNS3 on go in place of g1): with them removed and
  nothing else changed, the same run met (-0.504 LSB; reset_error 1.458 LSB). The source adds a
  branch row at g1 and changes the matrix that Newton and the steppings meet; the circuit is
  the same.
- Fix: the buffer signed off here carries no probe (it is the buffer of commit 43c28c1 again).
  On it the inner return ratio had no figure anyway (F70), so pm_inner has none and stays on
  signoff/pending, and the phase-margin bench no longer runs the probe's two runs at each code;
  scripts/tian.py and its tests stay for a buffer that carries the probe.

## F82: without the pivot bounds transfer's operating point at typ code 64 failed

- What failed: in the clean-clone CI run of commit 1e63c97 (2026-12-26, velt's options without
  the pivot bounds, the buffer without the probe of F81) transfer at typ code 64 stopped at its
  operating point: dynamic gmin, true gmin and source stepping failed, then the transient
  operating point ("timestep too small"); transfer_error had no figure there, the one locked
  item of that run without one. The same run alone failed again (`signoff sim
  signoff/velt.toml transfer --corner typ --at code=64`, 2026-12-26).
- Cause: the whole macro's operating point from scratch on KLU meets a numerical trap at that
  code; with the pivot bounds of F51 (pivrel 1e-5, pivtol 1e-16) Newton's path differs and it
  converges: the same run met, err_lsb 1.4653 LSB.
- Fix: the pivot bounds are back in velt's options, with this run as the one that fails without
  them. Every other run of that CI run gave its figure without them, and the runs of F80 and
  F81 met with them; no whole run has been made with them and the buffer of F81 yet.

## F83: the benches on Sparse held the run past its hour

- What failed: the clean-clone CI run of commit 1e63c97 took 73.8 minutes and 552 core-minutes
  (ceiling 60 and 360). Its longest runs were power-up's (886 to 1150 s, 67 core-minutes), whose
  deck solved on Sparse since F8; offset (30 runs, 20 core-minutes) and idd solved on Sparse too.
  rusage of power-up's first order at typ under the same load: 548 s, of which Sparse's
  factorisation 215 s and its solves 71 s.
- Cause: the reason for Sparse in the power-up deck was F8's stop at slow_cold, on the circuit of
  commit fba3277; offset and idd had kept Sparse with no failure recorded on KLU.
- Fix: the three decks take KLU (benches/klu.inc). Checked run by run against the Sparse runs of
  1e63c97's CI run, by hand on copies of their run folders with the pivot bounds of F82
  (2026-12-26; the run's views: the four drawn blocks extracted, buffer, bias and shifters from
  their schematics): power-up at the four corners, both orders, every figure equal to the last digit
  printed (up_err_lsb 0.062976 typ, -0.02304 slow_cold, 0.102912 slow_hot, 0.032256 fast_cold),
  each order in 230 to 345 s against about 550 s for an order on Sparse; offset at typ samples 1,
  2, 3 and 17 equal to 0.1 nV (20 s against 56 s a run); idd at typ equal at every code. The
  compensation-loop bench stays on Sparse: on KLU its margin moved by 0.005 degrees, for 25 s.

## F84: the model's noise deck at fast_cold sample 3 solved a neighbouring operating point

- What failed: in a clean-clone sign-off of commit cf43324 (velt's options with the pivot bounds
  of F82; `signoff run signoff/velt.toml --only spec`, 2026-12-26), modelmatch at fast_cold
  sample 3 stopped in its block runs: "buffer mode 1: the noise deck's operating point [2.4109,
  -0.00654, -1.64286] is not the loop-gain deck's [2.41092, -0.0292, -1.83283]" (ibias_ua,
  foot_pct, vos_mv), so model_dnl_match and model_midcode_match had no figure there.
- Cause: both points are the working state; they differ by 0.19 mV in the buffer's offset and
  0.02 % in the foot, about what Newton's stopping point at reltol 1e-4 allows on 2 V nodes. The
  noise deck solves on Sparse from the loop-gain deck's KLU solution as nodesets, and the pivot
  bounds moved Sparse's path; the check's tolerance (0.1 % of each figure, 1.8 uV here) is
  tighter than either solve.
- Fix: the static benches modelmatch and inl no longer run the buffer's noise deck (they read
  no noise parameter; the deck took 110 s of a modelmatch run's 196 s at typ in the clean-clone
  run of 1e63c97). The noise fit runs in `make params` (model/params.py) with its check as it
  was; it has not been run at fast_cold sample 3.

## F85: a planted fault's drawing stopped when core's and gstring's were drawn at once

- What failed: the submitted CI run of commit f64e301 (2026-12-27) exited 2 with velt SIGNOFF
  OPEN, so one of the four drawn blocks' configurations had failed; the part of its output that
  was kept did not say which. Four and six rounds of the four blocks' sign-offs at once in a clean
  clone (`signoff run signoff/BLOCK.toml` for core, gstring, dec6 and comp together, as make test runs them, 2026-12-27) failed in two rounds: gstring's fault gstring_unit_long and
  core's fault layout_tap_short, each "the fault's build failed", layout/core.py stopping in the
  kit's PCell library on "No such file or directory: '/tmp/via_stack_code_pre.py'".
- Cause: the kit's PCell library writes each preprocessed module to one fixed name in the
  temporary folder and removes it after loading; make test runs the four blocks' sign-offs at
  once, and core's and gstring's faults redraw their layouts at the same time, so one process
  removed the other's file. Six drawings of gstring at once failed once in six.
- Fix: layout/common.py runs each PCell process with a temporary folder of its own (TMPDIR), so
  the kit's files can't meet (tests/test_layout_common.py). 24 drawings of gstring, eight at a
  time, and eight rounds of the four blocks' sign-offs at once all passed, the drawn polygons equal
  to those of the old script. make test now ends with each configuration's exit status, last line
  and every failed item that is not open, so that a kept tail of the output names the failure.
