skylark_trio noise bench
* ------------------------------------------------------------------------------
* noise.sp  white input-referred noise of the held signal path
* ------------------------------------------------------------------------------
* The figure is an estimate from .noise in held state 1. ngspice has no periodic noise
* analysis, and auto-zero noise folding is left out, as the stretch row defines it.
* The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and the closed IN and
* FBK switches sit in series with the pairs' gates, so their share reads low.
.include spice/ppp_core.spice
.include benches/lib/held_asm.spice
.options sparse

* supplies and input
* The inputs are driven directly, because the bench's 1 kOhm a side would add
* 5.8 nV/rtHz of its own.
Vvdd VDD 0 {vdd}
Iib IBIAS 0 -5u
Vref REF 0 1.0
Vdm dm 0 dc 0 ac 1
Bsp ip0 0 v = 1.0 + v(dm)/2
Bsn in0 0 v = 1.0 - v(dm)/2

* signal path
* The holding integrators of A and B are DC sources at vcmaz, since their sampled noise
* belongs to the folding left out above. C is in NUL, but its integrator is left out
* (no DC point of its own), so its outputs end on the integrator lines' 1 TOhm.
Xasm VDD 0 IBIAS ip0 in0 FB FB REF OUT cmx cmx
+ azh azh azh azh azh azh cmia cmib cmic
+ pho_h pho_hb phd_h phd_hb
+ in_a_h in_a_hb fbk_a_h fbk_a_hb azi_a_h azi_a_hb azf_a_h azf_a_hb amp_a_h amp_a_hb sht_a_h sht_a_hb nul_a_h nul_a_hb in_b_h in_b_hb fbk_b_h fbk_b_hb azi_b_h azi_b_hb azf_b_h azf_b_hb amp_b_h amp_b_hb sht_b_h sht_b_hb nul_b_h nul_b_hb in_c_h in_c_hb fbk_c_h fbk_c_hb azi_c_h azi_c_hb azf_c_h azf_c_hb amp_c_h amp_c_hb sht_c_h sht_c_hb nul_c_h nul_c_hb
+ held_asm
Vazh azh 0 0.8
Vcmia cmia 0 {vdd-1.2}
Vcmib cmib 0 {vdd-1.2}
Vcmic cmic 0 {vdd-1.2}

* phases of state 1 from the RTL (make held), through the level shifters
.include build/held/state_1.spice
Vdvdd DVDD 0 {dvdd}
XLS_PHO DVDD VDD 0 pho pho_h pho_hb ppp_ls
XLS_PHD DVDD VDD 0 phd phd_h phd_hb ppp_ls
XLS_IN_A DVDD VDD 0 in_a in_a_h in_a_hb ppp_ls
XLS_FBK_A DVDD VDD 0 fbk_a fbk_a_h fbk_a_hb ppp_ls
XLS_AZI_A DVDD VDD 0 azi_a azi_a_h azi_a_hb ppp_ls
XLS_AZF_A DVDD VDD 0 azf_a azf_a_h azf_a_hb ppp_ls
XLS_AMP_A DVDD VDD 0 amp_a amp_a_h amp_a_hb ppp_ls
XLS_SHT_A DVDD VDD 0 sht_a sht_a_h sht_a_hb ppp_ls
XLS_NUL_A DVDD VDD 0 nul_a nul_a_h nul_a_hb ppp_ls
XLS_IN_B DVDD VDD 0 in_b in_b_h in_b_hb ppp_ls
XLS_FBK_B DVDD VDD 0 fbk_b fbk_b_h fbk_b_hb ppp_ls
XLS_AZI_B DVDD VDD 0 azi_b azi_b_h azi_b_hb ppp_ls
XLS_AZF_B DVDD VDD 0 azf_b azf_b_h azf_b_hb ppp_ls
XLS_AMP_B DVDD VDD 0 amp_b amp_b_h amp_b_hb ppp_ls
XLS_SHT_B DVDD VDD 0 sht_b sht_b_h sht_b_hb ppp_ls
XLS_NUL_B DVDD VDD 0 nul_b nul_b_h nul_b_hb ppp_ls
XLS_IN_C DVDD VDD 0 in_c in_c_h in_c_hb ppp_ls
XLS_FBK_C DVDD VDD 0 fbk_c fbk_c_h fbk_c_hb ppp_ls
XLS_AZI_C DVDD VDD 0 azi_c azi_c_h azi_c_hb ppp_ls
XLS_AZF_C DVDD VDD 0 azf_c azf_c_h azf_c_hb ppp_ls
XLS_AMP_C DVDD VDD 0 amp_c amp_c_h amp_c_hb ppp_ls
XLS_SHT_C DVDD VDD 0 sht_c sht_c_h sht_c_hb ppp_ls
XLS_NUL_C DVDD VDD 0 nul_c nul_c_h nul_c_hb ppp_ls
Cload OUT 0 10p

.control
op
noise v(OUT,REF) Vdm dec 20 100 1meg
setplot noise1

* white floor, the lowest density from 1 kHz to 50 kHz (below the loop's bandwidth)
let en = inoise_spectrum*1e9
let f = frequency
let lo = f lt 1e3
let hi = f gt 50e3
let masked = en + 1e12*(lo + hi)
let en_min = vecmin(masked)
echo "en_nv = $&en_min"
let en_hi = en[length(en)-1]
echo "en_1meg_nv = $&en_hi"
.endc
.end
