bias_dc: ppp_bias currents, compliance, levels and supply current
* ------------------------------------------------------------------------------
* bias_dc.sp  ppp_bias outputs against compliance
* ------------------------------------------------------------------------------

* bench stand-ins, ideal IBIAS and ideal sources as loads
Vvdd VDD 0 {vdd}
Ib VDD ibias 5u
Vta tail_a 0 1.0
Vtb tail_b 0 {vdd-0.7}
Vtc tail_c 0 1.0
Vn1 ibn_ga 0 1.0
Vn2 ibn_gb 0 1.0
Vn3 ibn_gc 0 1.0
Vn4 ibn_ia 0 1.0
Vn5 ibn_ib 0 1.0
Vn6 ibn_ic 0 1.0
Vn7 ibn_cm 0 1.0
Vn8 ibn_out 0 1.0
Vp1 ibp_ga 0 {vdd-1.2}
Vp2 ibp_gb 0 {vdd-1.2}
Vp3 ibp_gc 0 {vdd-1.2}
Vp4 ibp_ia 0 {vdd-1.2}
Vp5 ibp_ib 0 {vdd-1.2}
Vp6 ibp_ic 0 {vdd-1.2}
Vp7 ibp_cm 0 {vdd-1.2}
Vp8 ibp_out 0 {vdd-1.2}

* bias block
X1 VDD 0 ibias tail_a tail_b tail_c ibn_ga ibn_gb ibn_gc ibn_ia ibn_ib ibn_ic ibn_cm ibn_out
+ ibp_ga ibp_gb ibp_gc ibp_ia ibp_ib ibp_ic ibp_cm ibp_out vcmx vcmaz ppp_bias

.control

* operating point
op
let ita = i(Vta)*1e6
let itb = i(Vtb)*1e6
let ibn = i(Vn1)*1e6
let ibp = -i(Vp1)*1e6
let idd = -i(Vvdd)*1e6
let vx = v(vcmx)
let vz = v(vcmaz)
echo "tail_low_ua = $&ita"
echo "tail_high_ua = $&itb"
echo "ibn_ua = $&ibn"
echo "ibp_ua = $&ibp"
echo "vcmx_v = $&vx"
echo "vcmaz_v = $&vz"
echo "idd_ua = $&idd"
print v(x1.vbp) v(x1.vbpc) v(x1.vbnc) v(ibias) v(x1.n0) v(x1.ta) v(x1.tb)

* tail current over the tail's span
let vmax = v(VDD)
let vhi = vmax - 0.8
set vmaxs = $&vmax
set vhis = $&vhi
dc Vta 0.5 $vmaxs 0.01
let it = i(Vta)*1e6
meas dc tmin min it
meas dc tmax max it
* change from 1.0 V to VDD - 0.8 V
meas dc t1 find it at=1.0
meas dc t2 find it at=$vhis
let dpct = 100*(t2-t1)/t1
echo "tail_change_pct = $&dpct"
.endc
.end
