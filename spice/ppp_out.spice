* ppp_out: output stage of skylark-trio. Two stages inside (NMOS pair with mirror load,
* then a class-AB common-source pair), nested-Miller compensated with the Gm stages as the
* first stage: the outer Miller capacitor Cm1 runs from OUT to the inverting Miller node mn,
* an equal capacitor Cx from mp to VSS, the inner Miller Cm2 from OUT to the pair's output a.
* PHO (transmission gates) joins X1/X2 (xp/xn) to the Miller nodes mp/mn; Cm1 and Cx sit on
* this side of PHO, so with PHO open the isolated nodes are the Miller nodes and OUT holds
* (design review F1). PHD shorts xp-xn on the X side. Sense: v(xp)-v(xn) up: OUT up.
*
* Loop: UGF = beta*gm_fb/(2 pi Cm1) = 0.1*150u/(2 pi 24p) = 99 kHz at the stand-in gm.
* Class AB: node a drives the output PMOS mp_o and its 1/4 replica mp_r; the replica's
* current i2 is mirrored (mn_d1 -> mn_s) and taken from ib = 5 uA at node b, whose rest
* (ib - i2) is mirrored x4 into the output NMOS mn_o. The loop holds OUT, so at no load
*   4*i2 = 4*(ib - i2)  ->  i2 = ib/2, Iq = 2*ib = 10 uA,
* a quiescent current set by device ratios and ibp, whatever the corner. Sourcing is
* limited only by node a, sinking by 4*ib = 20 uA (the divider needs 5 uA at REF-0.5 V).
* Supply: ibp diode 2.5 + ib 5 + i2 2.5 + Iq 10 + tail 2.5 = 22.5 uA (+ divider 0 to 5 uA).
* Diffusions: nf = 1, ad = as = 0.29*w, pd = ps = 2*w + 0.58 (um).
.subckt ppp_out VDD VSS xp xn out pho_h pho_hb phd_h phd_hb ibn ibp
* --- PHO: X side to the Miller nodes. 2/0.5 gates: ~10 kOhm at 3 V; in series with a
* current-driven node, their resistance does not enter the loop gain.
XSpn xp pho_h mp VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSpp xp pho_hb mp VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSnn xn pho_h mn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSnp xn pho_hb mn VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- PHD: xp-xn short on the X side, same gates.
XSdn xp phd_h xn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSdp xp phd_hb xn VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- Outer Miller Cm1 (OUT to mn) and its equal Cx (mp to VSS): 4 x 6.0 pF each
* (2 fF/um2 x 54.75^2 um2); bottom plate (c1) on the low-impedance side.
XCm1a mn out sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCm1b mn out sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCm1c mn out sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCm1d mn out sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCxa mp VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCxb mp VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCxc mp VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCxd mp VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
* --- Inner Miller Cm2 (OUT to a), 3.0 pF: gm2/(2 pi Cm2) ~ 1.3 MHz keeps the inner pair of
* poles well above the 100 kHz loop UGF, and the held (PHO open) follower at ~62 deg
* (bench out_held).
XCm2 a out sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
* --- Bias: ibn (2.5 uA in) to an NMOS diode; ibp (2.5 uA out) from a PMOS diode. L = 4 / 2
* for mirror accuracy at VDD 3 to 5.5 V.
XMbn ibn ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbp ibp ibp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- Second stage: NMOS pair (input CM 1.5 V leaves the tail ~0.6 V at ss_cold),
* 1.25 uA a side, W/L = 20/2 near weak inversion (gm ~ 25 uS); tail 2.5 uA (1:1 of ibn).
* Pair and mirror are large (40 and 32 um2) for offset: the stage's offset reaches the
* input divided by the Gm stages' gain, and it is the same for every DEM state.
XMt tl ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 a mp tl VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 dd mn tl VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror load: diode on the mn side, output a on the mp side (mp up: a down: OUT up)
XM3 dd dd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 a dd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- Class-AB output. mp_o W/L = 16 (10 uA near the mirror's Vsg at W/L = 2, 1.25 uA),
* mp_r W/L = 4 (2.5 uA); their ratio 4 is what sets Iq, not the match to M3.
XMpo out a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMpr d1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnd1 d1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMns b d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ib = 5 uA into b: 2 x the ibp diode
XMib b ibp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnb b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mn_o = 4 x mn_b: sinks up to 20 uA; Vds >= 0.5 V at OUT = REF-0.5 V keeps it saturated
XMno out b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends ppp_out
