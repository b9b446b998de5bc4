# Test mode at final test

The test mode holds the sequence in one of its six steps, so that a tester can read a
static closed-loop gain in each of them. In a held state one Gm stage is the input stage and
another the feedback stage, and the held gain is

G_s = G0 k gm_in / gm_fb,

where G0 = 10 is the divider's ratio and k is the common factor of the divider's own error
and the finite loop gain, the same in every state. The six gains therefore carry the three
pairwise transconductance mismatches of stages A, B and C, which set the DEM ripple. A
numpy procedure (python/ppp_solver.py) solves the six readings for them.

## 1. Held states

TEST = 1 holds the state that TS[2:0] selects (TS = 0 or 7 holds state 1). Entering or
changing a held state runs the same break-before-make boundary sequence as the running
sequence. The held states are the steps of the sequence, as the next table lists.

| state | TS[2:0] | input stage | feedback stage | auto-zero stage |
|---|---|---|---|---|
| 1 | 001 | A | B | C |
| 2 | 010 | A | C | B |
| 3 | 011 | B | C | A |
| 4 | 100 | B | A | C |
| 5 | 101 | C | A | B |
| 6 | 110 | C | B | A |

## 2. Procedure

Each state is entered from the running sequence, because the held auto-zero nodes have no
DC operating point of their own. Both readings must be taken within 1 ms of the entry,
because the held auto-zero nodes drift by leakage (about 5 uV/ms at 125 C).

1. Run the sequence (CLK running, RST_N released) for at least one DEM cycle of 120 us,
   with the input at 0 mV.
2. Set TS to the state and raise TEST.
3. Wait 100 us.
4. Apply +40 mV and read OUT-REF once it has settled.
5. Apply -40 mV and read OUT-REF once it has settled.
6. Take G_s = (OUT-REF at +40 mV less OUT-REF at -40 mV) / 80 mV.
7. Lower TEST and repeat from step 1 for the next state, so that each state starts from
   freshly auto-zeroed stages. Solve the six gains (section 3).

The testbench benches/testmode.sp follows these steps for one state, given as the
parameter `state`. The amplifier is driven as in the held bench (1 kOhm a side, input CM
1.0 V, REF 1.0 V, 10 pF on OUT, 5 uA into IBIAS, 1.6 MHz clock). Its event times are
given in the next table.

| event | time |
|---|---|
| RST_N released | 2 us |
| TEST rises with TS = state | 125 us |
| input 0 to +40 mV | 225 us |
| reading at +40 mV (average of OUT-REF) | 274 to 284 us |
| input +40 to -40 mV | 285 us |
| reading at -40 mV | 334 to 344 us |
| end of the transient | 345 us |

The post script python/testmode_post.py reads the times from the deck and averages OUT-REF
over each 10 us window (16 clock periods). It fails the run if the input in a window is
not the level it expects, if the average moved by more than 20 uV from the 10 us before
(the output had not settled), or if the deck's times break the 100 us wait or the 1 ms
limit. It prints the figures in the next table.

| figure | unit | meaning |
|---|---|---|
| gain_vv | V/V | held gain G_s |
| outp_v | V | OUT-REF at +40 mV |
| outn_v | V | OUT-REF at -40 mV |
| drift_uv | uV | larger change of the two readings from the window before |

## 3. Solver

The solver fits ln G_s = ln(G0 k) + x_in - x_fb, with x = ln gm, to the six readings by
least squares (numpy.linalg.lstsq). Only the differences of the stage terms are defined, so
the unknowns are the common term and d_AB = x_A - x_B and d_BC = x_B - x_C, with d_CA =
-(d_AB + d_BC). Six readings against three unknowns leave three degrees of freedom, and the
residual of the fit says whether the readings agree with the model.

The mismatches are reported as ratios in percent, mm_ab_pct = (gm_A/gm_B - 1) x 100 and so
on. Their log ratios add up to zero exactly, so (1 + mm_ab)(1 + mm_bc)(1 + mm_ca) = 1, and
the plain sum of the three percentages is zero only to second order (about 0.006 pp at 0.8%
mismatches). The solver prints the figures in the next table.

