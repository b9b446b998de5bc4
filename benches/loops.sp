skylark_trio loops bench
* ------------------------------------------------------------------------------
* loops.sp  phase margin of every internal loop
* ------------------------------------------------------------------------------
* Each loop prints one pm_deg line. A loop is measured by .ac on the smallest assembly
* whose operating point the circuit itself defines, broken by a 1e9 H inductor for DC
* and driven through a 1 F capacitor, with T = -V(return)/V(drive).
.include spice/ppp_core.spice
.include benches/lib/held_asm.spice

* supplies and held levels
Vvdd VDD 0 {vdd}
Vref REF 0 1.0
Vazh azh 0 0.8
Vcmia cmia 0 {vdd-1.2}
Vcmib cmib 0 {vdd-1.2}
Vcmic cmic 0 {vdd-1.2}

* ==============================================================================
* Held signal path
* ==============================================================================

* c1, held state 1 with PHO closed, CMFB broken at cmx
Iibc1 c1ibias 0 -5u
Bspc1 c1inp 0 v = 1.02
Bsnc1 c1inn 0 v = 0.98
Xc1 VDD 0 c1ibias c1inp c1inn c1fb c1fb REF c1out c1cmxo c1cmx
+ azh azh azh azh azh azh cmia cmib cmic
+ c1pho_h c1pho_hb c1phd_h c1phd_hb
+ c1in_a_h c1in_a_hb c1fbk_a_h c1fbk_a_hb c1azi_a_h c1azi_a_hb c1azf_a_h c1azf_a_hb c1amp_a_h c1amp_a_hb c1sht_a_h c1sht_a_hb c1nul_a_h c1nul_a_hb c1in_b_h c1in_b_hb c1fbk_b_h c1fbk_b_hb c1azi_b_h c1azi_b_hb c1azf_b_h c1azf_b_hb c1amp_b_h c1amp_b_hb c1sht_b_h c1sht_b_hb c1nul_b_h c1nul_b_hb c1in_c_h c1in_c_hb c1fbk_c_h c1fbk_c_hb c1azi_c_h c1azi_c_hb c1azf_c_h c1azf_c_hb c1amp_c_h c1amp_c_hb c1sht_c_h c1sht_c_hb c1nul_c_h c1nul_c_hb
+ held_asm
Cc1L c1out 0 10p
Lc1brk c1cmxo c1cmx 1e9
Cc1inj c1inj c1cmx 1
Vc1ac c1inj 0 dc 0 ac 1
Vc1in_a_h c1in_a_h 0 {vdd}
Vc1in_a_hb c1in_a_hb 0 0
Vc1fbk_a_h c1fbk_a_h 0 0
Vc1fbk_a_hb c1fbk_a_hb 0 {vdd}
Vc1azi_a_h c1azi_a_h 0 0
Vc1azi_a_hb c1azi_a_hb 0 {vdd}
Vc1azf_a_h c1azf_a_h 0 0
Vc1azf_a_hb c1azf_a_hb 0 {vdd}
Vc1amp_a_h c1amp_a_h 0 {vdd}
Vc1amp_a_hb c1amp_a_hb 0 0
Vc1sht_a_h c1sht_a_h 0 0
Vc1sht_a_hb c1sht_a_hb 0 {vdd}
Vc1nul_a_h c1nul_a_h 0 0
Vc1nul_a_hb c1nul_a_hb 0 {vdd}
Vc1in_b_h c1in_b_h 0 0
Vc1in_b_hb c1in_b_hb 0 {vdd}
Vc1fbk_b_h c1fbk_b_h 0 {vdd}
Vc1fbk_b_hb c1fbk_b_hb 0 0
Vc1azi_b_h c1azi_b_h 0 0
Vc1azi_b_hb c1azi_b_hb 0 {vdd}
Vc1azf_b_h c1azf_b_h 0 0
Vc1azf_b_hb c1azf_b_hb 0 {vdd}
Vc1amp_b_h c1amp_b_h 0 {vdd}
Vc1amp_b_hb c1amp_b_hb 0 0
Vc1sht_b_h c1sht_b_h 0 0
Vc1sht_b_hb c1sht_b_hb 0 {vdd}
Vc1nul_b_h c1nul_b_h 0 0
Vc1nul_b_hb c1nul_b_hb 0 {vdd}
Vc1in_c_h c1in_c_h 0 0
Vc1in_c_hb c1in_c_hb 0 {vdd}
Vc1fbk_c_h c1fbk_c_h 0 0
Vc1fbk_c_hb c1fbk_c_hb 0 {vdd}
Vc1azi_c_h c1azi_c_h 0 0
Vc1azi_c_hb c1azi_c_hb 0 {vdd}
Vc1azf_c_h c1azf_c_h 0 {vdd}
Vc1azf_c_hb c1azf_c_hb 0 0
Vc1amp_c_h c1amp_c_h 0 0
Vc1amp_c_hb c1amp_c_hb 0 {vdd}
Vc1sht_c_h c1sht_c_h 0 {vdd}
Vc1sht_c_hb c1sht_c_hb 0 0
Vc1nul_c_h c1nul_c_h 0 0
Vc1nul_c_hb c1nul_c_hb 0 {vdd}
Vc1pho_h c1pho_h 0 {vdd}
Vc1pho_hb c1pho_hb 0 0
Vc1phd_h c1phd_h 0 0
Vc1phd_hb c1phd_hb 0 {vdd}

