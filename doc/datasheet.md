# skylark-trio: gain-10 auto-zeroed instrumentation amplifier

## 1. Description

skylark-trio is a current-feedback instrumentation amplifier with a fixed gain of 10 for
SKY130, built on the 5 V devices (g5v0d10v5). It is delivered as a hard block for the
front end of an industrial sensor interface: resistive bridges and thermocouples, whose
millivolt signals sit anywhere from ground to 1.8 V below the supply. Its input offset is
held without trim by ping-pong-pang auto-zeroing. Three identical transconductors (Gm
stages) rotate through input, feedback and auto-zero in a six-step sequence of 20 us a
step. Each stage is auto-zeroed at the common mode where it works next, so the residual
that a stage carries into its working role is that of its own operating point. The
120 us cycle also applies dynamic element matching (DEM) between the input and feedback
roles, which turns the stages' transconductance mismatch into a second-order gain error.
The technique follows S. Sakunia, "Ping-Pong-Pang Instrumentation Amplifier", MSc thesis,
Delft University of Technology, 2010 (chapter 3).

A production test mode holds any of the six states from tester pins, so that final test
can read six static gains and solve them for the three pairwise stage mismatches that set
the state-to-state ripple (section 8).

## 2. Block diagram

```
 INP INN --+   ppp_sw (x3)    ppp_gm A -+                          PHO
 FB  REF --+-- gate side ---- ppp_gm B -+-- out side -- X1/X2 ------/ ---- ppp_out --+-- OUT (10 pF)
           | IN FBK AZI AZF   ppp_gm C -+  AMP SHT NUL   |  PHD (X1-X2 short)   Miller |
           |                     ^ az+/az-       |       +- ppp_cmfb -> cmc    node   ppp_div
           |                     +-- ppp_int A/B/C (AZ loop, AZ-state CM) -+          OUT-9Ru-FB-1Ru-REF
 CLK RST_N TEST TS[2:0] -- ppp_seq (SystemVerilog) -- 1.8 V buffers -- ppp_ls (x23) -- 5 V switches
 IBIAS -- ppp_bias -- every block                SYNC <-- ppp_seq (high in step 1)
```

The input stage converts INP-INN into a current at the summing nodes X1/X2, the feedback
stage converts FB-REF into the opposite current, and the output stage ppp_out drives OUT
until the two cancel. The divider ppp_div returns a tenth of OUT-REF to FB, so
OUT = REF + 10 (INP - INN). The three stages and their switches form the drawn core
ppp_core (section 9).

## 3. Pins

The block's pins are listed in the table below.

| pin | direction | range | function |
|---|---|---|---|
| VDD | supply | 3.0 to 5.5 V | analog supply |
| VSS | supply | 0 V | analog and logic ground, one substrate net |
| DVDD | supply | 1.62 to 1.98 V | sequencer and level-shifter low side |
| IBIAS | input | 5 uA into the pin | bias reference, mirrored to every block |
| INP, INN | input | CM 0 to VDD - 1.8 V, +/-50 mV differential | signal input, no DC load |
| REF | input | 0.7 V to VDD - 2.0 V | output reference and foot of the divider |
| OUT | output | REF +/-0.5 V | REF + 10 (INP - INN), drives 10 pF |
| FB | output | REF +/-50 mV | divider tap, high impedance, for observation |
| CLK | input | DVDD logic, 1.6 MHz | master clock, must run |
| RST_N | input | DVDD logic | asynchronous reset, active low |
| TEST, TS[2:0] | input | DVDD logic | TEST = 1 holds state TS (1 to 6; 0 and 7 hold state 1) |
| SYNC | output | DVDD logic | high during step 1 |

## 4. Operating conditions

The block is specified over the conditions below. The three sign-off corners are typical
(tt, 5.0 V, 27 C), slow and cold (ss, 3.0 V, -40 C, passives high) and fast and hot (ff,
5.5 V, 125 C); the opposite supply at each process and temperature corner was run once
as a crossing (doc/crossings.md).

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 5.0 | 5.5 | V |
| DVDD | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 125 | C |
| IBIAS | | 5 | | uA |
| CLK frequency | | 1.6 | | MHz |
| source impedance per input (benches) | | 1 | | kOhm |
| load on OUT | | 10 | | pF |

