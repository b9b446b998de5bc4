# Design failures

Each failure met while designing skylark-trio: what was seen, its cause, and the fix. A
figure names the run that made it (all schematic unless said).

## ppp_bias: Gm tail current moved 0.14% to 0.23% with the tail node
Seen in `signoff sim benches/blocks/bias.toml bias` (tt and ff_hot): the 12 uA tail
changed by -0.14% (tt) and -0.23% (ff_hot) from 1.0 V to VDD - 0.8 V, against the 0.03%
that the gm-with-CM budget allows (gm follows the tail current in weak inversion).
Cause: a wide-swing cascode with L = 1 um has too little output resistance (about
200 MOhm); a longer cascode (L = 3 um) raised its own overdrive and pushed the mirror
device towards triode (-1.3% at tt), and a lower cascode bias gave -2% at ss_cold,
VDD 3.0 V, where the tail node reaches VDD - 0.8 V.
Fix so far: cascode L = 1 um with its gate from a 1/16 diode: -0.08% (tt), -0.03%
(ss_cold), -0.14% (ff_hot). Still over budget: a regulated (gain-boosted) tail cascode is
the next attempt; the gain row stays pending until then.

## ppp_analog: the integrator's input shorted to a phase line
Seen in the first whole-circuit dem transient (tt): every integrator sat at its rails
(azp near 0 V), and OUT stayed near 0.96 V with +40 mV in. Cause: in ppp_analog the
integrator inputs were named ip_s / in_s, and in_c is also the 1.8 V IN phase of stage C,
so one integrator input of each stage was wired to a logic line. Fix: the integrator nodes
are izp_s / izn_s in ppp_core, ppp_analog and the bench assembly.

## ppp_int: the auto-zero loop cycled between the rails from a bad start
Seen in the same transient, after the fix above: stage C's first auto-zero (step 1)
cycled, azp_c swinging 0.08 to 1.24 V over the NUL phase, where the block bench had
settled in 2.6 us. Cause: the whole circuit's operating point leaves the held integrators
anywhere (no DC point, design review F9), so the first auto-zero starts with the aux pair
fully steered (+/-1.5 uA a side), and the integrator's folded cascode could deliver only
+/-1.5 uA a side: once ip/in left virtual ground, C_AZ coupled them to the aux gates, a
positive feedback. Fix: the OTA's tail, fold sources and output sinks doubled (6 uA tail,
+/-3 uA a side): C's first auto-zero settles to azp = azn = 0.704 V within 4 us. Cost:
+6 uA a stage's integrator.

## skylark_trio: the clock's input buffer tripled the transient's time
Seen timing 40 us of the dem bench (tt): 57.7 s of transient analysis, 4,520 time points,
21,300 iterations. Cause: a kit buffer on the CLK pin switched twice a tick, and each of
its fast edges forced small steps on the whole circuit (about 800 devices), with many
rejected points. Fix: the logic inputs go straight to the adc_bridge (their pins see no
transistor): 18.7 s, 2,951 points, 9,418 iterations. The outputs keep their kit buffers.

## ppp_int (helper's first cut): the stage's CM loop rang in SHT
Seen in the block bench az_tran (tt): during SHT the stage's output CM swung 1.73 to
0.90 V, the integrator's NMOS input pair cut off when NUL closed, and the integrator ran to
its rails (residual -18.8 mV). Cause: the stage's output node in SHT is an integrating
node of about 50 fF, so the CM loop crossed over near 16 MHz, far above the pole at cmi
(a ten-high replica, about 1 pF). Fix: 0.5 pF on each stage output (ppp_gm), a fast
cascoded replica at cmi and degenerated sense pairs: 69 deg in SHT, 82 in NUL, 69 open
(az_loops, tt). This is issue 4's case 3, now a row of the project's configuration.

