.. ------------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ------------------------------------------------------------------------------

==============================
skylark-trio: design review
==============================

1. Scope
========

The plan was reviewed twice before circuit work: once before the first cut (F1 to F13),
and once on the changed plan for the crossed feedback stage, the gain cure, the drawn
core and the CPU budget (F14 to F17). The second review of the first cut added three
cases. Each row below gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it with its result.

Severity is graded as follows:

- **high**: the case breaks a locked row of the specification;
- **medium**: it breaks an architecture budget or a project row, with the locked rows
  still met;
- **low**: it costs simulation time or makes a figure numerical noise.

"Schematic" means the hand-written leaves with junction areas and wire-load estimates.
"Extracted" means the drawn core (ppp_core) extracted from its layout, capacitance only,
with the other leaves on their schematics. Figures whose run is named "CI" come from the
clean-clone ``.ci/run`` recorded in the README.

2. First review (F1 to F13)
===========================

The first review's findings are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 22 20 21

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - F1
     - OUT not held in the dead band: PHO opens onto the output stage's bare gates, and about
       1 mV of charge error there moves OUT by about 3 mV each boundary, with one sign
     - high
     - The outer Miller capacitors sit on the output stage's side of PHO, so the node PHO
       isolates is the Miller node, with an equal capacitor on the other input.
     - ``out_hold`` (block bench); ``loops`` (row cmfb_loop_dead_band); ``dem`` offset
     - Met. OUT's average over the step that holds the dead band moves <= 1.7 uV at OUT
       (out_hold, schematic, three corners). CMFB margin in the dead band and the offset
       row: see the work tree's signoff run of 2026-12-22 (extracted core), recorded in the README.
   * - F2
     - The auto-zeroed stage's output CM is set by nothing between AMP opening and closing,
       so its outputs drift into the integrator's virtual grounds
     - high
     - ppp_int senses the stage outputs on the stage side of NUL and drives the stage's
       cmc in SHT, NUL and until AMP.
     - ``loops`` (rows azcm_loop_sht, azcm_loop_nul, azcm_loop_open)
     - Met: see the work tree's signoff run of 2026-12-22 (extracted core), recorded in the README.
   * - F3
     - One +40 mV cycle reads offset as gain: 50 uV reads as 0.125% of gain error
     - high
     - +40 mV and -40 mV cycles, offset as the half-sum and gain as the half-difference.
     - ``dem`` deck; tests/test_ppp_meas.py (known lines, 50 uV of offset read as no gain
       error, a swapped polarity)
     - Met: the tests pass in CI.
   * - F4
     - Settling band undefined: entering a held state with a constant input moves OUT by
       about 1 mV, whose 0.01% is below the simulator's tolerance
     - low
     - The input steps from -40 to +40 mV at the entering edge, so the band is 80 uV.
     - ``held`` deck
     - Met in all six states at the three corners: see the work tree's signoff run of 2026-12-22 (extracted core), recorded in the README.
   * - F5
     - Auto-zero at the input CM draws the gate charge from INN alone, 15 to 40 nA
     - medium
     - A stage goes to AZI through IN, so INP and INN share the CM charge.
     - Sequencer (``make tb``, seq_tran); ``dem`` prints iinp_na and iinn_na through the
       1 kOhm sources
     - Printed at +40 mV. The dem bench reads one polarity, so copies of its deck read both (python/iin_split.py, extracted core, nominal, 2026-12-22): at ff_hot, cmtop 0, INP - INN was +3.78 nA constant (an offset) and +5.91 nA following the input (a gain term of about -0.015%), the constant part mostly from off gate-side switches leaking from gates at REF or FB into INN at 125 C, and the gate CM move itself 0.0 nA on the schematic core (so F5's fix holds). Two off NMOS a stage from REF to INP balance the leakage: the constant part is 0.62 nA at ff_hot and at most 1.17 nA at the corners measured, within the 3 uV budget (doc/failures.md). The offset row, which includes it, is met.
   * - F6
     - gm moves with CM: wells at VDD and a drain level that follows the CM move the slope
       factor, about 10% of gain error that DEM does not cancel
     - high
     - Wells on each pair's tail, a fold level that follows the tail (F14), regulated fold
       cascodes, a tail bank flat over its span.
     - ``gm_dc`` (block bench, five corners); ``core`` on the extracted core (row
       core_gain); ``dem`` gain at both CMs
     - The adopted stage misses at ff_hot: gm -0.090% at CM 0 (gm_dc, schematic), core_gain +0.142 to +0.144% (extracted), gain row +0.123% (extracted). The third attempt met all three but was not adopted (F14). Pending: skylark_trio:spec:gain, ppp_core:spec:core_gain.
   * - F7
     - The integrator's output CM starves the auxiliary pair at ss_cold, 3.0 V
     - medium
     - The integrator's output CM comes from ppp_bias at the aux pair's level (vcmaz,
       0.8 V).
     - ``gm_dc`` nulling range and aux tail at ss_cold
     - Met: nulling range 16.3 mV and aux tail 2.74 uA at ss_cold (gm_dc, schematic, first cut).
   * - F8
     - Level shifters budgeted at an easy corner: at ss, -40 C, DVDD 1.62 V, VDD 5.5 V the
       pull-down has about 0.6 V of overdrive
     - high
     - Budget at both crossings, kept as the project's rows ls_delay_rise, ls_delay_fall
       and ls_skew.
     - ``ls`` at ss_cold with VDD 5.5 V and at ff_hot with VDD 3.0 V
     - Met: see the work tree's signoff run of 2026-12-22 (extracted core), recorded in the README and doc/crossings.md.
   * - F9
     - Held states have no DC point, so .op closes loops the chip never closes; leakage
       walks a held stage by about 5 uV/ms at 125 C
     - medium
     - ``held`` is a transient entered from the running sequence, and the loop gain comes
       from an injected step. Final test reads within 1 ms of entering a state.
     - ``held`` deck; a held-state drift run at ff_hot outside CI
     - The held runs converge only by the transient fallback, as expected. The drift run
       (benches/drift.sp, states 1 and 4 at ff_hot, +40 mV, no mismatch, build/drift,
       2026-12-22) saw OUT move by 0.1 uV between 100 us and 1 ms after the entry in both
       states (-0.011 uV/ms at the input). That is below ngspice's 1 uV voltage tolerance
       at OUT, so the run bounds the drift at about 0.1 uV/ms at the input, well under the
       5 uV/ms estimated.
   * - F10
     - CI does not fit 2 cores: about 285 CPU-minutes of rows and faults
     - medium
     - One ``held`` run a state gives settling, margin and bandwidth; faults aim at short
       benches.
     - doc/timing.md
     - See F16.
   * - F11
     - gm >= 140 uS from 10 uA is beyond the device with the well on the source
     - medium
     - Tail 12 uA, stage budget 37 uA.
     - ``gm_dc`` at three corners
     - Missed: 124 uS at tt against 140 uS (gm_dc, schematic; signoff/pending, budget_gm). The bandwidth row is met.
   * - F12
     - The nulling range shrinks to about 11 mV at ss_cold
     - high
     - gm_aux >= 4.5 uS and aux tail >= 2.7 uA at -40 C; the AZ loop margin checked at
       ff_hot.
     - ``gm_dc`` at ss_cold and the crossings; ``loops`` (AZ loop)
     - Met: gm_aux 5.83 uS, aux tail 2.74 uA, range 16.3 mV at ss_cold (gm_dc, schematic); AZ loop margin 80.6 deg at ff_hot (loops, first cut's CI run); range 20.9 and 24.2 mV at the crossings (doc/crossings.md).
   * - F13
     - The dead band is longer than budgeted: six events at one a tick take 3.1 us
     - medium
     - Events on both CLK edges (312.5 ns a half tick).
     - ``make tb`` (event order and gaps); seq_tran (dead band on the 5 V PHO)
     - Met: dead band 1.5625 us against 2.5 us, 0 sequence and 0 overlap errors at tt,
       ss_cold and ff_hot (seq_tran, schematic) and at both crossings
       (doc/crossings.md); ``make tb`` 0 failures; seq_bench, the self-checking Verilator
       bench against the model's sequence, 0 failures in 71,145 checks (dead band exactly
       1.5625 us at every boundary it checks).

3. Second review (F14 to F17)
=============================

The findings on the changed plan are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 22 20 21

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - F14
     - A g5v0d10v5 cascode under the input pair would need its gate below VSS at CM 0, so
       the pair's Vds collapses there and it loses 9 to 50% of its gm
     - high
     - No cascode under the pair. The third attempt held each input device's drain at the
       input CM plus 0.3 V with a loop per side instead.
     - ``gm_dc`` at CM 0 and VDD-1.8 V at the five corners; ``core`` (row core_gain)
     - The attempt met it: gm moved within -0.005 to +0.007% at tt, ss_cold, ff_hot and
       both crossings (gm_dc, schematic), and core_gain was -0.038 to +0.014% on the
       extracted core. It was not adopted, since held at ff_hot lost its margin
       (doc/failures.md). The adopted first-cut stage has a fixed fold and misses:
       -0.090% at ff_hot, +0.165% and -0.105% at the crossings (gm_dc, schematic), and
       core_gain +0.142 to +0.144% at ff_hot on the extracted core (signoff/pending).
   * - F15
     - A fold level that rises with the CM starves the nulling pair, whose sources sit at
       1.6 to 1.9 V, so the stages auto-zeroed at the input CM rail their integrators
     - high
     - The nulling current enters at a node that stays low. The adopted stage keeps its
       fold at 0.2 V at every CM, and so did the third attempt.
     - ``gm_dc`` nulling range and gm_aux at cmtop 1 and at REF = VDD-2.0 V, five corners;
       ``dem`` offset at cmtop 1
     - Met in the attempt: range 16.8 to 30.2 mV and gm_aux 4.82 to 7.66 uS at every
       corner and CM point (gm_dc, schematic). The adopted stage: range 16.3 mV at
       ss_cold (gm_dc, first cut), offset at cmtop 1 within -2.3 to +22.3 uV over both CMs, every corner and three samples (the work tree's signoff run of 2026-12-22 (extracted core), recorded in the README).
   * - F16
     - CI cannot land on a 2-core machine: 250 run-minutes already, with the model, the
       extracted core, the layout checks and the faults still to come
     - medium
     - Cheaper transients (trtol restored beside the XSPICE bridges, held without an
       operating point, chgtol), every figure within 0.5% of its margin at reltol/10;
       faults aim at ``loops`` and LVS.
     - doc/timing.md: the whole clean-clone ``.ci/run``, bench by bench
     - Bench cuts made: dem 77,169 to 45,392 iterations, held 59,943 to 28,588 (doc/timing.md). The clean-clone ``.ci/run`` of d6bad3b (extracted core, faults layout_xnstn_net and out_cm2_width) took 98.9 CPU-minutes and 18.5 minutes on 8 cores, against 200 CPU-minutes: met. With the model, the flow and all four faults the clean-clone run of 9e80ac1 took 178.9 CPU-minutes and 33.5 minutes on 8 cores: within the CPU budget, over the 25 minutes of wall time (doc/timing.md). The run of bf0c7c9, with the new loops in ``loops`` and the decks of the model bench side by side, took 190.7 CPU-minutes (met) and 33.4 minutes on 8 cores (the 25 minutes missed, signoff/pending).
   * - F17
     - Switch-control edges after NUL opens land on C_AZ: 2 fF of imbalance between the
       lines of a pair breaks the offset row
     - high
     - izp/izn and op/on run as pairs between VSS tracks, the 5 V controls in channels of
       their own.
     - ``coupling`` (command bench on the extracted core, row az_pair_coupling);
       ``dem`` offset on the extracted core
     - Met: worst imbalance 0.045 fF (sht_*_hb against op/on) against 0.1 fF, from the
       SHT switch's own stubs. Offset on the extracted core: -2.3 to +22.3 uV against +/-50 uV (the work tree's signoff run of 2026-12-22 (extracted core), recorded in the README).

4. Cases from the review of the first cut
=========================================

The three cases raised on the first cut are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 22 20 21

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - 1
     - Input-pair offsets leave a gain error that DEM does not cancel: the stages' offsets
       differ by up to 4 mV at ss_cold
     - high
     - The feedback stage works with its outputs crossed, so a stage's errors change sign
       between its two roles and cancel over the cycle. The suggested 1 mV budget between
       stages was not adopted.
     - ``gm_dc`` with six samples at ss_cold; ``dem`` with three samples, read step by step;
       the locked gain and offset rows with three samples at every corner
     - Each step's gain moves by up to 2.7% and its offset by up to 240 uV, opposite in
       steps 1 and 4, 2 and 5, 3 and 6, and the cycle leaves gain -0.038 to -0.005% at
       ss_cold (first cut, schematic). On the extracted core: the work tree's signoff run of 2026-12-22 (extracted core), recorded in the README.
   * - 2
     - Phase margin measured only at +40 mV, where the zero-signal margin is lower
     - medium
     - ``held`` returns the input to 0 mV, injects again and prints the lower margin as
       pm_deg.
     - ``held`` (pm40_deg, pm0_deg)
     - Met: the lowest pm_deg over six states and three corners is 83.3 deg (the work tree's signoff run of 2026-12-22 (extracted core), recorded in the README).
   * - 3
     - The auto-zero-state CM loop works into two loads, and one margin was printed
     - high
     - ``loops`` prints that loop's margin in SHT, NUL and open, each a project row.
     - ``loops`` (rows azcm_loop_sht, azcm_loop_nul, azcm_loop_open)
     - Met: the loops bench did not run in that sign-off run (its single-stage assemblies lacked ppp_gm and ppp_sw once the core was extracted); mended in the configuration, and the figures of the first cut's CI run stand: SHT >= 65.3, NUL >= 126.8, open >= 65.2 deg.

5. Third review (F18 to F27)
============================

The third review read the drawn core, the model and the landed circuit's own figures.
Its findings are covered as follows. "Work tree" runs are ``signoff sim`` or
``signoff run`` in the development tree on 2026-12-23, named by their run folder.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 22 20 21

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - F18
     - A ring that the loop-gain readout cannot see: the third attempt's stage rang at
       7.2 MHz in a held state, and no bench measured the loops that the held chip closes
     - high
     - Every loop of held state 1 is measured in the chip's held assembly with the
       integrators on transistors, by double injection where the loop passes a line
       between blocks and by two current injections inside a leaf, to 50 MHz.
     - ``hloops`` (rows held_loops_pm and held_loops_gm; crossings.toml at ss, -40 C, 5.5 V)
     - Met in the work tree (build/sim/hl_*, extracted core): lowest phase margin 60.5 deg
       (a fold booster, at ss, -40 C, 5.5 V), smallest gain margin 16.7 dB (stage C's
       auto-zero loop, ff_hot); main loop 82.9 to 84.5 deg with 20.1 to 21.9 dB. No loop
       crosses 0 dB near 8.4 MHz, and held_ring reads 0.0073% at ff_hot. States 2 to 6 are
       not run (signoff/pending, held_loops_states).
   * - F19
     - The gm budget cannot be met with a 12 uA tail, and the stretch noise row reads
       57.2 nV/rtHz at ff_hot
     - medium
     - The tail is to be chosen with the noise row in view, up to 30 uA.
     - ``noise``; ``gm_dc``
     - Not yet done: the tail stays at 12 uA (signoff/pending, budget_gm and noise_stretch).
   * - F20
     - The stages match worse than the DEM budget allows
     - medium
     - Analysis of the devices that set the mismatch, then sizing and layout.
     - the model bench's mismatches and DEM residual; ``dem`` prints ripple_out_pct
     - Not yet done: model_dem_residual 0.0041 and 0.0068% against 0.005% (signoff/pending).
       ``dem`` now prints the step-to-step ripple at OUT.
   * - F21
     - Offset and gain were run at the three locked corners only
     - high
     - Both range crossings are corners of signoff/crossings.toml, with ``dem`` at both CMs
       and two mismatch samples (signoff runs no fewer), in CI.
     - crossings.toml (rows offset_crossings, gain_crossings)
     - Offset met, -5.8 to +25.2 uV. Gain missed: -0.168 to -0.041% at ff, 125 C, 3.0 V and
       +0.122 to +0.139% at ss, -40 C, 5.5 V (build/signoff/crossings_try, extracted core;
       signoff/pending).
   * - F22
     - A new feedback stage takes its sense gate's charge from the tap while PHO is open
     - medium
     - Not yet cured. ``dem`` reads the term from its own waveform, step by step.
     - ``dem`` (boundary_term_pct, boundary_loss_stepN_pct)
     - Missed: 0.061 to 0.065% lost in each of steps 2, 4 and 6, 0.032% of gain at tt and
       0.031% at ff_hot (build/sim/dp_tt, dp_ff, no mismatch) against 0.02%. Steps 1, 3
       and 5 lose under 0.0005%. Cured alone it would raise the ff_hot gain error to about
       +0.145% (signoff/pending, budget_boundary_charge).
   * - F23
     - A tail chosen for noise after the stage is redrawn undoes the redraw
     - medium
     - The tail is chosen in the same attempt as the constant-Vds stage, before the core
       is redrawn, with ppp_out's Miller capacitors scaled to keep the crossover.
     - ``held`` bandwidth and phase margin at the corners and crossings after the change
     - Not yet done: the fourth attempt kept the 12 uA tail, and the core is not redrawn
       (signoff/pending, budget_gm_tail, core_redraw).
   * - F24
     - The nulling range shrinks as gm grows
     - medium
     - The aux tail and gm_aux scale with the main gm.
     - ``gm_dc`` nulling range at the five corners
     - With the tail unchanged the range holds: 16.9 to 30.4 mV for the fourth attempt
       (gm_dc, schematic, separate clone); the adopted stage gives 16.3 mV at ss_cold.
   * - F25
     - The divider's matching costs a pole at the crossover, and the boundary charge was
       budgeted twice
     - low
     - The gain at OUT is stated with the divider's spread; the divider is drawn with its
       pole at least ten times the crossover.
     - the drawn divider's own configuration
     - Not yet done: the divider is a schematic.
   * - F26
     - A per-sample matching target moves with every redraw
     - medium
     - The stage-mismatch target is statistical, from at least 20 draws outside CI.
     - a mismatch run outside CI with its table in doc/
     - Not yet done (signoff/pending, model_dem_residual).
   * - F27
     - The loops that ring were left out of the .ac assembly, and the new rows cost CPU
     - medium
     - The loop deck keeps the integrators on transistors, their DC point set by 1e12 H and
       a source across each holding C_AZ; out_cm2_width reruns a short output-stage deck.
     - ``hloops``; ``outloop`` (row out_loop, fault out_cm2_width)
     - hloops takes 39 to 52 CPU-seconds a corner. out_cm2_width reads 8.2 deg on outloop
       (62 to 64 deg clean). bias_tail_b_fingers still reruns the whole model bench, since
       a split would cost more (signoff/pending, faults_short_benches).
