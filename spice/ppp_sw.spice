* ------------------------------------------------------------------------------
* ppp_sw.spice  5 V transmission gates of one Gm stage
* ------------------------------------------------------------------------------
* Both halves of every gate have the same W and L, and every switch on a side the same
* size, so that the charge of the complementary edges cancels and matches on gp/gn and
* on op/on. Only channels and junctions touch inp and inn.
.subckt ppp_sw VDD VSS inp inn fb ref gp gn op on xp xn ip in cmc cmx cmi
+ in_h in_hb fbk_h fbk_hb azi_h azi_hb azf_h azf_hb amp_h amp_hb sht_h sht_hb nul_h nul_hb

* ==============================================================================
* Gate side
* ==============================================================================
* 2/0.5 gives about 10 kOhm, so 10 ns against the pair's 1 pF of gate, and its charge
* of about 3 fF a device stays small next to that.

* IN
XNINP gp in_h inp VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPINP gp in_hb inp VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNINN gn in_h inn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPINN gn in_hb inn VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FBK, outputs crossed in this role
XNFBP gp fbk_h fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFBP gp fbk_hb fb VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFBN gn fbk_h ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFBN gn fbk_hb ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AZI, both gates to inn
XNAIP gp azi_h inn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIP gp azi_hb inn VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAIN gn azi_h inn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIN gn azi_hb inn VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leakage balance on inp, held off
* At 125 C each off NMOS on the gate side leaks about 0.5 nA from a gate at REF or FB
* into the input it faces. Over a DEM cycle inn faces five more of them than inp, so
* two a stage from ref give inp about the same. They touch neither gate nor FB.
XNLB1 ref VSS inp VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLB2 ref VSS inp VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AZF, both gates to ref
XNAFP gp azf_h ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAFP gp azf_hb ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAFN gn azf_h ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAFN gn azf_hb ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* Output side
* ==============================================================================
* 1/0.5 gives about 20 kOhm, which is ample on nodes of about 100 MOhm.

* AMP, outputs to mp/mn
XNAMP op amp_h mp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAMP op amp_hb mp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAMN on amp_h mn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAMN on amp_hb mn VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* straight, input role on IN
* A leaving stage's IN or FBK opens a half tick before its AMP. The sequencer closes its
* SHT on that half tick, so that the outputs never float.
XNSTP mp in_h xp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSTP mp in_hb xp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSTN mn in_h xn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSTN mn in_hb xn VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* crossed, feedback role on FBK
XNCRP mp fbk_h xn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCRP mp fbk_hb xn VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCRN mn fbk_h xp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCRN mn fbk_hb xp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cmc select, cmx in AMP and cmi otherwise (NMOS of cmi on amp_hb)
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
