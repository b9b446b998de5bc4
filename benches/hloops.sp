skylark_trio held-assembly loops bench
* ------------------------------------------------------------------------------
* hloops.sp  every loop of held state 1, integrators on transistors
* ------------------------------------------------------------------------------
* Loops that pass through a line with two ports in the assembly are broken there by
* double injection (Middlebrook): a series source from the forward side (gates) to the
* return side (driver) and a shunt current into the return side, in two .ac runs.
* Loops inside a leaf (the integrators' own loops, the fold boosters) have no node to
* split, so they are read by two current injections at two of their nodes, T = -H1 H2,
* as in the loops bench, each pair chosen so that both links pass a gate. ppp_out's
* Miller loops close inside ppp_out with PHO closed and pass no port, so this deck
* leaves them to the loops and outloop benches. Each loop writes loop_NAME.txt (T
* against frequency) for python/loop_margin.py.
.include spice/ppp_core.spice
.include benches/lib/held_int_asm.spice

* ==============================================================================
* Held operating point
* ==============================================================================

* voltage across each C_AZ (ip - azp) at the end of the held bench, state 1
* Read from held.sp run with the integrator nodes saved, at each corner with no mismatch
* (A and B agree to 0.02 mV, both sides to 0.01 mV). pick() tells the corners apart by
* vdd and dvdd, in the order tt, ss_cold, ff_hot, x_ss_cold.
.func pick(t, s, f, x) {vdd < 4 ? s : (vdd < 5.2 ? t : (dvdd > 1.8 ? f : x))}
.param caz = {pick(0.74947, 0.73143, 0.83730, 0.64041)}

* supplies, bias and input as in the held bench (0 mV, CM at REF)
Vvdd   VDD   0     {vdd}
Vdvdd  DVDD  0     {dvdd}
Iib    VDD   IBIAS 5u
Vref   REF   0     1.0
Vsp    sp    0     1.0
Vsn    sn    0     1.0
Rsp    sp    INP   1k
Rsn    sn    INN   1k
Cload  OUT   0     10p

* assembly
Xa VDD 0 IBIAS INP INN FB FBS REF OUT cmx_o cmx
+ azp_a azn_a azpi_a azni_a izp_a izn_a cmi_a cmii_a
+ azp_b azn_b azpi_b azni_b izp_b izn_b cmi_b cmii_b
+ azp_c azn_c azpi_c azni_c izp_c izn_c cmi_c cmii_c
+ pho_h pho_hb phd_h phd_hb
+ in_a_h in_a_hb fbk_a_h fbk_a_hb azi_a_h azi_a_hb azf_a_h azf_a_hb amp_a_h amp_a_hb sht_a_h sht_a_hb nul_a_h nul_a_hb
+ in_b_h in_b_hb fbk_b_h fbk_b_hb azi_b_h azi_b_hb azf_b_h azf_b_hb amp_b_h amp_b_hb sht_b_h sht_b_hb nul_b_h nul_b_hb
+ in_c_h in_c_hb fbk_c_h fbk_c_hb azi_c_h azi_c_hb azf_c_h azf_c_hb amp_c_h amp_c_hb sht_c_h sht_c_hb nul_c_h nul_c_hb
+ held_int_asm

* phases of state 1 from the RTL (make held), through the level shifters
.include build/held/state_1.spice
XLS_PHO   DVDD VDD 0 pho   pho_h   pho_hb   ppp_ls
XLS_PHD   DVDD VDD 0 phd   phd_h   phd_hb   ppp_ls
XLS_IN_A  DVDD VDD 0 in_a  in_a_h  in_a_hb  ppp_ls
XLS_FBK_A DVDD VDD 0 fbk_a fbk_a_h fbk_a_hb ppp_ls
XLS_AZI_A DVDD VDD 0 azi_a azi_a_h azi_a_hb ppp_ls
XLS_AZF_A DVDD VDD 0 azf_a azf_a_h azf_a_hb ppp_ls
XLS_AMP_A DVDD VDD 0 amp_a amp_a_h amp_a_hb ppp_ls
XLS_SHT_A DVDD VDD 0 sht_a sht_a_h sht_a_hb ppp_ls
XLS_NUL_A DVDD VDD 0 nul_a nul_a_h nul_a_hb ppp_ls
XLS_IN_B  DVDD VDD 0 in_b  in_b_h  in_b_hb  ppp_ls
XLS_FBK_B DVDD VDD 0 fbk_b fbk_b_h fbk_b_hb ppp_ls
XLS_AZI_B DVDD VDD 0 azi_b azi_b_h azi_b_hb ppp_ls
XLS_AZF_B DVDD VDD 0 azf_b azf_b_h azf_b_hb ppp_ls
XLS_AMP_B DVDD VDD 0 amp_b amp_b_h amp_b_hb ppp_ls
XLS_SHT_B DVDD VDD 0 sht_b sht_b_h sht_b_hb ppp_ls
XLS_NUL_B DVDD VDD 0 nul_b nul_b_h nul_b_hb ppp_ls
XLS_IN_C  DVDD VDD 0 in_c  in_c_h  in_c_hb  ppp_ls
XLS_FBK_C DVDD VDD 0 fbk_c fbk_c_h fbk_c_hb ppp_ls
XLS_AZI_C DVDD VDD 0 azi_c azi_c_h azi_c_hb ppp_ls
XLS_AZF_C DVDD VDD 0 azf_c azf_c_h azf_c_hb ppp_ls
XLS_AMP_C DVDD VDD 0 amp_c amp_c_h amp_c_hb ppp_ls
XLS_SHT_C DVDD VDD 0 sht_c sht_c_h sht_c_hb ppp_ls
XLS_NUL_C DVDD VDD 0 nul_c nul_c_h nul_c_hb ppp_ls

* C_AZ held at DC, stages A and B
* The holding integrators have no DC point (design review F9). 1e12 H is open above
* 1 Hz against C_AZ's 6 pF. C is in NUL, where its own AZ loop sets the point, so it
* gets none.
Lhzp_a izp_a hzp_a 1e12
Vhzp_a hzp_a azpi_a {caz}
Lhzn_a izn_a hzn_a 1e12
Vhzn_a hzn_a azni_a {caz}
Lhzp_b izp_b hzp_b 1e12
Vhzp_b hzp_b azpi_b {caz}
Lhzn_b izn_b hzn_b 1e12
Vhzn_b hzn_b azni_b {caz}

* ==============================================================================
* Breaks and injections
* ==============================================================================

* series sources, forward side first, and shunt currents into the return side
Vmain  FBS    FB     dc 0 ac 0
Imain  0      FB     dc 0 ac 0
Vcmfb  cmx    cmx_o  dc 0 ac 0
Icmfb  0      cmx_o  dc 0 ac 0
Vazp_a azp_a  azpi_a dc 0 ac 0
Vazn_a azn_a  azni_a dc 0 ac 0
Vazp_b azp_b  azpi_b dc 0 ac 0
Vazn_b azn_b  azni_b dc 0 ac 0
Vazp_c azp_c  azpi_c dc 0 ac 0
Vazn_c azn_c  azni_c dc 0 ac 0
Iazp_a 0      azpi_a dc 0 ac 0
Iazn_a 0      azni_a dc 0 ac 0
Iazp_b 0      azpi_b dc 0 ac 0
Iazn_b 0      azni_b dc 0 ac 0
Iazp_c 0      azpi_c dc 0 ac 0
Iazn_c 0      azni_c dc 0 ac 0
Vcmi_a cmi_a  cmii_a dc 0
Vcmi_b cmi_b  cmii_b dc 0
Vcmi_c cmi_c  cmii_c dc 0 ac 0
Icmi_c 0      cmii_c dc 0 ac 0

* currents at the second node of each loop inside a leaf
Iizp_a 0 izp_a                dc 0 ac 0
Iizn_a 0 izn_a                dc 0 ac 0
Iizp_b 0 izp_b                dc 0 ac 0
Iizn_b 0 izn_b                dc 0 ac 0
Icmf_a 0 xa.xinta.cmfb        dc 0 ac 0
Icmf_b 0 xa.xintb.cmfb        dc 0 ac 0
Icmf_c 0 xa.xintc.cmfb        dc 0 ac 0
Ina1_a 0 xa.xinta.na1         dc 0 ac 0
Ina2_a 0 xa.xinta.na2         dc 0 ac 0
Ina1_b 0 xa.xintb.na1         dc 0 ac 0
Ina2_b 0 xa.xintb.na2         dc 0 ac 0
Ina1_c 0 xa.xintc.na1         dc 0 ac 0
Ina2_c 0 xa.xintc.na2         dc 0 ac 0
Ifa_a  0 xa.xinta.fa          dc 0 ac 0
Ifb_a  0 xa.xinta.fb          dc 0 ac 0
Ifa_b  0 xa.xintb.fa          dc 0 ac 0
Ifb_b  0 xa.xintb.fb          dc 0 ac 0
Ifp_a  0 xa.xcore.xgma_fp     dc 0 ac 0
Igbp_a 0 xa.xcore.xgma_gbp    dc 0 ac 0
Ifn_a  0 xa.xcore.xgma_fn     dc 0 ac 0
Igbn_a 0 xa.xcore.xgma_gbn    dc 0 ac 0
Ifp_b  0 xa.xcore.xgmb_fp     dc 0 ac 0
Igbp_b 0 xa.xcore.xgmb_gbp    dc 0 ac 0
Ifn_b  0 xa.xcore.xgmb_fn     dc 0 ac 0
Igbn_b 0 xa.xcore.xgmb_gbn    dc 0 ac 0
Ifp_c  0 xa.xcore.xgmc_fp     dc 0 ac 0
Igbp_c 0 xa.xcore.xgmc_gbp    dc 0 ac 0
Ifn_c  0 xa.xcore.xgmc_fn     dc 0 ac 0
Igbn_c 0 xa.xcore.xgmc_gbn    dc 0 ac 0

* starting point at each corner, from its own operating point
* Without these every .ac's operating point fell back to true gmin stepping (about
* 3,500 iterations, 11 to 15 s). Newton needs the stages' fold and booster nodes, the
* bias loop (vbnc and the PMOS bank feed each other) and ppp_out's inner nodes.
.param ns_f     = {pick(0.22, 0.21, 0.21, 0.18)}
.param ns_gb    = {pick(1.11, 1.22, 0.94, 1.18)}
.param ns_bd    = {pick(0.87, 0.97, 0.74, 0.98)}
.param ns_bt    = {pick(1.91, 1.73, 1.80, 2.10)}
.param ns_at    = {pick(1.95, 2.22, 1.55, 1.93)}
.param ns_sa    = {pick(1.78, 2.07, 1.37, 1.79)}
.param ns_pb    = {vdd - pick(1.05, 1.20, 0.83, 1.20)}
.param ns_lp    = {vdd - pick(0.42, 0.44, 0.40, 0.33)}
.param ns_x     = {pick(1.50, 1.62, 1.39, 1.23)}
.param ns_tail  = {pick(1.88, 2.08, 1.61, 2.08)}
.param ns_az    = {pick(0.74, 0.86, 0.57, 0.58)}
.param ns_cmaz  = {pick(0.80, 0.87, 0.75, 0.66)}
.param ns_cm    = {vdd - pick(1.21, 1.35, 1.03, 1.35)}
.param ns_ib    = {pick(0.86, 0.96, 0.73, 0.96)}
.param ns_n0    = {pick(0.38, 0.28, 0.49, 0.33)}
.param ns_p0    = {vdd - pick(0.38, 0.32, 0.46, 0.32)}
.param ns_vbnc  = {pick(1.31, 1.28, 1.29, 1.36)}
.param ns_vbp   = {vdd - pick(1.12, 1.26, 0.93, 1.26)}
.param ns_vbpc  = {vdd - pick(1.51, 1.60, 1.39, 1.61)}
.param ns_oa    = {vdd - pick(1.17, 1.31, 0.98, 1.31)}
.param ns_ob    = {pick(0.93, 1.02, 0.82, 1.04)}
.param ns_otl   = {pick(0.52, 0.53, 0.56, 0.24)}
.nodeset v(xa.xcore.xgma_fp)={ns_f} v(xa.xcore.xgma_fn)={ns_f} v(xa.xcore.xgma_vr)={ns_f} v(xa.xcore.xgma_gbp)={ns_gb} v(xa.xcore.xgma_gbn)={ns_gb}
.nodeset v(xa.xcore.xgma_bdp)={ns_bd} v(xa.xcore.xgma_bdn)={ns_bd} v(xa.xcore.xgma_btp)={ns_bt} v(xa.xcore.xgma_btn)={ns_bt} v(xa.xcore.xgma_at)={ns_at}
.nodeset v(xa.xcore.xgma_sa1)={ns_sa} v(xa.xcore.xgma_sa2)={ns_sa} v(xa.xcore.xgma_pb)={ns_pb} v(xa.xcore.xgma_lp)={ns_lp} v(xa.xcore.xgma_ln)={ns_lp}
.nodeset v(xa.op_a)={ns_x} v(xa.on_a)={ns_x} v(xa.tail_a)={ns_tail} v(cmii_a)={ns_cm}
.nodeset v(azpi_a)={ns_az} v(azni_a)={ns_az} v(izp_a)={ns_az+caz} v(izn_a)={ns_az+caz}
.nodeset v(xa.xcore.xgmb_fp)={ns_f} v(xa.xcore.xgmb_fn)={ns_f} v(xa.xcore.xgmb_vr)={ns_f} v(xa.xcore.xgmb_gbp)={ns_gb} v(xa.xcore.xgmb_gbn)={ns_gb}
.nodeset v(xa.xcore.xgmb_bdp)={ns_bd} v(xa.xcore.xgmb_bdn)={ns_bd} v(xa.xcore.xgmb_btp)={ns_bt} v(xa.xcore.xgmb_btn)={ns_bt} v(xa.xcore.xgmb_at)={ns_at}
.nodeset v(xa.xcore.xgmb_sa1)={ns_sa} v(xa.xcore.xgmb_sa2)={ns_sa} v(xa.xcore.xgmb_pb)={ns_pb} v(xa.xcore.xgmb_lp)={ns_lp} v(xa.xcore.xgmb_ln)={ns_lp}
.nodeset v(xa.op_b)={ns_x} v(xa.on_b)={ns_x} v(xa.tail_b)={ns_tail} v(cmii_b)={ns_cm}
.nodeset v(azpi_b)={ns_az} v(azni_b)={ns_az} v(izp_b)={ns_az+caz} v(izn_b)={ns_az+caz}
.nodeset v(xa.xcore.xgmc_fp)={ns_f} v(xa.xcore.xgmc_fn)={ns_f} v(xa.xcore.xgmc_vr)={ns_f} v(xa.xcore.xgmc_gbp)={ns_gb} v(xa.xcore.xgmc_gbn)={ns_gb}
.nodeset v(xa.xcore.xgmc_bdp)={ns_bd} v(xa.xcore.xgmc_bdn)={ns_bd} v(xa.xcore.xgmc_btp)={ns_bt} v(xa.xcore.xgmc_btn)={ns_bt} v(xa.xcore.xgmc_at)={ns_at}
.nodeset v(xa.xcore.xgmc_sa1)={ns_sa} v(xa.xcore.xgmc_sa2)={ns_sa} v(xa.xcore.xgmc_pb)={ns_pb} v(xa.xcore.xgmc_lp)={ns_lp} v(xa.xcore.xgmc_ln)={ns_lp}
.nodeset v(xa.op_c)={ns_x} v(xa.on_c)={ns_x} v(xa.tail_c)={ns_tail} v(cmii_c)={ns_cm}
.nodeset v(azpi_c)={ns_az} v(azni_c)={ns_az} v(izp_c)={ns_az+caz} v(izn_c)={ns_az+caz}
.nodeset v(xa.x1)={ns_x} v(xa.x2)={ns_x} v(xa.vcmx)={ns_x} v(xa.vcmaz)={ns_cmaz} v(cmx_o)={ns_cm} v(OUT)=1
.nodeset v(IBIAS)={ns_ib} v(xa.xbias.n0)={ns_n0} v(xa.xbias.n1)={ns_n0} v(xa.xbias.p0)={ns_p0}
.nodeset v(xa.xbias.vbnc)={ns_vbnc} v(xa.xbias.vbp)={ns_vbp} v(xa.xbias.vbpc)={ns_vbpc}
.nodeset v(xa.xout.a)={ns_oa} v(xa.xout.dd)={ns_oa} v(xa.xout.b)={ns_ob} v(xa.xout.d1)={ns_ob}
.nodeset v(xa.xout.mn)={ns_x} v(xa.xout.mp)={ns_x} v(xa.xout.tl)={ns_otl}
.options reltol=1e-6 abstol=1e-14

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* operating point
op
let dc_out = v(OUT)
let dc_x = (v(xa.x1) + v(xa.x2))/2
let dc_cmx = v(cmx)
let dc_azcm_a = (v(azpi_a) + v(azni_a))/2
let dc_azcm_b = (v(azpi_b) + v(azni_b))/2
let dc_azcm_c = (v(azpi_c) + v(azni_c))/2
let dc_azdm_c_mv = 1e3*(v(azpi_c) - v(azni_c))
echo "dc_out_v = $&dc_out"
echo "dc_x_v = $&dc_x"
echo "dc_cmx_v = $&dc_cmx"
echo "dc_azcm_a_v = $&dc_azcm_a"
echo "dc_azcm_b_v = $&dc_azcm_b"
echo "dc_azcm_c_v = $&dc_azcm_c"
echo "dc_azdm_c_mv = $&dc_azdm_c_mv"