* c2, dead band with PHO open and PHD closed, CMFB broken at cmx
* PHD stays closed as from h1 to h4 of a boundary, because with both open X1-X2 has no
* DC point (design review F1).
Iibc2 c2ibias 0 -5u
Bspc2 c2inp 0 v = 1.02
Bsnc2 c2inn 0 v = 0.98
Xc2 VDD 0 c2ibias c2inp c2inn c2fb c2fb REF c2out c2cmxo c2cmx
+ azh azh azh azh azh azh cmia cmib cmic
+ c2pho_h c2pho_hb c2phd_h c2phd_hb
+ c2in_a_h c2in_a_hb c2fbk_a_h c2fbk_a_hb c2azi_a_h c2azi_a_hb c2azf_a_h c2azf_a_hb c2amp_a_h c2amp_a_hb c2sht_a_h c2sht_a_hb c2nul_a_h c2nul_a_hb c2in_b_h c2in_b_hb c2fbk_b_h c2fbk_b_hb c2azi_b_h c2azi_b_hb c2azf_b_h c2azf_b_hb c2amp_b_h c2amp_b_hb c2sht_b_h c2sht_b_hb c2nul_b_h c2nul_b_hb c2in_c_h c2in_c_hb c2fbk_c_h c2fbk_c_hb c2azi_c_h c2azi_c_hb c2azf_c_h c2azf_c_hb c2amp_c_h c2amp_c_hb c2sht_c_h c2sht_c_hb c2nul_c_h c2nul_c_hb
+ held_asm
Cc2L c2out 0 10p
Lc2brk c2cmxo c2cmx 1e9
Cc2inj c2inj c2cmx 1
Vc2ac c2inj 0 dc 0 ac 1
Vc2in_a_h c2in_a_h 0 {vdd}
Vc2in_a_hb c2in_a_hb 0 0
Vc2fbk_a_h c2fbk_a_h 0 0
Vc2fbk_a_hb c2fbk_a_hb 0 {vdd}
Vc2azi_a_h c2azi_a_h 0 0
Vc2azi_a_hb c2azi_a_hb 0 {vdd}
Vc2azf_a_h c2azf_a_h 0 0
Vc2azf_a_hb c2azf_a_hb 0 {vdd}
Vc2amp_a_h c2amp_a_h 0 {vdd}
Vc2amp_a_hb c2amp_a_hb 0 0
Vc2sht_a_h c2sht_a_h 0 0
Vc2sht_a_hb c2sht_a_hb 0 {vdd}
Vc2nul_a_h c2nul_a_h 0 0
Vc2nul_a_hb c2nul_a_hb 0 {vdd}
Vc2in_b_h c2in_b_h 0 0
Vc2in_b_hb c2in_b_hb 0 {vdd}
Vc2fbk_b_h c2fbk_b_h 0 {vdd}
Vc2fbk_b_hb c2fbk_b_hb 0 0
Vc2azi_b_h c2azi_b_h 0 0
Vc2azi_b_hb c2azi_b_hb 0 {vdd}
Vc2azf_b_h c2azf_b_h 0 0
Vc2azf_b_hb c2azf_b_hb 0 {vdd}
Vc2amp_b_h c2amp_b_h 0 {vdd}
Vc2amp_b_hb c2amp_b_hb 0 0
Vc2sht_b_h c2sht_b_h 0 0
Vc2sht_b_hb c2sht_b_hb 0 {vdd}
Vc2nul_b_h c2nul_b_h 0 0
Vc2nul_b_hb c2nul_b_hb 0 {vdd}
Vc2in_c_h c2in_c_h 0 0
Vc2in_c_hb c2in_c_hb 0 {vdd}
Vc2fbk_c_h c2fbk_c_h 0 0
Vc2fbk_c_hb c2fbk_c_hb 0 {vdd}
Vc2azi_c_h c2azi_c_h 0 0
Vc2azi_c_hb c2azi_c_hb 0 {vdd}
Vc2azf_c_h c2azf_c_h 0 {vdd}
Vc2azf_c_hb c2azf_c_hb 0 0
Vc2amp_c_h c2amp_c_h 0 0
Vc2amp_c_hb c2amp_c_hb 0 {vdd}
Vc2sht_c_h c2sht_c_h 0 {vdd}
Vc2sht_c_hb c2sht_c_hb 0 0
Vc2nul_c_h c2nul_c_h 0 0
Vc2nul_c_hb c2nul_c_hb 0 {vdd}
Vc2pho_h c2pho_h 0 0
Vc2pho_hb c2pho_hb 0 {vdd}
Vc2phd_h c2phd_h 0 {vdd}
Vc2phd_hb c2phd_hb 0 0

* ppp_out alone, PHO open
* Its own loop runs from the Miller node round the nested Miller capacitors and is broken
* at xn (1e12 H for DC).
Vo_xp o_xp 0 dc 1.5 ac 1
Vo_sh o_xnl o_out 0.1
Lo_xn o_xnl o_xn 1e12
XoDIV o_out o_fb REF 0 ppp_div
XoOUT VDD 0 o_xp o_xn o_out VDD 0 0 VDD o_ibn o_ibp ppp_out
CoL o_out 0 10p
Iobn 0 o_ibn 2.5u
Iobp o_ibp 0 2.5u

* ==============================================================================
* Auto-zero loops of one stage
* ==============================================================================
* The AZ loop (NUL closed), the stage-CM loop in NUL, SHT and open, the integrator's
* output-CM loop in NUL, a fold booster, and the integrator's own differential and
* output-CM loops while it holds (SHT), on ppp_gm, ppp_sw and ppp_int as in the az_loops
* block bench.

