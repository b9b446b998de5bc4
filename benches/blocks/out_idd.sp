out_idd: supply current of ppp_out + ppp_cmfb + ppp_div at OUT = REF (tran average)
* Closed loop with zero input, so OUT = REF and the divider carries no current. Each block
* has its own VDD source; the current is averaged over 10 us of a transient (an idle current
* is not taken from an operating point, which can silently fall back to a transient one).
* The two ibn lines (2 x 2.5 uA into the blocks) come from ppp_bias's supply: printed apart.
*
* BENCH-ONLY STAND-IN: the Gm stages (ppp_gm, another block, not built yet) are behavioural
* VCCS models, two working stages of gm = 150 uS (into op +gm*v/2, into on -gm*v/2), per X
* node and stage 50 MOhm to 1.5 V and 0.3 pF; cmc acts as a PMOS load gate,
* d(I into each X node)/d(cmc) = -20 uS per stage around cmc0 = VDD-1.2 V, with 0.15 pF of
* gate load per stage. Bias stand-ins: ideal 2.5 uA ibn / ibp, vcmx = 1.5 V source.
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

Vddo vddo 0 {vdd}
Vddc vddc 0 {vdd}
Vref ref 0 1.0
Vcmx vcmx 0 1.5
Vcmc0 cmc0 0 {vdd-1.2}
Vinp inp 0 dc 1.0
Vinn inn 0 dc 1.0
Xa inp inn xp xn cmx cmc0 vcmx gm_stub
Xb ref fb xp xn cmx cmc0 vcmx gm_stub
Xdiv out fb ref 0 ppp_div
Xout vddo 0 xp xn out pho_h pho_hb phd_h phd_hb ibn_o ibp_o ppp_out
Xcm vddc 0 xp xn vcmx cmx ibn_c ibp_c ppp_cmfb
CL out 0 10p
Iibn_o 0 ibn_o 2.5u
Iibp_o ibp_o 0 2.5u
Iibn_c 0 ibn_c 2.5u
Iibp_c ibp_c 0 2.5u
Vpho pho_h 0 {vdd}
Vphob pho_hb 0 0
Vphd phd_h 0 0
Vphdb phd_hb 0 {vdd}
.save i(Vddo) i(Vddc) i(Vref) v(out)
.control
tran 10n 20u
meas tran io avg i(Vddo) from=10u to=20u
meas tran ic avg i(Vddc) from=10u to=20u
meas tran ir avg i(Vref) from=10u to=20u
let idd_out_ua = -io*1e6
let idd_cmfb_ua = -ic*1e6
let idd_ua = idd_out_ua + idd_cmfb_ua
let idiv_ua = ir*1e6
let idd_with_ibn_ua = idd_ua + 5
echo "idd_out_ua = $&idd_out_ua"
echo "idd_cmfb_ua = $&idd_cmfb_ua"
echo "idd_ua = $&idd_ua"
echo "idd_with_ibn_ua = $&idd_with_ibn_ua"
echo "idiv_ua = $&idiv_ua"
.endc
.end