## ppp_int: stage CM 31 to 70 mV low; false operating point at ss_cold
Seen in az_loops and gm_dc. Causes: a plain-diode replica (1.2 V across it against the
load's 0.4 V) carried 13% more current, and a narrow 3.5 um replica scaled 2.46:1 instead
of 2.86:1; a fixed 1 uA in the replica capped the loads at 6 uA, below the 6.5 uA that
the fold sinks draw with the aux pair cut off, which held a false state (outputs at
0.15 V). Fixes: a cascoded replica of 3 um width, and no fixed current in it.

## ppp_gm: booster sense inverted; gm moved 0.17 to 0.29% with CM
Seen in gm_dc. The regulated cascode's booster was non-inverting (the fold node sat at
1.49 V): moved the diode to the vr side. gm moved with the pair's Vsd through the slope
factor: the pair was resized from 800/1 to 1400/1 a side, which puts it near the zero of
that slope at tt and ss_cold (-0.008 / +0.010% at tt), but not at ff_hot (-0.09%).

## ppp_gm: gm below its budget
gm_dc (tt) gives 124 uS at 12 uA, against >= 140 uS (design review F11): with the well on
the source the slope factor is about 1.85 here. Not fixed in this cut: 14 uA of tail
would give about 146 uS. Listed as a miss in doc/design_review.rst.

## ppp_cmfb and ppp_div (helper's first cut)
- cmfb_ac's PHO-open case was not open: `alter @vphob[dc] = $&vdd` did nothing because
  vdd is a parameter, not a vector. Fixed by reading v(vdd) after op into a variable.
- The divider's gain spread was too wide with 1 um units (9.92 to 9.99 over 5 samples):
  units widened to 4 um x 121.8 um (9.98 to 10.008 over 8 samples).
- The CMFB's phase margin with PHO open fell to 52 deg with a stiffer cmc (40 uS a
  stage): wider load and diode and Cg 4 to 6 pF, 57 deg.

## Sequencer and its glue (helper's first cut)
- vlnggen named the library after the first *.v argument only (a hidden ".so" from .sv
  sources) and exits 0 on failure: the wrapper is linked in as ppp_seq_cosim.v and make
  checks that the .so exists.
- An initialised local variable in an always block of the Icarus bench was static and
  computed once: declared, then assigned.
- The post script's step numbering gave a step 7 (caught by its own test): fixed.
- Yosys's read_verilog -sv does not parse the RTL's unpacked array in a function:
  read_slang is used.

## ppp_bias: no start-up from a supply ramp
Seen in the startup bench (tt): OUT settled 2.6 V above REF and vcmx sat at 0 V. Cause:
the NMOS cascode bias vbnc takes its current from the PMOS bank, whose reference is sunk
through a cascode biased by vbnc: a loop with a zero-current state, which the operating
point of the other benches had hidden (it found the on state) and a ramp from 0 kept.
Fix: twelve 0.42/20 PMOS in series with their gates on VSS leak a fraction of a uA into
the vbnc diode; the bias now starts at tt, ss_cold and ff_hot (bias_su block bench) and
startup settles in 26.7 us at tt.

## dem and idd: the first SYNC edge is at t = 0
Seen in the first idd figures (tt): the "second" cycle started at 14 ns. Cause: reset
starts the sequencer in step 1, so SYNC rises at once; the decks counted that as the
start of cycle 2. Fix: cycles start at SYNC's second and third rises, and dem's input
switches at 242.5 us, on the third.

