cmfb_ac: summing-node CM loop (ppp_cmfb) with PHO closed and with PHO open (.ac)
* ------------------------------------------------------------------------------
* cmfb_ac.sp  summing-node CM loop with PHO closed and open
* ------------------------------------------------------------------------------
* The same vinj sits in series between each X node and the CMFB's gate on it. The CMFB
* answers only to the sum of its gates, so T = -(v(xp)+v(xn))/(v(xpg)+v(xng)) is the CM
* loop gain, exact while the gates' impedance is far above the X nodes'.
* With PHO open the output stage's Miller nodes have no DC path, and the operating point
* holds them by the off switches' leakage alone. OUT's level there is not a figure.

* Gm stage stand-in, bench only
* Two working stages of 150 uS, each X node with 50 MOhm to 1.5 V and 0.3 pF. cmc acts
* as a PMOS load gate of -20 uS a stage (gcmc, --at gcmc=40e-6 for a stiffer load)
* around VDD - 1.2 V, with 0.15 pF of gate a stage.
.param gcmc=20u
.subckt gm_stub gp gn op on cmc cmc0 vcm
Gp 0 op gp gn 75u
Gn on 0 gp gn 75u
Gcp op 0 cmc cmc0 {gcmc}
Gcn on 0 cmc cmc0 {gcmc}
Rp op vcm 50meg
Rn on vcm 50meg
Cp op 0 0.3p
Cn on 0 0.3p
Cc cmc 0 0.15p
.ends gm_stub

* supplies and bench stand-ins
Vdd vdd 0 {vdd}
Vref ref 0 1.0
Vcmx vcmx 0 1.5
Vcmc0 cmc0 0 {vdd-1.2}
Vinp inp 0 dc 1.0
Vinn inn 0 dc 1.0

* main loop and CMFB, injection at the CMFB gates
Xa inp inn xp xn cmx cmc0 vcmx gm_stub
Xb ref fb xp xn cmx cmc0 vcmx gm_stub
Xdiv out fb ref 0 ppp_div
Xout vdd 0 xp xn out pho_h pho_hb phd_h phd_hb ibn_o ibp_o ppp_out
Vinjp xpg xp dc 0 ac 1
Vinjn xng xn dc 0 ac 1
Xcm vdd 0 xpg xng vcmx cmx ibn_c ibp_c ppp_cmfb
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
op
let vddv = v(vdd)
set vddval = "$&vddv"

* X CM error over the cmc range, VDD - 2.0 V to VDD - 0.6 V
let cmlo = vddv - 2.0
let cmhi = vddv - 0.6
let swlo = cmlo - 0.05
let swhi = cmhi + 0.05
set cmloval = "$&cmlo"
set cmhival = "$&cmhi"
dc vcmc0 $&swlo $&swhi 0.01
let xcm = ((v(xp)+v(xn))/2 - 1.5)*1000
meas dc xcm_lo find xcm at=$cmloval
meas dc xcm_hi find xcm at=$cmhival
echo "xcm_err_cmc_lo_mv = $&xcm_lo"
echo "xcm_err_cmc_hi_mv = $&xcm_hi"

* PHO closed
ac dec 40 1 1g
let t = -(v(xp)+v(xn))/(v(xpg)+v(xng))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
meas ac t0 find tdb at=1
let pm_closed_deg = 180 + phu
let ugf_closed_khz = ugf/1000
let gain_closed_db = t0
echo "pm_closed_deg = $&pm_closed_deg"
echo "ugf_closed_khz = $&ugf_closed_khz"
echo "cm_dc_gain_db = $&gain_closed_db"

* PHO open and PHD closed, as in the dead band
alter @vpho[dc] = 0
alter @vphob[dc] = $vddval
alter @vphd[dc] = $vddval
alter @vphdb[dc] = 0
ac dec 40 1 1g
let t2 = -(v(xp)+v(xn))/(v(xpg)+v(xng))
let tdb2 = db(t2)
let tph2 = 180/pi*cph(t2)
meas ac ugf2 when tdb2=0
meas ac phu2 find tph2 when tdb2=0
let pm_open_deg = 180 + phu2
let ugf_open_khz = ugf2/1000
echo "pm_open_deg = $&pm_open_deg"
echo "ugf_open_khz = $&ugf_open_khz"
.endc
.end
