Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and
the kit, and again by a second reading of the plan and the specification. The first cut was
then reviewed on its netlists, benches, failure notes and plots, and on a clean-clone CI run of
commit 0b2a14e (R1 to R8). Each finding below gives the failing case, its severity, the fix taken
into the design or the reason for none, and the bench, test or run that covers it. A bench named
here is in ``signoff/velt.toml`` and runs in CI unless the last column says otherwise; a design
failure named here is kept in *Design failures* under its number.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The compensation loop (amplifier, sense gate, 4 Mohm foot) has two slow poles and about
       70 dB of gain, so it crosses over with a few degrees of margin. A ripple on the mirror
       gates turns into a wrong average current.
     - serious
     - Miller capacitor from the foot to the sense gate, with a low-gm amplifier and a nulling
       resistor.
     - ``comploop`` bench on velt_path, row comp_loop_pm (at least 60 deg) at every corner; the
       ``powerup`` bench prints the foot ripple after start-up.
   * - DR2
     - A mode change that switches the output-stage current, or reconnects a charged Miller
       capacitor, kicks the varactor by tens of LSB for 10 us or more.
     - serious
     - The output-stage current is equal in both modes; the quiet capacitor's plates are held at
       their working voltages while it is out.
     - ``modechange`` bench, project row mode_change_settle (at most 2 us), eight cases, one
       mode edge a run.
   * - DR3
     - The beta multiplier's zero-current state is a DC solution; a dead circuit gives a quiet
       noise figure and no crossover.
     - serious
     - A start-up leg that conducts while the master current is missing. Every .op, .dc, .ac
       and .noise bench prints its running checks, and its figure only when they hold.
     - Running checks in transfer, tapshift, residue, carrydnl, noise, pm, offset and comploop.
       Faults no_startup_noise and no_startup_pm in signoff/velt.toml: the patch
       tests/faults/no_startup.patch removes the start-up leg, and the noise_100k and
       phase_margin rows must fail. The noise and pm benches take the bias state from a 25 us
       start-up transient before their analyses, since an operating point reaches the working
       state without the leg too (doc/failures.md, F12).
   * - DR4
     - Slew and single-pair bandwidth at the slow corners make the 0 to 1023 step miss 2 us.
     - serious
     - Fast-mode first stage at low gm/ID, GBW of at least 3 MHz with one pair on, slew rate of
       at least 4 V/us.
     - ``step`` bench, row step_settle at every corner.
   * - DR5
     - Gates see 3.6 V at the fast corner; references applied before vdd forward-bias the PMOS
       junctions of the trees.
     - serious
     - Full-swing gates at L of at least 0.6 um (NMOS) and 0.5 um (PMOS); worst VGS and VGD
       printed; power-up order stated (vdd first, references at most vdd + 0.3 V).
     - ``stress`` bench (stretch rows gate_stress and gate_drain_stress at fast_cold);
       ``powerup`` bench in both orders, row powerup_state on vdd first.
   * - DR6
     - A mode-scaled compensation bias moves the cascode gates and re-settles the compensation
       at every mode change.
     - serious
     - comp takes an unscaled bias and has no mode input.
     - ``residue`` bench prints the residue in both modes.
   * - DR7
     - A latch loaded on an edge, or an undriven reset, makes the code edge at the pins do
       nothing; ideal 1.2 V code sources hide the level shifters.
     - serious
     - Input latch transparent while ld is high; whole-macro benches drive the code pins at the
       corner's vddd through 1 kohm.
     - ``function``, ``transfer``, ``step`` and ``idd`` drive velt (velt_ctrl synthesised on the
       kit's standard cells, then velt_analog) with ld and rst_n held high through 1 kohm and
       the code pins at the corner's vddd through 1 kohm; ``function`` also clears the latch
       with rst_n and reads vcap against code 0 in quiet mode; row shifter_levels (R3);
       ``ctrl`` bench (row ctrl_bench) and its planted fault ctrl_reset_bit3.
   * - DR8
     - The quiet-mode noise margin was 1.3x, not 2x.
     - moderate
     - Quiet point with a Miller capacitor of about 50 pF, gm1 of 12.5 to 20 uS.
     - Row noise_100k at every corner, 10 pF and 50 pF.
   * - DR9
     - The mirror mismatch reaches the carry DNL through the trees' on-resistance.
     - moderate
     - NMOS sense device and copies of at least 200 um\ :sup:`2`, PMOS of at least
       80 um\ :sup:`2`.
     - Row carry_dnl, 30 samples at every corner, on velt_path with .dc.
   * - DR10
     - The INL budget missed the sawtooth from eps x Ron.
     - moderate
     - Budget of 0.7 LSB; the model carries eps and Ron per position.
     - Rows inl (model, 200 seeds) and model_dnl_match (model against the transistors' carry
       DNL, same sample), benches ``inl`` and ``modelmatch``.
   * - DR11
     - Small sums in the budgets were wrong.
     - minor
     - Budgets corrected.
     - None needed.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A 5 mV window on out - dac in a bench with mismatch samples discards the very samples that
       the offset and carry-DNL rows must count, so the row fails for missing figures or is judged
       on a cut sample set.
     - serious
     - Benches with mismatch samples check abs(out - dac) < 50 mV together with the bias and
       foot checks, which offset cannot trip. Sign-off fails a row for any sample that prints no
       figure.
     - ``offset`` and ``carrydnl`` benches.

Review of the first cut
-----------------------

The figures in this table are the review's, read from the schematic benches and the clean-clone
CI run of commit 0b2a14e, unless a row names another run; the figures of the two plan reviews
above are estimates of the plan, made before any circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Static figures were taken through the level shifters. carry_dnl had no figure at any
       corner in CI: a .dc point whose code flips a cross-coupled shifter fell into a gmin ramp,
       and the transient stopped at a code edge (design failures, F3 and F5). The tapshift and
       residue transients took about 19 minutes a run.
     - serious
     - velt_analog is split into its eleven level shifters and velt_path. tapshift, residue and
       carrydnl drive velt_path's 3.3 V lines from 0 V and vdd sources through 1 kohm and step
       the codes with .dc, each point from the last. offset, noise, pm and comploop solve their
       single operating point on velt_path as well.
     - Row carry_dnl with 30 samples at all four corners in every CI run; tap_shift and
       comp_residue at every corner.
   * - R2
     - CI overran its time: the CI run of 8c2b634 took 119 minutes and failed on time-outs, and
       0b2a14e allowed four benches 90 minutes a run.
     - serious
     - R1; transfer_error and function run one code a run, so their runs spread over the cores;
       no bench sets ``minutes``; transients are cut to one edge and the length it needs, with
       0.5 us of settled state before their first edge and 3 us after the edge that a settling
       row times; the phase-margin bench reads its running checks from the operating point that
       its ac analysis solves instead of solving it twice; the .dc and transient benches but
       the power-up one solve with KLU (design failures, F8).
     - The wall time of a clean-clone CI run in the README's run line, and each bench's time in
       *Bench times*.
   * - R3
     - A level shifter that fails to flip passes every row: benches on velt_path bypass it, a
       stuck bit 0 moves the function codes by 1 LSB, inside 5 LSB, and settle.py measures
       against the trace's own end.
     - serious
     - The whole-macro ``function`` bench reads every shifter output (b, bb, fast, fastb) once
       settled and prints how many are not at the rail that the code and mode call for, with
       the mode line in both states.
     - Project row shifter_levels (at most 0) at codes 0, 341, 682 and 1023, at every corner.
   * - R4
     - Transients with many code edges stop ("timestep too small") with impact ionization on in
       the kit's hv PMOS card (design failures, F3).
     - serious
     - One code edge per transient from a settled operating point: ``function`` reaches each
       code from its bitwise complement, ``step`` takes one edge each way, ``modechange`` one
       mode edge a run. The ``make tran`` staircase keeps nine edges, because a staircase is
       its purpose; it runs at typ outside CI and gates nothing.
     - Rows function, step_settle and mode_change_settle at every corner.
   * - R5
     - References before vdd: with vdd at 0 V, vrefh at 2.5 V forward-biases the decoders' PMOS
       junctions through its 100 ohm, with a peak reference current near 6 mA, while a row on
       the final state alone passes.
     - serious
     - No row on that order, because the IP cannot limit it without a 27 LSB drop at code 1023.
       The datasheet states vdd first and the references at most vdd + 0.3 V as an
       absolute-maximum condition, with the bench's peak reference current.
     - ``powerup`` prints the peak reference current in both orders; row powerup_state judges
       vdd first.
   * - R6
     - Quiet mode buys nothing at 100 kHz (42.3 against 41.3 nV/rtHz in fast mode, typ, 50 pF)
       and is louder from 3 kHz to 100 kHz.
     - moderate
     - None yet: the row is met with a margin of 1.4. A later change lowers the
       quiet loop's bandwidth.
     - ``make noise`` (both modes, typ), outside CI.
   * - R7
     - At vdd 3.6 V every full-swing gate sees 3.6 V against the kit's rating of 3.3 V.
     - moderate
     - Listed as an exception of the 3.6 V corner in the datasheet.
     - ``stress`` bench (stretch rows).
   * - R8
     - The review table was kept in the wrong folder and format.
     - minor
     - Moved to this table; the documents folder is doc/.
     - None needed.

Review of the corners, core, model and logic
--------------------------------------------

Held on the netlists, benches, failure notes and CI results up to commit 8616869, and on a
clean-clone CI run of that commit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - Quiet entry after a hop fails. The quiet capacitor's output plate followed out through
       200 kohm (10 us with its 50 pF), so a fast-to-quiet edge 2.7 us after a 1023-to-0 edge
       reconnected about 1.5 V of charge, and vcap was still 255.7 LSB from code 0 35.8 us later
       at slow_cold (design failures, F18). The mode-change bench missed it, since its settled
       cases start from an operating point with exact plates and its mid-step case took a
       16 LSB step.
     - serious
     - Both plates of the quiet capacitor are held in fast mode: the output plate stays on out,
       the gate plate on a replica of the output device's gate with a class-AB clamp that sinks
       and sources a hop's plate current (F19 to F24). A fast-to-quiet edge connects the
       capacitor through a set-reset latch once the output has stopped slewing (a detector on
       the output device's current and on the falling-slew boost, held 0.3 us past its last
       trip, armed only inside a window of ~2.4 us after the edge, F26), and drops the
       first-stage current ~1 us later, running it at 1.5 times the fast current until then, so
       that the replica's offset from g1 at the connection is removed in time (F29, F41);
       quiet-to-fast acts at once. rst_n clears the latch to code 0 in fast mode.
     - ``modechange`` cases 8 to 11 (full-scale up and down, the mode edge at the code edge and
       2.0 us after it), row mode_change_settle at every corner; the ``function`` bench's reset
       reading in fast mode, row function at every corner.
   * - R10
     - The model's agreement was nearly circular: its parameters come from the same 128-code
       sweep whose carry DNL it is compared with, so an error between the carries would pass.
     - serious
     - The model is also compared with the transistors at the 64 mid-segment codes 16p + 8,
       which its fit never sees, on the same mismatch sample.
     - ``modelmatch`` bench, project row model_midcode_match (at most 0.15 LSB of endpoint INL)
       at every corner, 3 samples.
   * - R11
     - Settling was judged against the end of its own record, so a tail that still drifted after
       a 4 us record passed, and a kick that ended after the record was never seen.
     - serious
     - ``scripts/settle.py`` counts a record's final value only if the record's last 2 us stay
       within 0.25 LSB of it, or takes the final value from the final state's operating point
       (``--final-from``); a drifting tail prints no figure. The step and mode-change records
       run long enough for it.
     - ``tests/test_settle.py``: a slow tail that the old 20 % hold window passed must fail; a
       clean exponential gives its known settling time on rising and falling edges.
   * - R12
     - CI past its ceiling: a clean-clone run of 8616869 took 65 minutes 54 seconds, and the
       README's run line was written before its own run ended.
     - serious
     - The quiet operating points solve in the direct Newton solve once the detector is armed
       only in its window (F26), so the phase-margin runs fell from a median of 194 s to 41 s
       and the noise runs from 102 s to 39 s; the phase-margin crossing is found by vector
       operations and the residue bench prints its positions with one print, where script
       loops over a plot of every node took ~6 s a code; the noise and phase-margin benches
       skip their analyses after a failed start-up, so the planted no-start-up faults end after
       it; the function bench's record is 7 us in place of 40 us. The clean-clone run of
       25dcb32 took 2657 s (spec stage 2013 s, faults 602 s), exit status 0, with 289
       core-minutes in all, against 375 core-minutes of the deck runs alone at 831c329; that of
       4bb6416 took 2998 s (spec stage 2319 s, faults 629 s, 330 core-minutes), exit status 0,
       with one further ngspice run at nice 19 on the machine for its first 24 minutes; that of
       e4fdc88, with the first-stage boost, took 2436 s (spec stage 1730 s, faults 665 s,
       252 core-minutes), exit status 0, both verdicts SIGNOFF PASS, and that of 722848b took
       2636 s (spec stage 1922 s, faults 667 s, 278 core-minutes), exit status 0, both
       verdicts SIGNOFF PASS.
     - The README's run line and ``doc/bench_times.md``, both from a completed clean-clone run.
   * - R13
     - Project files cited sections of documents outside the repository and spoke of the work's
       organisation rather than of the design.
     - minor
     - The figures are stated where they are used.
     - None needed.
   * - R14
     - ``make datasheet`` stopped on a real run, because the function bench prints err_lsb twice
       a run and the generator expected one value a corner and code.
     - moderate
     - Several values of a row at one corner and parameter are judged by their worst, the value
       nearest the row's limits.
     - ``tests/test_datasheet.py``: two values of one row at one corner, in both orders;
       ``make datasheet`` on the final CI run.

Review of the quiet-entry repair, model check and datasheet
-----------------------------------------------------------

Held on the netlists, benches, failure notes, datasheet and README up to commit e2fd84e, on the
clean-clone CI run of 722848b, on a rerun of the function bench at typ (code 1023, a 40 us
record), and on a reading of the plan for the drawn global path and compensation source (M1).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - The datasheet's offset and gain table took the function row's worst value per code, which
       was the reset reading (code 0, +1.67 LSB at typ) for every code: it printed a gain error
       of +0.003 LSB where code 1023 reads -1.50 LSB and the gain error is about -3.2 LSB (the two
       references' 100 ohm each drop ~1.6 LSB of the string current).
     - serious
     - The function bench prints the reset reading as its own figure, ``reset_err_lsb``, under
       the project row reset_error (the function row's limits, every corner); the datasheet reads
       each code's own function figure.
     - ``tests/test_datasheet.py``: the reset and code readings differ, in both orders of the
       file, and the offset and gain come from the code readings; the datasheet's table at every
       corner from the final CI run, its typ line against transfer_error: in the clean-clone CI run of 12d00de the offset and gain error at typ are +1.669 and -3.174 LSB from transfer_error and +1.664 and -3.166 LSB from function; reset_error met at every corner, worst 1.849 LSB (fast_cold)
   * - R16
     - The datasheet named a folder of the machine that made it as its run's location.
     - moderate
     - The run is named by command and commit, its folder as ``build/signoff/velt`` of the clone
       that ran it.
     - ``tests/test_datasheet.py``: no absolute path and no folder of the test's machine in the
       datasheet.
   * - R17
     - Mode change met with 0.05 us to spare (1.948 us, slow_hot case 9), and every fast-to-quiet
       case ended 0.12 to 0.77 LSB from its final value 4 us after the edge; at slow_hot case 0
       vcap moved to +0.70 LSB 3 us after the edge and decayed with ~5 us. The bench had no
       mismatch samples.
     - serious
     - The replica's current follows out (MVT), so that vg moves with g1's settled value (F43);
       a fast-to-quiet edge drops the first-stage current before it connects the quiet capacitor
       (F45), which removes the drop's charge on the small capacitor's fast loop, and the 1.5x
       boost goes. A follower of g1 on the plate and a dummy for the hold switch's charge were
       tried and not kept (F46).
     - ``modechange``: row mode_change_target (every case at most 1.7 us), row
       mode_change_residue (at most 0.25 LSB from 2 to 4 us after the edge, cases settled before
       it; pending, attempts F43, F45, F46), row mode_change_mismatch (case 9 at slow_hot with 5
       mismatch samples, at most 2 us); the 2 us row mode_change_settle stays: in the clean-clone CI run of 12d00de mode_change_settle and mode_change_target are met at every corner, worst 1.312 us (slow_cold case 9; 1.948 us at slow_hot before); mode_change_residue 0.585 LSB at fast_cold case 0 (missed); mode_change_mismatch samples 3 and 4 outside the band to the record's end (missed; F52: mostly the same plate charge error, larger with mismatch)
   * - R18
     - At crossing x1 (ss, -40 C, 3.0 V, typical passives) the power-up run stopped with no
       recorded attempt, and the noise operating point failed after four attempts that blamed the
       solver.
     - moderate
     - The power-up run at x1 now gives a figure (the buffer's changed fast-to-quiet sequence and the drawn blocks are in that run). For the noise run, F13 records two more attempts and the cause: the operating point from ngspice's zero initial guess does not reach the live state at x1; with the start-up transient's end state as nodesets a hand run converges and gives 37.638 nV/rtHz (met). The bench does not take those nodesets yet.
     - ``make crossings``, ``doc/crossings.md`` (commit 12d00de, 2026-12-26): 23 of 24 runs met; power-up at x1 -0.019 LSB (met); noise at x1 stopped in that run, 37.638 nV/rtHz in the hand run of F13 with nodesets
   * - R19
     - Supply current rose from 317.6 to 359.9 uA at typ, 45 uA of it the idle plate holder; no
       block may add idle current until the class-AB output (section (d) of the plan).
     - moderate
     - The drawn blocks add no current; MVT moves 1.4 uA of the replica's sink onto a follower of
       out, and the boost, which ran only after a connection, goes.
     - ``idd`` at typ, row supply_current: 359.78 uA at typ in the clean-clone CI run of 12d00de (359.93 before) (at most 370 uA by this review, 400 uA by
       the row).
   * - M1
     - The drawn blocks' own rows run on capacitance-only extractions; with mismatch,
       gstring_tap_dnl cannot pass (one step's sigma ~0.031 LSB against 0.01).
     - moderate
     - The three block rows run at nominal, so that their figure comes from the drawn geometry
       read back by the extraction; wire resistance stays unextracted and the strings' straps
       wide and short.
     - ``signoff/gstring.toml``, ``signoff/dec6.toml``, ``signoff/comp.toml`` in CI; the planted
       fault ``tests/faults/gstring_unit_long.patch`` (one unit 0.2 % long, inside LVS's
       tolerance) fails gstring_tap_dnl at 0.031 LSB while LVS matches.

Review of the solver settings, the planted faults and the model
----------------------------------------------------------------

Held on the netlists, benches, failure notes and bench times up to commit 496d57c, and on the
clean-clone CI run of 12d00de. The runs named below are ``signoff sim`` runs of 2026-12-26 on a
machine that ran other simulations at the same time, so their times are long.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - No planted circuit fault moved a figure of the model: comp_copy_width fails
       comp_residue (an .op of transistors), no_startup fails noise and pm.
     - moderate
     - A planted fault between blocks, ``tests/faults/core_select_swap.patch``: the core's
       select lines b2 and b3 swapped in velt_path. The carry codes and code 512, which the
       model's fit sees, read as before; each mid-segment code 16p + 8 reads channel tap 4 for
       tap 8. Its row is the project row model_midcode_typ, model_midcode_match's own two runs
       at typ, so that the fault stage reruns two runs of modelmatch (144 and 160 s), not
       twelve.
     - fault core_select_swap (fails spec:model_midcode_typ). ``signoff sim signoff/velt.toml
       modelmatch --corner typ --samples 2``: on a copy with the patch applied
       model_midcode_typ 3.9997 and 4.0265 LSB (missed); on the worktree 0.000262 and 0.000263
       LSB (met)
   * - R22
     - transfer was the one whole-macro bench on Sparse; its operating point at typ code 832
       took 1013 s against a 38 s median (clean-clone CI run of 12d00de).
     - moderate
     - transfer includes ``benches/klu.inc`` (F60), whose comment now names the benches on
       each solver and why.
     - ``signoff sim signoff/velt.toml transfer --corner typ -j 1``: the 33 codes in 28 to 68 s,
       median 59 s, code 832 in 68 s, err_lsb equal to the CI run's; code 832 at slow_cold
       -0.93165 LSB. Not met in the clean-clone CI runs of 2265b6c and 2b6baf6: the 33 codes in 28
       to 145 s and 30 to 157 s, medians 38 and 40 s, code 64 the longest in both (its operating
       point falls from gmin to source stepping)
   * - R23
     - rshunt 1e12 leaked up to ~1 % of the replica current along comp's 1024-unit string in
       every velt bench that holds it (F49); compcopy alone used 1e13.
     - moderate
     - None adopted: with the tight sweeps of R29, the first point of the static benches from
       scratch failed at 1.5e13 and 3e13 on KLU, and Sparse doubled their time (F61). rshunt
       stays 1e12 with the leak stated beside the rows it moves, in F61 and in the comment
       above the options; compcopy keeps its own 1e13 (0.10 %).
     - F61: leak 0.84 to 1.04 % at 1e12, 0.03 % at 3e13 (compcopy's deck at every corner);
       comp_residue 0.0834 and 0.0809 % at 1e12 against 0.0306 and 0.0289 % at 3e13
       (slow_cold, slow_hot); the carrydnl runs that failed at the larger shunts
   * - R24
     - The pivot bounds (pivrel 1e-5, pivtol 1e-16) stayed in every configuration's options
       with no run that still needed them.
     - minor
     - Removed from the drawn blocks' configurations (F64). In velt's they came back after the
       clean-clone CI run of 8bad1c4 lost two runs without them (F75); both runs failed with
       them too, for other causes (F80, F81), and with those mended the bounds went again. The
       clean-clone run of 1e63c97 then lost transfer at typ code 64 without them, which met with
       them (F82): they stay, with that run as their record.
     - F64: noise, compcopy, comploop, powerup, the mode change's case 9, offset and idd
       without them, each as before. Without them after F80 and F81: function at slow_cold
       (four codes), the mode change at slow_cold (12 cases) and modelmatch at fast_cold (three
       samples) met (``signoff sim``, 2026-12-26); transfer at typ code 64 failed without them
       and met with them (1.4653 LSB, F82)
   * - R28
     - The global string lies in one 390 um row in string order; a linear gradient of e end to
       end bows the INL by ~e/8 of full scale (0.128 LSB per 0.1 %), and no run bounded it.
     - moderate
     - The model takes the gradient as a parameter (grad_r1, unit 63 less unit 0 as a share of
       a unit, about the string's middle; zero in every row); the bench inlgradient and ``make
       gradient`` give the INL p99 of 200 seeds against it, and the datasheet shows the table
       and the gradient at which the INL p99 reaches 1 LSB.
     - ``make gradient`` (outside CI): at typ (commit 158f265) the INL p99 reaches 1 LSB at 0.484 and
       0.525 % end to end (samples 1 and 2), from 0.402 and 0.374 LSB at none; ``doc/gradient.json``, the datasheet's
       section *Gradient of the global string*; ``tests/test_datasheet.py``,
       ``tests/test_inl.py``
   * - R29
     - The static benches solved at reltol 1e-4, where Newton may stop ~250 uV from the
       solution: carry_dnl read solver error (133 uV at fast_cold sample 1), and
       model_dnl_match compared the model with that error.
     - serious
     - carrydnl, tapshift, residue and offset solve at reltol 1e-7 and vntol 1e-9 in their own
       decks, as the model's path deck did; the path and mid-segment decks now sweep once, at
       those tolerances, and the block run's sample check compares tight sweeps. transfer
       keeps the configuration's tolerances: from scratch at the tight ones its operating point
       failed at codes 128 and 192, and where both converged they agree to 1e-6 LSB (F62).
       function reads its transient as before.
     - ``signoff sim signoff/velt.toml carrydnl --corner typ,slow_cold,slow_hot,fast_cold
       --samples 2``, against the same decks at the configuration's tolerances: worst distance
       133.3 uV (fast_cold sample 1, code 992), carry DNL -0.0035 to 0.0249 LSB against
       -0.0624 to 0.0350 LSB; the eight runs took 275 s against 213 s. modelmatch at typ:
       model_dnl_match 7.8e-05 LSB (0.0019 to 0.068 LSB over the corners in the CI run)

Review of the buffer's compensation (section 10.5)
--------------------------------------------------

Held on the buffer of 43c28c1, its failure notes and the route of section 10.5, with .ac runs from
vdd to vcap and noise runs of the same circuits. The cascode-compensated buffer was built and
run at every corner (``signoff sim signoff/velt.toml BENCH --corner typ,slow_cold,slow_hot,fast_cold``,
2026-12-26, mode change with ``--samples 0``); it missed the locked power-up row (F74), and its
next form, with the bias filters bypassed in fast mode, met that row but left the quiet entry
worse (F76 to F79), so the buffer that CI signs off keeps the Miller compensation of 43c28c1. The covered-by column gives the
cascode-compensated buffer's figures from those runs and the kept buffer's from the clean-clone
CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R25, Q1
     - In quiet mode the buffer passed vdd's ripple to vcap almost whole above ~50 kHz: 35.5, 15.6,
       1.2 and 1.1 dB at 1 kHz, 10 kHz, 100 kHz and 1 MHz (typ, code 512, 50 pF), as the 50 pF
       Miller capacitor held g1 to out.
     - serious
     - Not fixed in the kept buffer. Built and not kept: cascode compensation with both
       capacitors from out to cq, the source of MCG, a common-gate device of its own at a fixed
       4 uA, referenced to vss; not br, which follows MNCB's current and so moves twentyfold
       with the mode and with the code (F55, F71). The bench benches/psrr.sp (code and mode lines
       following vdd) and the six rejection rows stay.
     - psrr rows on signoff/pending with the kept buffer's figures; the planted fault
       quiet_plate_tr (the quiet capacitor's plate on tr) fails psrr_fast_10k (31.9 dB at typ
       against 45.1 dB). The cascode-compensated buffer met them at every corner: quiet 58.1,
       39.8, 29.2 and 23.1 dB, fast 46.2 and 26.6 dB at worst; attempts F53, F54, F56, F71, F57,
       F58, F59, F73, F74. With its bias filters bypassed in fast mode (F76 to F79, commit
       99fd7d9) it met the power-up row at every corner (0.185 LSB at worst) and the rejection
       rows at typ, slow_hot and fast_cold, but left the quiet entry's residue at typ case 9 at
       0.608 LSB against 0.487 (F79) and was not run through the whole sign-off
   * - Q2
     - A capacitor from g1 to vdd breaks the fast loop.
     - serious
     - None drawn in either buffer.
     - phase_margin and step_settle in the CI run
   * - Q3
     - The break at fb cannot see the inner loop.
     - serious
     - Project row pm_inner, from pm's run: Tian's probe at the output stage's gates (Vgo, Igo,
       zero in every other bench), scripts/tian.py with known-answer tests. On the kept buffer
       the return ratio had a pole in the right half plane and gave no figure (F70), and the
       probe's zero-volt source took the function bench's operating point at slow_cold code 682
       (F81), so the kept buffer carries no probe and the row is pending without a figure.
     - The cascode-compensated buffer, which carries the probe: pm_inner 53.1 deg at worst
       (slow_hot, 10 pF, quiet); with its bias filters bypassed in fast mode (commit 99fd7d9)
       56.63 deg at typ, 10 pF, quiet (``signoff sim signoff/velt.toml pm --corner typ --at
       cload=10p --at mode=0``, 2026-12-26)
   * - R26, Q4
     - A quiet entry left the plate's charge error to the quiet loop: 0.585 LSB 2 us after the
       edge, 1.95 LSB with mismatch.
     - serious
     - Not fixed in the kept buffer. In the cascode-compensated buffer cq does not move, its
       holder is a replica of MCG on gate lines of its own (F59), and mode_change_residue fell to
       0.50 LSB at worst; 6 of 10 mismatch samples of case 9 did not settle.
     - mode_change_residue and mode_change_mismatch on signoff/pending
   * - R21
     - mode_change_mismatch ran case 9 at slow_hot, no longer its slowest corner.
     - moderate
     - The row runs at both slow corners: slow_cold, where case 9 is slowest, and slow_hot,
       where the plate's charge leaves samples off.
     - mode_change_mismatch in the CI run; at slow_cold alone the 5 samples settled in 1.214 to
       1.368 us (``signoff sim signoff/velt.toml modechange --corner slow_cold --at case=9
       --samples 5``, 2026-12-26)
   * - Q6
     - On the new node the common-gate device's noise enters undegenerated: with both
       capacitors on br and nothing resized, 53.8 nV/rtHz at 100 kHz (buffer alone, typ).
     - serious
     - In the cascode-compensated buffer: ~0.2 V of resistor under the PMOS first stage in quiet
       mode, MCG's 4 uA above the 50 pF's admittance at 100 kHz, degenerated sinks; 42.27 nV/rtHz
       at typ. Project row noise_target (45 nV/rtHz) for every buffer.
     - noise_100k and noise_target in the CI run
   * - R27, Q7
     - Quiet noise was only judged at code 512.
     - moderate
     - Codes 0, 512 and 1023 in one noise run a corner; row noise_ends (60 nV/rtHz); the
       integrated figure at the ends in the stretch row noise_integrated_ends.
     - noise_ends in the CI run
   * - Q5
     - A trim word that steers a share of the folded cascode's current moves br.
     - moderate
     - Open: the plate stays on g1 in the kept buffer, which no word moves; it matters again
       with a plate on br or cq.
     - The trim's own issue
   * - U1
     - Documents claimed a fast hop after any fast period and quiet-mode supply rejection, and
       omitted when vcap is valid after power-up.
     - moderate
     - Each condition stated in datasheet, README and comments.
     - No bench; documents only
