# skylark-trio: blocks, ports and levels

skylark-trio is built from eight leaf cells, assembled in three levels up to the hard
block. The leaves meet at the ports and levels given here. Where a size is not routine,
its reason is given beside the device in the leaf's own netlist in spice/.

## 1. Conventions

The supplies are VDD at 3.0 to 5.5 V, VSS at 0 V (one substrate net) and DVDD at 1.62 to
1.98 V.

The devices are the kit's, as the next table lists. Every MOS carries ad, as, pd and ps
from its fingers, for nf fingers of width w with a diffusion 0.29 um long between gates and
ends of 0.29 um. No m= is put on a subcircuit of our own, and the instance is repeated
instead.

| device | terminals | parameters |
|---|---|---|
| sky130_fd_pr__pfet_g5v0d10v5, nfet_g5v0d10v5 | d g s b | w, l in um |
| sky130_fd_pr__res_high_po | r0 r1 b | w, l in um |
| sky130_fd_pr__cap_mim_m3_1 | c0 c1 | w, l in um, about 2 fF/um2 |

The bias currents come from ppp_bias, 2.5 uA nominal each from IBIAS = 5 uA, on the two
kinds of port in the next table.

| port | current at the port | fed in ppp_bias by | ended in the block by |
|---|---|---|---|
| `ibn` | 2.5 uA flows into the block | a cascoded PMOS mirror | an NMOS diode to VSS, which the block mirrors |
| `ibp` | 2.5 uA flows out of the block | a cascoded NMOS mirror | a PMOS diode at VDD, which the block mirrors |

ppp_bias also gives two reference voltages, which drive gate loads only. `vcmx`, about
1.5 V, is the common mode of X1/X2 and of every Gm stage's outputs. `vcmaz`, about 0.8 V,
is the integrators' output common mode (the aux-pair gate level).

A 5 V switch control `p` comes from one ppp_ls as the pair `p_h` (true, high = switch
closed) and `p_hb` (complement). The 1.8 V phases are the sequencer's, named `p`.

## 2. Phases

For stage s in a, b and c the phases are in_s, fbk_s, azi_s, azf_s, amp_s, sht_s and
nul_s, and pho and phd are global. The sequencer's two vectors are ordered as the next
table gives, most significant bit first.

| vector | bits | order |
|---|---|---|
| output | 24 | sync pho phd in_a fbk_a azi_a azf_a amp_a sht_a nul_a in_b ... nul_b in_c ... nul_c |
| input | 6 | clk rst_n test ts2 ts1 ts0 |

## 3. Leaves

The leaves' ports and the sense of each are given in the next table.

| cell | ports | sense |
|---|---|---|
| ppp_gm | VDD VSS gp gn tail op on cmc azp azn ibn ibp | v(gp)-v(gn) up: v(op)-v(on) up (current into op). v(azp)-v(azn) up: v(op)-v(on) up. cmc up: CM of op/on down. tail: the input pair's common source and n-well, fed 12 uA by ppp_bias. |
| ppp_sw | VDD VSS inp inn fb ref gp gn op on xp xn ip in cmc cmx cmi, then in_h in_hb fbk_h fbk_hb azi_h azi_hb azf_h azf_hb amp_h amp_hb sht_h sht_hb nul_h nul_hb | IN: gp-inp, gn-inn. FBK: gp-fb, gn-ref. AZI: gp-inn, gn-inn. AZF: gp-ref, gn-ref. AMP: op-mp, on-mn, cmc-cmx; then IN: mp-xp, mn-xn (straight), FBK: mp-xn, mn-xp (crossed). not AMP: cmc-cmi. SHT: op-on. NUL: op-ip, on-in. Always off: two NMOS ref-inp (leakage balance). |
| ppp_int | VDD VSS ip in azp azn sop son cmi vcmx vcmaz ibn ibp | Miller integrator: current into ip drives azp down, into in drives azn down; output CM held at vcmaz. CM sense of sop/son (the stage's op/on) drives cmi so that their CM sits at vcmx (CM high: cmi up). |
| ppp_cmfb | VDD VSS xp xn vcmx cmx ibn ibp | CM of xp/xn above vcmx: cmx up. Drives the cmc of the two working stages. |
| ppp_out | VDD VSS xp xn out pho_h pho_hb phd_h phd_hb ibn ibp | PHO: its inputs (the Miller nodes) to xp/xn; PHD: xp-xn. v(xp)-v(xn) up: OUT up. |
| ppp_div | out fb ref VSS | 9 units OUT-FB, 1 unit FB-REF, dummies at both ends; body on VSS. |
| ppp_ls | DVDD VDD VSS a y yb | a (1.8 V logic) high: y at VDD, yb at VSS. |
| ppp_bias | see spice/ppp_bias.spice | IBIAS in; tails, ibn/ibp lines, vcmx, vcmaz out. |

The input stage takes (gp, gn) = (INP, INN) with its outputs straight, and the feedback
stage takes (FB, REF) with its outputs crossed. The summed current into X1 is therefore
gm(INP-INN) - gm(FB-REF). ppp_out makes OUT rise with X1-X2, and the divider closes the
loop with FB-REF = (OUT-REF)/10, so FB-REF = INP-INN.

A stage's own error (its residual offset after auto-zero, or a residual output current)
enters with one sign in the input role and with the other in the feedback role. Each stage
takes each role for two steps of the cycle, so the cycle's average cancels the error down
to the difference between the stage's two auto-zeros. The first cut had the feedback stage
straight with its gates swapped (REF, FB), and its residual then added to the input
stage's in every step (Design failures, "dem with mismatch").

## 4. Levels

The leaves are assembled in the three levels of the next table. Estimated wire loads are
capacitors named cw_* in the level above each leaf.

| level | contains |
|---|---|
| ppp_core | three ppp_gm with their ppp_sw (the block to be drawn) |
| ppp_analog | ppp_core, three ppp_int, ppp_cmfb, ppp_out, ppp_div, 23 ppp_ls (one a phase, SYNC is not shifted) and ppp_bias, with 1.8 V phase inputs |
| skylark_trio | ppp_analog, the sequencer in d_cosim behind XSPICE bridges with real edges, and the kit's 1.8 V buffers (sky130_fd_sc_hd__buf_*) on every phase and on SYNC |

The ports of the two upper levels are given in the next table. ppp_analog brings out FB
(the divider's tap) and FBS (the feedback stage's sense input) apart, so that the held
bench can inject its loop-gain step in series at the tap, and skylark_trio joins them.

| level | ports |
|---|---|
| ppp_analog | VDD VSS DVDD IBIAS INP INN FB FBS REF OUT, then the 23 1.8 V phases in the sequencer's vector order: pho phd in_a fbk_a azi_a azf_a amp_a sht_a nul_a in_b fbk_b azi_b azf_b amp_b sht_b nul_b in_c fbk_c azi_c azf_c amp_c sht_c nul_c |
| skylark_trio | VDD VSS DVDD IBIAS INP INN FB REF OUT CLK RST_N TEST TS2 TS1 TS0 SYNC |

cmc is the gate of each Gm stage's PMOS load sources, near VDD - 1.2 V. ppp_cmfb and
ppp_int drive it over VDD - 2.0 V to VDD - 0.6 V into gate loads only.
