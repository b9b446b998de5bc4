# Bench times

Each sign-off row is simulated on transistors, with the sequencer running in the
transient, so the bench times set how long CI takes. The times below are the CPU seconds
that ngspice's `rusage` reports for one run on one thread, on this machine's stock
ngspice 45 (/usr/local/bin/ngspice, no FARM_NGSPICE set), on the schematic. The machine's
8 cores were shared with other designers' runs, so every time names how many ngspice runs
were going. Time points and Newton iterations do not depend on the load, and they are the
figures to compare between decks.

## 1. Budgets

The budgets are those of the architecture document (Budgets of the rows, Simulation).

| item | budget |
|---|---|
| one `dem` run | 4 CPU-minutes |
| one `held` run | 4 CPU-minutes |
| the whole `.ci/run`, with the extracted core, the model bench, the flow and every fault | 200 CPU-minutes (25 minutes on 8 cores, under 110 on 2) |

## 2. Where the time goes

The first table gives the `rusage` figures of the decks as committed at 21b0112, run at tt
(`--samples 0`, dem at `--at cmtop=0`, held at `--at state=1`) on the netlists of that
commit (runs build/sim/time_dem0, time_held0, time_startup0 and time_idd0). Other runs
gives the number of other ngspice runs on the machine when the run started and when it
ended.

| bench | time points | accepted | rejected | iterations (operating point + transient) | CPU s | device load (s) | factor + solve (s) | other runs |
|---|---|---|---|---|---|---|---|---|
| dem | 19,010 | 14,960 | 3,883 | 4,002 + 73,167 | 371.6 | 271.2 | 47.8 | 2, 4 |
| held | 10,009 | 8,667 | 1,320 | 17,832 + 42,111 | 422.7 | 203.2 | 100.1 | 2, 3 |
| startup | 19,097 | 15,058 | 3,866 | 147 + 72,321 | 400.5 | 306.3 | 49.5 | 4, 8 |
| idd | 12,210 | 9,606 | 2,494 | 2,714 + 45,684 | 289.8 | 210.5 | 34.1 | 3, 8 |

Three causes stand out.

- ngspice sets trtol to 1 for the whole circuit as soon as it holds an XSPICE device (every
  log says "Reducing trtol to 1 for xspice 'A' devices"). The sequencer's bridges are such
  devices, so every analog node was held to a truncation error seven times tighter than
  ngspice's default. The control variable xtrtol sets it back.
- The steps collapse after every event. The sequencer's outputs leave the dac bridges with
  0.2 ns edges, which are breakpoints, and after a breakpoint ngspice restarts with a step
  of a tenth of the distance to the next one. Over the first 60 us of dem the median step
  was 0.39 ns, and 1,246 of 2,074 accepted points lay in the first 3 us of a step (the
  boundary). Between events the 100 ns maximum step sets the pace at 10 points a
  microsecond, which is all of held after the state is entered.
- held has no operating point (design review F9). With Sparse, gmin stepping and source
  stepping both fail and ngspice falls back to its transient operating point, twice.
  That takes 17,832 iterations, 30% of the run, before the transient starts.

Device evaluation takes half (held) to three quarters (dem) of the time. The Sparse solver that held uses costs
about 2.4 ms an iteration in factor and solve, against 0.65 ms for KLU in dem.

## 3. Cuts

Each cut was tried on a copy of the deck (build/sim/time_decks, build/sim/time_frozen) and
kept only where the figures stayed within a small share of their margins. The slice runs
cover the first 60 us of dem (build/sim/time_dem_s0 as committed, then s1 xtrtol, s2 xtrtol
and gear, s3 gear, s4 xtrtol and 200 ns, s5 xtrtol and chgtol) or 40 us of held
(time_held_s1). s0 ran on the committed core, the others on the work tree's core without
its wire loads. The full runs are those of section 4, with time_held2k for KLU.

