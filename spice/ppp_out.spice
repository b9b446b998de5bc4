* ------------------------------------------------------------------------------
* ppp_out.spice  output stage, nested Miller with class-AB output
* ------------------------------------------------------------------------------
.subckt ppp_out VDD VSS xp xn out pho_h pho_hb phd_h phd_hb ibn ibp
* PHO, X side to the Miller nodes
* In series with a current-driven node, their ~10 kOhm does not enter the loop gain.
XSpn xp pho_h mp VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSpp xp pho_hb mp VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSnn xn pho_h mn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSnp xn pho_hb mn VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHD, xp-xn short on the X side
XSdn xp phd_h xn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSdp xp phd_hb xn VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outer Miller Cm1 (OUT to mn) and its equal Cx (mp to VSS), 24 pF each
* Both sit on this side of PHO, so that with PHO open the isolated nodes are the Miller
* nodes and OUT holds (design review F1). The Gm stages are the first stage, and the loop
* UGF is 0.1 x 150 uS / (2 pi 24 pF) = 99 kHz at the stand-in gm.
XCm1a mn out sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCm1b mn out sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCm1c mn out sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCm1d mn out sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCxa mp VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCxb mp VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCxc mp VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCxd mp VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6

* inner Miller Cm2 (OUT to a), 3.0 pF
* gm2 / (2 pi Cm2) ~ 1.3 MHz keeps the inner poles well above the loop UGF, and the
* held follower (PHO open) at ~62 deg (bench out_held).
XCm2 a out sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* bias diodes, long for mirror accuracy from VDD 3 to 5.5 V
XMbn ibn ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbp ibp ibp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, NMOS pair, 2.5 uA tail
* Pair and mirror are large for offset, because this offset is the same in every DEM
* state and reaches the input divided only by the Gm stages' gain.
XMt tl ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 a mp tl VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 dd mn tl VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror load, diode on the mn side (mp up pulls a down and OUT up)
XM3 dd dd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 a dd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* class-AB output
* XMpr is a 1/4 replica of XMpo. Its current i2 is mirrored into b and taken from
* ib = 5 uA, and the rest is mirrored 4 times into XMno. At no load the loop holds
* 4 i2 = 4 (ib - i2), so Iq = 2 ib = 10 uA whatever the corner.
XMpo out a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMpr d1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnd1 d1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMns b d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ib, twice the ibp diode
XMib b ibp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnb b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sinks up to 4 ib = 20 uA, saturated down to OUT = REF - 0.5 V
XMno out b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends ppp_out
