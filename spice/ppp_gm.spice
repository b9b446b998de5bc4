* ------------------------------------------------------------------------------
* ppp_gm.spice  Gm stage, PMOS-input folded cascode
* ------------------------------------------------------------------------------
.subckt ppp_gm VDD VSS gp gn tail op on cmc azp azn ibn ibp

* bias diodes
* XMND is long for mirror accuracy into the 0.3 V fold sinks.
XMND ibn ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Every mirror of pb is built of the same 2/1 finger, because narrow devices do not scale
* by W. L = 1 keeps Vsd_sat low at VDD 3.0 V.
XMPD pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* 0.6 V below the diode sets the load cascodes' gate (ibp), ~0.5 V of Vsd at every corner
XRPC pb ibp VSS sky130_fd_pr__res_high_po w=0.35 l=240

* input pair, weak inversion, wells on tail
* The pair's Vsd moves with CM (0.6 V to 3.8 V), and in this kit the slope factor moves
* with Vsd in a sense that turns over with the inversion level. W/L 1400 sits near the
* turning point (gm change about 0.04% at tt, against 0.29% for 800 and 0.10% for 2000).
* gp drains to fn, so gp up puts more current into op.
XMI1A fn gp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 nf=14 ad=108.7 as=108.7 pd=754.4 ps=754.4
XMI1B fn gp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 nf=14 ad=108.7 as=108.7 pd=754.4 ps=754.4
XMI2A fp gn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 nf=14 ad=108.7 as=108.7 pd=754.4 ps=754.4
XMI2B fp gn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 nf=14 ad=108.7 as=108.7 pd=754.4 ps=754.4

* auxiliary nulling pair, 3 uA tail
* 100 kOhm a side sets gm_aux to about 7 uS (4.5 uS at ss, -40 C) and the nulling range
* to about 20 mV. R is kept small so that the tail stays saturated at VDD 3.0 V, ss,
* -40 C with an aux gate at 1.05 V.
XMAT at pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 nf=6 ad=2.03 as=2.03 pd=16.03 ps=16.03
XRA1 at sa1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRA2 at sa2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMA1 fn azp sa1 at sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XMA2 fp azn sa2 at sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45

* fold sinks, 12.5 uA (pair 6, aux 1.5, cascode 5)
XMSP fp ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMSN fn ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* regulated NMOS cascodes, 5 uA
XMCP op gbp fp VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMCN on gbn fn VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87

* fold-node reference vr, about 0.23 V
* vr is kept low because at ff, 125 C and CM 0 the pair's Vsd is only 0.6 V - vr, where
* gm's slope with Vsd is steepest.
XMVR vr pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XRVR vr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=170

* boosters, 1 uA tails
* Their wells are on VDD, so that body effect lifts the sources (~1.5 V) above the
* cascode gate (~1.1 V). The mirror's diode is on the vr side, so fp up pulls gbp down,
* because the cascode's source follows its gate. CBP and CBN set the loop's dominant pole.
XBTP btp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XB1P gbp fp btp VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2P bdp vr btp VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBNDP bdp bdp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNOP gbp bdp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBP gbp VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XBTN btn pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XB1N gbn fn btn VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2N bdn vr btn VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBNDN bdn bdn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNON gbn bdn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBN gbn VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* PMOS cascoded loads, 5 uA
XMLP lp cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLN ln cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMKP op ibp lp VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMKN on ibp ln VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output capacitors, 0.5 pF each
* They bound the stage-CM loop's crossover when the outputs carry nothing else (SHT, and
* open between NUL and AMP), where the junctions alone put it near the pole at cmi
* (design review F2). In AMP they add little to ppp_out's 24 pF on X1/X2.
XCOP op VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCON on VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends ppp_gm
