# skylark-trio

skylark-trio is a current-feedback instrumentation amplifier for SKY130's 5 V devices
(g5v0d10v5): gain 10, for bridge and thermocouple sensors, delivered as a hard block with
a production test mode. It holds its input offset without trim by ping-pong-pang
auto-zeroing: three identical transconductors (Gm stages) rotate through input, feedback
and auto-zero in a six-step sequence (20 us a step, 120 us a cycle), each stage
auto-zeroed at the common mode where it works next; the rotation is also the dynamic
element matching (DEM) between input and feedback. The specification asks for an input
offset within +/-50 uV and a gain within 0.1% from 3.0 to 5.5 V and -40 to 125 C. The
sequencer is synthesisable SystemVerilog that runs inside the ngspice transient through
d_cosim and Verilator. The technique follows S. Sakunia, "Ping-Pong-Pang Instrumentation
Amplifier", MSc thesis, Delft University of Technology, 2010.

Every analog block is on transistors. The core (ppp_core: the three Gm stages and their
switches) is drawn in Magic Tcl, DRC-clean and LVS-matched, and its extracted netlist
(capacitance only) stands in every row of the whole amplifier; the other blocks are
hand-written schematics with junction areas and estimated wire loads. The sequencer rotates
the stages in every transient.

## Block diagram

```
 INP INN ──┐   ppp_sw (x3)    ppp_gm A ─┐                          PHO
 FB  REF ──┼── gate side ──── ppp_gm B ─┼── out side ── X1/X2 ──────/ ──── ppp_out ──┬── OUT (10 pF)
           │ IN FBK AZI AZF   ppp_gm C ─┘  AMP SHT NUL   │  PHD (X1-X2 short)   Miller │
           │                     ^ az+/az-       │       └─ ppp_cmfb -> cmc    node   ppp_div
           │                     └── ppp_int A/B/C (AZ loop, AZ-state CM) ─┘          OUT-9Ru-FB-1Ru-REF
 CLK RST_N TEST TS[2:0] ── ppp_seq (SystemVerilog in d_cosim) ── kit 1.8 V buffers ── ppp_ls (x23) ── 5 V switches
 IBIAS ── ppp_bias ── every block                SYNC <── ppp_seq (high in step 1)
```

Blocks, ports and levels: [doc/blocks.md](doc/blocks.md). Leaves in `spice/`, one a
file; levels `ppp_core` (the block to be drawn), `ppp_analog`, `skylark_trio`.

## Results

