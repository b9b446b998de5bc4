# skylark-trio at the range crossings

The locked corners pair slow transistors with the lowest supply and fast transistors with
the highest. The port ranges also allow the crossings, where the transistors sit at one end
of their range and the supply at the other, with the resistors and capacitors leaning
against the transistors. Each block's shortest bench that shows it working was run once at
both crossings, and the whole chip's `loops` and `held` benches with them (sections 3 to
6, outside CI). Since 2026-12-23 the whole chip's `dem` and `hloops` run at the crossings
in CI (section 7). Every figure below is from the schematic (the leaves' hand-written
netlists with junction areas and estimated wire loads), and none is extracted.

## 1. Crossings

The two crossings are set as the next table gives, in the block configurations
(benches/blocks/{bias,core,out,seq}.toml) and in benches/crossings.toml for the whole chip.

| corner | process | temperature | VDD | DVDD | resistors, capacitors |
|---|---|---|---|---|---|
| x_ss_cold | ss | -40 C | 5.5 V | 1.62 V | low |
| x_ff_hot | ff | 125 C | 3.0 V | 1.98 V | high |

## 2. Netlists

All runs were made on 2026-12-22 in /work/main while the same tree was being changed.
The blocks other than ppp_gm and ppp_bias are those of commits 21b0112 and dd17fc5, which
are identical for them. ppp_gm and ppp_bias were being redesigned at the time, so their
benches ran twice, on the two versions that the next table names.

| version | ppp_gm | ppp_bias | bench decks |
|---|---|---|---|
| committed | spice/ppp_gm.spice of 21b0112 | spice/ppp_bias.spice of 21b0112 | gm_dc.sp, bias_dc.sp of 21b0112; copies in build/sim/time_frozen |
| work tree | spice/ppp_gm.spice of 05:27:42 UTC (against HEAD: 214 lines changed) | spice/ppp_bias.spice of 05:30:45 UTC (262 lines changed) | the work tree's gm_dc.sp as at each run (it changed at 05:44:16) and bias_dc.sp of 05:29:52 |

The whole-chip runs (`loops`, `held`) took ppp_gm and ppp_bias as committed, and
spice/ppp_core.spice of the work tree, which is 21b0112's less the core's wire-load
estimates (the version committed in 256438d). benches/crossings.toml holds the schematic
[library] that signoff/skylark_trio.toml had when these runs were made. Since dd17fc5
(05:30 UTC) the sign-off configuration simulates the extracted core instead, and these
figures do not cover it.

## 3. Blocks

The next table gives each block's figures at the two crossings, with the budget that
each one is judged against ("skylark-trio: architecture and budgets", section Blocks).
All are on the schematic.