| figure | unit | meaning |
|---|---|---|
| gain_1_vv to gain_6_vv | V/V | the readings, by state |
| mm_ab_pct | % | gm_A/gm_B - 1 |
| mm_bc_pct | % | gm_B/gm_C - 1 |
| mm_ca_pct | % | gm_C/gm_A - 1 |
| gain_common_vv | V/V | G0 k, the geometric mean of the six gains |
| resid_ppm | ppm | rms of the six fit errors of ln G_s |
| consistent | 0 or 1 | 1 when resid_ppm is at most the bound |

The readings can be given on the command line as STATE=GAIN, or as STATE=OUTPOS,OUTNEG
with OUT-REF in volts at +40 and -40 mV (`--step-mv` sets another input step). They can
also be given in a CSV file (`--csv`) with the header state,gain_vv or
state,outp_v,outn_v, or taken from the values.csv of one or more `signoff sim` runs of the
testmode bench (`--values`, with `--sample N`). Every state must be read exactly once, as
a state number of 1 to 6 with a finite gain between 5 and 20 V/V.

A set is consistent when resid_ppm is at most 200 ppm (`--max-resid-ppm` sets another
bound). That is eight times the 25 ppm (20 uV of the 0.8 V swing) by which the post script
lets a reading still move in its last 10 us, and a fiftieth of the 1% mismatch at which the DEM residual (mismatch squared over
two) reaches its 0.005% budget. An inconsistent set is a flagged result, not an error of the
input: the figures are printed with consistent = 0, one line on stderr says so, and the
exit status is 2, so that a test program can't bin the part on its mismatches. The exit
statuses are given in the next table.

| status | meaning | output |
|---|---|---|
| 0 | consistent set | the figures |
| 1 | a reading is missing, doubled, garbled, out of range, or an option is wrong | one line on stderr, nothing on stdout |
| 2 | inconsistent set | the figures with consistent = 0, and one line on stderr |

## 4. Simulated results

The testmode bench was run at tt (5.0 V, 27 C) in the whole circuit as signoff builds its
netlist from the skylark_trio configuration, with benches/testmode.toml. That netlist holds
the extracted ppp_core (its layout, capacitance only) and the schematics of the other
leaves. The repository stood at commit d6bad3b with no change under spice/. The mismatch
samples are signoff's seeds 1 and 2. Each sample ran as two `signoff sim` runs of three
states, and the runs without mismatch (`--samples 0`) as four runs of one or two states.
The held gains of the extracted core in the whole circuit are given in the next table, from
build/h3/tm_mm_123 and build/h3/tm_mm_456 (samples 1 and 2) and build/h3/tm_nom_s1,
tm_nom_s23, tm_nom_s4 and tm_nom_s56 (no mismatch).

| state | sample 1 (V/V) | sample 2 (V/V) | no mismatch (V/V) |
|---|---|---|---|
| 1 | 10.068725 | 9.9931012 | 10.000001 |
| 2 | 10.074017 | 9.9900009 | 10.000001 |
| 3 | 9.997216 | 9.9934596 | 10.000001 |
| 4 | 9.916005 | 9.9997977 | 10.000001 |
| 5 | 9.9107292 | 10.002898 | 10.000001 |
| 6 | 9.9866727 | 9.9996145 | 10.000001 |

Every reading's drift was below 0.02 uV, well inside the 20 uV check. The solver's results
for the same runs (extracted core in the whole circuit, the run folders above) are given in
the next table. The last two columns come from the model bench's block runs with the same
seeds (build/mdl/sim3, 2026-12-22, the bench as of commit acd6de7): the six held states as
DC circuits with their nulling inputs held at their auto-zero values, read by operating
points at +/-40 mV at input CM 0 V and solved by the same procedure. They agree with the
transient readings to 0.003 percentage points. The bench now reads the held gains by .ac
(small signal, one operating point fewer per state), and gives 0.689, 0.043 and -0.728%
for sample 1 and -0.029, -0.031 and 0.060% for sample 2 (build/mdl/sim4): the readings at
+/-40 mV carry 0.08 percentage points of large-signal curvature in sample 1. The model's own mismatches,
the ratios of the stages' small-signal transconductances at REF from the same block runs,
are 0.688, 0.044 and -0.727% (sample 1) and -0.027, -0.030 and 0.057% (sample 2): the held
gains at +/-40 mV also carry each stage's large-signal curvature and its gain at the input
CM, which the solver cannot tell apart from the mismatch.

