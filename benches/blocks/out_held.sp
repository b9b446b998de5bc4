out_held: ppp_out's own loop while OUT is held (PHO open in the dead band) (.ac)
* With PHO open, ppp_out holds OUT as a capacitive follower: OUT -> Cm1 -> mn -> pair ->
* class-AB stage -> OUT, with mp resting on Cx (an AC ground for this loop). The loop has
* no DC point of its own, so this bench keeps PHO closed and gives it one from outside,
* through a large inductor that is open at every analysis frequency: xn (and so mn) is tied
* at DC to OUT + 0.1 V; xp is a 1.5 V source that also carries the AC drive; OUT sits at
* 1.4 V. Above 1 Hz the xn side holds only the switches' junctions, as with PHO open.
* The pair answers to v(mp)-v(mn) and mn returns v(mn) = beta*OUT, so the loop gain is
*   T = v(mn)/(v(mp)-v(mn))   (mp driven: the injection point; gate inputs: exact).
* Load: 10 pF and the divider to REF = 1.0 V. Bias stand-ins: ideal 2.5 uA ibn / ibp.
Vdd vdd 0 {vdd}
Vref ref 0 1.0
Vxp xp 0 dc 1.5 ac 1
Vsh xnl out 0.1
Lxn xnl xn 1e12
Xdiv out fb ref 0 ppp_div
Xout vdd 0 xp xn out pho_h pho_hb phd_h phd_hb ibn_o ibp_o ppp_out
CL out 0 10p
Iibn_o 0 ibn_o 2.5u
Iibp_o ibp_o 0 2.5u
Vpho pho_h 0 {vdd}
Vphob pho_hb 0 0
Vphd phd_h 0 0
Vphdb phd_hb 0 {vdd}
.control
op
let out_v = v(out)
echo "out_v = $&out_v"
ac dec 40 10 1g
let t = v(xout.mn)/(v(xout.mp)-v(xout.mn))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let pm_held_deg = 180 + phu
let ugf_held_mhz = ugf/1e6
echo "pm_held_deg = $&pm_held_deg"
echo "ugf_held_mhz = $&ugf_held_mhz"
.endc
.end