## 5. Electrical characteristics

Every figure below is at REF 1.0 V, the worst over the three corners, both input common
modes (0 V and VDD - 1.8 V) and three fixed-seed mismatch samples where the row asks for
them. Every figure comes from the clean-clone CI run of commit a8ea04e on 2026-12-23
(`signoff run` of signoff/skylark_trio.toml, signoff/ppp_core.toml and
signoff/crossings.toml), in which the core is the extracted layout (capacitance only) and
every other block is a schematic with junction areas and estimated wire loads. signoff
labels the analog figures "schematic" because its configuration is of kind models.

| parameter | condition | limit | worst figure | range | status |
|---|---|---|---|---|---|
| input offset, DEM-cycle average | every corner, both CMs | +/-50 uV | +21.6 uV | -4.7 to +21.6 uV | met |
| gain error, FB over input less one | every corner, both CMs | +/-0.1% | +0.116% | -0.050 to +0.116% | not met (ff_hot, CM 0) |
| input offset at the range crossings | ss, -40 C, 5.5 V and ff, 125 C, 3.0 V, both CMs, two samples | +/-50 uV | +25.2 uV | -5.8 to +25.2 uV | met |
| gain error at the range crossings | the same | +/-0.1% | -0.168% | -0.168 to +0.139% | not met (both crossings) |
| gain, OUT over input | tt | 9.9 to 10.1 V/V | 9.9908 | 9.9908 to 10.0056 | met |
| gain, OUT over input | every corner | 9.9 to 10.1 V/V | 10.017 | 9.9899 to 10.017 | met |
| phase margin | each held state | >= 50 deg | 83.4 deg | 83.4 to 84.8 deg | met |
| closed-loop bandwidth | each held state | >= 40 kHz | 76.5 kHz | 76.5 to 83.6 kHz | met |
| settling to 0.01% after entering a held state | each held state | <= 100 us | 21.8 us | 18.0 to 21.8 us | met |
| internal loops' phase margin | every loop | >= 45 deg | 62.0 deg | 62.0 to 112.0 deg | met (CI run of 00436a8) |
| start-up to 1% | supplies from 0 | <= 500 us | 38.7 us | 25.4 to 38.7 us | met |
| supply current | 5.0 V, 27 C, tt | <= 600 uA | 207.7 uA | | met |
| white input noise (stretch) | held signal path, .noise | <= 40 nV/rtHz | 57.2 nV/rtHz | 36.2 to 57.2 | missed, gates nothing |
| core transconductance against CM (core_gain) | extracted core alone | +/-0.1% | +0.150% | -0.038 to +0.150% | not met (ff_hot) |
| model against transistors (model_agreement) | tt, two samples | +/-0.02 pp | +0.0102 pp | +0.0009 to +0.0102 pp | met |
| DEM residual of the stage mismatches (project row model_dem_residual) | tt, two samples | <= 0.005% | 0.0068% | 0.0041 to 0.0068% | not met |
| phase margin of every loop of held state 1, double injection (project row held_loops_pm) | three corners; ss, -40 C, 5.5 V | >= 50 deg | 60.5 deg | 60.5 to 63.9 deg | met |
| gain margin at every -180 deg crossing below 50 MHz (project row held_loops_gm) | three corners; ss, -40 C, 5.5 V | >= 10 dB | 16.7 dB | 16.7 to 18.2 dB | met |
| step-to-step ripple at OUT, settled step averages | every corner, both CMs, three samples | | 2.46% of 400 mV | 0.56 to 2.46% | not a row |
| gain lost to the boundary charge (boundary_term_pct) | every corner, both CMs, three samples | | 0.035% | 0.031 to 0.035% | not a row |
| ring above 2 MHz on FB in a held state (project row held_ring) | each held state | <= 1% of the injection | 0.0073% | 0.0054 to 0.0073% | met |
| sequencer bench (logic_bench) | Verilator | 0 failures, >= 500 checks | 0 failures | 71,145 checks | met |
| reset test (logic_reset) | Icarus | 0 unknown outputs | 0 | | met |
| routing (logic_route) | stock OpenROAD flow, sky130hd | 0 violations | 0 | | met |
| setup and hold slack (logic_setup, logic_hold) | slow and fast, 5% derate | >= 0 ns | 127.7 ns, 0.13 ns | | met |