* bench stand-ins for bias and levels
.param vcmx=1.5 vcmaz=0.8 vref=1.0
Vbs vbs 0 {vdd}
Itail vbs tail 12u
Iibng vbs ibng 2.5u
Iibpg ibpg 0 2.5u
Iibni vbs ibni 2.5u
Iibpi ibpi 0 2.5u
Vcx vcmx 0 {vcmx}
Vcz vcmaz 0 {vcmaz}
Vfb fb 0 {vref}
Vinp inp 0 0
Vinn inn 0 0
Vxp xp 0 {vcmx}
Vxn xn 0 {vcmx}
Vcmxs cmx 0 {vdd-1.25}

* switch controls, AZF closed and the output side set per state
Von1 on_h 0 {vdd}
Voff1 off_h 0 0
Vsh sht_h 0 0
Vshb sht_hb 0 {vdd}
Vnl nul_h 0 {vdd}
Vnlb nul_hb 0 0

* stage, switches and integrator
XS vdd 0 inp inn fb ref gp gn op on xp xn ip in cmc cmx cmi
+ off_h on_h off_h on_h off_h on_h on_h off_h off_h on_h sht_h sht_hb nul_h nul_hb ppp_sw
XG vdd 0 gp gn tail op on cmc azpg azng ibng ibpg ppp_gm
XI vdd 0 ip in azp azn op on cmi vcmx vcmaz ibni ibpi ppp_int
* wire loads, 8 fF
Cw_op op 0 8f
Cw_on on 0 8f
Cw_cmc cmc 0 8f

* DC-only paths
* Lnp/Lnn keep the NUL operating point in every state (the AZ loop defines it, design
* review F9) and are open at AC, so the switches alone set the state. In the open state
* Lsh holds the outputs' difference at DC, which in the chip only SHT's charge defines.
Lnp op ip 1e9
Lnn on in 1e9
Lsh op sh 1e9
Rsh sh on 1e15

* AZ loop break at the aux gates
* Lbp/Lbn close the loop at DC and Cip/Cin inject a differential voltage. In SHT and open
* the gates are held at their NUL values through Lhp/Lhn instead, and the integrator may
* sit anywhere, as it takes no part in the stage-CM loop there.
Lbp azp bp 1e9
Rbp bp azpg 1m
Lbn azn bn 1e9
Rbn bn azng 1m
Cip azpg injp 1
Cin azng injn 1
Vinjp injp 0 dc 0 ac 0
Vinjn injn 0 dc 0 ac 0 180
Vhp hp 0 {vcmaz}
Vhn hn 0 {vcmaz}
Lhp hp hp2 1e9
Rhp hp2 azpg 1e15
Lhn hn hn2 1e9
Rhn hn2 azng 1e15

* CM injections, AC only
* A CM loop is measured by two runs at a node N that only gates load downstream. Run A
* injects a CM current into the sensed node (op/on or azp/azn) for H1 = v(N)/v_cm, and
* run B injects into N (cmi, or xi.cmfb) for H2 = v_cm/v(N). T = -H1 H2 is exact for a
* break at gates, with every other loop closed. The AZ loop's break is AC-grounded by
* Cip/Cin, and being differential it does not couple to the CM loops.
Iop 0 op dc 0 ac 0
Ion 0 on dc 0 ac 0
Icmi 0 cmi dc 0 ac 0
Iazp 0 azp dc 0 ac 0
Iazn 0 azn dc 0 ac 0
Icmf 0 xi.cmfb dc 0 ac 0
* fold boosters and the integrator's loop through C_AZ, by the same two runs
Ifp 0 xg.fp dc 0 ac 0
Igbp 0 xg.gbp dc 0 ac 0
Ifn 0 xg.fn dc 0 ac 0
Igbn 0 xg.gbn dc 0 ac 0
Iip 0 ip dc 0 ac 0
Iin 0 in dc 0 ac 0
Ifa 0 xi.fa dc 0 ac 0
Ifb 0 xi.fb dc 0 ac 0