## held: KLU made the held transient ten times slower
Seen in the first whole sign-off run: every held run at tt passed 30 minutes and was cut,
where a plain run had taken 9. A 40 us slice of held at tt: 87 s with ngspice's Sparse
solver; with KLU, not finished after 6 minutes. dem, with KLU, ran in about 6 minutes.
Cause not found (only the deck's loop-break source and its input common mode differ).
Fix: held runs with Sparse.

## dem with mismatch: an offset of up to 258 uV (found and fixed)
Seen in the sign-off run's dem part: without mismatch the DEM-cycle offset was -0.45 uV
(tt), but the three mismatch samples gave -114 to +179 uV at tt and up to +258 uV at
ss_cold, the same at both input common modes.
Found (second attempt, session of 2026-12-22): FB-REF step by step over the measured
cycles of tt sample 3 (+179 uV) gave a half-sum of 128 to 243 uV in every step, equal in
steps 1 and 4, 2 and 5, 3 and 6: it depended on which two stages worked, not on which was
the input. Copies of that run with mismatch switched off inside one leaf (read on FB):
+177.5 uV with every leaf's mismatch; -0.9 uV with ppp_gm's off; within 0.5 uV of +177.5
with ppp_out's, ppp_cmfb's, ppp_int's or ppp_sw's off (the copies for ppp_bias, ppp_div
and ppp_ls were stopped unfinished once the cause was plain). Cause: ppp_sw's FBK put
the feedback stage's gates the wrong way round (REF on gp, FB on gn) with its outputs
straight, so a stage's residual after auto-zero (its pair offset over the auto-zero loop
gain, with the folding sinks and loads) entered the loop with the same sign in both roles
and the DEM cycle added the two working stages' residuals instead of cancelling them.
Fix: FBK takes FB to gp and REF to gn, and behind AMP the outputs go straight on IN and
crossed on FBK; the sequencer closes a leaving stage's SHT at h1, when its gate switch
opens, so that its outputs never float. Same run and sample: -0.60 to +0.55 uV over the
three tt samples (cmtop 0), gain within 0.02%; the clean-clone CI run of 2026-12-22:
-2.7 to +13.9 uV over every corner, both input CMs and three samples (offset row met).

## ppp_gm and ppp_bias, the gain row's third attempt: stable gain, unstable held state
Seen while curing the gain row at ff_hot, CM 0 (issue 6, session of 2026-12-22, schematic,
runs build/sim/gain_*). The attempt held each input device's drain at the input CM plus
about 0.3 V with a loop per side, and split the bias tail over two cascodes. Its failures,
in the order met:
- The drain loop's sense devices, gates on the CM and drains at the cascode gate's level,
  had their drains above their sources at CM 0: the loop saturated and gm fell 1.2 to 2.3%.
  Fixed with followers to VSS as the CM reference and the sense gate on the drain.
- Without the fold booster, the fold node's 1/gm let the sinks' output conductance take
  18% of gm. The booster was kept.
- A 0.65 pF Miller capacitor with 0.35 uA of sense current settled in about 2 us, so the
  drains' charge came from INN during AZI: INP and INN differed by 41 nA and the offset was
  61.6 uV at ff_hot, cmtop 0. Degenerated 1.5 uA sense currents brought it to 9.6 uV.
- A fold level of 0.15 V under-saturated the sinks, and the booster's noise reached the
  output (73.5 nV/rtHz). Back to 0.2 V.
- The booster and drain loops together peaked gm(f) by 1.5 to 2 times near 5 MHz. The
  booster capacitors went from 8 x 8 to 14 x 14 um.
- gm_dc's ideal tail source drove the operating point to 104 V. The bench's stand-in tail
  now falls to zero within 50 mV of VDD.
- Not fixed: held at ff_hot, state 1, with +40 mV held, rang at 1.8 MHz (about 10 uV on
  OUT), so pm40_deg read -170 deg and settling took 60.9 us. The drain loop alone has 88 to
  91 deg at a 0.9 to 1.4 MHz crossover on the block bench, so the ringing needs the chip
  around it. The stage was not adopted, and the first cut's stage and bias stay. The
  attempt's gain figures are in signoff/pending (skylark_trio:spec:gain).

