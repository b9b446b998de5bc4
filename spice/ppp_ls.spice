* ppp_ls: cross-coupled level shifter, 1.8 V logic (DVDD) to VDD (3.0 to 5.5 V), for one
* sequencer phase. a high: y at VDD, yb at VSS. Both outputs buffered, each drives the
* gates of a few 5 V transmission gates (about 50 fF).
*
* Worst case (design review F8): ss, -40 C, DVDD 1.62 V, VDD 5.5 V: the pull-down has
* about 0.8 V of gate overdrive against a latch PMOS with 5.5 V on its gate. The PMOS are
* narrow and long (0.42/1.5), the pull-downs wide (4/0.5), so that the pull-down sinks
* several times the PMOS current there, and the latch flips within a few ns; at ff, 125 C,
* VDD 3.0 V the weak PMOS still charge the latch node (about 10 fF) within a few ns.
* No static current: in either state one device of each branch is off (leakage only).
* DVDD off (a = ab = 0): both pull-downs are off and the latch holds its state with no
* current; from a VDD power-up with DVDD off the two 8 fF MIM presets (n1 to VDD, n2 to
* VSS, equal loads so the skew stays symmetric) start it at y = 0, yb = VDD (switch open).
* Junction areas: a finger of width w has ad = as = 0.29 w and pd = ps = 2 (w + 0.29);
* with nf = 2 the drain is the shared middle diffusion.
.subckt ppp_ls DVDD VDD VSS a y yb

* --- Complement of a on DVDD, kit 1.8 V devices (drives one 4 um thick-oxide gate, ~8 fF).
XMIP ab a DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIN ab a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- Pull-downs: thick-oxide NMOS driven at 1.8 V levels; W/L = 4/0.5 in two fingers.
XMN1 n1 a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMN2 n2 ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* --- Cross-coupled PMOS latch: 0.42/1.5, weak against the pull-downs (ratio above).
XMP1 n1 n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- Power-up presets (8 fF each): n1 follows VDD up, n2 stays at VSS.
XC1 n1 VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* --- Output inverters (y from n1, yb from n2: the same path for both, so the skew is the
* latch's own). 2/0.5 PMOS, 1/0.5 NMOS: 50 fF in a few ns at ss.
XMYP y n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMYN y n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP yb n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN yb n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