* ==============================================================================
* Starting point at each corner
* ==============================================================================
* Without these every op and ac fell back from dynamic to true gmin stepping (about
* 3,000 to 4,000 iterations each). Values are from each corner's own operating point.
* pick() tells the corners apart by vdd and dvdd, in the order tt, ss_cold, ff_hot,
* x_ss_cold, x_ff_hot (the last two from benches/crossings.toml).
.func pick(t, s, f, xs, xf) {vdd < 4 ? (dvdd < 1.8 ? s : xf) : (vdd < 5.2 ? t : (dvdd > 1.8 ? f : xs))}
.param ns_f     = {pick(0.22, 0.21, 0.21, 0.17, 0.24)}
.param ns_gb    = {pick(1.10, 1.21, 0.93, 1.15, 0.97)}
.param ns_bd    = {pick(0.87, 0.97, 0.74, 0.98, 0.73)}
.param ns_bt    = {pick(1.91, 1.73, 1.80, 2.09, 1.43)}
.param ns_at    = {pick(2.01, 2.16, 1.77, 2.14, 1.80)}
.param ns_sa    = {pick(1.84, 2.00, 1.60, 2.00, 1.60)}
.param ns_pb    = {pick(3.95, 1.80, 4.67, 4.30, 2.16)}
.param ns_lp    = {pick(4.58, 2.56, 5.10, 5.18, 2.49)}
.param ns_x     = {pick(1.50, 1.64, 1.39, 1.23, 1.83)}
.param ns_tail  = {pick(1.87, 2.07, 1.60, 2.07, 1.60)}
.param ns_xc    = {pick(0.16, 0.06, 5.38, 0.06, 2.90)}
.param ns_cmaz  = {pick(0.80, 0.87, 0.75, 0.66, 0.98)}
.param ns_cm    = {pick(3.78, 1.64, 4.47, 4.14, 1.97)}
.param ns_ib    = {pick(0.86, 0.96, 0.72, 0.96, 0.72)}
.param ns_n0    = {pick(0.38, 0.27, 0.49, 0.33, 0.43)}
.param ns_p0    = {pick(4.62, 2.68, 5.04, 5.18, 2.54)}
.param ns_vbnc  = {pick(1.31, 1.28, 1.29, 1.36, 1.21)}
.param ns_vbp   = {pick(3.88, 1.74, 4.57, 4.24, 2.07)}
.param ns_vbpc  = {pick(3.49, 1.40, 4.11, 3.89, 1.62)}
.param ns_oa    = {pick(3.81, 1.67, 4.50, 4.17, 2.00)}
.param ns_ob    = {pick(0.91, 1.00, 0.79, 1.02, 0.79)}
.param ns_otl   = {pick(0.52, 0.53, 0.56, 0.24, 0.89)}
.param ns_oto   = {pick(0.53, 0.44, 0.64, 0.44, 0.64)}
.param ns_bn    = {pick(0.91, 1.00, 0.79, 1.00, 0.79)}
.param ns_bno   = {pick(1.01, 1.08, 0.91, 1.08, 0.91)}
.param ns_bpg   = {pick(3.34, 1.14, 4.09, 3.82, 1.42)}
.param ns_bpi   = {pick(4.00, 2.00, 4.48, 4.48, 2.00)}
.param ns_bpo   = {pick(3.75, 1.62, 4.43, 4.12, 1.93)}
.param ns_iz    = {pick(1.67, 1.00, 0.32, 1.83, 0.28)}
.param ns_out2  = {pick(1.47, 1.14, 0.08, 1.24, 0.07)}
.param ns_m2    = {pick(2.50, 1.50, 0.25, 2.75, 0.24)}
.param ns_tl2   = {pick(1.30, 0.44, 0.00, 1.42, 0.00)}
.param ns_az    = {pick(0.74, 0.79, 0.63, 0.73, 0.79)}
.param ns_fa    = {pick(4.70, 2.69, 5.21, 5.26, 2.63)}
.param ns_icm   = {pick(0.82, 0.93, 0.67, 0.93, 0.67)}
.param ns_bni   = {pick(1.07, 1.18, 0.92, 1.13, 0.98)}
.param ns_bpj   = {pick(3.48, 1.31, 4.20, 3.91, 1.58)}
.param ns_sw    = {pick(2.50, 1.50, 0.33, 2.75, 0.27)}

* held assemblies and ppp_out alone
.nodeset v(xc1.op_a)={ns_x} v(xc1.on_a)={ns_x} v(xc1.tail_a)={ns_tail} v(xc1.izp_a)={ns_iz} v(xc1.izn_a)={ns_iz}
.nodeset v(xc1.op_b)={ns_x} v(xc1.on_b)={ns_x} v(xc1.tail_b)={ns_tail} v(xc1.izp_b)={ns_iz} v(xc1.izn_b)={ns_iz}
.nodeset v(xc1.op_c)={ns_xc} v(xc1.on_c)={ns_xc} v(xc1.tail_c)={ns_tail} v(xc1.izp_c)={ns_iz} v(xc1.izn_c)={ns_iz}
.nodeset v(xc1.x1)={ns_x} v(xc1.x2)={ns_x} v(xc1.vcmx)={ns_x} v(xc1.vcmaz)={ns_cmaz} v(c1cmxo)={ns_cm} v(c1ibias)={ns_ib}
.nodeset v(xc1.xbias.n0)={ns_n0} v(xc1.xbias.n1)={ns_n0} v(xc1.xbias.p0)={ns_p0} v(xc1.xbias.vbnc)={ns_vbnc} v(xc1.xbias.vbp)={ns_vbp} v(xc1.xbias.vbpc)={ns_vbpc}
.nodeset v(xc1.ibn_ga)={ns_bn} v(xc1.ibn_gb)={ns_bn} v(xc1.ibn_gc)={ns_bn} v(xc1.ibn_ia)={ns_bno} v(xc1.ibn_ib)={ns_bno} v(xc1.ibn_ic)={ns_bno} v(xc1.ibn_cm)={ns_bno} v(xc1.ibn_out)={ns_bno}
.nodeset v(xc1.ibp_ga)={ns_bpg} v(xc1.ibp_gb)={ns_bpg} v(xc1.ibp_gc)={ns_bpg} v(xc1.ibp_ia)={ns_bpi} v(xc1.ibp_ib)={ns_bpi} v(xc1.ibp_ic)={ns_bpi} v(xc1.ibp_cm)={ns_bpo} v(xc1.ibp_out)={ns_bpo}
.nodeset v(xc1.xout.a)={ns_oa} v(xc1.xout.dd)={ns_oa} v(xc1.xout.b)={ns_ob} v(xc1.xout.d1)={ns_ob} v(xc1.xout.mn)={ns_x} v(xc1.xout.mp)={ns_x} v(xc1.xout.tl)={ns_otl}
.nodeset v(xc2.op_a)={ns_x} v(xc2.on_a)={ns_x} v(xc2.tail_a)={ns_tail} v(xc2.izp_a)={ns_iz} v(xc2.izn_a)={ns_iz}
.nodeset v(xc2.op_b)={ns_x} v(xc2.on_b)={ns_x} v(xc2.tail_b)={ns_tail} v(xc2.izp_b)={ns_iz} v(xc2.izn_b)={ns_iz}
.nodeset v(xc2.op_c)={ns_xc} v(xc2.on_c)={ns_xc} v(xc2.tail_c)={ns_tail} v(xc2.izp_c)={ns_iz} v(xc2.izn_c)={ns_iz}
.nodeset v(xc2.x1)={ns_x} v(xc2.x2)={ns_x} v(xc2.vcmx)={ns_x} v(xc2.vcmaz)={ns_cmaz} v(c2cmxo)={ns_cm} v(c2ibias)={ns_ib}
.nodeset v(xc2.xbias.n0)={ns_n0} v(xc2.xbias.n1)={ns_n0} v(xc2.xbias.p0)={ns_p0} v(xc2.xbias.vbnc)={ns_vbnc} v(xc2.xbias.vbp)={ns_vbp} v(xc2.xbias.vbpc)={ns_vbpc}
.nodeset v(xc2.ibn_ga)={ns_bn} v(xc2.ibn_gb)={ns_bn} v(xc2.ibn_gc)={ns_bn} v(xc2.ibn_ia)={ns_bno} v(xc2.ibn_ib)={ns_bno} v(xc2.ibn_ic)={ns_bno} v(xc2.ibn_cm)={ns_bno} v(xc2.ibn_out)={ns_bno}
.nodeset v(xc2.ibp_ga)={ns_bpg} v(xc2.ibp_gb)={ns_bpg} v(xc2.ibp_gc)={ns_bpg} v(xc2.ibp_ia)={ns_bpi} v(xc2.ibp_ib)={ns_bpi} v(xc2.ibp_ic)={ns_bpi} v(xc2.ibp_cm)={ns_bpo} v(xc2.ibp_out)={ns_bpo}
.nodeset v(xc2.xout.a)={ns_oa} v(xc2.xout.dd)={ns_oa} v(xc2.xout.b)={ns_ob} v(xc2.xout.d1)={ns_ob} v(xc2.xout.mn)={ns_m2} v(xc2.xout.mp)={ns_m2} v(xc2.xout.tl)={ns_tl2} v(c2out)={ns_out2}
.nodeset v(xoout.a)={ns_oa} v(xoout.dd)={ns_oa} v(xoout.b)={ns_ob} v(xoout.d1)={ns_ob} v(xoout.mn)=1.5 v(xoout.mp)=1.5 v(xoout.tl)={ns_oto} v(o_ibn)={ns_bno} v(o_ibp)={ns_bpo}

