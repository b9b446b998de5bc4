* ------------------------------------------------------------------------------
* held_asm.spice  held signal path for .ac and .noise benches
* ------------------------------------------------------------------------------
* The integrators are left out, and their outputs (azp_*, azn_*) and cmi_* are ports
* for DC sources, because the working stages' integrators hold charge with no DC point
* (design review F9). The auto-zero stage's own loops are measured in the second part of
* the loops bench. The 5 V switch controls are ports too, as the level shifters only hold
* DC levels in a held state. FB and FBS, and cmx_o and cmx, are separate so that a bench
* can break the main loop or the CMFB loop.
.subckt held_asm VDD VSS IBIAS INP INN FB FBS REF OUT cmx_o cmx
+ azp_a azn_a azp_b azn_b azp_c azn_c cmi_a cmi_b cmi_c
+ pho_h pho_hb phd_h phd_hb
+ in_a_h in_a_hb fbk_a_h fbk_a_hb azi_a_h azi_a_hb azf_a_h azf_a_hb amp_a_h amp_a_hb sht_a_h sht_a_hb nul_a_h nul_a_hb
+ in_b_h in_b_hb fbk_b_h fbk_b_hb azi_b_h azi_b_hb azf_b_h azf_b_hb amp_b_h amp_b_hb sht_b_h sht_b_hb nul_b_h nul_b_hb
+ in_c_h in_c_hb fbk_c_h fbk_c_hb azi_c_h azi_c_hb azf_c_h azf_c_hb amp_c_h amp_c_hb sht_c_h sht_c_hb nul_c_h nul_c_hb

* blocks
XCORE VDD VSS INP INN FBS REF X1 X2 cmx tail_a op_a on_a izp_a izn_a cmi_a azp_a azn_a ibn_ga
+ ibp_ga tail_b op_b on_b izp_b izn_b cmi_b azp_b azn_b ibn_gb ibp_gb tail_c op_c on_c izp_c
+ izn_c cmi_c azp_c azn_c ibn_gc ibp_gc in_a_h in_a_hb fbk_a_h fbk_a_hb azi_a_h azi_a_hb
+ azf_a_h azf_a_hb amp_a_h amp_a_hb sht_a_h sht_a_hb nul_a_h nul_a_hb in_b_h in_b_hb
+ fbk_b_h fbk_b_hb azi_b_h azi_b_hb azf_b_h azf_b_hb amp_b_h amp_b_hb sht_b_h sht_b_hb
+ nul_b_h nul_b_hb in_c_h in_c_hb fbk_c_h fbk_c_hb azi_c_h azi_c_hb azf_c_h azf_c_hb
+ amp_c_h amp_c_hb sht_c_h sht_c_hb nul_c_h nul_c_hb
+ ppp_core
XCMFB VDD VSS X1 X2 vcmx cmx_o ibn_cm ibp_cm ppp_cmfb
XOUT VDD VSS X1 X2 OUT pho_h pho_hb phd_h phd_hb ibn_out ibp_out ppp_out
XDIV OUT FB REF VSS ppp_div
XBIAS VDD VSS IBIAS tail_a tail_b tail_c ibn_ga ibn_gb ibn_gc ibn_ia ibn_ib ibn_ic ibn_cm ibn_out
+ ibp_ga ibp_gb ibp_gc ibp_ia ibp_ib ibp_ic ibp_cm ibp_out vcmx vcmaz ppp_bias

* stand-ins for the left-out integrators
* Their input lines end in 1 TOhm, and their bias lines in resistors that carry 2.5 uA
* at about a diode's voltage.
Rnc_ia izp_a VSS 1e12
Rnc_na izn_a VSS 1e12
Rnc_ib izp_b VSS 1e12
Rnc_nb izn_b VSS 1e12
Rnc_ic izp_c VSS 1e12
Rnc_nc izn_c VSS 1e12
Rdn_ia ibn_ia VSS 400k
Rdn_ib ibn_ib VSS 400k
Rdn_ic ibn_ic VSS 400k
Rdp_ia VDD ibp_ia 400k
Rdp_ib VDD ibp_ib 400k
Rdp_ic VDD ibp_ic 400k
.ends held_asm