## ppp_gm and ppp_bias, the gain row's fourth attempt: drain levels that follow the tail
Seen while holding the input pair's Vsd over the CM range (schematic, runs build/sim/s4_*
in a separate clone). Each input device now drains into its own level, held one NMOS Vgs
below the tail by a booster and a follower, and a second fold carries the follower's
current to the old fold nodes. The bias tail got two cascodes with their wells on their
sources. Its failures, in the order met:
- A follower alone, gate on the tail, needed 0.64 V of Vgs at ff_hot, more than the tail's
  0.61 V at CM 0. A wide, short follower left the pair 0.30 V, and the drain level's
  13 kOhm let the pair's output conductance take 3 to 6% of gm, 3% more at CM 0 than at
  REF (gm_dc, ff_hot). Fix: a booster holds the drain level.
- A reference from a replica pair drained to VSS drifted 55 mV over CM by the replica's
  DIBL, and a booster with its mirror on VSS moved its offset by 15 mV, since its input
  devices' Vsd differed by up to 3.7 V. Fix: the reference is an NMOS diode from the tail
  (57 nA), and the booster's mirror sits on the drain level.
- The second fold's current source took 1.8% of the signal through its output
  conductance, a share that moved 0.2% with the follower's current over CM. Fix: the
  sources are cascoded from ibk, and the second-fold cascodes take a gate 0.3 V lower
  (ibp).
- A 40/4 booster mirror put a pole near 3.5 MHz (49 deg). Fix: 10/1 mirror devices.
- In the chip at ss_cold the gain read -1.4%: a 40 mV input unbalances the pair by
  3.5 uA at -40 C, and the followers (3 uA) turned off. Larger drain sinks alone then
  overfilled the fold nodes (-6.4%), because the second fold's source, the sinks and the
  booster tails come from three mirrors. Fix: sinks of 13 uA, sources of 12 uA and
  booster tails of 0.4 uA, so that the second fold carries the pair's current less 0.2
  to 0.6 uA.
- With the booster capacitors to VSS the 0.4 uA boosters slewed for about 3 us after each
  1 V CM step, the tail lagged, and each such step took 2.4 pC from INN: offset 115 uV at
  ff_hot, cmtop 0. Fix: the capacitors go to the tail, so that the follower gates move
  with the step: 15.6 uV.
- gm_dc's operating point at ss_cold failed once those capacitors sat on the tail (its
  transient fallback). Nodesets for dn and dp in the bench fixed it.
