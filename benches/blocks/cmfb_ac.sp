cmfb_ac: summing-node CM loop (ppp_cmfb) with PHO closed and with PHO open (.ac)
* Loop gain by Middlebrook voltage injection at the CMFB's inputs: the same vinj sits in
* series between each X node and the CMFB's gate on it (xpg, xng); the CMFB answers only to
* the sum of its gates, so T = -(v(xp)+v(xn))/(v(xpg)+v(xng)) is the CM loop gain, exact
* while the gates' impedance (fF) is far above the X nodes'. The whole main loop is in place.
* PHO closed: the X nodes carry ppp_out's Miller capacitors (~25 pF). PHO open (and PHD
* closed, as in the dead band): only the Gm stages' outputs and the switches (~1 pF); the
* output stage's Miller nodes then have no DC path, so the operating point holds them by
* the off switches' leakage alone (OUT's level there is not a figure). First, a .dc sweep of
* the stand-in's cmc working point over the contract's range (VDD-2.0 to VDD-0.6 V) prints
* the X CM error from vcmx at both ends.
*
* BENCH-ONLY STAND-IN: the Gm stages (ppp_gm, another block, not built yet) are behavioural
* VCCS models, two working stages of gm = 150 uS (into op +gm*v/2, into on -gm*v/2), per X
* node and stage 50 MOhm to 1.5 V and 0.3 pF; cmc acts as a PMOS load gate,
* d(I into each X node)/d(cmc) = -20 uS per stage (parameter gcmc: --at gcmc=40e-6 checks a
* stiffer load) around cmc0 = VDD-1.2 V, with 0.15 pF of gate load per stage. Bias stand-ins: ideal 2.5 uA ibn / ibp, vcmx = 1.5 V source.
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

Vdd vdd 0 {vdd}
Vref ref 0 1.0
Vcmx vcmx 0 1.5
Vcmc0 cmc0 0 {vdd-1.2}
Vinp inp 0 dc 1.0
Vinn inn 0 dc 1.0
Xa inp inn xp xn cmx cmc0 vcmx gm_stub
Xb ref fb xp xn cmx cmc0 vcmx gm_stub
Xdiv out fb ref 0 ppp_div
Xout vdd 0 xp xn out pho_h pho_hb phd_h phd_hb ibn_o ibp_o ppp_out
Vinjp xpg xp dc 0 ac 1
Vinjn xng xn dc 0 ac 1
Xcm vdd 0 xpg xng vcmx cmx ibn_c ibp_c ppp_cmfb
CL out 0 10p
Iibn_o 0 ibn_o 2.5u
Iibp_o ibp_o 0 2.5u
Iibn_c 0 ibn_c 2.5u
Iibp_c ibp_c 0 2.5u
Vpho pho_h 0 {vdd}
Vphob pho_hb 0 0
Vphd phd_h 0 0
Vphdb phd_hb 0 {vdd}
.control
op
let vddv = v(vdd)
set vddval = "$&vddv"
* --- range: the stages' cmc need moved over VDD-2.0 to VDD-0.6 V (the contract's range);
* the X CM error from vcmx at both ends, PHO closed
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
* --- PHO closed (held state)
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
* --- PHO open, PHD closed (dead band)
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