* core stages, plain numbers
* The extracted core names its stage nets xgma_fp, the schematic core of the crossings
* xgma.fp. ngspice skips a nodeset on a missing net only when its value is a plain number
* (a {param} there is a syntax error), so both sets are written as numbers. The first
* set lies between the values of tt, ss_cold and ff_hot, and Newton converges at all
* three. The second holds x_ss_cold's values, and x_ff_hot still needs dynamic gmin
* stepping.
.nodeset v(xc1.xcore.xgma_fp)=0.21 v(xc1.xcore.xgma_fn)=0.21 v(xc1.xcore.xgma_vr)=0.21 v(xc1.xcore.xgma_gbp)=1.15 v(xc1.xcore.xgma_gbn)=1.15 v(xc1.xcore.xgma_bdp)=0.92 v(xc1.xcore.xgma_bdn)=0.92
.nodeset v(xc1.xcore.xgma_btp)=1.9 v(xc1.xcore.xgma_btn)=1.9 v(xc1.xcore.xgma_at)=2.08 v(xc1.xcore.xgma_sa1)=1.9 v(xc1.xcore.xgma_sa2)=1.9
.nodeset v(xc1.xcore.xgmb_fp)=0.21 v(xc1.xcore.xgmb_fn)=0.21 v(xc1.xcore.xgmb_vr)=0.21 v(xc1.xcore.xgmb_gbp)=1.15 v(xc1.xcore.xgmb_gbn)=1.15 v(xc1.xcore.xgmb_bdp)=0.92 v(xc1.xcore.xgmb_bdn)=0.92
.nodeset v(xc1.xcore.xgmb_btp)=1.9 v(xc1.xcore.xgmb_btn)=1.9 v(xc1.xcore.xgmb_at)=2.08 v(xc1.xcore.xgmb_sa1)=1.9 v(xc1.xcore.xgmb_sa2)=1.9
.nodeset v(xc1.xcore.xgmc_fp)=0.15 v(xc1.xcore.xgmc_fn)=0.15 v(xc1.xcore.xgmc_vr)=0.21 v(xc1.xcore.xgmc_gbp)=1.5 v(xc1.xcore.xgmc_gbn)=1.5 v(xc1.xcore.xgmc_bdp)=0.92 v(xc1.xcore.xgmc_bdn)=0.92
.nodeset v(xc1.xcore.xgmc_btp)=1.9 v(xc1.xcore.xgmc_btn)=1.9 v(xc1.xcore.xgmc_at)=2.08 v(xc1.xcore.xgmc_sa1)=1.9 v(xc1.xcore.xgmc_sa2)=1.9
.nodeset v(xc2.xcore.xgma_fp)=0.21 v(xc2.xcore.xgma_fn)=0.21 v(xc2.xcore.xgma_vr)=0.21 v(xc2.xcore.xgma_gbp)=1.15 v(xc2.xcore.xgma_gbn)=1.15 v(xc2.xcore.xgma_bdp)=0.92 v(xc2.xcore.xgma_bdn)=0.92
.nodeset v(xc2.xcore.xgma_btp)=1.9 v(xc2.xcore.xgma_btn)=1.9 v(xc2.xcore.xgma_at)=2.08 v(xc2.xcore.xgma_sa1)=1.9 v(xc2.xcore.xgma_sa2)=1.9
.nodeset v(xc2.xcore.xgmb_fp)=0.21 v(xc2.xcore.xgmb_fn)=0.21 v(xc2.xcore.xgmb_vr)=0.21 v(xc2.xcore.xgmb_gbp)=1.15 v(xc2.xcore.xgmb_gbn)=1.15 v(xc2.xcore.xgmb_bdp)=0.92 v(xc2.xcore.xgmb_bdn)=0.92
.nodeset v(xc2.xcore.xgmb_btp)=1.9 v(xc2.xcore.xgmb_btn)=1.9 v(xc2.xcore.xgmb_at)=2.08 v(xc2.xcore.xgmb_sa1)=1.9 v(xc2.xcore.xgmb_sa2)=1.9
.nodeset v(xc2.xcore.xgmc_fp)=0.15 v(xc2.xcore.xgmc_fn)=0.15 v(xc2.xcore.xgmc_vr)=0.21 v(xc2.xcore.xgmc_gbp)=1.5 v(xc2.xcore.xgmc_gbn)=1.5 v(xc2.xcore.xgmc_bdp)=0.92 v(xc2.xcore.xgmc_bdn)=0.92
.nodeset v(xc2.xcore.xgmc_btp)=1.9 v(xc2.xcore.xgmc_btn)=1.9 v(xc2.xcore.xgmc_at)=2.08 v(xc2.xcore.xgmc_sa1)=1.9 v(xc2.xcore.xgmc_sa2)=1.9
.nodeset v(xc1.xcore.xgma.fp)=0.17 v(xc1.xcore.xgma.fn)=0.17 v(xc1.xcore.xgma.vr)=0.17 v(xc1.xcore.xgma.gbp)=1.15 v(xc1.xcore.xgma.gbn)=1.15 v(xc1.xcore.xgma.bdp)=0.98 v(xc1.xcore.xgma.bdn)=0.98
.nodeset v(xc1.xcore.xgma.btp)=2.09 v(xc1.xcore.xgma.btn)=2.09 v(xc1.xcore.xgma.at)=2.14 v(xc1.xcore.xgma.sa1)=2.0 v(xc1.xcore.xgma.sa2)=2.0
.nodeset v(xc1.xcore.xgmb.fp)=0.17 v(xc1.xcore.xgmb.fn)=0.17 v(xc1.xcore.xgmb.vr)=0.17 v(xc1.xcore.xgmb.gbp)=1.15 v(xc1.xcore.xgmb.gbn)=1.15 v(xc1.xcore.xgmb.bdp)=0.98 v(xc1.xcore.xgmb.bdn)=0.98
.nodeset v(xc1.xcore.xgmb.btp)=2.09 v(xc1.xcore.xgmb.btn)=2.09 v(xc1.xcore.xgmb.at)=2.14 v(xc1.xcore.xgmb.sa1)=2.0 v(xc1.xcore.xgmb.sa2)=2.0
.nodeset v(xc1.xcore.xgmc.fp)=0.06 v(xc1.xcore.xgmc.fn)=0.06 v(xc1.xcore.xgmc.vr)=0.17 v(xc1.xcore.xgmc.gbp)=2.07 v(xc1.xcore.xgmc.gbn)=2.07 v(xc1.xcore.xgmc.bdp)=0.98 v(xc1.xcore.xgmc.bdn)=0.98
.nodeset v(xc1.xcore.xgmc.btp)=2.09 v(xc1.xcore.xgmc.btn)=2.09 v(xc1.xcore.xgmc.at)=2.14 v(xc1.xcore.xgmc.sa1)=2.0 v(xc1.xcore.xgmc.sa2)=2.0
.nodeset v(xc2.xcore.xgma.fp)=0.17 v(xc2.xcore.xgma.fn)=0.17 v(xc2.xcore.xgma.vr)=0.17 v(xc2.xcore.xgma.gbp)=1.15 v(xc2.xcore.xgma.gbn)=1.15 v(xc2.xcore.xgma.bdp)=0.98 v(xc2.xcore.xgma.bdn)=0.98
.nodeset v(xc2.xcore.xgma.btp)=2.09 v(xc2.xcore.xgma.btn)=2.09 v(xc2.xcore.xgma.at)=2.14 v(xc2.xcore.xgma.sa1)=2.0 v(xc2.xcore.xgma.sa2)=2.0
.nodeset v(xc2.xcore.xgmb.fp)=0.17 v(xc2.xcore.xgmb.fn)=0.17 v(xc2.xcore.xgmb.vr)=0.17 v(xc2.xcore.xgmb.gbp)=1.15 v(xc2.xcore.xgmb.gbn)=1.15 v(xc2.xcore.xgmb.bdp)=0.98 v(xc2.xcore.xgmb.bdn)=0.98
.nodeset v(xc2.xcore.xgmb.btp)=2.09 v(xc2.xcore.xgmb.btn)=2.09 v(xc2.xcore.xgmb.at)=2.14 v(xc2.xcore.xgmb.sa1)=2.0 v(xc2.xcore.xgmb.sa2)=2.0
.nodeset v(xc2.xcore.xgmc.fp)=0.06 v(xc2.xcore.xgmc.fn)=0.06 v(xc2.xcore.xgmc.vr)=0.17 v(xc2.xcore.xgmc.gbp)=2.07 v(xc2.xcore.xgmc.gbn)=2.07 v(xc2.xcore.xgmc.bdp)=0.98 v(xc2.xcore.xgmc.bdn)=0.98
.nodeset v(xc2.xcore.xgmc.btp)=2.09 v(xc2.xcore.xgmc.btn)=2.09 v(xc2.xcore.xgmc.at)=2.14 v(xc2.xcore.xgmc.sa1)=2.0 v(xc2.xcore.xgmc.sa2)=2.0

