out_loop: main loop of skylark-trio around ppp_out, ppp_cmfb and ppp_div (.ac)
* ------------------------------------------------------------------------------
* out_loop.sp  main loop around the output stage
* ------------------------------------------------------------------------------
* vinj sits in series between the divider's tap (fb) and the feedback stage's gate
* (fbg). The gate is a pure VCCS input, so T = -v(fb)/v(fbg) is exact. vinj is 0 V at
* DC, so the closed loop sets its own operating point.

* Gm stage stand-in, bench only
* Two working stages of 150 uS, each X node with 50 MOhm to 1.5 V and 0.3 pF. cmc acts
* as a PMOS load gate of -20 uS a stage around VDD - 1.2 V, with 0.15 pF of gate a stage.
.subckt gm_stub gp gn op on cmc cmc0 vcm
Gp 0 op gp gn 75u
Gn on 0 gp gn 75u
Gcp op 0 cmc cmc0 20u
Gcn on 0 cmc cmc0 20u
Rp op vcm 50meg
Rn on vcm 50meg
Cp op 0 0.3p
Cn on 0 0.3p
Cc cmc 0 0.15p
.ends gm_stub

* supplies and input
Vdd vdd 0 {vdd}
Vref ref 0 1.0
Vcmx vcmx 0 1.5
Vcmc0 cmc0 0 {vdd-1.2}
Vinp inp 0 dc 1.0 ac 0
Vinn inn 0 dc 1.0

* input stage and feedback stage, injection at the FB tap
Xa inp inn xp xn cmx cmc0 vcmx gm_stub
Xb ref fbg xp xn cmx cmc0 vcmx gm_stub
Vinj fbg fb dc 0 ac 1

* divider, output stage and CMFB
Xdiv out fb ref 0 ppp_div
Xout vdd 0 xp xn out pho_h pho_hb phd_h phd_hb ibn_o ibp_o ppp_out
Xcm vdd 0 xp xn vcmx cmx ibn_c ibp_c ppp_cmfb
CL out 0 10p

* bias stand-ins
Iibn_o 0 ibn_o 2.5u
Iibp_o ibp_o 0 2.5u
Iibn_c 0 ibn_c 2.5u
Iibp_c ibp_c 0 2.5u

* held state, PHO closed and PHD open
Vpho pho_h 0 {vdd}
Vphob pho_hb 0 0
Vphd phd_h 0 0
Vphdb phd_hb 0 {vdd}

.control

* operating point
op
let xcm_mv = ((v(xp)+v(xn))/2 - 1.5)*1000
let xdiff_uv = (v(xp)-v(xn))*1e6
let out_v = v(out)
let cmx_v = v(cmx)
let a_v = v(xout.a)
let iq_ua = @m.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "out_v = $&out_v"
echo "xcm_mv = $&xcm_mv"
echo "xdiff_uv = $&xdiff_uv"
echo "cmx_v = $&cmx_v"
echo "a_v = $&a_v"
echo "iq_ua = $&iq_ua"

* loop gain
ac dec 40 1m 100meg
let t = -v(fb)/v(fbg)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
meas ac t0 find tdb at=1m
let pm_deg = 180 + phu
let ugf_khz = ugf/1000
let loopgain_dc_db = t0
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "loopgain_dc_db = $&loopgain_dc_db"

* closed-loop gain and bandwidth
alter @vinj[acmag] = 0
alter @vinp[acmag] = 1
ac dec 40 10 100meg
let acl = v(out)/(v(inp)-v(inn))
let cldb = db(acl)
meas ac g0 find cldb at=10
let cln = cldb - g0 + 3
meas ac bw when cln=0
meas ac gpk max cldb
let bw_khz = bw/1000
let peak_db = gpk - g0
echo "gain_db = $&g0"
echo "bw_khz = $&bw_khz"
echo "peak_db = $&peak_db"
.endc
.end
