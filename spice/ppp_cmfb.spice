* ------------------------------------------------------------------------------
* ppp_cmfb.spice  common-mode feedback of the summing nodes
* ------------------------------------------------------------------------------
* The X nodes carry about 25 pF with PHO closed and about 1 pF with PHO open, so the
* loop's UGF moves 25 times between the two (about 175 kHz and 6 MHz at tt). The output
* node is kept fast for the open case, and rg with Cg makes the stage a PI controller
* that holds the X CM at vcmx over the whole cmc range.
.subckt ppp_cmfb VDD VSS xp xn vcmx cmx ibn ibp

* bias and tails, 2.5 uA each
XMbn ibn ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1 t1 ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 t2 ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ibp is not used here. It ends in a diode so that its line is defined.
XMbp ibp ibp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential-difference input, 10/1 near weak inversion
XM1a d1 xp t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1b cmx vcmx t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2a d1 xn t2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2b cmx vcmx t2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads md1 and ml, alike for the DC mirror
XMd1 d1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl cmx g VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cg 6.0 pF makes ml a diode above about 40 kHz, so cmx sits at 1/gm_ml (pole ~15 MHz)
XCg g cmx sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
* rg 0.69 MOhm in 7 units, zero at 1/(2 pi rg Cg) ~ 38 kHz
XRg1 d1 r1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg7 r6 g VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends ppp_cmfb