* single stage
.nodeset v(xg.fp)={ns_f} v(xg.fn)={ns_f} v(xg.vr)={ns_f} v(xg.gbp)={ns_gb} v(xg.gbn)={ns_gb} v(xg.pb)={ns_pb} v(xg.lp)={ns_lp} v(xg.ln)={ns_lp}
.nodeset v(xg.bdp)={ns_bd} v(xg.bdn)={ns_bd} v(xg.btp)={ns_bt} v(xg.btn)={ns_bt} v(xg.at)={ns_at} v(xg.sa1)={ns_sa} v(xg.sa2)={ns_sa} v(tail)={ns_tail}
.nodeset v(op)=1.5 v(on)=1.5 v(ip)=1.5 v(in)=1.5 v(azp)={ns_az} v(azn)={ns_az} v(cmc)={ns_cm} v(cmi)={ns_cm} v(xs.mn)={ns_sw} v(xs.mp)={ns_sw}
.nodeset v(xi.dyc)={ns_fa} v(xi.fa)={ns_fa} v(xi.fb)={ns_fa} v(xi.cmfb)={ns_icm} v(xi.ex)=0.95 v(xi.pbi)={ns_vbp}
.nodeset v(ibng)={ns_bn} v(ibpg)={ns_bpg} v(ibni)={ns_bni} v(ibpi)={ns_bpj}
.options reltol=1e-6 abstol=1e-14