| figure | sample 1 | sample 2 | no mismatch | block runs, sample 1 | block runs, sample 2 |
|---|---|---|---|---|---|
| mm_ab_pct (%) | 0.76717 | -0.03357 | 0.00000 | 0.76906 | -0.03431 |
| mm_bc_pct (%) | 0.05281 | -0.03086 | 0.00000 | 0.05152 | -0.03269 |
| mm_ca_pct (%) | -0.81371 | 0.06445 | 0.00000 | -0.81429 | 0.06703 |
| gain_common_vv (V/V) | 9.9920186 | 9.9964776 | 10.0000010 | 9.9940174 | 9.9985967 |
| resid_ppm | 5.5 | 4.2 | 0.0 | 11.7 | 13.8 |
| consistent | 1 | 1 | 1 | 1 | 1 |

Both samples fit the model to within 6 ppm. Without mismatch the six gains agree to the
printed 0.1 ppm, so the extracted core adds no measurable systematic mismatch between
the stages at tt. The common gain lies 0.080% and 0.035% below the unmismatched 10.000001
in the two samples, which the divider's own mismatch can explain (it was not probed).

The numerics were checked on a copy of the deck with `.options reltol=1e-4` and a 50 ns
maximum step in place of 250 ns (build/h3/numerics/testmode_fine.sp), on the same twelve
points. No gain moved by more than 0.01 ppm, and the solved mismatches, common gain and
residuals were the same to every printed digit.

The runs are listed in the next table. Each ran on one thread of the stock ngspice 45, two
of them at a time, beside up to three other ngspice runs on the machine.

| runs | states | samples | run folder | wall time |
|---|---|---|---|---|
| mismatch | 1, 2, 3 | 1, 2 | build/h3/tm_mm_123 | 8.5 min for six runs |
| mismatch | 4, 5, 6 | 1, 2 | build/h3/tm_mm_456 | 9.6 min for six runs |
| no mismatch | 1 | none | build/h3/tm_nom_s1 | 1.6 min |
| no mismatch | 4 | none | build/h3/tm_nom_s4 | 1.4 min |
| no mismatch | 2, 3 | none | build/h3/tm_nom_s23 | 3.4 min |
| no mismatch | 5, 6 | none | build/h3/tm_nom_s56 | 3.2 min |
| mismatch, reltol 1e-4 and 50 ns | 1, 2, 3 | 1, 2 | build/h3/tm_fine_123 | 17.6 min for six runs |
| mismatch, reltol 1e-4 and 50 ns | 4, 5, 6 | 1, 2 | build/h3/tm_fine_456 | 19.9 min for six runs |
| `make testmode`, one run at a time | 1 to 6 | 1, 2 | build/h3/make_testmode | 22.0 min for twelve runs, the same gains to every digit |

## 5. Running it

`make testmode` runs the twelve mismatch runs (six states, samples 1 and 2) into
build/testmode/sim and then the solver on each sample. It is not part of CI. It runs two
ngspice runs at a time, and TESTMODE_JOBS and TESTMODE_OUT set another number and folder.
The target fails if a run fails, if a gain lies outside 9.5 to 10.5 V/V (the row of
benches/testmode.toml), or if the solver refuses or flags a sample. The solver alone runs as

    python3 python/ppp_solver.py 1=10.0687 2=10.0740 3=9.9972 4=9.9160 5=9.9107 6=9.9867
    python3 python/ppp_solver.py --csv readings.csv
    python3 python/ppp_solver.py --values build/testmode/sim/spec/values.csv --sample 1