At 125 C the offset grows as REF rises above the input CM, because the leakage of FB's
off switches grows with the voltage across them (doc/failures.md).

The held bench reads the closed-loop bandwidth as the -3 dB point of |H| against its value
at the lowest bin of its 59 us window, about 17 kHz, not against the DC gain. That bin
already lies below the DC gain, so the bandwidth figures read high.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the bench runs
.noise on the held signal path with the holding integrators' outputs as DC sources, which
leaves out the auto-zero noise folding.

The model's agreement row is stated at typical. At the other corners the same bench gives
+0.030 and +0.037 pp (ss_cold) and -0.026 and -0.012 pp (ff_hot) against the 0.02 pp that
holds at typical (`make sweeps`, doc/sweeps.md, section 3, run on the design before the
integrators' hold compensation and the input leakage balance). The model's gain error over the
input CM and temperature (figures 2 and 3) is therefore good to about 0.04 pp.

The gain error misses the limit at the fast and hot corner with the input common mode at
0 V. There the input devices' transconductance falls with their drain-source voltage, and
the bias tail's current rises, by a term that DEM does not cancel (core_gain shows the same
term on the core alone). Four design attempts are recorded in signoff/pending and
doc/failures.md. Elsewhere at the three sign-off corners, ff_hot with the CM at the top
included, the gain error is within -0.050 to -0.008%. At the crossing ss, -40 C, 5.5 V
it misses at both CMs, +0.122 to +0.139%, and at the crossing ff, 125 C, 3.0 V at CM 0
(doc/crossings.md, section 7).

## 6. Typical characteristics

Figure 1 gives the offset and gain error of every corner, common mode and mismatch sample
(whole amplifier, extracted core, CI run of a8ea04e). Figures 2 and 3 give the gain error
against the input CM and against temperature from the model (`make sweeps`, doc/sweeps.md),
without mismatch. Figure 4 shows held state 1 at tt, the settling after entering it with a -40 to +40 mV
step, and figure 5 the main loop gain of held state 1 at the three corners, from the
hloops bench's double injection at the FB tap, to 50 MHz (CI run of a8ea04e, drawn by
python/plot_datasheet.py).

![Figure 1: offset and gain error over corners and samples](offset_corners.png)

![Figure 2: gain error against input CM, from the model](gain_cm.png)

![Figure 3: gain error against temperature, from the model](gain_temp.png)

![Figure 4: held state 1 step response](held_step.png)

![Figure 5: loop gain of held state 1](loop_gain.png)

## 7. Input current and source impedance

The stages draw no DC current from INP and INN, but the switched gate charge of the
rotation and, at 125 C, the leakage of the off gate-side switches give each input an
average current. The table gives the average currents over a DEM cycle at +40 mV from the
dem bench at REF 1.0 V (CI run of bf0c7c9, three samples each, the spread between samples
below 0.3 nA). A positive current flows into the pin.

| corner | input CM | INP (nA) | INN (nA) | INP - INN at +40 mV (nA) | mean current (nA) |
|---|---|---|---|---|---|
| tt | 0 V | -9.3 | -13.2 | 4.0 | -11.3 |
| tt | 3.2 V | +24.5 | +22.4 | 2.1 | +23.5 |
| ss_cold | 0 V | -9.0 | -12.7 | 3.7 | -10.9 |
| ss_cold | 1.2 V | +3.4 | +0.4 | 3.0 | +1.9 |
| ff_hot | 0 V | -12.6 | -20.4 | 7.8 | -16.5 |
| ff_hot | 3.7 V | +30.9 | +29.0 | 1.9 | +29.9 |

Part of INP - INN follows the input and acts on the gain, not on the offset. Runs that
read both input polarities (dem deck copies on the extracted core, nominal devices,
python/iin_split.py) split it: at ff_hot with the CM at 0 V, 0.62 nA is constant and acts
as an offset, and the rest follows the input (about -0.015% of gain). The constant part
is at most 1.17 nA at the corners measured. Two off NMOS a stage from REF to INP give INP
the same switch leakage as INN (doc/failures.md). A balanced source of R on each input
adds R times the constant part to the offset. An imbalance of dR between the two source
resistances adds dR times the mean current. The offset figures of section 5 already hold
the benches' 1 kOhm on each input.

