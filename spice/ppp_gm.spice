* ppp_gm: one Gm stage of skylark-trio (PMOS-input folded cascode in weak inversion)
*
* Ports (doc/blocks.md): VDD VSS gp gn tail op on cmc azp azn ibn ibp
*   v(gp)-v(gn) up   -> current into op up (v(op)-v(on) up)
*   v(azp)-v(azn) up -> v(op)-v(on) up
*   cmc up           -> CM of op/on down (gate of the PMOS load sources, ~VDD-1.2 V)
*   tail             -> common source AND n-well of the input pair, 12 uA from ppp_bias
*   ibn              -> 2.5 uA flows in, ends in the NMOS diode XMND
*   ibp              -> 2.5 uA flows out, fed from the PMOS diode XMPD (with a series
*                       resistor whose foot, the ibp node itself, is the PMOS cascode bias)
*
* Topology: input pair XMI1/XMI2 drains fold into the low nodes fp/fn (~0.3 V, set by
* vr); NMOS sinks XMSP/XMSN; NMOS cascodes XMCP/XMCN regulated by PMOS-input boosters
* (one per side) that hold fp/fn at vr; PMOS cascoded loads (gate cmc); degenerated
* auxiliary nulling pair XMA1/XMA2 with its own tail XMAT into fp/fn.
* Currents (nominal): pair 2x6 uA (tail, from ppp_bias), aux 3 uA, loads 2x5 uA,
* boosters 2x1 uA, vr 1 uA, ibp 2.5 uA: 30.5 uA from VDD, plus ibn 2.5 uA from ppp_bias.
*
.subckt ppp_gm VDD VSS gp gn tail op on cmc azp azn ibn ibp

* ---- bias: NMOS reference diode (ibn) and PMOS reference diode (ibp) ----
* 2.5 uA; W/L 10/4 keeps Vgs near 0.9 V, L=4 for mirror accuracy into the 0.3 V fold sinks
XMND ibn ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2.5 uA PMOS diode, 5 fingers of 2/1 (low Vsd_sat for the mirrors at VDD 3.0 V); its gate pb
* (every mirror of pb is made of the same 2/1 finger: narrow devices do not scale by W)
* feeds every PMOS mirror (aux tail, boosters, vr), all at L=1
XMPD pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* 240 kOhm x 2.5 uA = 0.6 V below the diode: the PMOS load cascode gate (node ibp) leaves
* the load source ~0.5 V of Vsd at every corner
XRPC pb ibp VSS sky130_fd_pr__res_high_po w=0.35 l=240

* ---- input pair: weak inversion, 2 x 700/1 a side (W/L 1400), gm/Id ~ 20.7/V at 6 uA,
* well on tail (F6). The fold node is fixed, so Vsd moves with CM (0.6 V at CM 0 to 3.8 V at
* CM top); in this kit the slope factor moves with Vsd, and the sign of that slope turns
* over with the inversion level: W/L 800/1 gives +0.17/-0.29 % (CM 0 / CM top vs REF),
* 2000/1 gives -0.10/+0.10 %, 1400/1 sits near the turning point (about 0.04 % at tt).
* Two instances a side (wmax 1000 a device, and ready for common-centroid placement).
* gp's devices drain to the on side: gp up -> less current into fn -> more into op
XMI1A fn gp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 nf=14 ad=108.7 as=108.7 pd=754.4 ps=754.4
XMI1B fn gp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 nf=14 ad=108.7 as=108.7 pd=754.4 ps=754.4
XMI2A fp gn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 nf=14 ad=108.7 as=108.7 pd=754.4 ps=754.4
XMI2B fp gn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 nf=14 ad=108.7 as=108.7 pd=754.4 ps=754.4

* ---- auxiliary nulling pair: 1.5 uA a side, W/L 40/1 (weak inversion, 1/gm_a ~ 30 kOhm),
* 100 kOhm degeneration a side: gm_aux = 1/(1/gm_a + R) ~ 7 uS, >= 4.5 uS at ss, -40 C
* with R high (F12); range ~ min(gm_aux x 0.5 V, 3 uA) / gm ~ 20 mV. R kept small so that
* the aux tail stays saturated at VDD 3.0 V, ss, -40 C with an aux gate at 1.05 V.
* aux tail: 1.2 x ibp = 3 uA (>= 2.7 uA at -40 C); well on the aux tail node.
XMAT at pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 nf=6 ad=2.03 as=2.03 pd=16.03 ps=16.03
XRA1 at sa1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRA2 at sa2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMA1 fn azp sa1 at sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XMA2 fp azn sa2 at sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45

* ---- fold sinks: 5 x ibn = 12.5 uA = 6 (pair) + 1.5 (aux) + 5 (cascode) ----
XMSP fp ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMSN fn ibn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* ---- regulated NMOS cascodes: 5 uA, W/L 20/1 (Vgs ~ 0.75 V) ----
XMCP op gbp fp VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMCN on gbn fn VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87

* ---- fold-node reference vr ~ 0.23 V: ~1.3 uA (0.4 x ibp) in 170 kOhm; low, because at
* ff, 125 C the pair's Vsd at CM 0 is only tail (0.6 V) - vr, and gm's slope with Vsd is
* steepest there ----
XMVR vr pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XRVR vr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=170

* ---- boosters: PMOS pair (1 uA tail), wells on VDD so that body effect lifts their
* sources (~1.5 V) above the cascode gate (~1.1 V); NMOS mirror load, diode on the
* vr side, so fp up -> gbp down (the cascode's source follows its gate: inverting). CB* (MIM) sets the booster loop's dominant pole.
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

* ---- PMOS cascoded loads: 5 uA, W/L 10/2 source (Vsg ~ 1.2 V at cmc), 10/1 cascode ----
XMLP lp cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLN ln cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMKP op ibp lp VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMKN on ibp ln VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- output capacitors, 0.5 pF each to VSS (16 x 16 um MIM): they bound the stage-CM
* loop's crossover (ppp_int's CM sense -> cmc) when the outputs carry nothing else (SHT,
* and both open between NUL and AMP: ~50 fF of junctions alone put the crossover near the
* pole at cmi, F2). In AMP they add 0.5 pF to X1/X2, small next to ppp_out's 24 pF Cm1/Cx.
XCOP op VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCON on VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends ppp_gm