.control
set noaskquit

* held signal path
op
ac dec 40 10 1g

* CMFB, PHO closed
let t1 = -v(c1cmxo)/v(c1cmx)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac u1 when t1db=0 fall=1
meas ac p1 find t1ph when t1db=0 fall=1
let pm1 = 180 + p1

* CMFB, PHO open
let t2 = -v(c2cmxo)/v(c2cmx)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac u2 when t2db=0 fall=1
meas ac p2 find t2ph when t2db=0 fall=1
let pm2 = 180 + p2

* ppp_out's own loop
let t3 = v(xoout.mn)/(v(xoout.mp)-v(xoout.mn))
let t3db = db(t3)
let t3ph = 180/pi*cph(t3)
meas ac u3 when t3db=0 fall=1
meas ac p3 find t3ph when t3db=0 fall=1
let pm3 = 180 + p3

* figures
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
echo "pm_deg = $&pm3"
echo "pm_cmfb_closed_deg = $&pm1"
echo "pm_cmfb_open_deg = $&pm2"
echo "pm_out_deg = $&pm3"
let u1k = u1/1e3
let u2k = u2/1e3
let u3k = u3/1e3
echo "ugf_cmfb_closed_khz = $&u1k"
echo "ugf_cmfb_open_khz = $&u2k"
echo "ugf_out_khz = $&u3k"

* auto-zero loops, NUL
set noaskquit
op
let cm_stage = (v(op)+v(on))/2
let cm_int = (v(azp)+v(azn))/2
let vcmi = v(cmi)
echo "azl_stage_cm_nul = $&cm_stage"
echo "azl_int_cm_nul = $&cm_int"
echo "azl_cmi_nul = $&vcmi"
let vazp = v(azp)
let vazn = v(azn)
set vazpv = "$&vazp"
set vaznv = "$&vazn"
let vddv = v(vdd)
set vddq = "$&vddv"

* AZ loop
alter @Vinjp[acmag] = 0.5
alter @Vinjn[acmag] = 0.5
ac dec 20 1 1g
let t = -(v(azp)-v(azn))/(v(azpg)-v(azng))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph at=ugf
let ugf_az_khz = ugf/1e3
let pm_az_deg = 180 + phu
echo "ugf_az_khz = $&ugf_az_khz"
echo "pm_az_deg = $&pm_az_deg"
echo "pm_deg = $&pm_az_deg"
alter @Vinjp[acmag] = 0
alter @Vinjn[acmag] = 0

* stage CM loop in NUL
alter @Iop[acmag] = 1
alter @Ion[acmag] = 1
ac dec 20 1 1g
let h1 = v(cmi)/((v(op)+v(on))/2)
set pa = $curplot
alter @Iop[acmag] = 0
alter @Ion[acmag] = 0
alter @Icmi[acmag] = 1
ac dec 20 1 1g
let h2 = ((v(op)+v(on))/2)/v(cmi)
let t = -{$pa}.h1*h2
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph at=ugf
let ugf_azcm_nul_khz = ugf/1e3
let pm_azcm_nul_deg = 180 + phu
let t0 = tdb[0]
echo "ugf_azcm_nul_khz = $&ugf_azcm_nul_khz"
echo "pm_azcm_nul_deg = $&pm_azcm_nul_deg"
echo "pm_deg = $&pm_azcm_nul_deg"
echo "t0_azcm_nul_db = $&t0"
alter @Icmi[acmag] = 0

* integrator output CM loop in NUL
alter @Iazp[acmag] = 1
alter @Iazn[acmag] = 1
ac dec 20 1 1g
let h1 = v(xi.cmfb)/((v(azp)+v(azn))/2)
set pa = $curplot
alter @Iazp[acmag] = 0
alter @Iazn[acmag] = 0
alter @Icmf[acmag] = 1
ac dec 20 1 1g
let h2 = ((v(azp)+v(azn))/2)/v(xi.cmfb)
let t = -{$pa}.h1*h2
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph at=ugf
let ugf_intcm_khz = ugf/1e3
let pm_intcm_deg = 180 + phu
echo "ugf_intcm_khz = $&ugf_intcm_khz"
echo "pm_intcm_deg = $&pm_intcm_deg"
echo "pm_deg = $&pm_intcm_deg"
alter @Icmf[acmag] = 0

