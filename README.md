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

Blocks, ports and levels: [docs/blocks.md](docs/blocks.md). Leaves in `spice/`, one a
file; levels `ppp_core` (the block to be drawn), `ppp_analog`, `skylark_trio`.

## Results

RESULTS_PLACEHOLDER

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

- [docs/blocks.md](docs/blocks.md): blocks, ports, senses, levels.
- [docs/review.md](docs/review.md): each design-review finding and what shows its fix.
- [docs/failures.md](docs/failures.md): design failures met, with cause and fix.
- [docs/timing.md](docs/timing.md): each bench's time against the budgets.