The figures below come from the clean-clone CI run of commit a8ea04e on 2026-12-23
(`.ci/run`: `signoff run` on signoff/ppp_core.toml, signoff/skylark_trio.toml and
signoff/crossings.toml, all three SIGNOFF OPEN, exit 0), on the extracted core, at
REF 1.0 V, over the three locked corners (the crossings where a row says so), both input
common modes and three mismatch samples where the row asks for them (two at the
crossings). signoff labels the analog figures "schematic" because the configurations are
of kind models; the core in them is the extracted one. Every figure is taken from that
run's spec/table.md.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| offset, DEM-cycle average (from OUT) | +/-50 uV | +21.6 uV (-4.7 to +21.6) | ff_hot cmtop 0, sample 1 | met |
| gain: FB over input, less one | +/-0.1% | +0.116% (-0.050 to +0.116) | ff_hot cmtop 0, sample 3 | **not met**: pending after four attempts |
| offset_crossings, gain_crossings (the project's own, crossings.toml) | +/-50 uV, +/-0.1% | +25.2 uV (-5.8 to +25.2); -0.168% (-0.168 to +0.139) | ff, 125 C, 3.0 V, CM 0, sample 1 | offset met; gain **not met** |
| function_tt, gain at typical | 9.9 to 10.1 V/V | 9.9908 to 10.0056 | tt, both CMs | met |
| function, every corner | 9.9 to 10.1 V/V | 9.9899 to 10.017 | ff_hot cmtop 0 | met |
| phase margin, each held state | >= 50 deg | 83.4 deg (83.4 to 84.8) | ss_cold | met |
| closed-loop bandwidth, each held state | >= 40 kHz | 76.5 kHz (76.5 to 83.6), read against the response at about 17 kHz, not DC, so high | ff_hot | met |
| settling to 0.01%, each held state | <= 100 us | 21.8 us (18.0 to 21.8) | | met |
| internal loops' phase margin | >= 45 deg | 62.0 deg (62.0 to 112.0) | ppp_out's own loop, ss_cold (CI run of 00436a8, after the holding integrator's break was mended) | met |
| held_loops_pm, held_loops_gm (the project's own): every loop of held state 1, double injection to 50 MHz | >= 50 deg, >= 10 dB | 60.6 deg (60.6 to 63.9), 16.7 dB (16.7 to 18.2) | ff_hot (a fold booster; stage C's auto-zero loop) | met |
| the same at ss, -40 C, 5.5 V (crossings.toml) | >= 50 deg, >= 10 dB | 60.5 deg, 17.2 dB | | met |
| out_loop (the project's own): ppp_out's own loop alone | >= 45 deg | 62.0 deg (62.0 to 64.1) | ss_cold | met |
| start-up to 1% | <= 500 us | 38.7 us (25.4 to 38.7) | | met |
| supply current | <= 600 uA | 207.7 uA | tt | met |
| noise (stretch) | <= 40 nV/rtHz | 57.2 nV/rtHz (36.2 to 57.2) | ff_hot | missed, stretch: gates nothing |
| level shifter at the F8 crossings | delay <= 150 ns, skew <= 312 ns | 2.97 ns, 2.28 ns | ss_cold at VDD 3.0 V | met |
| core_gain (ppp_core.toml) | +/-0.1% | +0.150% (-0.038 to +0.150) | ff_hot, sample 2 | **not met**: pending |
| coupling of a 5 V control to an auto-zero pair (ppp_core.toml) | <= 0.1 fF | 0.045 fF | sht_*_hb on op/on | met |
| model_agreement: model less transistors, averaged gain error | +/-0.02 pp | +0.0102 pp (+0.0009 to +0.0102) | tt, sample 2 | met |
| model_dem_residual (the project's own): Delta^2/2 of the stage mismatches | <= 0.005% | 0.0068% (0.0041 to 0.0068) | tt, sample 2 | **not met**: pending |
| held_ring (the project's own): ring above 2 MHz on FB, share of the loop-gain injection | <= 1% | 0.0073% | ff_hot, state 6 | met |
| logic_bench, logic_bench_checks | 0 failures, >= 500 checks | 0 failures, 71,145 checks | Verilator | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | met |
| logic_route, logic_setup, logic_hold | 0, >= 0 ns, >= 0 ns | 0, 127.7 ns, 0.13 ns | stock OpenROAD flow, slow and fast, 5% derate | met |

Four planted faults stand as [[fault]] entries: a layout slip caught by LVS
(layout_xnstn_net), an output-stage Miller capacitor a decade small caught by the short
`outloop` deck (out_cm2_width, 8.2 deg), a sequencer phase one half tick early caught by seq_bench
(seq_nul_early), and one tail-mirror finger short in ppp_bias for the model's DEM residual
(bias_tail_b_fingers). The first three are caught. The fourth moves model_dem_residual to
0.28 to 0.33%, but signoff cannot count it while that row also misses without the fault
(0.0068% on the mismatch draw that the core's new devices brought), so it is listed in
signoff/pending.

The `hloops` bench measures every loop that held state 1 closes in the chip's held
assembly, with the holding integrators on transistors (their C_AZ levels held at DC by
1e12 H and a source from a held run): the main loop and the summing-node CMFB by double
injection, and the integrators' own loops, the auto-zero loops and the six fold boosters
by two current injections inside their leaves, all to 50 MHz (python/loop_margin.py). The
main loop has 82.9 to 84.5 deg and 20.1 to 21.9 dB of gain margin; no loop crosses 0 dB
near the 8.4 MHz ring that the holding integrator's CM loop had before 6 pF went on each
integrator output. The loops bench's single-stage assemblies still measure the auto-zero
state's loops in SHT, NUL and open. Two off NMOS a stage from REF to INP balance the gate-side
switches' leakage at 125 C, which INN alone had drawn (doc/failures.md).

The gain row misses at ff_hot with the input CM at 0 V, and at both range crossings
(crossings.toml). The input devices' gm moves with their Vds between the input CM and REF
and the bias tail moves with the tail node, which DEM does not cancel. `dem` splits the
figure from its own waveform: each step with a new feedback stage loses about 0.06% while
that stage's sense gate takes its charge from the tap, which costs 0.031 to 0.035% of gain
at the locked corners (boundary_term_pct), so the settled gain error at ff_hot, CM 0 is
+0.138 to +0.147%. The fourth attempt (each input device drains into a level that follows
the tail, and a two-cascode tail) holds gm within 0.018% over the CM range on the block
bench and gives -0.073 to -0.009% in `dem` on the schematic, but the core is not yet
redrawn for it and its noise at ff_hot is 83 nV/rtHz, so it is not adopted
(doc/gain_fourth_attempt.patch, doc/failures.md, signoff/pending).

The input offset is offset_uv, read from OUT: OUT - REF over the gain is what a user of
the amplifier sees. FB differs from it because the incoming feedback stage's gate charge
flows through the divider at each change of feedback stage (FB dips by up to 34 mV for
about 100 ns); that current drops across the 9 Ru leg, so FB reads a few uV to 18 uV off.

With mismatch the six states' gains differ, and OUT steps from state to state, settling
with a time constant of about 2 us after each boundary. `dem` prints the largest step
between consecutive steps' settled averages as ripple_out_pct: 0.56 to 2.46% of the
400 mV output over the locked corners and samples, largest at ss_cold, CM 0, sample 1
(CI run of a8ea04e, extracted core).
The DEM cycle's average cancels the steps; an ADC that samples in step with SYNC over
whole cycles sees the average.

The main job's plot, OUT and FB over the measured +40 mV DEM cycle (schematic, first cut,
tt, cmtop 0, no mismatch; `make demo`, drawn by python/plot_dem.py): gain 10.0023 V/V,
offset -0.50 uV. `make demo` now draws the same plot on the extracted core.

![OUT and FB over a DEM cycle](doc/dem_cycle.png)

The drawn core, 381 x 375 um (doc/ppp_core_layout.png, drawn from the built GDS by
python/plot_layout.py): three stage columns, each input pair a 2 x 2 common centroid with
end dummies in one n-well on its tail, the auto-zero pairs between VSS tracks and the 5 V
controls in channels of their own. DRC 0, LVS match, 10.6 pF of extracted wiring
capacitance (signoff run of ppp_core.toml, 2026-12-22).

![ppp_core layout](doc/ppp_core_layout.png)

What is not met or not built is listed, with figures and reasons, in `signoff/pending`.


## Sign-off

The project's sign-off is `signoff`, a tool that this project needs and does not contain
(it is installed on the machine; `signoff help`). `signoff run signoff/skylark_trio.toml`
simulates every bench at the corners and mismatch samples that the locked limits
(`signoff/skylark_trio.limits.toml`, a copy of the specification's lock) name, and its
last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the list of what is not yet met, `signoff/pending`, which CI
prints; the present design ends OPEN. `signoff/ppp_core.toml` (the drawn core: DRC, LVS
and its own rows) and `signoff/crossings.toml` (the whole amplifier at the two range
crossings, rows of the project's own) are run by CI in the same way.

## Use

Two commands do all the set-up on a fresh machine (a Python venv in build/venv from
requirements.txt; the EDA tools are the machine's: ngspice 45, Verilator, Icarus, Magic,
OpenROAD with its flow scripts in $FLOW_HOME, Yosys and signoff):

    make demo     # the main job: the rotating amplifier at typical, prints offset and gain,
                  # and draws OUT and FB over a DEM cycle in build/demo/dem_cycle.png
    make test     # the tests

Other verbs: `make signoff` (the three configurations' sign-off runs, as CI runs them), `make build` (the cosim
library, the held-state phase vectors and the drawn core), `make blocks` (block benches
while designing), `make seq_bench`, `make seq_reset` and `make flow` (the sequencer's
bench, reset test and OpenROAD flow), `make sweeps` (the model's sweeps over input CM and
temperature, about an hour of CPU), `make testmode` (the test-mode procedure on
transistors) and `make datasheet-plots CI_RUN=...` (the datasheet's curves from a finished
sign-off run).
The project's path must have no capital letters: ngspice lowers the case of d_cosim's
library path.

## Documents

- [doc/blocks.md](doc/blocks.md): blocks, ports, senses, levels.
- [doc/datasheet.md](doc/datasheet.md): the datasheet.
- [doc/design_review.rst](doc/design_review.rst): each design-review finding and what shows its fix.
- [doc/sweeps.md](doc/sweeps.md): gain error against input CM and temperature, and the ripple, from the model.
- [doc/testmode.md](doc/testmode.md): the test-mode procedure on transistors.
- [doc/crossings.md](doc/crossings.md): each block at the crossings of the specification's ranges.
- [doc/failures.md](doc/failures.md): design failures met, with cause and fix.
- [doc/timing.md](doc/timing.md): each bench's time against the budgets.