* ==============================================================================
* Double injection at a line
* ==============================================================================

* main loop at the FB tap
alter @Vmain[acmag] = 1
ac dec 40 10 50meg
let tv = -v(FB)/v(FBS)
set pv = $curplot
alter @Vmain[acmag] = 0
alter @Imain[acmag] = 1
ac dec 40 10 50meg
let ti = (1 + i(Vmain))/(-i(Vmain))
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_main.txt t
alter @Imain[acmag] = 0

* summing-node CMFB, through both working stages' cmc
alter @Vcmfb[acmag] = 1
ac dec 40 10 50meg
let tv = -v(cmx_o)/v(cmx)
set pv = $curplot
alter @Vcmfb[acmag] = 0
alter @Icmfb[acmag] = 1
ac dec 40 10 50meg
let ti = (1 + i(Vcmfb))/(-i(Vcmfb))
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_cmfb.txt t
alter @Icmfb[acmag] = 0

* stage C's AZ loop (NUL), differential, at its integrator's output lines
alter @Vazp_c[acmag] = 0.5
alter @Vazn_c[acmag] = 0.5
alter @Vazn_c[acphase] = 180
ac dec 40 10 50meg
let tv = -(v(azpi_c) - v(azni_c))/(v(azp_c) - v(azn_c))
set pv = $curplot
alter @Vazp_c[acmag] = 0
alter @Vazn_c[acmag] = 0
alter @Vazn_c[acphase] = 0
alter @Iazp_c[acmag] = 1
alter @Iazn_c[acmag] = 1
alter @Iazn_c[acphase] = 180
ac dec 40 10 50meg
let id = (i(Vazp_c) - i(Vazn_c))/2
let ti = (1 + id)/(-id)
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_az_c.txt t
alter @Iazp_c[acmag] = 0
alter @Iazn_c[acmag] = 0
alter @Iazn_c[acphase] = 0

