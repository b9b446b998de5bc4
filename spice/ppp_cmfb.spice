* ppp_cmfb: summing-node common-mode feedback of skylark-trio. A differential-difference
* pair (xp against vcmx, xn against vcmx, drains crossed) compares the CM of X1/X2 with
* vcmx; output cmx drives the cmc gates (PMOS load sources) of the two working Gm stages.
* Sense: CM of xp/xn above vcmx: cmx up (less load current: CM down).
*
* The X nodes see ~25 pF with PHO closed (Cm1, Cx of ppp_out) but ~1 pF with PHO open, so
* the CM loop's UGF moves 25x between the two. The output node is kept fast: its load ml
* is diode-connected at high frequency through Cg, so cmx sits at 1/gm_ml (~35 uS; pole
* ~15 MHz with ~0.35 pF of cmc gates), and the high-frequency CM gain gm_n/gm_ml ~ 0.7
* through the stages' 2 x 20 uS of cmc transconductance gives, at typical:
*   UGF ~ 175 kHz with PHO closed (clears the 100 kHz main loop), PM ~ 68 deg;
*   UGF ~ 6 MHz with PHO open (below the cmx pole), PM ~ 71 deg.
* With 2 x 40 uS (ppp_gm's loads may give that) the UGFs double and PM falls to ~57 deg
* (PHO open): bench cmfb_ac, parameter gcmc.
* At DC, rg ties ml's gate to the diode md1: ml mirrors md1 and the stage is a high-gain
* OTA, so the X CM sits at vcmx whatever cmc level the Gm stages need (a PI controller;
* zero at 1/(2 pi rg Cg) = 1/(2 pi 0.69M 6p) ~ 38 kHz). X CM error over the contract's
* cmc range (VDD-2.0 to VDD-0.6 V): within +/-9 mV.
* Supply: 2 x 2.5 uA tails (from ibn) + the ibp diode 2.5 uA.
* Diffusions: nf = 1, ad = as = 0.29*w, pd = ps = 2*w + 0.58 (um).
.subckt ppp_cmfb VDD VSS xp xn vcmx cmx ibn ibp
* --- Bias: ibn (2.5 uA in) to an NMOS diode; the two tails 1:1.
XMbn ibn ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1 t1 ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 t2 ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ibp (2.5 uA out) is not needed here: it ends in a PMOS diode so that its line is defined.
XMbp ibp ibp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- Differential-difference input: W/L = 10/1 near weak inversion, 1.25 uA each
* (gm ~ 25 uS); X-gated drains to d1, vcmx-gated drains to cmx.
XM1a d1 xp t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1b cmx vcmx t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2a d1 xn t2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2b cmx vcmx t2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* --- Loads: diode md1 (2.5 uA; W/L = 8/1, Vsg ~ 1.05 V at tt) and ml, alike for the DC mirror.
XMd1 d1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl cmx g VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cg 6.0 pF (2 fF/um2 x 54.75^2): ml diode-connected above ~40 kHz (Cg >> Cgs of ml)
XCg g cmx sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
* rg ~ 0.69 MOhm: 7 x res_high_po 0.35 x 100 um (~99 kOhm each)
XRg1 d1 r1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRg7 r6 g VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends ppp_cmfb