* fold booster, broken at the cascode gate gbp
* The n side is the mirror image of the p side in this assembly, which has no mismatch,
* and printed the same margin to 0.001 deg, so only the p side is run.
foreach side p
  alter @If{$side}[acmag] = 1
  ac dec 20 1 1g
  let h1 = v(xg.gb{$side})/v(xg.f{$side})
  set pa = $curplot
  alter @If{$side}[acmag] = 0
  alter @Igb{$side}[acmag] = 1
  ac dec 20 1 1g
  let h2 = v(xg.f{$side})/v(xg.gb{$side})
  let t = -{$pa}.h1*h2
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let ugf_k = ugf/1e3
  let pm_d = 180 + phu
  echo "ugf_boost{$side}_khz = $&ugf_k"
  echo "pm_boost{$side}_deg = $&pm_d"
  echo "pm_deg = $&pm_d"
  alter @Igb{$side}[acmag] = 0
end

* stage CM loop in SHT and open, aux gates held
alter @Vhp[dc] = $vazpv
alter @Vhn[dc] = $vaznv
alter Rbp 1e15
alter Rbn 1e15
alter Rhp 1m
alter Rhn 1m
foreach k 1 2
  set st = sht
  set nmu = ugf_azcm_sht_khz
  set nmp = pm_azcm_sht_deg
  if $k = 2
    set st = open
    set nmu = ugf_azcm_open_khz
    set nmp = pm_azcm_open_deg
  end
  if $k = 1
    alter @Vsh[dc] = $vddq
    alter @Vshb[dc] = 0
  else
    alter @Vsh[dc] = 0
    alter @Vshb[dc] = $vddq
    alter Rsh 1m
  end
  alter @Vnl[dc] = 0
  alter @Vnlb[dc] = $vddq
  op
  let cm_stage = (v(op)+v(on))/2
  let vcmi = v(cmi)
  echo "azl_stage_cm_$st = $&cm_stage"
  echo "azl_cmi_$st = $&vcmi"
  alter @Iop[acmag] = 1
  alter @Ion[acmag] = 1
  ac dec 20 1 1g
  let h1 = v(cmi)/((v(op)+v(on))/2)
  set pa = $curplot
  alter @Iop[acmag] = 0
  alter @Ion[acmag] = 0
  alter @Icmi[acmag] = 1
  ac dec 20 1 1g
  let h2 = ((v(op)+v(on))/2)/v(cmi)
  let t = -{$pa}.h1*h2
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let ugf_k = ugf/1e3
  let pm_d = 180 + phu
  echo "$nmu = $&ugf_k"
  echo "$nmp = $&pm_d"
  echo "pm_deg = $&pm_d"
  alter @Icmi[acmag] = 0

  * the integrator holding (NUL open), differential, broken at its input gates
  * The two nodes are the OTA's gates and its fold nodes. A pair across C_AZ (ip/in against
  * azp/azn) would read C_AZ's own coupling as loop gain.
  if $k = 1
    alter @Iip[acmag] = 1
    alter @Iin[acmag] = 1
    alter @Iin[acphase] = 180
    ac dec 20 1 1g
    let h1 = (v(xi.fa)-v(xi.fb))/(v(ip)-v(in))
    set pa = $curplot
    alter @Iip[acmag] = 0
    alter @Iin[acmag] = 0
    alter @Iin[acphase] = 0
    alter @Ifa[acmag] = 1
    alter @Ifb[acmag] = 1
    alter @Ifb[acphase] = 180
    ac dec 20 1 1g
    let h2 = (v(ip)-v(in))/(v(xi.fa)-v(xi.fb))
    let t = -{$pa}.h1*h2
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac ugf when tdb=0
    meas ac phu find tph at=ugf
    let ugf_k = ugf/1e3
    let pm_d = 180 + phu
    echo "ugf_inthold_khz = $&ugf_k"
    echo "pm_inthold_deg = $&pm_d"
    echo "pm_deg = $&pm_d"
    alter @Ifa[acmag] = 0
    alter @Ifb[acmag] = 0
    alter @Ifb[acphase] = 0

    * the integrator's output-CM loop while it holds
    alter @Iazp[acmag] = 1
    alter @Iazn[acmag] = 1
    ac dec 20 1 1g
    let h1 = v(xi.cmfb)/((v(azp)+v(azn))/2)
    set pa = $curplot
    alter @Iazp[acmag] = 0
    alter @Iazn[acmag] = 0
    alter @Icmf[acmag] = 1
    ac dec 20 1 1g
    let h2 = ((v(azp)+v(azn))/2)/v(xi.cmfb)
    let t = -{$pa}.h1*h2
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac ugf when tdb=0
    meas ac phu find tph at=ugf
    let ugf_k = ugf/1e3
    let pm_d = 180 + phu
    * folded into (-180, 180], because the DC path of Lnp/Lnn adds a turn below crossover
    let pm_d = pm_d - 360*floor((pm_d + 180)/360)
    echo "ugf_intcm_hold_khz = $&ugf_k"
    echo "pm_intcm_hold_deg = $&pm_d"
    echo "pm_deg = $&pm_d"
    alter @Icmf[acmag] = 0
  end
end
.endc
.end
