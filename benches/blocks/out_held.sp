out_held: ppp_out's own loop while OUT is held (PHO open in the dead band) (.ac)
* ------------------------------------------------------------------------------
* out_held.sp  output stage's own loop while OUT is held
* ------------------------------------------------------------------------------
* With PHO open, ppp_out holds OUT as a capacitive follower (OUT, Cm1, mn, pair, class-AB
* stage, OUT), with mp resting on Cx as an AC ground. That loop has no DC point of its
* own, so the bench keeps PHO closed and sets one from outside. Lxn ties xn (and so mn)
* to OUT + 0.1 V at DC and is open at every analysis frequency, and xp carries the AC
* drive at 1.5 V. Above 1 Hz the xn side then holds only the switches' junctions, as with
* PHO open. The pair answers to v(mp)-v(mn) and mn returns v(mn), so the loop gain is
* T = v(mn)/(v(mp)-v(mn)), exact because mp is the injection point at a gate.

* supplies and drive
Vdd vdd 0 {vdd}
Vref ref 0 1.0
Vxp xp 0 dc 1.5 ac 1
Vsh xnl out 0.1
Lxn xnl xn 1e12

* output stage and divider, 10 pF load
Xdiv out fb ref 0 ppp_div
Xout vdd 0 xp xn out pho_h pho_hb phd_h phd_hb ibn_o ibp_o ppp_out
CL out 0 10p

* bias stand-ins
Iibn_o 0 ibn_o 2.5u
Iibp_o ibp_o 0 2.5u

* PHO closed, PHD open
Vpho pho_h 0 {vdd}
Vphob pho_hb 0 0
Vphd phd_h 0 0
Vphdb phd_hb 0 {vdd}

.control
op
let out_v = v(out)
echo "out_v = $&out_v"

* loop gain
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
