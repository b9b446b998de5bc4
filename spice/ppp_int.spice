* ------------------------------------------------------------------------------
* ppp_int.spice  auto-zero integrator of one Gm stage
* ------------------------------------------------------------------------------
* The block draws 21 uA, over its 10 uA budget, because the OTA must outdrive the aux
* pair's full current and the stage CM sense needs 3 uA for its range. A_int is 73 dB at
* tt but 63 dB at ff_hot, short of 70 dB.
.subckt ppp_int VDD VSS ip in azp azn sop son cmi vcmx vcmaz ibn ibp

* bias
* Every mirror of nbi and pbi is built of the same 2/2 finger (0.5 uA), because narrow
* devices do not scale by W. XRNC and XRPC set the cascode gates ibn and ibp.
XND nbi nbi VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XRNC ibn nbi VSS sky130_fd_pr__res_high_po w=0.35 l=80
XPD pbi pbi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XRPC pbi ibp VSS sky130_fd_pr__res_high_po w=0.35 l=160

* OTA input pair, 6 uA tail
* The tail must outdrive the aux pair's fully steered 1.5 uA a side through C_AZ. A 3 uA
* tail never recovered from the rails after the first auto-zero (Design failures, "the
* auto-zero loop cycled between the rails"), and 1.5 uA slewed onto them in az_tran.
XNT ta nbi VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 nf=12 ad=2.03 as=2.03 pd=24.03 ps=24.03
* ip up pulls azp down
XI1 fa ip ta VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XI2 fb in ta VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87

* fold, 6 uA sources
XPT1 fa pbi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=12 ad=2.03 as=2.03 pd=24.03 ps=24.03
XPT2 fb pbi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=12 ad=2.03 as=2.03 pd=24.03 ps=24.03
XPC1 azp ibp fa VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC2 azn ibp fb VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output sinks, 3 uA
XNC1 azp ibn na1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNC2 azn ibn na2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNS1 na1 cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 nf=12 ad=2.03 as=2.03 pd=24.03 ps=24.03
XNS2 na2 cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 nf=12 ad=2.03 as=2.03 pd=24.03 ps=24.03

* integrating capacitors C_AZ, about 6 pF
XCAZP ip azp sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCAZN in azn sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* hold compensation, about 6 pF on each output
* With NUL open the OTA follows through C_AZ onto its own inputs, with little else on the
* outputs. That loop crossed at 22 MHz with 4 deg of margin, and the output-CM loop at
* 16 MHz with 7 deg, and the held states rang near 8 MHz. These bring them to about
* 0.8 MHz with 60 and 75 deg (ff_hot). A capacitor across the outputs cured only the first.
XCLP azp VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCLN azn VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* output CM loop, 0.5 uA tails
XCT1 c1 pbi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT2 c2 pbi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1 ex azp c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2 cmfb vcmaz c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ3 ex azn c2 c2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ4 cmfb vcmaz c2 c2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEY cmfb cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XEX ex ex VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage CM sense, 1.5 uA tails
* The loop's crossover must stay well below the pole at cmi whatever loads the outputs
* (0.55 pF in SHT and open, C_AZ behind the NUL switch in NUL). cmi is therefore kept
* fast (about 0.1 pF, pole ~20 MHz) and the sense gain small (~0.5, crossover ~5 MHz).
* No fixed current flows in the diode, so that cmi can serve loads of up to 2 x 4.3 uA.
* A fixed 1 uA sink capped them at 6 uA and held a false state at ss_cold.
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
* replica of the load source XMLP, 3/2 under a 3/1 cascode
* The cascode on ibp gives the replica the load's Vsd (~0.4 V). A plain diode left the
* stage CM 31 mV (tt) to 70 mV (ss_cold) low.
XDY dyc cmi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDYC cmi ibp dyc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sop/son side, a diode of the same kind for equal Vds
XDX dx dx VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
.ends ppp_int