| block | bench | crossing | figures (schematic) | result | run |
|---|---|---|---|---|---|
| ppp_ls | ls_cross | x_ss_cold | delay 1.42 ns up, 1.56 ns down, skew 0.95 ns, 0.03 nA static from VDD | met: delay <= 150 ns, skew < 312 ns, no static current | `signoff sim benches/blocks/seq.toml ls_cross --corner x_ss_cold -j 1 --out build/sim/cross_ls_cross_xss`, 04:53 |
| ppp_ls | ls_cross | x_ff_hot | delay 2.92 ns up, 3.10 ns down, skew 2.57 ns, 3.3 nA static from VDD (146 nA from DVDD, the kit buffer's leakage at 125 C) | met: as above | `signoff sim benches/blocks/seq.toml ls_cross --corner x_ff_hot -j 1 --out build/sim/cross_ls_cross_xff`, 04:54 |
| ppp_seq with ppp_ls | seq_tran | x_ss_cold | 13 steps, dead band 1.56 us, shortest SHT 1.56 us, shortest NUL 16.88 us, NUL opens 0.94 us before the boundary, 0 sequence and 0 overlap errors | met: dead band <= 2.5 us, SHT >= 1.2 us, NUL >= 14 us, NUL open >= 1 tick | `signoff sim benches/blocks/seq.toml seq_tran --corner x_ss_cold -j 1 --out build/sim/cross_seq_tran_xss`, 04:55 |
| ppp_seq with ppp_ls | seq_tran | x_ff_hot | the same figures | met: as above | `signoff sim benches/blocks/seq.toml seq_tran --corner x_ff_hot -j 1 --out build/sim/cross_seq_tran_xff`, 04:58 |
| ppp_out | out_loop | x_ss_cold | loop UGF 112.7 kHz, PM 85.8 deg, closed-loop bandwidth 121.7 kHz | met: UGF 80 to 120 kHz, PM >= 55 deg | `signoff sim benches/blocks/out.toml out_loop --corner x_ss_cold -j 1 --out build/sim/cross_out_loop_xss`, 04:54 |
| ppp_out | out_loop | x_ff_hot | loop UGF 89.7 kHz at 125 C, PM 82.9 deg, closed-loop bandwidth 103.4 kHz | met: UGF 80 to 120 kHz and >= 60 kHz at 125 C, PM >= 55 deg | `signoff sim benches/blocks/out.toml out_loop --corner x_ff_hot -j 1 --out build/sim/cross_out_loop_xff`, 04:55 |
| ppp_out | out_hold | x_ss_cold | OUT over the step that holds the dead band: -1.96 uV at OUT (-0.20 uV at the input), swing REF +/- 0.5 V within 0.3 uV | met: dead band <= 5 uV at the input, swing REF +/- 0.5 V | `signoff sim benches/blocks/out.toml out_hold --corner x_ss_cold -j 1 --out build/sim/cross_out_hold_xss`, 04:54 |
| ppp_out | out_hold | x_ff_hot | +0.21 uV at OUT (0.02 uV at the input), swing REF +/- 0.5 V at VDD 3.0 V within 0.5 uV | met: as above, swing at 3.0 V | `signoff sim benches/blocks/out.toml out_hold --corner x_ff_hot -j 1 --out build/sim/cross_out_hold_xff`, 04:55 |
| ppp_cmfb | cmfb_ac | x_ss_cold | PM 65.3 deg with PHO closed, 72.2 deg with PHO open, X common-mode error -3.7 to +5.3 mV over the cmc range | met: PM >= 50 deg in both | `signoff sim benches/blocks/out.toml cmfb_ac --corner x_ss_cold -j 1 --out build/sim/cross_cmfb_ac_xss`, 04:54 |
| ppp_cmfb | cmfb_ac | x_ff_hot | PM 73.6 and 69.9 deg, X common-mode error -11.5 to +3.4 mV | met: as above | `signoff sim benches/blocks/out.toml cmfb_ac --corner x_ff_hot -j 1 --out build/sim/cross_cmfb_ac_xff`, 04:55 |
| ppp_div | out_loop | both | closed-loop gain 20.000 dB (ratio 10) at both crossings | met: ratio 1 to 9 (Ru itself is printed by no bench) | the two out_loop runs above |
| ppp_sw, ppp_int (auto-zero loop) | az_ac | x_ss_cold | UGF 224.9 kHz, PM 83.2 deg, A_int 64.7 dB (work tree) and 225.2 kHz, 83.3 deg, 64.7 dB (committed) | **missed**: A_int >= 70 dB. Met: UGF >= 80 kHz, PM >= 50 deg | `signoff sim benches/blocks/core.toml az_ac --corner x_ss_cold -j 1 --out build/sim/cross_az_ac_xss`, 05:39, and `signoff sim build/sim/time_frozen/core_head.toml az_ac --corner x_ss_cold -j 1 --out build/sim/cross_az_ac_head_xss`, 05:44 |
| ppp_sw, ppp_int (auto-zero loop) | az_ac | x_ff_hot | UGF 112.7 kHz, PM 82.5 deg, A_int 74.1 dB (work tree) and 112.9 kHz, 82.6 deg, 74.1 dB (committed) | met: A_int >= 70 dB, PM >= 50 deg | `signoff sim benches/blocks/core.toml az_ac --corner x_ff_hot -j 1 --out build/sim/cross_az_ac_xff`, 05:40, and `signoff sim build/sim/time_frozen/core_head.toml az_ac --corner x_ff_hot -j 1 --out build/sim/cross_az_ac_head_xff`, 05:44 |
| ppp_gm, ppp_sw, ppp_int (auto-zero residual) | az_tran | x_ss_cold | gm 156.7 uS, residual -0.031 uV at REF and -0.034 uV at CM 0, difference 0.003 uV, 5.02 mV nulled, settled in 2.0 us (bench of commit afd10ed, nominal devices) | met: residual <= 20 uV, its difference between the two AZ common modes <= 5 uV | `signoff sim benches/blocks/core.toml az_tran --corner x_ss_cold -j 1 --out build/sim/aztran_x_ss_cold`, 20:19 |
| ppp_gm, ppp_sw, ppp_int (auto-zero residual) | az_tran | x_ff_hot | gm 94.2 uS, residual +0.001 uV at REF and +0.001 uV at CM 0, difference 0.0004 uV, settled in 5.4 us (the same bench) | met: as above | `signoff sim benches/blocks/core.toml az_tran --corner x_ff_hot -j 1 --out build/sim/aztran_x_ff_hot`, 20:19 |
| ppp_gm | gm_dc | x_ss_cold | committed: gm 157.5 uS, gm change +0.165% at the CM top (3.7 V) and -0.008% at CM 0, A_fc 88.3 dB, gm_aux 7.66 uS, aux tail 3.44 uA, nulling range 20.9 mV, stage 29.6 uA | **missed**: gm change <= 0.03% (CM top). Met: A_fc, gm_aux, aux tail, range, current | `signoff sim build/sim/time_frozen/core_head.toml gm_dc --corner x_ss_cold -j 1 --out build/sim/cross_gm_dc_head2_xss`, 05:46 |
| ppp_gm | gm_dc | x_ss_cold | work tree: no figures. The operating point failed (gmin and source stepping) and the transient operating point had not finished after 17 minutes, when the run was stopped. An earlier run of this case (build/sim/gain_gm1_x_ss_cold, 05:31) stopped the same way | **failed**: not measured | `signoff sim benches/blocks/core.toml gm_dc --corner x_ss_cold -j 1 --out build/sim/cross_gm_dc2_xss`, 05:46 (deck of 05:44:16), and before it `--out build/sim/cross_gm_dc_xss`, 05:39 (deck as at 05:39), stopped after 7 minutes |
| ppp_gm | gm_dc | x_ff_hot | committed: gm 94.4 uS, gm change -0.105% at CM 0 and +0.004% at the CM top (1.2 V), A_fc 90.6 dB, gm_aux 4.82 uS, nulling range 24.2 mV, stage 29.5 uA | **missed**: gm change <= 0.03% (CM 0). Met: the rest | `signoff sim build/sim/time_frozen/core_head.toml gm_dc --corner x_ff_hot -j 1 --out build/sim/cross_gm_dc_head2_xff`, 05:46 |
| ppp_gm | gm_dc | x_ff_hot | work tree: gm 94.1 uS, gm change -0.0003% at CM 0 and +0.0004% at the CM top, A_fc 90.8 dB, gm_aux 4.81 uS, nulling range 24.2 mV, stage 32.1 uA | met: gm change <= 0.03%, A_fc >= 86 dB, range >= 15 mV, stage <= 37 uA | `signoff sim benches/blocks/core.toml gm_dc --corner x_ff_hot -j 1 --out build/sim/cross_gm_dc_xff`, 05:43 |
| ppp_bias | bias | x_ss_cold | committed: tail 12.13 uA at 1.0 V, -0.27% from 1.0 V to VDD - 0.8 V, ibn 2.52 uA, ibp 2.53 uA, vcmx 1.232 V, vcmaz 0.663 V | **missed**: tail change < 0.01% | `signoff sim build/sim/time_frozen/bias_head.toml bias --corner x_ss_cold -j 1 --out build/sim/cross_bias_dc_head2_xss`, 05:46 |
| ppp_bias | bias | x_ss_cold | work tree: tail 12.098 uA at REF, +0.0001% at CM 0 and -0.039% at the CM top, largest Vsd 2.28 V, about 17 uA of its own (73.7 uA from VDD, 56.4 uA of it into the loads) | **missed**: tail change < 0.01% at the CM top. Met: Vds <= 2.5 V, <= 30 uA | `signoff sim benches/blocks/bias.toml bias --corner x_ss_cold -j 1 --out build/sim/cross_bias_dc_xss`, 05:39 |
| ppp_bias | bias | x_ff_hot | committed: tail 12.05 uA at 1.0 V, -0.039% from 1.0 V to VDD - 0.8 V, vcmx 1.827 V, vcmaz 0.979 V | **missed**: tail change < 0.01% | `signoff sim build/sim/time_frozen/bias_head.toml bias --corner x_ff_hot -j 1 --out build/sim/cross_bias_dc_head2_xff`, 05:46 |
| ppp_bias | bias | x_ff_hot | work tree: tail 12.047 uA at REF, +0.009% at CM 0 and -0.006% at the CM top, largest Vsd 1.26 V, about 15.5 uA of its own | met: tail change < 0.01%, Vds <= 2.5 V, <= 30 uA | `signoff sim benches/blocks/bias.toml bias --corner x_ff_hot -j 1 --out build/sim/cross_bias_dc_xff`, 05:43 |
| ppp_bias | bias_su | x_ss_cold | tail 11.90 uA and vcmx 1.227 V 19 us after the ramp (work tree), 11.88 uA and 1.232 V (committed) | met: starts | `signoff sim benches/blocks/bias.toml bias_su --corner x_ss_cold -j 1 --out build/sim/cross_bias_su_xss`, 05:40, and `signoff sim build/sim/time_frozen/bias_head.toml bias_su --corner x_ss_cold -j 1 --out build/sim/cross_bias_su_head_xss`, 05:44 |
| ppp_bias | bias_su | x_ff_hot | tail 12.04 uA and vcmx 1.838 V (work tree), 11.97 uA and 1.827 V (committed) | met: starts | `signoff sim benches/blocks/bias.toml bias_su --corner x_ff_hot -j 1 --out build/sim/cross_bias_su_xff`, 05:44, and `signoff sim build/sim/time_frozen/bias_head.toml bias_su --corner x_ff_hot -j 1 --out build/sim/cross_bias_su_head_xff`, 05:45 |

## 4. Whole chip

The whole chip ran `loops` and `held` in state 1 at both crossings, with `--samples 0`,
from benches/crossings.toml, with the figures of the next table. The held deck was the one
of 21b0112, before the time cuts ("Bench times", section 3).

| bench | crossing | figures (schematic) | result | run |
|---|---|---|---|---|
| loops | x_ss_cold | lowest PM 62.8 deg (ppp_out's own loop with PHO open), summing-node CMFB 75.2 deg and 81.5 deg in the dead band, auto-zero loop 83.2 deg at 227.5 kHz, auto-zero-state CM loop 129.0 (NUL), 64.8 (SHT) and 64.7 deg (open), integrator CM loop 98.8 deg | met: every loop >= 45 deg (designed >= 50 deg) | `signoff sim benches/crossings.toml loops --corner x_ss_cold -j 1 --out build/sim/cross_loops_xss --samples 0`, 05:08 |
| loops | x_ff_hot | lowest PM 66.5 deg (ppp_out's own loop), CMFB 86.1 and 83.1 deg, auto-zero loop 82.6 deg at 113.5 kHz, auto-zero-state CM loop 147.2, 72.0 and 72.0 deg, integrator CM loop 110.3 deg | met: as above | `signoff sim benches/crossings.toml loops --corner x_ff_hot -j 1 --out build/sim/cross_loops_xff --samples 0`, 05:15 |
| held, state 1 | x_ss_cold | settle_us 14.3, pm_deg 85.0 (86.1 at 40 mV, 85.0 at 0 mV), loop UGF 118.6 kHz, bw_khz 102.0 | met: settling <= 100 us (60 designed), PM >= 50 deg (55), bandwidth >= 40 kHz (60) | `signoff sim benches/crossings.toml held --corner x_ss_cold -j 1 --out build/sim/cross_held_xss --samples 0 --at state=1`, 05:12 |
| held, state 1 | x_ff_hot | settle_us 26.1, pm_deg 84.9 (85.4, 84.9), loop UGF 56.1 kHz, bw_khz 61.4 | met: the three rows. Thin: bandwidth as read 2% above the designed 60 kHz, and the readout reads high | `signoff sim benches/crossings.toml held --corner x_ff_hot -j 1 --out build/sim/cross_held_xff --samples 0 --at state=1`, 05:15 |

The held post script reads bw_khz as the -3 dB point of |H| against its value at the
lowest bin of its 59 us window, about 17 kHz, not against the DC gain. That bin already
lies below the DC gain, so bw_khz reads high, and the margin over the designed 60 kHz at
x_ff_hot is not shown.

## 5. Misses

Three budgets are missed at a crossing. None of them is a locked row, and the fixes
named below are proposals.

- A_int at x_ss_cold. The integrator's DC gain falls with the supply, not with the
  crossing. It is 79.8 dB at ss_cold (3.0 V), 74.1 at x_ff_hot (3.0 V), 72.1 at tt
  (5.0 V), 64.7 at x_ss_cold (5.5 V) and 61.5 at the locked ff_hot (5.5 V), all on the
  committed cells (build/sim/cross_az_ac_head_tt, _ss_cold, _ff_hot, 05:47). The budget
  is thus missed at the locked ff_hot as well. The trend points at the output resistance
  of ppp_int's devices at the higher drain voltage, which was not checked device by
  device. A cascode, or a limit on their drain voltage as in the bias bank, would be the
  fix to try. With A_int at 64.7 dB, az_tran at x_ss_cold leaves a residual of
  -0.031 uV with nominal devices (section 3).
- The gm change with CM in the committed ppp_gm is +0.165% at the CM top at x_ss_cold,
  where the tail sits at 4.77 V, and -0.105% at CM 0 at x_ff_hot. These are the gain row's
  known causes, listed in signoff/pending. The work-tree version meets the budget at
  x_ff_hot (-0.0003% and +0.0004%). At x_ss_cold its gm_dc run found no operating point,
  so the redesign is not yet shown at that crossing.
- The tail current over the tail's span in ppp_bias. The committed bank moves by 0.27%
  (x_ss_cold) and 0.039% (x_ff_hot) from 1.0 V to VDD - 0.8 V. The work-tree bank meets the
  budget at x_ff_hot, and at x_ss_cold it moves by 0.039% at the CM top.

The main loop's UGF in held at x_ff_hot, 56.1 kHz, lies below the 60 kHz at 125 C that
ppp_out's budget asks for. ppp_out meets it on its own bench (89.7 kHz) against stand-in
stages of 150 uS, while the real stages give 94 uS at 125 C (gm_dc), so the shortfall
comes from the stages' gm at 125 C. The bandwidth row holds with 61.4 kHz as read
(section 4). A tail current that rises with temperature, or a smaller Miller capacitor in
ppp_out, would restore the margin.

## 6. Not covered

- az_tran ran at the crossings with nominal devices only, because the block
  configuration draws no mismatch. Its residuals there show the bench's floor on a
  symmetric schematic, not ppp_sw's charge matching under mismatch. Four mismatch draws
  made by hand at tt, on copies of the run deck in a separate clone of the repository,
  gave at most 0.23 uV. Until commit afd10ed the bench held IN and FBK open,
  so the stage's outputs never reached the loads and it read about 1e-19 A.
- Nothing in sections 3 to 5 was run on the extracted core.

## 7. In CI: signoff/crossings.toml

signoff/crossings.toml holds the two crossings as corners, the leaves as in
signoff/skylark_trio.toml with the extracted core, and rows of the project's own with the
specification's limits. `dem` runs at both input CMs with two mismatch samples at each
crossing (signoff runs no fewer than two), and `hloops` at ss, -40 C, 5.5 V, where the loop
gain is highest. The figures in the next table are from the clean-clone CI run of commit
a8ea04e (spec/table.md of that run, extracted core).

| row | crossing | worst | range | limit | status |
|---|---|---|---|---|---|
| offset_crossings | x_ff_hot, CM 0, sample 1 | +25.2 uV | -5.8 to +25.2 uV | +/-50 uV | met |
| gain_crossings | x_ff_hot, CM 0, sample 1 | -0.168% | -0.168 to +0.139% | +/-0.1% | not met |
| held_loops_pm_crossing | x_ss_cold | 60.5 deg | | >= 50 deg | met |
| held_loops_gm_crossing | x_ss_cold | 17.2 dB | | >= 10 dB | met |

The gain error is -0.168 to -0.041% at x_ff_hot and +0.122 to +0.139% at x_ss_cold, at
both CMs at the second. The dem runs' settled step averages give -0.121 and -0.118% at
x_ff_hot, CM 0, and +0.151 to +0.168% at x_ss_cold, with 0.025 to 0.046% of gain lost to
the boundary charge, so the stages' gm against CM sets the figure at both crossings. It
is listed in signoff/pending with the gain row.
