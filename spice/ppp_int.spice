* ppp_int: auto-zero integrator of one Gm stage (fully differential Miller integrator)
*
* Ports (doc/blocks.md): VDD VSS ip in azp azn sop son cmi vcmx vcmaz ibn ibp
*   current into ip drives azp down, into in drives azn down (C_AZ from azp to ip, azn to in)
*   output CM of azp/azn held at vcmaz (~0.8 V, the aux pair's gate level, F7)
*   CM of sop/son (the stage's op/on, stage side of NUL) above vcmx: cmi up (F2)
*   ibn: 2.5 uA flows in (NMOS diode XND, through XRNC whose top, node ibn, is the NMOS
*        cascode bias); ibp: 2.5 uA flows out (PMOS diode XPD, through XRPC whose foot,
*        node ibp, is the PMOS cascode bias)
*
* OTA: NMOS-input folded cascode (inputs sit at the stage outputs' CM, 1.5 V, which an NMOS
* pair takes at VDD 3.0 V; the outputs sit at 0.8 V, which the folded cascode reaches).
* A_int = gm x Rout(cascodes), 73 dB at tt (63 dB at ff_hot: short of 70). OTA output CM:
* PMOS differential-difference pair (gates at 0.8 V) into an NMOS diode that is a replica of
* the output sinks. Stage CM sense: degenerated NMOS differential-difference pairs (gates
* at 1.5 V) into a cascoded PMOS diode at cmi, a 1:2.86 replica of the stage's load source
* (XMLP in ppp_gm); see the section below for the loop's phase margin and range.
* Currents from VDD: ibp 2.5, fold sources 2 x 6.0, output CMFB 1.0, CM sense 3.0 =
* 18.5 uA, plus ibn 2.5 uA from ppp_bias: 21 uA, over the 10 uA budget (the OTA must out-
* drive the aux pair's full current to recover from its rails, and the CM sense's range
* needs 3 uA; see below).
*
.subckt ppp_int VDD VSS ip in azp azn sop son cmi vcmx vcmaz ibn ibp

* ---- bias ----
* NMOS reference: 2.5 uA, 5 fingers of 2/2 (Vgs ~ 0.85 V); every mirror of nbi is made
* of the same 2/2 finger (0.5 uA each), since narrow devices do not scale by W; 80 kOhm above it: cascode gate ~ +0.2 V
XND nbi nbi VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XRNC ibn nbi VSS sky130_fd_pr__res_high_po w=0.35 l=80
* PMOS reference: 2.5 uA, 5 fingers of 2/2 (0.5 uA a finger, as every mirror of pbi); 160 kOhm below it: PMOS cascode gate ~ -0.4 V
XPD pbi pbi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XRPC pbi ibp VSS sky130_fd_pr__res_high_po w=0.35 l=160

* ---- OTA input pair: 6 uA tail (2.4 x ibn), W/L 20/1 in weak inversion ----
* The tail sets how much output current the integrator has: in NUL the stage's offset
* current (gm x Vos, 0.6 uA at 5 mV) and the aux pair's swing flow through C_AZ into the
* OTA's output, and the charge the stage outputs gather in the 312 ns between SHT and NUL
* lands on ip/in as a step. With a 1.5 uA tail (0.75 uA a side) the OTA slewed, azp followed
* ip through C_AZ, the aux pair pushed the outputs further (positive feedback through C_AZ)
* and the integrator ran to its rails (az_tran, tt: residual -23 mV). With a 3 uA tail the
* OTA delivered +/-1.5 uA a side, no more than the aux pair's fully steered current
* (+/-1.5 uA a side of its 3 uA tail): started from the rails (the whole circuit's first
* auto-zero, after an operating point that leaves the held integrators anywhere), the loop
* never regained control and cycled between the rails (dem, tt). 6 uA gives 2x margin.
XNT ta nbi VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 nf=12 ad=2.03 as=2.03 pd=24.03 ps=24.03
* ip up -> more current out of fa -> less down the azp cascode -> azp down
XI1 fa ip ta VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XI2 fb in ta VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87

* ---- fold: PMOS sources 6 uA (2.4 x ibp), PMOS cascodes (gate ibp) ----
XPT1 fa pbi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=12 ad=2.03 as=2.03 pd=24.03 ps=24.03
XPT2 fb pbi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=12 ad=2.03 as=2.03 pd=24.03 ps=24.03
XPC1 azp ibp fa VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC2 azn ibp fb VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- output sinks: 3 uA, gate cmfb (12 fingers of 2/2 against the replica diode XEY's
* 2 fingers at 0.25 uA each), NMOS cascodes ----
XNC1 azp ibn na1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNC2 azn ibn na2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNS1 na1 cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 nf=12 ad=2.03 as=2.03 pd=24.03 ps=24.03
XNS2 na2 cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 nf=12 ad=2.03 as=2.03 pd=24.03 ps=24.03

* ---- integrating capacitors C_AZ ~ 6 pF (cap_mim_m3_1, 55 x 55 um) ----
XCAZP ip azp sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCAZN in azn sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* ---- output CM loop: PMOS DD pairs (azp|azn vs vcmaz), 0.5 uA tails (0.2 x ibp) ----
* CM up -> vcmaz devices take more -> ey up -> sinks pull harder -> CM down
XCT1 c1 pbi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT2 c2 pbi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1 ex azp c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2 cmfb vcmaz c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ3 ex azn c2 c2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ4 cmfb vcmaz c2 c2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEY cmfb cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XEX ex ex VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- stage CM sense: NMOS DD pairs (sop|son vs vcmx), 1.5 uA tails (0.6 x ibn), each
* device degenerated by 100 kOhm, into a cascoded PMOS diode at cmi that is a 1:2.86
* replica of the stage's load source (F2).
* Loop: cmi -> cmc -> loads -> op/on -> sense -> cmi. It is an integrator at op/on
* (~100 MOhm, C_node ~ 0.55 pF with ppp_gm's output capacitors) times the pole at cmi
* (g_cmi / C_cmi). Crossover w_c = A_s gm_L / C_node, with A_s = G_s / g_cmi (G_s = one
* degenerated sense device, 1/(1/18 uS + 100 kOhm) ~ 6 uS; g_cmi ~ 13 uS, the replica's
* gm; gm_L ~ 36 uS). The crossover must sit well below the cmi pole whatever loads the
* outputs (~0.55 pF in SHT and open; C_AZ behind the ~20 kOhm NUL switch in NUL), so cmi is
* kept fast (C_cmi ~ 2 load gates + a small replica, ~0.1 pF: pole ~ 20 MHz) and the sense
* gain small (A_s ~ 0.5: crossover ~ 5 MHz). The static CM error is the replica's Vgs error
* over A_s, ~2 x a few mV.
* Range: with no fixed current in the diode, cmi spans loads of 0 to 2 x 4.3 uA, more than
* the 6.5 uA the fold sinks draw when the aux pair is cut off (integrator output railed
* high). A fixed 1 uA sink in the diode plus 2 x 1 uA tails capped the loads at 6 uA and
* held a false state at ss_cold: outputs at 0.15 V, the integrator's NMOS input pair off,
* its outputs at 2.7 V, aux pair off (the failure seen by the previous az_tran).
* CM of sop/son up -> vcmx devices take less -> diode carries less -> cmi up
XST1 s1 nbi VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XST2 s2 nbi VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS1 dx sop e1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 cmi vcmx e2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 dx son e3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4 cmi vcmx e4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS1 e1 s1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRS2 e2 s1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRS3 e3 s2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRS4 e4 s2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
* replica of the load source (XMLP 10/2 under its 10/1 cascode, ~4.3 uA): 3.5/2 under a
* 3.5/1 cascode at the balanced 1.5 uA. The cascode's gate is this block's ibp
* (~VDD - 1.65 V), so the replica's Vsd (~0.4 V) is the load's: a plain diode (Vsd = Vsg
* ~ 1.2 V) carried 13 % more than its share at the load's gate voltage and left the stage
* CM 31 mV (tt) to 70 mV (ss_cold) low
XDY dyc cmi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDYC cmi ibp dyc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the sop/son halves end in a diode of the same kind, so that both sides of each pair see
* about the same Vds
XDX dx dx VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
.ends ppp_int
