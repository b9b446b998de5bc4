* ------------------------------------------------------------------------------
* ppp_ls.spice  level shifter, 1.8 V logic to VDD
* ------------------------------------------------------------------------------
.subckt ppp_ls DVDD VDD VSS a y yb

* complement of a on DVDD
XMIP ab a DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIN ab a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-downs, driven at 1.8 V levels
* Two fingers with the drain in the shared middle diffusion, hence ad below as.
XMN1 n1 a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMN2 n2 ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* cross-coupled PMOS latch
* Kept narrow and long, so that at ss, -40 C, DVDD 1.62 V and VDD 5.5 V a pull-down with
* about 0.8 V of overdrive still sinks several times the PMOS current (design review F8).
XMP1 n1 n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-up presets, 8 fF each
* With DVDD off both pull-downs are off. The presets then start the latch at y = 0 and
* yb = VDD (switch open) on a VDD ramp, and equal loads keep the skew symmetric.
XC1 n1 VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* output inverters, one path each so the skew is the latch's own
XMYP y n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMYN y n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP yb n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN yb n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
