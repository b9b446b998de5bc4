out_dev: device data for sizing (nfet/pfet g5v0d10v5, W/L = 10/2; divider unit)
* ------------------------------------------------------------------------------
* out_dev.sp  device data for sizing the output stage
* ------------------------------------------------------------------------------

* NMOS and PMOS, W/L = 10/2
Vdn dn 0 1.5
Vgn gn 0 0
XMn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vdp dp 0 {vdd-1.5}
Vgp gp 0 {vdd}
XMp dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vdd vdd 0 {vdd}

* divider
Vo o 0 1
Vr r 0 0
Xdiv o f r 0 ppp_div

.control

* divider resistance and ratio
op
let rdiv = 1/(-i(Vo))
print rdiv
let ratio = v(f)
print ratio

* NMOS Vgs and gm/Id at 1, 5 and 20 uA
dc Vgn 0.3 1.6 0.002 
let idn = -i(Vdn)
let gmn = deriv(idn)
let gmid = gmn/idn
meas dc vgn_1u when idn=1e-6
meas dc gmidn_1u find gmid when idn=1e-6
meas dc vgn_5u when idn=5e-6
meas dc gmidn_5u find gmid when idn=5e-6
meas dc vgn_20u when idn=20e-6
meas dc gmidn_20u find gmid when idn=20e-6

* PMOS Vsg and gm/Id at 1, 5 and 20 uA
dc Vgp 5.5 0 -0.002
let idp = i(Vdp)
let vsg = v(vdd)-v(gp)
let gmp = deriv(idp)/(-1)
let gmidp = -deriv(idp)/idp
meas dc vgp_1u find vsg when idp=1e-6
meas dc gmidp_1u find gmidp when idp=1e-6
meas dc vgp_5u find vsg when idp=5e-6
meas dc gmidp_5u find gmidp when idp=5e-6
meas dc vgp_20u find vsg when idp=20e-6
meas dc gmidp_20u find gmidp when idp=20e-6
.endc
.end
