* ------------------------------------------------------------------------------
* ppp_bias.spice  bias currents and reference levels from IBIAS
* ------------------------------------------------------------------------------
* Unit devices are NMOS 8/4 and PMOS 16/4 at 1 uA, in moderate inversion (Vov about
* 0.1 V), so that a cascoded source needs only about 0.35 V. Cascodes are L = 1 um of
* the same W, biased wide-swing (Sooch) from diodes of 1/16 unit.
.subckt ppp_bias VDD VSS ibias tail_a tail_b tail_c
+ ibn_ga ibn_gb ibn_gc ibn_ia ibn_ib ibn_ic ibn_cm ibn_out
+ ibp_ga ibp_gb ibp_gc ibp_ia ibp_ib ibp_ic ibp_cm ibp_out vcmx vcmaz

* NMOS reference, 5 units
XMN0C ibias vbnc n0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.9 ps=49.9
XMN0 n0 ibias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=5 ad=6.96 as=6.96 pd=49.9 ps=49.9

* NMOS cascode bias vbnc, 1 uA
XMNB vbnc vbnc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB1 vbnc vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6

* start-up leak
* vbnc and the PMOS bank feed each other, and a supply ramp from 0 left both at zero
* current (startup bench). XMSU1-12 (twelve 0.42/20 in series, the kit's longest bin)
* always leak a fraction of a uA into the vbnc diode to start the loop.
XMSU1 su1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU2 su2 VSS su1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU3 su3 VSS su2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU4 su4 VSS su3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU5 su5 VSS su4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU6 su6 VSS su5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU7 su7 VSS su6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU8 su8 VSS su7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU9 su9 VSS su8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU10 su10 VSS su9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU11 su11 VSS su10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU12 vbnc VSS su11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS reference, 2 uA
XMNR n1 ibias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=2 ad=2.78 as=2.78 pd=21.2 ps=21.2
XMNRC vbp vbnc n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.78 as=2.78 pd=21.2 ps=21.2
XMP0C vbp vbpc p0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=2 ad=5.57 as=5.57 pd=40.6 ps=40.6
XMP0 p0 vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=2 ad=5.57 as=5.57 pd=40.6 ps=40.6

* PMOS cascode bias vbpc, 1 uA
XMNB2 vbpc ibias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPB vbpc vbpc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gm tails, 12 uA each
* One bank, same orientation, to be drawn common centroid with the reference. The tail
* node follows the input CM from about 0.9 V to VDD - 0.7 V, and the cascode holds the
* current within 0.03% over that span.
XMTA ta vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=192 l=4 nf=12 ad=29.2 as=29.2 pd=222 ps=222
XMTAC tail_a vbpc ta VDD sky130_fd_pr__pfet_g5v0d10v5 w=192 l=1 nf=12 ad=29.2 as=29.2 pd=222 ps=222
XMTB tb vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=192 l=4 nf=12 ad=29.2 as=29.2 pd=222 ps=222
XMTBC tail_b vbpc tb VDD sky130_fd_pr__pfet_g5v0d10v5 w=192 l=1 nf=12 ad=29.2 as=29.2 pd=222 ps=222
XMTC tc vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=192 l=4 nf=12 ad=29.2 as=29.2 pd=222 ps=222
XMTCC tail_c vbpc tc VDD sky130_fd_pr__pfet_g5v0d10v5 w=192 l=1 nf=12 ad=29.2 as=29.2 pd=222 ps=222

* ibn lines, 2.5 uA sourced
XMNGA sga vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNGAC ibn_ga vbpc sga VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNGB sgb vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNGBC ibn_gb vbpc sgb VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNGC sgc vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNGCC ibn_gc vbpc sgc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNIA sia vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNIAC ibn_ia vbpc sia VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNIB sib vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNIBC ibn_ib vbpc sib VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNIC sic vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNICC ibn_ic vbpc sic VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNCM scm vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNCMC ibn_cm vbpc scm VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNOU sou vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMNOUC ibn_out vbpc sou VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6

* ibp lines, 2.5 uA sunk
XMPGA dga ibias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPGAC ibp_ga vbnc dga VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPGB dgb ibias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPGBC ibp_gb vbnc dgb VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPGC dgc ibias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPGCC ibp_gc vbnc dgc VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPIA dia ibias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPIAC ibp_ia vbnc dia VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPIB dib ibias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPIBC ibp_ib vbnc dib VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPIC dic ibias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPICC ibp_ic vbnc dic VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPCM dcm ibias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPCMC ibp_cm vbnc dcm VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPOU dou ibias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XMPOUC ibp_out vbnc dou VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2

* reference levels vcmx and vcmaz
* 2.5 uA into res_high_po (325 Ohm/sq at tt) gives 1.5 V on 598 kOhm and 0.8 V on
* 320 kOhm. The sheet's spread of about 15% moves them by 0.2 V and 0.12 V, inside the
* ranges of the X node and of the auxiliary pair's gates.
XMVX svx vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMVXC vcmx vbpc svx VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XRVX vcmx VSS VSS sky130_fd_pr__res_high_po w=1 l=1840
XMVZ svz vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XMVZC vcmaz vbpc svz VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=6.96 as=6.96 pd=50.6 ps=50.6
XRVZ vcmaz VSS VSS sky130_fd_pr__res_high_po w=1 l=985
.ends ppp_bias