## 8. Operation

### 8.1 Sequence

After reset the block is in step 1 and rotates through the six steps below, one step per
32 CLK periods. SYNC is high during step 1, so that an ADC can sample in step with the
DEM cycle.

| step | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| input stage | A | A | B | B | C | C |
| feedback stage | B | C | C | A | A | B |
| auto-zero | C at REF | B at input CM | A at REF | C at input CM | B at REF | A at input CM |

Every boundary is break-before-make, one switch event per half tick (312.5 ns), with the
output stage disconnected from the summing nodes for 1.5625 us while OUT holds on its
Miller node. CLK must run: a stopped clock freezes the configuration, and the holding
auto-zero nodes drift by leakage. That drift was estimated at about 5 uV/ms at 125 C, and
a held-state run at ff_hot (benches/drift.toml, outside CI, on the design before the
integrators' hold compensation) bounds it at about 0.1 uV/ms at the input.

### 8.2 Ripple

With mismatch the six states' gains differ, so OUT steps from state to state and settles
with a time constant of about 2 us after each boundary. The cycle's average cancels the
steps to second order. The model gives a step of up to 3.1 mV at +40 mV at tt and up to
3.5 mV at ss_cold (the model bench's first mismatch sample at each corner, `make sweeps`,
doc/sweeps.md). The first cut's CI run
(schematic core) showed up to +/-7 mV at ff_hot, CM 0, sample 3. A converter that
averages over whole cycles in step with SYNC sees the cycle average.

### 8.3 Test mode

TEST and TS are synchronised to CLK. A request is taken on the fourth rising CLK edge
after it reaches the pins, and entering or changing a held state runs the same boundary
sequence as the rotation. In a held state the auto-zero stage stays nulling, and the two
working stages hold their auto-zero on the integrators. When TEST falls the rotation goes
on from the held step.

At final test each state is entered from the running sequence, 100 us is allowed for
settling, and OUT is read at +40 and -40 mV within 1 ms of the entry, before the held
auto-zero nodes drift. The six gains go to python/ppp_solver.py, which returns the three
pairwise transconductance mismatches (A-B, B-C, C-A) by least squares, with the residual
that says whether the six readings are consistent. doc/testmode.md gives the procedure on
transistors at tt with one mismatch sample, run before the integrators' hold compensation
and the input leakage balance.

## 9. Layout

The drawn core (ppp_core) measures 381 x 375 um. It holds three stage columns, each input
pair a 2 x 2 common centroid with end dummies in one n-well tied to its tail, the
auto-zero pairs between VSS tracks and the 5 V controls in channels of their own. It is
DRC clean and matches its schematic in LVS, and its extracted netlist has 10.6 pF of
wiring capacitance. A 5 V control couples at most 0.045 fF more to one line of an
auto-zero pair than to the other (signoff run of ppp_core.toml in the CI run of bf0c7c9).
The picture is drawn from the built GDS by python/plot_layout.py.

![Figure 6: ppp_core layout](ppp_core_layout.png)

The other blocks are not drawn. Their schematics carry junction areas and estimated wire
loads.

## 10. Not met

The items below are open, each with its figure and reason in signoff/pending.

| item | figure | limit |
|---|---|---|
| gain error at ff_hot, CM 0 | +0.116% | +/-0.1% |
| gain error at the range crossings | -0.168% at ff, 125 C, 3.0 V, CM 0; +0.122 to +0.139% at ss, -40 C, 5.5 V, both CMs | +/-0.1% |
| gain lost to the boundary charge (architecture budget) | 0.035% | 0.02% |
| core_gain at ff_hot | +0.150% | +/-0.1% |
| DEM residual of the stage mismatches (project row), and with it the planted fault bias_tail_b_fingers | 0.0068% at tt | 0.005% |
| white input noise (stretch) | 57.2 nV/rtHz at ff_hot | 40 nV/rtHz |
| architecture budgets: gm, gm against CM, integrator current and gain, output-loop crossover at 125 C and 3.0 V, CI wall time | see signoff/pending | architecture document |
