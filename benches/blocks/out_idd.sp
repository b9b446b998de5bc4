out_idd: supply current of ppp_out + ppp_cmfb + ppp_div at OUT = REF (tran average)
* ------------------------------------------------------------------------------
* out_idd.sp  supply current of the output stage, CMFB and divider
* ------------------------------------------------------------------------------
* The current is averaged over 10 us of a transient and not taken from an operating
* point, which can silently fall back to a transient one. With zero input OUT = REF and
* the divider carries no current.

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

* supplies, one for each block
Vddo vddo 0 {vdd}
Vddc vddc 0 {vdd}

* levels and zero input
Vref ref 0 1.0
Vcmx vcmx 0 1.5
Vcmc0 cmc0 0 {vdd-1.2}
Vinp inp 0 dc 1.0
Vinn inn 0 dc 1.0

* main loop
Xa inp inn xp xn cmx cmc0 vcmx gm_stub
Xb ref fb xp xn cmx cmc0 vcmx gm_stub
Xdiv out fb ref 0 ppp_div
Xout vddo 0 xp xn out pho_h pho_hb phd_h phd_hb ibn_o ibp_o ppp_out
Xcm vddc 0 xp xn vcmx cmx ibn_c ibp_c ppp_cmfb
CL out 0 10p

* bias stand-ins
Iibn_o 0 ibn_o 2.5u
Iibp_o ibp_o 0 2.5u
Iibn_c 0 ibn_c 2.5u
Iibp_c ibp_c 0 2.5u

* PHO closed, PHD open
Vpho pho_h 0 {vdd}
Vphob pho_hb 0 0
Vphd phd_h 0 0
Vphdb phd_hb 0 {vdd}

.save i(Vddo) i(Vddc) i(Vref) v(out)
.control

* currents averaged over 10 us
* The two ibn lines (2 x 2.5 uA into the blocks) come from ppp_bias's supply and are
* added apart in idd_with_ibn_ua.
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
