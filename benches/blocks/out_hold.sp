out_hold: OUT held through the dead band (PHO open, PHD closed), and OUT swing (tran, dc)
* ------------------------------------------------------------------------------
* out_hold.sp  OUT through the dead band, and OUT swing
* ------------------------------------------------------------------------------

* Gm stage stand-in, bench only
* Two working stages of 150 uS, each X node with 50 MOhm to 1.5 V and 0.3 pF. cmc acts
* as a PMOS load gate of -20 uS a stage around VDD - 1.2 V, with 0.15 pF of gate a stage.
* The stand-in stages stay in AMP through the band, as their own switching is not
* modelled here.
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

* supplies and levels
Vdd vdd 0 {vdd}
Vref ref 0 1.0
Vcmx vcmx 0 1.5
Vcmc0 cmc0 0 {vdd-1.2}

* +40 mV through 1 kOhm a side, with no DC load on the ideal stand-in gates
Vinp inps 0 dc 1.04
Vinn inns 0 dc 1.0
Rinp inps inp 1k
Rinn inns inn 1k

* main loop
Xa inp inn xp xn cmx cmc0 vcmx gm_stub
Xb ref fb xp xn cmx cmc0 vcmx gm_stub
Xdiv out fb ref 0 ppp_div
Xout vdd 0 xp xn out pho_h pho_hb phd_h phd_hb ibn_o ibp_o ppp_out
Xcm vdd 0 xp xn vcmx cmx ibn_c ibp_c ppp_cmfb
CL out 0 10p

* bias stand-ins
Iibn_o 0 ibn_o 2.5u
Iibp_o ibp_o 0 2.5u
Iibn_c 0 ibn_c 2.5u
Iibp_c ibp_c 0 2.5u

* dead band, 20 ns edges
* PHO is open from 5.0 to 7.225 us and PHD closed from 5.3125 to 6.9125 us.
Vpho pho_h 0 pwl(0 {vdd} 5u {vdd} 5.02u 0 7.225u 0 7.245u {vdd})
Vphob pho_hb 0 pwl(0 0 5u 0 5.02u {vdd} 7.225u {vdd} 7.245u 0)
Vphd phd_h 0 pwl(0 0 5.3125u 0 5.3325u {vdd} 6.9125u {vdd} 6.9325u 0)
Vphdb phd_hb 0 pwl(0 {vdd} 5.3125u {vdd} 5.3325u 0 6.9125u 0 6.9325u {vdd})

.options reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-18
.save v(out) v(inp) v(inn) v(xp) v(xn) v(xout.mp) v(xout.mn)

.control

* OUT over the dead band
* Deviations are in uV at OUT (a tenth of that at the input). The average over the 20 us
* step that begins with the band is what a DEM-cycle average sees.
tran 2n 28u 0 5n
meas tran out0 avg v(out) from=3u to=5u
let dv = (v(out) - out0)*1e6
meas tran band_max max dv from=5u to=7.3u
meas tran band_min min dv from=5u to=7.3u
meas tran after_2us find dv at=9.245u
meas tran after_20us find dv at=27.245u
meas tran step_avg avg dv from=5u to=25u
meas tran xd_max max v(xp) from=5u to=7.3u
echo "out_before_v = $&out0"
echo "dev_band_max_uv = $&band_max"
echo "dev_band_min_uv = $&band_min"
echo "dev_after_2us_uv = $&after_2us"
echo "dev_after_20us_uv = $&after_20us"
echo "dev_step_avg_uv = $&step_avg"

* swing, closed loop at DC
alter @vpho[pwl] = [ 0 5 1 5 ]
dc vinp 0.90 1.102 0.001
let vpp = v(out) - 1.0 - 10*(v(inp)-v(inn))
meas dc out_p50 find v(out) at=1.05
meas dc out_m50 find v(out) at=0.95
meas dc err_p50 find vpp at=1.05
meas dc err_m50 find vpp at=0.95
let err_p50_mv = err_p50*1000
let err_m50_mv = err_m50*1000
echo "out_hi_v = $&out_p50"
echo "out_lo_v = $&out_m50"
echo "swing_err_hi_mv = $&err_p50_mv"
echo "swing_err_lo_mv = $&err_m50_mv"
* lowest OUT within 1 mV of the ideal line, and OUT at +100 mV for headroom
meas dc lo_lim find v(out) when vpp=1e-3
meas dc out_p100 find v(out) at=1.10
echo "swing_lo_limit_v = $&lo_lim"
echo "out_at_p100mv_v = $&out_p100"
.endc
.end