- Not fixed: the tail current still falls 0.02 to 0.06% from 1.0 V to VDD - 0.8 V (bias
  bench), because the middle node must rise with the tail at the top of the CM range and
  the mirror device's drain follows it through the upper cascode by 8 to 16 mV. It sets
  the gain at cmtop 1 to -0.073% (ff_hot) and -0.067% (tt). A regulated upper cascode (an
  NMOS pair on ta and p0 and a follower to the cascode's gate, 87 deg) held the tail within
  0.001% and gave -0.042% and -0.026% there, but the chip then found no operating point at
  ss_cold (every stepping method and the transient start failed), and with the follower's
  p-well on VSS, which did start, the regulator sat at its rail. It was not adopted.
- Where it stands (schematic, no mismatch, build/s4_work_sch.toml in the separate clone):
  gm moves within -0.018 to +0.000% from REF to either CM end at the five corners
  (gm_dc), and dem gives -0.045% (ff_hot, CM 0), -0.073% (ff_hot, CM top), -0.025% and
  -0.067% (tt) and -0.009% and -0.049% (ss_cold), with the offset within -3.9 to +15.6 uV.
  held at ff_hot, state 1: 85.0 deg, ring 0.015%, 76 kHz. The stage draws 56 uA against
  29, the chip 290.7 uA at tt, and the noise at ff_hot rose from 57.9 to 83.0 nV/rtHz,
  mostly from the second fold's sources, the drain sinks and the boosters. It was not
  adopted: the drawn core does not follow it yet (new devices in isolated p-wells), and
  it was run with no mismatch and not on the extracted core. The patch is
  doc/gain_fourth_attempt.patch.


## ppp_core layout: first drafts of the Magic script
Seen in `make layout` and `signoff run signoff/ppp_core.toml` while drawing the core:
- A helper procedure named `snap` replaced Magic's own command of that name. Renamed.
- About 24,000 via-enclosure errors: each via now gets its own 0.4 um metal pads.
- 54 metal-4 minimum-area errors on short spine stubs: spines are at least 1 um long.
- The global-net map read VDD as VSS, so LVS found the PMOS bodies on VSS. Fixed.
- Stage port labels were skipped by a wrong condition, so pex found unlabelled ports.
- The kit's snaked res_high_po has no contacts at its ends, so the resistors are drawn as
  straight segments joined in metal 1, and the generator's `w` is a finger's width, so the
  script divides the table's total width by nf.

## Benches: ngspice tightened trtol beside the sequencer's bridges
Seen in `rusage all` of dem, held, startup and idd (doc/timing.md): ngspice set trtol to 1
for the whole circuit because it holds XSPICE devices, and held spent 30% of its
iterations in a failing operating point. Fix: `set xtrtol=7` in every transient deck,
held from `uic` with a 250 ns maximum step, dem with chgtol 1e-13. dem went from 77,169 to
45,392 iterations and held from 59,943 to 28,588, with every figure moving by under 0.5%
of its margin (reltol study in doc/timing.md).

## model: the first model missed the transistors' gain error by 0.04 pp
Seen in the model bench's first runs (tt, two mismatch samples, build/mdl/sim2 and sim3):
the model built from the held states' DC gains gave +0.033% where the bench's rotating
transistor run gave -0.007 to -0.012%, against an agreement limit of 0.02 pp. Cause, read
from the rotating run's FB waveform step by step (CI run of d6bad3b, tt, CM 0, sample 1):
the settled part of every step matches the held state's DC gain to 0.0001, but the steps
that begin with a new feedback stage (2, 4 and 6) lose 0.06% of their FB average each.
That stage comes from auto-zero at REF, and at h2 its sense gate (1.6 pF with its switch,
from .ac) moves from REF to FB and takes its charge from the divider tap while PHO is
open, so from OUT's capacitance (34 pF with the output stage). FB is low by beta cg/cout
of itself until the loop restores it after PHO closes. Fix: the model adds that boundary
term from the block runs (sense-gate capacitance, OUT's capacitance, the loop's
crossover, the hold time from the sequence). With it the model gives -0.001 and +0.002%
against -0.007 and -0.012%: 0.006 and 0.014 pp.

## model bench: the block runs fell back to transient operating points
Seen in the first stage-transconductance deck (build/mdl): every operating point failed
gmin and source stepping and fell back to a transient operating point, and the deck took
several minutes. Cause: the stages that were not measured were left
nulling (NUL) while their integrators' outputs were held by sources, so their residual
output current had only 1 GOhm to flow into and drove their outputs to the rails. Fix:
those stages short their outputs (SHT) in the held-input decks, as the sequencer does
before NUL. The operating points then converge by gmin stepping, and each stage's
residual output current reads below 10 pA.

## az_tran: the stage's current never reached the loads
Seen in every az_tran run since the feedback role was crossed: the loads read about
1e-19 A and gm about 1e-9 uS at every corner, so the residuals meant nothing. Cause: the
bench held IN and FBK open, and behind AMP ppp_sw reaches X1/X2 only through one of them,
so mp/mn floated. Once IN was closed, a fixed level on cmx left 1.1 uA of CM current in
the loads, and their mismatch turned it into false residuals of up to 92 uV in four draws
at tt. Fix: IN is closed for the whole run with INP and INN at the case's auto-zero level,
and cmx integrates the loads' CM current. The bench now reads gm 124.0 uS at tt and
residuals below 0.04 uV with nominal devices (build/sim/aztran_tt in a separate clone, and
build/sim/aztran_x_ss_cold, _x_ff_hot).

## held: a ring above 2 MHz aliased into the loop-gain fit
Seen with the gain row's third attempt: a 7.2 MHz ring read as 1.8 MHz through held's
250 ns maximum step, and the fit gave a phase margin of -170 deg. The bench could not
tell such a ring from a loss of margin. Fix: two sources that drive nothing place a time
point every 50 ns for 3 us around each injection, and the post script reads what lies
above 2 MHz on FB there (project row held_ring). Its first runs found a decaying
component near 8.4 MHz at ff_hot on the extracted core (0.21 to 0.38% of the injection,
build/sim/ring6_ff), below the row's 1%, absent on the schematic core and with Gear
integration. Its source was the holding integrator's output-CM loop (the next entry).

## ppp_int: the holding integrator's own loops had 4 and 7 deg
Seen when the loops bench first measured the integrator while it holds (single-stage
assembly, SHT): with NUL open the OTA drives its own inputs through C_AZ and carries
almost nothing else on its outputs, so its differential loop crossed at 22.5 MHz with
3.7 deg (tt, 4.2 deg at ff_hot), and its output-CM loop at 16.4 MHz with 7.3 deg
(ff_hot). No bench had measured either, because the auto-zero loop closes only through
NUL. The second was found by a trial rewrite of ppp_int on its own development bench.
A first fix, 5 pF across the outputs, brought the differential loop to 67.9 deg but left
the CM loop at 7.3 deg (build/sim/inty_d5). Fix: about 6 pF from each output to VSS
(55 x 55 um). Over tt, ss_cold, ff_hot and both crossings the differential loop has
60.0 deg, the CM loop 74.9 to 82.5 deg and the auto-zero loop 72.1 to 79.1 deg with a
crossover of 112 to 226 kHz (build/sim/intz_c6_*). Output capacitors of 3 and 10 pF a
side gave 48 and 68 deg on the differential loop (build/sim/inty_c3, c10). This CM loop
was also the source of the 8.4 MHz ring that held found at ff_hot on the extracted core:
held state 1 there read 0.38% before, 0.60% with the capacitor across the outputs, and
0.007% with the fix (build/sim/ring6_ff, hc_held_ff, hd_held_ff).

## ppp_sw: INP and INN drew different currents at ff_hot
Seen in the CI run's dem figures (extracted core, cmtop 0): at ff_hot INP drew -10.6 nA
and INN -20.3 nA over the +40 mV cycle, 9.7 nA apart, where the 1 kOhm sources allow
3 nA (3 uV of offset). The bench measures the +40 mV cycle only, so the difference was
also taken over the -40 mV cycle in copies of the dem deck (same netlist and seed, with
the raw currents written out): the half-sum of the two differences is the part that
acts as an offset, the half-difference the part that follows the input and acts as a
gain error. `python/iin_split.py` divides each cycle into the edges of the boundary
(h0 to h7) and the quiet rest of the step (h8 to h63). The split at ff_hot, cmtop 0, on
the extracted core is given below, in nA of INP minus INN.

| cause | +40 mV | -40 mV | constant | signal |
|---|---|---|---|---|
| quiet current, h8 to h63 | +5.81 | -0.29 | +2.76 | +3.05 |
| gate CM move as a stage enters AZI through IN (even h0 to h4) | +0.67 | +0.71 | +0.69 | -0.02 |
| AZI closes (even h5 to h7) | +1.24 | +0.21 | +0.73 | +0.51 |
| AZI and IN open, IN closes as a stage leaves AZI (odd h0 to h7) | +1.97 | -2.76 | -0.40 | +2.37 |
| total | +9.69 | -2.13 | +3.78 | +5.91 |

Of the 9.7 nA, 5.9 nA follow the input (about -0.015% of gain) and 3.8 nA are an offset.
The causes are these.

- Quiet current. Off NMOS switches on the gate side (gate at VSS) leak from a gate held
  at REF or FB, about 1 V, into the input at 0 V: 0.50 nA each at ff, 125 C (0.74 nA with
  the input at -20 mV, 0.34 nA at +20 mV), from an operating point of one w=2 l=0.5
  device. INN faces 8 such switches in steps 1, 3 and 5 and 9 in steps 2, 4 and 6 (its IN
  switches on the stages that are not at the input, both AZI switches of the stages
  that are not in AZI, the input stage's FBK and AZF switches on gn, and in the even steps
  the AZI stage's four FBK and AZF switches), and INP faces 4 and 3. At -20 mV these
  counts give 5.9 and 6.7 nA on INN, against 6.25 and 7.28 nA measured (the rest flows
  from INP through the off switches between the inputs). At tt the quiet part is
  0.06 nA. Junction leakage is 16 pA a device at 125 C and plays no part.
- Gate CM move. With the schematic core this part is 0.0 nA, so F5 holds: INP and INN
  share the stage's CM charge. In the drawn core gn couples 11.9 fF to INP and 8.5 fF to
  cmx, where gp couples 2.3 fF to INP, and INN supplies about 29 fC more a stage and cycle
  (+0.69 nA at cmtop 0, -1.9 nA at ff_hot cmtop 1, where the gates move up by 2.7 V).
- AZI closing. The channels of both AZI switches form from INN (about 14 fC each), 29 fC
  a stage and cycle. Part of the gp switch's charge goes back by way of gp to INP when
  the stage leaves AZI, which is the -0.40 nA of the odd boundaries.
- The input-dependent part is the gate charge of the pair's differential capacitance
  (about 1.2 pF) as gp moves between INN and INP, and the leakage above.

The same leakage also loads FB. At ff_hot, cmtop 0, the OUT-based offset exceeds the
FB-based one by 16.9 uV, that is 1.9 nA out of the tap through the divider's 9 kOhm: the
feedback stage's gp sees its IN and AZI switches to the inputs, and the FBK switches of
the other stages lead from FB to gates at INP or INN. It is the largest offset term at
ff_hot (1.7 uV at tt), and the input-current offset of -3.8 uV hid part of it.

Fix: two NMOS a stage from ref to inp, held off (gate at VSS), give INP the leakage that
INN draws from the gates on average over the cycle (6 devices against 5 missing). They
touch neither gp, gn nor FB, so the gate charge and the FB loading stay as they were.
The core is drawn again from the device table (two more devices in each stage's gate_n
row, same core size), with Magic DRC clean and LVS matched (`signoff run
signoff/ppp_core.toml --only drc,lvs`) and the control coupling unchanged at 0.045 fF.
No change to the sequencer is needed. The dem figures of the extracted core before and
after the fix follow (samples 0).

| corner, cmtop | offset_uv | gain_err_pct | iinp / iinn at +40 mV (nA) | iinp / iinn at -40 mV (nA) | constant part (nA) |
|---|---|---|---|---|---|
| ff_hot, 0, before | +12.73 | +0.1168 | -10.61 / -20.31 | -15.02 / -12.89 | +3.78 |
| ff_hot, 0, after | +15.83 | +0.1139 | -12.63 / -20.31 | -19.37 / -12.93 | +0.62 |
| tt, 0, before | -0.50 | -0.0081 | -9.25 / -13.26 | -11.63 / -10.02 | +1.20 |
| tt, 0, after | -0.45 | -0.0083 | -9.26 / -13.27 | -11.68 / -10.00 | +1.17 |
| ff_hot, 1, before | +0.40 | -0.0550 | 30.81 / 28.91 | 28.50 / 32.21 | -0.90 |
| ff_hot, 1, after | +0.30 | -0.0551 | 30.94 / 28.98 | 28.58 / 32.24 | -0.85 |
| tt, 1, before | +0.05 | -0.0573 | 24.55 / 22.54 | 22.29 / 25.69 | -0.70 |
| tt, 1, after | -0.10 | -0.0575 | 24.60 / 22.55 | 22.40 / 25.78 | -0.66 |
| ss_cold, 0, before | -0.20 | -0.0409 | -9.02 / -12.71 | -11.42 / -9.48 | +0.88 |
| ss_cold, 0, after | -0.25 | -0.0406 | -8.98 / -12.76 | -11.35 / -9.56 | +1.00 |

The offset at ff_hot, cmtop 0, rises by 3.1 uV because the FB leakage above is no longer
partly cancelled. The gain row at that corner was missed before and stays missed, 0.003 pp
lower.

Two other forms were tried on the schematic core at ff_hot, cmtop 0 (baseline: offset
+12.73 uV, gain +0.1230%, constant part +3.16 nA). Their figures are listed below.

| form | offset_uv | gain_err_pct | constant part (nA) | result |
|---|---|---|---|---|
| copies of the AZI switches on inp, held off | +18.72 | +0.1190 | +1.52 | rejected: the copy on gp leaks from FB, +6 uV |
| three off NMOS from gn to inp | +15.43 | +0.1160 | +0.85 | drawn and extracted: +1.61 nA, but gn's extra 9 fF moved cmtop 1 from -0.90 to -1.42 nA |
| every gate-side switch at L = 1 um | +1.95 | +0.1298 | +1.12 | not adopted: the gain row worsens by 0.007 pp |

Lengthening the gate-side switches cuts their leakage sixfold (0.084 nA at L = 1 um, 0.20
nA at 0.6 um) and removes most of the FB term, but it doubles their channel charge, and
the input and FB conductance that had pulled the ff_hot gain down by about 0.007 pp goes
with it. The remaining layout term (gn's coupling to INP and cmx) needs gp and gn to run
beside the same tracks in the drawn core.

## model bench: the DEM residual missed on a new mismatch draw
Seen in the clean-clone CI run of 1aede02, the first after two devices a stage were added
to the drawn core: the project row model_dem_residual read 0.0041 and 0.0068% (tt, two
samples) against the architecture's 0.005%, where the run of 9e80ac1 had given 0.0017%.
The new devices re-ordered the extracted netlist, so every device took a new mismatch
draw, and the model's stage transconductances now differ by 1.2 to 1.5%. In sample 2 the
three tail currents from ppp_bias differ by at most 0.59% (an operating point of the model
bench's auto-zero deck), so most of the mismatch lies in the stages. Cause not found and
not mended. The row and the fault planted for it (bias_tail_b_fingers) stand in
signoff/pending; under the fault the row reads 0.28 to 0.33%.

## loops: the holding integrator's loop read across C_AZ
Seen when the hloops bench read the same loop in the held assembly (89.7 deg at every
corner, broken at the OTA's gates and fold nodes): the loops bench read 60.0 deg, because
its two injections were at ip/in and azp/azn, a pair that straddles C_AZ, so C_AZ's own
coupling counted as loop gain (T near -0.5 up to 50 MHz). Fix: the loops bench breaks the
loop at the same pair as hloops, and reads 89.7 deg at 1.46 MHz at tt
(build/sim/co_loops2_tt). The figure was pessimistic, so no earlier row was met falsely.

## held: the closed-loop bandwidth read against the lowest bin, not DC
The held post script's bandwidth_3db (python/ppp_meas.py) takes |H| at the lowest bin of
its 59 us window, about 17 kHz, as the reference for the -3 dB point. For the held loop's
bandwidth that bin already lies below the DC gain, so the -3 dB point lies later and every
held bandwidth in these documents (bw_khz) reads high. Not yet mended: reading it against
the step's own DC gain is a bench change left for a later issue.
