skylark_trio output-stage loop bench
* ------------------------------------------------------------------------------
* outloop.sp  ppp_out's own loop, alone
* ------------------------------------------------------------------------------
* The same assembly as the output-stage part of loops.sp, in a deck of its own, so that
* a slip in ppp_out is judged without rerunning the whole loops bench.
* supplies and bias
Vvdd VDD 0 {vdd}
Vref REF 0 1.0
Iobn 0 o_ibn 2.5u
Iobp o_ibp 0 2.5u

* output stage, divider and load
* The loop runs from the Miller node round the nested Miller capacitors and is broken at
* xn (1e12 H for DC), where Vo_sh holds xn 0.1 V above OUT.
Vo_xp o_xp 0 dc 1.5 ac 1
Vo_sh o_xnl o_out 0.1
Lo_xn o_xnl o_xn 1e12
XoDIV o_out o_fb REF 0 ppp_div
XoOUT VDD 0 o_xp o_xn o_out VDD 0 0 VDD o_ibn o_ibp ppp_out
CoL o_out 0 10p

.options reltol=1e-6 abstol=1e-14

.control
op
ac dec 40 10 1g

* loop gain
let t = v(xoout.mn)/(v(xoout.mp)-v(xoout.mn))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm_out_deg = 180 + phu
let ugf_out_khz = ugf/1e3
echo "pm_out_deg = $&pm_out_deg"
echo "ugf_out_khz = $&ugf_out_khz"
.endc
.end