* stage C's AZ-state CM loop (NUL), at its cmi line
alter @Vcmi_c[acmag] = 1
ac dec 40 10 50meg
let tv = -v(cmii_c)/v(cmi_c)
set pv = $curplot
alter @Vcmi_c[acmag] = 0
alter @Icmi_c[acmag] = 1
ac dec 40 10 50meg
let ti = (1 + i(Vcmi_c))/(-i(Vcmi_c))
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_azcm_c.txt t
alter @Icmi_c[acmag] = 0

* ==============================================================================
* Two current injections inside a leaf
* ==============================================================================

* the holding integrators' own loops through C_AZ, differential
* Broken at the OTA's input gates (ip/in) and its fold nodes (fa/fb). A pair across
* C_AZ itself would read C_AZ's passive coupling as loop gain (T near -0.5 at 50 MHz).
* C's is left out. In NUL its ip/in are op/on, so every pair on that loop is on the AZ
* loop as well, and the reading starts with the AZ loop's integrator (+83 deg at 10 Hz).
foreach s a b
  alter @Iizp_{$s}[acmag] = 1
  alter @Iizn_{$s}[acmag] = 1
  alter @Iizn_{$s}[acphase] = 180
  ac dec 40 10 50meg
  let h1 = (v(xa.xint{$s}.fa) - v(xa.xint{$s}.fb))/(v(izp_{$s}) - v(izn_{$s}))
  set pa = $curplot
  alter @Iizp_{$s}[acmag] = 0
  alter @Iizn_{$s}[acmag] = 0
  alter @Iizn_{$s}[acphase] = 0
  alter @Ifa_{$s}[acmag] = 1
  alter @Ifb_{$s}[acmag] = 1
  alter @Ifb_{$s}[acphase] = 180
  ac dec 40 10 50meg
  let h2 = (v(izp_{$s}) - v(izn_{$s}))/(v(xa.xint{$s}.fa) - v(xa.xint{$s}.fb))
  let t = -{$pa}.h1*h2
  wrdata loop_intdm_{$s}.txt t
  alter @Ifa_{$s}[acmag] = 0
  alter @Ifb_{$s}[acmag] = 0
  alter @Ifb_{$s}[acphase] = 0