| cut | bench | effect | kept |
|---|---|---|---|
| `set xtrtol=7` before `tran` | dem, held, startup, idd | dem slice: 2,601 time points and 10,100 iterations down to 1,440 and 6,635 | yes |
| unused vectors no longer saved (i(Vvdd), v(INP), v(INN)) | dem | no measurable time | yes |
| `tran ... uic`, no operating point | held | the 17,832 operating-point iterations go, the figures agree to five digits | yes |
| maximum step 250 ns | held | 34,272 iterations down to 28,588, settle_us 0.1 us longer | yes |
| maximum step 200 ns | dem | slice: 6,112 against 6,635 iterations | no, since the clock's edges would move by up to 200 ns inside the measured cycles |
| `.options chgtol=1e-13` | dem | 51,977 iterations down to 45,392, offset_uv back to the committed deck's -0.500 uV | yes |
| `.options method=gear` | dem | slice: 1,794 time points against 1,440 with trapezoidal, no faster | no |
| KLU in place of Sparse | held | not finished after 9.7 minutes, where the same deck with Sparse took 7.3 under a similar load | no |
| `optran 0 0 0`, straight to the transient operating point | held | slice: its second transient operating point had not finished after 4.5 minutes | no |
| a shorter held transient | held | the tests fix the run at 495 us | not tried |

The clock in benches/lib/clock.spice is left as it is. Its squashed sine has no
breakpoints, and the edges that cost time are the sequencer's output events, which
follow from the circuit. The adc bridge on CLK sees an edge only at the next time point,
so the sequencer's events land up to one maximum step (100 ns in dem, 250 ns in held
before the entry) after the clock's edge.

## 4. Before and after

The next table compares each bench before and after the cuts, at tt, on the netlists of
commit 21b0112 (copies in build/sim/time_frozen/spice). Other runs gives the number of
other ngspice runs on the machine when the run started and when it ended.

| bench | deck | time points | rejected | iterations | CPU s | other runs | figures | run |
|---|---|---|---|---|---|---|---|---|
| dem | committed | 19,010 | 3,883 | 77,169 | 371.6 | 2, 4 | offset_uv -0.500, gain_err_pct -0.00325, gain_vv 10.0023 | build/sim/time_dem0, 04:54 |
| dem | committed, at a quieter time | 19,010 | 3,883 | 77,169 | 302.5 | 2, 4 | the same as above | build/sim/time_lone_dem0f, 05:53 |
| dem | xtrtol, fewer vectors | 10,264 | 1,101 | 51,977 | 296.3 | 5, 4 | offset_uv -0.450, gain_err_pct -0.00325, gain_vv 10.0023 | build/sim/time_dem1, 05:07 |
| dem | the same, at a quieter time | 10,264 | 1,101 | 51,977 | 167.7 | 2, 2 | the same as above | build/sim/time_lone_dem1, 05:48 |
| dem | the same, again | 10,264 | 1,101 | 51,977 | 259.9 | 0, 3 | the same as above | build/sim/time_alone_dem1, 06:05 |
| dem | cut (xtrtol, fewer vectors, chgtol) | 8,059 | 495 | 45,392 | 245.4 | 4, 1 | offset_uv -0.500, gain_err_pct -0.00325, gain_vv 10.0023 | build/sim/time_dem2, 06:10 |
| dem | cut, again | 8,059 | 495 | 45,392 | 213.9 | 3, 1 | the same as above | build/sim/time_alone_dem2, 06:17 |
| held | committed | 10,009 | 1,320 | 59,943 | 422.7 | 2, 3 | settle_us 18.963, pm_deg 85.127, bw_khz 80.413 | build/sim/time_held0, 04:54 |
| held | committed, at a quieter time | 10,009 | 1,320 | 59,943 | 397.6 | 4, 0 | the same as above | build/sim/time_lone_held0f, 05:59 |
| held | xtrtol only | 7,108 | 376 | 51,442 | 432.2 | 5, 4 | settle_us 18.957, pm_deg 85.127, bw_khz 80.413 | build/sim/time_held1, 05:08 |
| held | xtrtol, uic | 7,180 | 390 | 34,272 | 302.3 | 2, 8 | settle_us 18.957, pm_deg 85.127, bw_khz 80.413 | build/sim/time_heldu, 05:28 |
| held | cut (xtrtol, uic, 250 ns) | 4,361 | 400 | 28,588 | 212.8 | 7, 7 | settle_us 19.055, pm_deg 85.062, bw_khz 80.478 | build/sim/time_heldmu, 05:34 |
| held | cut, at a quieter time | 4,361 | 400 | 28,588 | 127.5 | 2, 2 | the same as above | build/sim/time_lone_heldmu, 05:51 |
| held | cut, again | 4,361 | 400 | 28,588 | 225.5 | 3, 2 | the same as above | build/sim/time_alone_heldmu, 06:10 |
| startup | committed | 19,097 | 3,866 | 72,468 | 400.5 | 4, 8 | settle_us 26.745 | build/sim/time_startup0, 05:26 |
| startup | cut (xtrtol) | 10,474 | 1,118 | 47,789 | 252.8 | 8, 7 | settle_us 26.738 | build/sim/time_startup1, 05:33 |
| idd | committed | 12,210 | 2,494 | 48,398 | 289.8 | 3, 8 | idd_ua 207.15 | build/sim/time_idd0, 05:29 |
| idd | cut (xtrtol) | 6,601 | 715 | 32,278 | 156.1 | 7, 6 | idd_ua 207.15 | build/sim/time_idd1, 05:37 |

