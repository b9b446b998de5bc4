# Bench times

CPU time of each bench run, on this machine's ngspice 45 (/usr/local/bin/ngspice, the
machine's own build: no FARM_NGSPICE is set here, so this is taken as the stock build
that CI runs; not checked against another build). One thread a run. The times are the
`real` times of single `signoff sim ... --corner C --samples 0` runs (schematic), which
ran beside four to six other ngspice runs on 8 cores, so they are upper bounds of a
run alone. Budgets: architecture document, Budgets of the rows, Numerics.

| bench | simulated | run (corner) | time (min) | budget (min) | status |
|---|---|---|---|---|---|
| dem | 383 us transient | tt cmtop 0 / tt cmtop 1 / ss_cold / ff_hot | 6.2 / 6.1 / 5.9 / 6.0 | 4 | **missed by about 50%** |
| held | 495 us transient | tt state 1 (Sparse, max step 50 ns, beside 4 runs) / CI's run (Sparse, 100 ns, 8 runs side by side) | 8.8 / about 8 to 10 | 4 | **missed by about 120%**; with KLU it passed 30 min in the sign-off run (doc/failures.md), so it runs with Sparse |
| startup | 400 us transient | tt | 5.0 | (none) | |
| idd | 246 us transient | tt | 7.9 (before the faster clock and KLU) | (none) | |
| loops | .op and about 10 .ac | tt | 3.1 | (none) | |
| noise | .op and .noise | tt | 0.2 | (none) | |
| ls | 4 us transient | ff_hot, VDD 3.0 V | < 0.1 | (none) | |
| seq_tran (development) | 262 us transient | tt / ss_cold / ff_hot | 4.6 / 4.7 / 4.2 | (none) | |
| whole `signoff run` (2026-12-21) | every row | all corners and samples | 53.4 min on 8 cores (3,205 s for the spec check), 318 CPU-min for the whole .ci/run | 200 CPU-min (25 min on 8 cores) | **missed**: 59% over in CPU, about twice the wall time |
| whole `.ci/run` (2026-12-22, commit 350a468) | every row | all corners and samples | 48.6 min wall on 8 cores (2,852 s for the spec check); the 50 ngspice runs took 362 run-minutes (each run's wall time, one thread each, 8 side by side: dem 7.5 to 10.2, held 7.1 to 11.0, loops 5.3 to 6.6, startup 4.8 to 6.6, idd 3.3, noise 0.2 to 0.3, ls 0.1) | 200 CPU-min (25 min on 8 cores) | **missed**: about 80% over, about twice the wall time |
| whole `.ci/run` (2026-12-22, commit cb7085e, nothing else running) | every row | all corners and samples | 34.2 min wall on 8 cores (1,997 s for the spec check); 250 run-minutes (dem 5.9 to 7.0, held 4.7 to 7.3, loops 3.2 to 4.3, startup 4.1 to 5.0, idd 2.9, noise 0.2, ls 0.1) | 200 CPU-min (25 min on 8 cores) | **missed**: about 25% over in CPU, 37% in wall time |

Why dem and held miss: each time point of the whole circuit costs about 2.3 ms of device
evaluation (about 700 MOS devices with the kit's BSIM4 models: the 23 level shifters and
24 kit buffers are half of them) and a boundary's switching events force small steps.
Measured on 40 us of dem at tt, run alone: 57.7 s with a kit buffer on CLK and a PULSE
clock, 18.7 s without the input buffer (the logic inputs now go straight to the bridges),
and KLU in place of Sparse cut the rest by about a quarter (28.9 s against 39.4 s, both
beside other runs). The clock is now a squashed sine (no breakpoints): 1,743 time points
against 2,842 for the same 40 us. What remains: fewer devices per phase (a buffer shared
by the phases that switch together is not possible: each phase is its own line), or a
looser reltol, which the numerics budget forbids without a reltol study.

Runs that made these figures: build/sim/lead_* folders of the session of 2026-12-21 and
the clean-clone `.ci/run` of the same day (55 min wall, 318 CPU-min; not committed); the
two clean-clone `.ci/run`s of 2026-12-22 (run times from their run folders' file times, so
under the load of 8 runs side by side, upper bounds of a run alone; the first shared the
machine with a few short block runs of this session, the second ran alone and gave the
same figures). On a 2-core machine the first cut's run would have taken about 2.7 hours,
and today's 250 run-minutes would still take over 2 hours (estimated, not run), over CI's
2 hours: the bench times must come down before the project can move to such a machine.