end

* each integrator's output-CM loop, broken at the CMFB line (cmfb) and the sinks' drains
* (na1/na2, common mode)
foreach s a b c
  alter @Icmf_{$s}[acmag] = 1
  ac dec 40 10 50meg
  let h1 = ((v(xa.xint{$s}.na1) + v(xa.xint{$s}.na2))/2)/v(xa.xint{$s}.cmfb)
  set pa = $curplot
  alter @Icmf_{$s}[acmag] = 0
  alter @Ina1_{$s}[acmag] = 1
  alter @Ina2_{$s}[acmag] = 1
  ac dec 40 10 50meg
  let h2 = v(xa.xint{$s}.cmfb)/((v(xa.xint{$s}.na1) + v(xa.xint{$s}.na2))/2)
  let t = -{$pa}.h1*h2
  wrdata loop_intcm_{$s}.txt t
  alter @Ina1_{$s}[acmag] = 0
  alter @Ina2_{$s}[acmag] = 0
end

* fold boosters of every stage, broken at the cascode gates gbp and gbn
foreach s a b c
  foreach side p n
    alter @If{$side}_{$s}[acmag] = 1
    ac dec 40 10 50meg
    let h1 = v(xa.xcore.xgm{$s}_gb{$side})/v(xa.xcore.xgm{$s}_f{$side})
    set pa = $curplot
    alter @If{$side}_{$s}[acmag] = 0
    alter @Igb{$side}_{$s}[acmag] = 1
    ac dec 40 10 50meg
    let h2 = v(xa.xcore.xgm{$s}_f{$side})/v(xa.xcore.xgm{$s}_gb{$side})
    let t = -{$pa}.h1*h2
    wrdata loop_boost{$side}_{$s}.txt t
    alter @Igb{$side}_{$s}[acmag] = 0
  end
end
.endc
.end