The held cut was checked at a second corner and state as well, against the committed deck.

| held, ss_cold, state 4 | time points | rejected | iterations | CPU s | other runs | figures | run |
|---|---|---|---|---|---|---|---|
| committed | 10,545 | 1,477 | 52,555 | 276.6 | 6, 4 | settle_us 19.304, pm_deg 84.079, bw_khz 82.456 | build/sim/time_held0f_ss4, 05:41 |
| cut | 4,927 | 588 | 30,197 | 156.4 | 5, 5 | settle_us 19.411, pm_deg 83.996, bw_khz 82.528 | build/sim/time_heldf_ss4, 05:40 |

There the cut moves settle_us by 0.11 us (0.13% of its margin), pm_deg by 0.08 deg (0.24%)
and bw_khz by 0.07 kHz (0.17%).

## 5. Numerics

Each figure must move by less than 10% of its margin to the limit when reltol is cut
tenfold. No deck sets reltol, so it is ngspice's 1e-3. The study ran each cut deck at tt
at 1e-3 and again with `.options reltol=1e-4`, on the same netlists.

| bench | figure | reltol 1e-3 | reltol 1e-4 | change | margin | change over margin |
|---|---|---|---|---|---|---|
| dem | offset_uv | -0.500 uV | -0.250 uV | 0.25 uV | 49.50 uV | 0.5% |
| dem | gain_err_pct | -0.00325% | -0.00313% | 0.00013 pp | 0.0968 pp | 0.1% |
| dem | gain_vv | 10.0023 | 10.0023 | under 0.0001 | 0.098 | under 0.1% |
| held | settle_us | 19.055 us | 19.028 us | 0.027 us | 80.9 us | 0.03% |
| held | pm_deg | 85.062 deg | 85.060 deg | 0.002 deg | 35.06 deg | 0.01% |
| held | bw_khz | 80.478 kHz | 80.478 kHz | 0 | 40.48 kHz | 0% |

The reltol 1e-4 runs took 318 s (dem, 12,683 time points) and 237 s (held, 8,079), in
build/sim/time_dem2r and build/sim/time_heldmur. The dem deck without chgtol moved by 0.20
uV and 0.00025 pp (build/sim/time_dem1, time_dem1r). The held deck with xtrtol alone gave
settle_us 18.941, pm_deg 85.127 and bw_khz 80.413 at reltol 1e-4 (build/sim/time_held1r),
against 18.957, 85.127 and 80.413 at 1e-3.

## 6. Whole CI runs

The whole `.ci/run` has been timed thirteen times on a clean clone. The first three ran
before the cuts of section 3 and on the schematic core.

