* ppp_sw: one Gm stage's 5 V transmission gates (g5v0d10v5 NMOS + PMOS)
*
* Ports (doc/blocks.md): VDD VSS inp inn fb ref gp gn op on xp xn ip in cmc cmx cmi,
*   in_h in_hb fbk_h fbk_hb azi_h azi_hb azf_h azf_hb amp_h amp_hb sht_h sht_hb nul_h nul_hb
* Gate side:   IN gp-inp, gn-inn; FBK gp-fb, gn-ref; AZI gp-inn, gn-inn; AZF gp-ref, gn-ref.
* Output side: AMP op-mp, on-mn, cmc-cmx; not AMP cmc-cmi; SHT op-on; NUL op-ip, on-in;
*   behind AMP, IN joins mp-xp, mn-xn (straight) and FBK joins mp-xn, mn-xp (crossed).
* The feedback stage takes its gates the right way round (FB on gp) and its outputs crossed,
* so that the stage's own error, at its gates (residual offset) or at its outputs (residual
* current), enters the loop with one sign as the input stage and the other as the feedback
* stage. Each stage works twice as each, so the DEM cycle cancels its residual down to the
* difference between its two auto-zeros (architecture, budgets of the rows, offset). With
* both roles straight, the residuals of the two working stages added at X in every step.
* The crossing is selected by the gate-side phases, which are closed all the while AMP is,
* except that a leaving stage's IN or FBK opens one half tick before its AMP: the sequencer
* closes its SHT at that same half tick, so that its outputs never float.
* Every switch is a transmission gate: NMOS gate on p_h, PMOS gate on p_hb (for the cmi
* select, NMOS on amp_hb and PMOS on amp_h). Both halves of a gate have the same W and L,
* so that the channel and overlap charges of the complementary edges cancel to first
* order; every switch on a side has the same size, so that the charge per edge matches
* on gp/gn and on op/on. No DC path to inp/inn: only channels and junctions touch them.
* Gate side: W/L 2/0.5 (~10 kOhm at mid-rail, against ~1 pF of pair gate: 10 ns, while
*   its charge, ~3 fF a device, stays small next to the pair's gate capacitance).
* Output side: W/L 1/0.5 (the nodes are ~100 MOhm; ~20 kOhm, or two in series, is ample).
*
.subckt ppp_sw VDD VSS inp inn fb ref gp gn op on xp xn ip in cmc cmx cmi
+ in_h in_hb fbk_h fbk_hb azi_h azi_hb azf_h azf_hb amp_h amp_hb sht_h sht_hb nul_h nul_hb
* ---- gate side ----
* IN
XNINP gp in_h inp VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPINP gp in_hb inp VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNINN gn in_h inn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPINN gn in_hb inn VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* FBK (gp to fb, gn to ref: the outputs are crossed in this role)
XNFBP gp fbk_h fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFBP gp fbk_hb fb VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFBN gn fbk_h ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFBN gn fbk_hb ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* AZI: both gates to inn
XNAIP gp azi_h inn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIP gp azi_hb inn VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAIN gn azi_h inn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIN gn azi_hb inn VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* AZF: both gates to ref
XNAFP gp azf_h ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAFP gp azf_hb ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAFN gn azf_h ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAFN gn azf_hb ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- output side ----
* AMP: the outputs to mp/mn
XNAMP op amp_h mp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAMP op amp_hb mp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAMN on amp_h mn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAMN on amp_hb mn VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* straight (input role, on IN): mp-xp, mn-xn
XNSTP mp in_h xp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSTP mp in_hb xp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSTN mn in_h xn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSTN mn in_hb xn VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* crossed (feedback role, on FBK): mp-xn, mn-xp
XNCRP mp fbk_h xn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCRP mp fbk_hb xn VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCRN mn fbk_h xp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCRN mn fbk_hb xp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cmc select: cmx in AMP, cmi otherwise
XNCMX cmc amp_h cmx VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCMX cmc amp_hb cmx VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCMI cmc amp_hb cmi VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCMI cmc amp_h cmi VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SHT
XNSHT op sht_h on VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSHT op sht_hb on VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NUL
XNNLP op nul_h ip VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNLP op nul_hb ip VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNNLN on nul_h in VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNLN on nul_hb in VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ppp_sw
