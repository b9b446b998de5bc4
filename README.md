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

This is the first cut: every analog block on transistors (hand-written SPICE, schematic
with junction areas and estimated wire loads), the sequencer rotating the stages in the
transient. Nothing is drawn or extracted yet; the rows that the specification states on
extracted transistors are judged here on the schematic, and say so.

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

Figures on the schematic (the leaves' hand-written netlists with junction areas and
estimated wire loads). Nothing is extracted yet, so the rows that the specification
states on extracted transistors are judged here on the schematic. Every figure below is
from the whole `signoff run signoff/skylark_trio.toml` that `.ci/run` made on a clean
clone on 2026-12-22 at commit 350a468 (verdict SIGNOFF OPEN, spec 16 of 24 items passed;
its table is build/signoff/skylark_trio/spec/table.md; the run at commit cb7085e gave the
same figures), over the three locked corners,
both input common modes and three mismatch samples where the row asks for them.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt: gain over a DEM cycle at typical | 9.9 to 10.1 V/V | 9.9915 to 10.004 | tt, both CMs, 3 samples | **met** |
| function: the same at every corner | 9.9 to 10.1 V/V | 9.9904 to 10.016 | ff_hot cmtop 0 | met |
| offset, DEM-cycle average | +/-50 uV | +13.9 uV (-2.7 to +13.9) | ff_hot cmtop 0, sample 1 | met |
| gain: FB over input, less one | +/-0.1% | +0.139% (-0.052 to +0.139) | ff_hot cmtop 0, sample 3 | **not met**: pending |
| phase margin, each held state | >= 50 deg | 84.1 deg | ss_cold state 1 | met |
| closed-loop bandwidth, each held state | >= 40 kHz | 75.9 kHz | ff_hot state 1 | met |
| settling to 0.01%, each held state | <= 100 us | 21.7 us (18.1 to 21.7) | ff_hot | met |
| internal loops' phase margin | >= 45 deg | 62.0 deg (ppp_out's own loop) | ss_cold | met |
| start-up to 1% | <= 500 us | 40.0 us (24.3 to 40.0) | ss_cold | met |
| supply current | <= 600 uA | 207 uA | tt | met |
| noise (stretch) | <= 40 nV/rtHz | 57.9 nV/rtHz (36.3 at best) | ff_hot | missed, stretch: gates nothing |
| model agreement | +/-0.02 pp | not measured | | pending: the model is not built |
| sequencer bench, reset test, flow (six rows) | see the lock | not measured | | pending: not built |
| project rows: level shifter at the F8 crossings | delay <= 150 ns, skew <= 312 ns | 2.97 ns, 2.28 ns | ss_cold at VDD 3.0 V | met |
| project rows: AZ-state CM loop in SHT / NUL / open, CMFB in the dead band (issue 4, case 3) | >= 50 deg | 65.2 deg (open) | ff_hot | met |

The offset row was missed in the first cut (up to +258 uV with mismatch): the feedback
stage's gates were swapped with its outputs straight, so the working stages' residuals
added instead of cancelling over the DEM cycle; the feedback stage now works with its
outputs crossed (doc/failures.md). The gain row misses at ff_hot with the input CM at
0 V: impact ionisation in the Gm tail's cascode and the input pair's gm at low drain
voltage (signoff/pending, second attempt).

The held bench's operating point converges only by ngspice's transient fallback (signoff
notes it): the holding integrators have no DC point (design review F9), and the transient
from the running sequence, not that point, sets the state that the figures measure.

The main job's plot, OUT and FB over the measured +40 mV DEM cycle (schematic, tt, cmtop
0, no mismatch; `make demo`, that is `signoff sim signoff/skylark_trio.toml dem --corner tt
--samples 0 --at cmtop=0`, drawn by python/plot_dem.py, session of 2026-12-22): gain
10.0023 V/V, offset -0.50 uV. The spikes are the boundaries: OUT moves by up to 0.8 mV for
about 2 us around each dead band, and FB dips while the incoming feedback stage's gates
(about 1.5 pF) charge through the divider. With mismatch the steps differ (each stage's
gm and residual offset), and the cycle's average cancels them: at ss_cold the step gains
spread by up to 2.7% and the step offsets by up to 240 uV (doc/review.md, issue 4 case 1).

![OUT and FB over a DEM cycle](doc/dem_cycle.png)

What is not met or not built is listed, with figures and reasons, in `signoff/pending`.


## Sign-off

The project's sign-off is `signoff`, a tool that this project needs and does not contain
(it is installed on the machine; `signoff help`). `signoff run signoff/skylark_trio.toml`
simulates every bench at the corners and mismatch samples that the locked limits
(`signoff/skylark_trio.limits.toml`, a copy of the specification's lock) name, and its
last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the list of what is not yet met, `signoff/pending`, which CI
prints; this first cut ends OPEN.

## Use

Two commands do all the set-up on a fresh machine (a Python venv in build/venv from
requirements.txt; the EDA tools are the machine's: ngspice 45, Verilator, Icarus,
signoff):

    make demo     # the main job: the rotating amplifier at typical, prints offset and gain,
                  # and draws OUT and FB over a DEM cycle in build/demo/dem_cycle.png
    make test     # the tests

Other verbs: `make signoff` (the whole sign-off, as CI runs it), `make build` (the cosim
library and the held-state phase vectors), `make blocks` (block benches while designing).
The project's path must have no capital letters: ngspice lowers the case of d_cosim's
library path.

## Documents

- [doc/blocks.md](doc/blocks.md): blocks, ports, senses, levels.
- [doc/review.md](doc/review.md): each design-review finding and what shows its fix.
- [doc/failures.md](doc/failures.md): design failures met, with cause and fix.
- [doc/timing.md](doc/timing.md): each bench's time against the budgets.