| run | wall time on 8 cores | CPU time of the whole run | ngspice run-minutes | budget | status |
|---|---|---|---|---|---|
| 2026-12-21 | 55 min (53.4 for `signoff run`) | not taken | 318 | 200 | missed by 59% |
| 2026-12-22, commit 350a468, beside a few short block runs | 48.6 min | not taken | 362 (dem 7.5 to 10.2, held 7.1 to 11.0, loops 5.3 to 6.6, startup 4.8 to 6.6, idd 3.3) | 200 | missed by 81% |
| 2026-12-22, commit cb7085e, alone | 34.2 min | not taken | 250 (dem 5.9 to 7.0, held 4.7 to 7.3, loops 3.2 to 4.3, startup 4.1 to 5.0, idd 2.9, noise 0.2, ls 0.1) | 200 | missed by 25% |
| 2026-12-22, commit d6bad3b (cut decks, extracted core, faults layout_xnstn_net and out_cm2_width) | 18.5 min | 98.9 CPU-minutes (user 5,882 s, system 47 s) | 109 | 200 | met, with 51% of the budget |
| 2026-12-22, commit 577f6ee (with the model bench, seq_bench, seq_reset, seq_flow and all four faults) | 47.1 min | 214.1 CPU-minutes (user 12,759 s, system 84 s) | 210 (ppp_core 5.2, skylark_trio 205.1, the flow and logic benches included) | 200 | missed by 7% |
| 2026-12-22, commit 9e80ac1 (the same, with the model bench's block decks cut from 30 to 18 operating points in the held states) | 33.5 min | 178.9 CPU-minutes (user 10,638 s, system 94 s) | 176 (ppp_core 4.3, skylark_trio 171.4) | 200 | met, with 89% of the budget |
| 2026-12-22, commit 1aede02 (configurations and model decks side by side, held's ring grid, loops with the holding integrator's loops and both fold boosters) | 38.2 min | 217.5 CPU-minutes (user 12,948 s, system 102 s) | not taken | 200 | missed by 9%; CI exit 1 (model_dem_residual, see signoff/pending) |
| 2026-12-22, commit bf0c7c9 (the same, with one fold booster in loops) | 33.4 min | 190.7 CPU-minutes (user 11,341 s, system 99 s) | 185 (ppp_core 9.9, skylark_trio 175.3) | 200 | met, with 95% of the budget |
| 2026-12-22, commit 506e7cc (the same circuits and decks; shared post-script helpers), shared/ copied beside the clone | 36.0 min | 211.3 CPU-minutes (user 12,575 s, system 103 s) | not taken | 200 | missed by 6%, with every figure equal to that of bf0c7c9 |
| 2026-12-23, commit a8ea04e (with signoff/crossings.toml, the hloops and outloop benches, loops' starting points, out_cm2_width on outloop), three configurations side by side on every core | 34.7 min | 247.4 CPU-minutes (user 14,759 s, system 83 s) | 286 | 200 | missed by 24%; every run took up to five times as long as in the run of 7941aa7 |
| 2026-12-23, commit 7941aa7 (the same, with skylark_trio.toml on five of the eight cores and the other configurations in turn on three) | 35.7 min | 195.9 CPU-minutes (user 11,699 s, system 54 s) | 160 | 200 | met, with 98% of the budget |
| 2026-12-23, commit 00436a8 (the same, with the loops bench's mended break at the holding integrator) | 35.6 min | 196.2 CPU-minutes (user 11,711 s, system 59 s) | not taken | 200 | met, with 98% of the budget |
| 2026-12-23, commit 43d3cf0 (the same circuits and benches; documents only), shared/ beside the clone, nothing else running | 31.6 min | 174.1 CPU-minutes (user 10,332 s, system 115 s) | not taken | 200 | met, with 87% of the budget |

The run of d6bad3b was timed with `/usr/bin/time -v bash .ci/run` in /work/cirun, with an empty
HOME and CI=true, beside two or three short jobs of other work on the same machine (an
OpenROAD flow on two cores and single ngspice runs). The run-minutes of each bench are the
wall times of its run folders (from the deck's creation to the end of its log), with one
ngspice thread a run and as many runs side by side as signoff schedules.

| configuration | bench | runs | run-minutes | shortest and longest run |
|---|---|---|---|---|
| ppp_core | core | 9 | 3.8 | 0.32 to 0.58 |
| ppp_core | DRC, LVS and extraction | 1 each | 0.9 | |
| ppp_core | fault layout_xnstn_net (LVS) | 1 | 0.3 | |
| skylark_trio | dem | 18 | 32.3 | 1.60 to 2.06 |
| skylark_trio | held | 18 | 35.8 | 1.54 to 2.54 |
| skylark_trio | loops | 3 | 12.2 | 3.41 to 4.62 |
| skylark_trio | startup | 3 | 6.7 | 2.08 to 2.40 |
| skylark_trio | idd | 1 | 1.7 | |
| skylark_trio | noise | 3 | 0.7 | 0.20 to 0.28 |
| skylark_trio | ls | 4 | 0.2 | 0.05 |
| skylark_trio | fault out_cm2_width (loops at three corners) | 3 | 10.6 | 3.05 to 4.13 |

The CPU time of the whole run (98.9 minutes) is below the sum of the run-minutes (about
105 for skylark_trio alone) because a run's wall time includes its waits for a core. A dem
run now takes 1.6 to 2.1 minutes and a held run 1.5 to 2.5 against 4 CPU-minutes each.
The `signoff run` of skylark_trio took 742 s for its rows and 263 s for its fault; that of
ppp_core took 126 s.

The run of 577f6ee was timed the same way with nothing else running on the machine. Its
run-minutes for skylark_trio, bench by bench, are given in the next table (ppp_core's nine
core runs took 5.2).

| configuration | bench | runs | run-minutes | shortest and longest run |
|---|---|---|---|---|
| skylark_trio | dem | 18 | 53.9 | 2.14 to 3.88 |
| skylark_trio | held | 18 | 50.9 | 2.19 to 3.68 |
| skylark_trio | model | 2 | 26.7 | 12.95 to 13.79 |
| skylark_trio | loops | 3 | 16.5 | 4.78 to 6.11 |
| skylark_trio | startup | 3 | 9.5 | 2.85 to 3.50 |
| skylark_trio | seq_flow | 1 | 3.1 | |
| skylark_trio | idd | 1 | 2.5 | |
| skylark_trio | noise, ls, seq_bench, seq_reset | 9 | 1.2 | |
| skylark_trio | fault bias_tail_b_fingers (model, two samples) | 2 | 25.7 | 11.35 to 14.38 |
| skylark_trio | fault out_cm2_width (loops at three corners) | 3 | 14.9 | 3.95 to 6.39 |
| skylark_trio | fault seq_nul_early (seq_bench) | 1 | 0.2 | |

The model bench and its fault add 52 run-minutes, and every transient ran slower than in
the run of d6bad3b (dem 2.1 to 3.9 minutes against 1.6 to 2.1) with more runs side by side.
The model bench spent three quarters of its time in the operating points of its block
decks: every .ac solves its own operating point from a cold start (gmin stepping, about
10 s each on one thread), and the held-state deck made 30 of them. It now makes 18 (one .ac
per quantity group instead of one per frequency, and the held gains from the .ac instead
of two operating points at +/-40 mV).

The run of 9e80ac1 was timed the same way with nothing else running. Its
run-minutes for skylark_trio are given in the next table (ppp_core's core runs took 4.3).

| configuration | bench | runs | run-minutes | shortest and longest run |
|---|---|---|---|---|
| skylark_trio | dem | 18 | 51.7 | 2.53 to 3.45 |
| skylark_trio | held | 18 | 43.4 | 1.89 to 3.05 |
| skylark_trio | model | 2 | 16.0 | 7.77 to 8.28 |
| skylark_trio | loops | 3 | 14.6 | 4.30 to 5.32 |
| skylark_trio | startup | 3 | 8.9 | 2.63 to 3.21 |
| skylark_trio | seq_flow | 1 | 3.0 | |
| skylark_trio | idd | 1 | 2.3 | |
| skylark_trio | noise, ls, seq_bench, seq_reset | 9 | 1.0 | |
| skylark_trio | fault bias_tail_b_fingers (model, two samples) | 2 | 16.8 | 8.13 to 8.64 |
| skylark_trio | fault out_cm2_width (loops at three corners) | 3 | 13.5 | 3.89 to 5.31 |
| skylark_trio | fault seq_nul_early (seq_bench) | 1 | 0.2 | |

The whole run took 178.9 CPU-minutes against 200, and 33.5 minutes on 8 cores (the
architecture's 25 minutes on 8 cores is missed by the wall time, since the two
configurations and the faults run one after the other). The budget has 21 CPU-minutes to
spare.

After that run the two configurations' sign-off runs were put side by side in `.ci/run`,
and the model bench runs its decks side by side (the rotating run from the start, the
stage deck and three held-state decks once the auto-zero points are known), one ngspice
thread each. held gained a 50 ns grid for 3 us around each injection, and loops the
integrator's two hold loops and a fold booster, each by two .ac runs that solve the whole
bench circuit's operating point. The run of bf0c7c9 was timed as before, with nothing else
running. Its run-minutes are given in the next table. A model run's figure is its wall
time, with up to five ngspice processes at once.

| configuration | bench | runs | run-minutes | shortest and longest run |
|---|---|---|---|---|
| ppp_core | core | 9 | 9.9 | 0.66 to 1.38 |
| skylark_trio | dem | 18 | 48.2 | 1.92 to 3.20 |
| skylark_trio | held | 18 | 44.1 | 1.97 to 2.79 |
| skylark_trio | loops | 3 | 26.3 | 8.01 to 9.76 |
| skylark_trio | startup | 3 | 12.0 | 3.28 to 4.65 |
| skylark_trio | model | 2 | 9.3 | 4.56 to 4.74 |
| skylark_trio | seq_flow | 1 | 3.2 | |
| skylark_trio | idd | 1 | 3.0 | |
| skylark_trio | noise, ls, seq_bench, seq_reset | 9 | 2.0 | |
| skylark_trio | fault bias_tail_b_fingers (model, two samples) | 2 | 7.4 | 3.64 to 3.75 |
| skylark_trio | fault out_cm2_width (loops at three corners) | 3 | 19.6 | 4.53 to 7.75 |
| skylark_trio | fault seq_nul_early (seq_bench) | 1 | 0.2 | |

The whole run took 190.7 CPU-minutes against 200 and 33.4 minutes on 8 cores. The rows
took 20.5 minutes of it and the faults 12.2, and out_cm2_width's loops runs, at most two
at a time, ended the run. The loops bench went from about 4.5 to 8 to 10 minutes a run
with the new loops, which the model bench's cut (about 8 to 4.7 minutes a sample) only
partly offsets. The architecture's 25 minutes on 8 cores stays missed.

The run of 506e7cc changed no circuit or deck and gave the same figures, yet took 211.3
CPU-minutes. Its load reached 15 runnable processes on 8 cores while the model bench's
decks ran beside the other benches, and the CPU time grows with such contention, so the
200 CPU-minute budget is met or missed by the load alone.

## 7. What is left

- The held cut was checked at tt in state 1 and at ss_cold in state 4 only, and the dem cut
  at tt with cmtop 0 only.
- held still pays 2 ms an iteration in Sparse. Why KLU is slower on this deck is not known.
- dem spends 4,002 iterations in its operating point. uic would save them but changes the
  warm-up cycle, and was not tried.
- The model bench's decks now run side by side, so a sample takes as long as its rotating
  run and the auto-zero deck before the others (3.8 minutes in build/sim/mdl_tt, tt, with
  mismatch). Their operating points still converge only by gmin stepping.
- loops solves the whole bench circuit (the held signal path and the single-stage
  assembly together) for every .ac, so each of the six new .ac runs costs as much as the
  held path's. Splitting the deck by assembly was not tried.
- A run's time moves with the load on the machine: the same dem run took 167.7 to 296.3 s
  with none to eight other runs beside it (section 4).

The runs of a8ea04e and 7941aa7 were timed the same way, on the same circuits and decks;
only `.ci/run`'s scheduling differs. Nothing else ran beside the first; beside the second
one loops run of about 1.6 minutes ran on one core, and beside the run of 00436a8 only a
plot script of a few seconds. In the
first, the three configurations each ran on all eight cores, and the load reached 15 to
24 runnable processes. The run-minutes of 7941aa7 are given in the next table.

| configuration | bench | runs | run-minutes | shortest and longest run |
|---|---|---|---|---|
| crossings | dem (two crossings, both CMs, two samples) | 8 | 24.8 | 2.51 to 3.77 |
| crossings | hloops (ss, -40 C, 5.5 V) | 1 | 0.6 | |
| ppp_core | core | 9 | 4.8 | 0.39 to 0.78 |
| skylark_trio | dem | 18 | 54.9 | 2.40 to 4.13 |
| skylark_trio | held | 18 | 48.0 | 2.45 to 2.94 |
| skylark_trio | startup | 3 | 9.0 | 2.77 to 3.22 |
| skylark_trio | model | 2 | 7.4 | 3.57 to 3.87 |
| skylark_trio | loops | 3 | 3.1 | 0.78 to 1.29 |
| skylark_trio | hloops | 3 | 3.0 | 0.80 to 1.21 |
| skylark_trio | idd | 1 | 2.8 | |
| skylark_trio | noise, ls, outloop | 10 | 1.6 | |

The loops bench went from 4.3 to 6.1 minutes a run to about 1, since each of its
operating points now starts from values read at its corner instead of falling back to
gmin stepping. The fault out_cm2_width reruns the outloop deck (three runs of under a
second) in place of the loops bench. The faults took 385 s for skylark_trio (mostly
bias_tail_b_fingers, which reruns the model bench) and 24 s for ppp_core. The model
bench's run-minutes count its command only; its five ngspice decks run side by side
inside it.
