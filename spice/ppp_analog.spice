* ------------------------------------------------------------------------------
* ppp_analog.spice  every analog block on transistors
* ------------------------------------------------------------------------------
* FB (divider tap) and FBS (feedback sense) are two ports so that the held bench can
* inject its loop-gain step in series at the tap. skylark_trio joins them.
.subckt ppp_analog VDD VSS DVDD IBIAS INP INN FB FBS REF OUT
+ pho phd in_a fbk_a azi_a azf_a amp_a sht_a nul_a in_b fbk_b azi_b azf_b amp_b sht_b nul_b in_c fbk_c azi_c azf_c amp_c sht_c nul_c

* core
XCORE VDD VSS INP INN FBS REF X1 X2 cmx tail_a op_a on_a izp_a izn_a cmi_a azp_a azn_a ibn_ga
+ ibp_ga tail_b op_b on_b izp_b izn_b cmi_b azp_b azn_b ibn_gb ibp_gb tail_c op_c on_c izp_c
+ izn_c cmi_c azp_c azn_c ibn_gc ibp_gc in_a_h in_a_hb fbk_a_h fbk_a_hb azi_a_h azi_a_hb
+ azf_a_h azf_a_hb amp_a_h amp_a_hb sht_a_h sht_a_hb nul_a_h nul_a_hb in_b_h in_b_hb
+ fbk_b_h fbk_b_hb azi_b_h azi_b_hb azf_b_h azf_b_hb amp_b_h amp_b_hb sht_b_h sht_b_hb
+ nul_b_h nul_b_hb in_c_h in_c_hb fbk_c_h fbk_c_hb azi_c_h azi_c_hb azf_c_h azf_c_hb
+ amp_c_h amp_c_hb sht_c_h sht_c_hb nul_c_h nul_c_hb
+ ppp_core

* auto-zero integrators, one a stage
XINTA VDD VSS izp_a izn_a azp_a azn_a op_a on_a cmi_a vcmx vcmaz ibn_ia ibp_ia ppp_int
XINTB VDD VSS izp_b izn_b azp_b azn_b op_b on_b cmi_b vcmx vcmaz ibn_ib ibp_ib ppp_int
XINTC VDD VSS izp_c izn_c azp_c azn_c op_c on_c cmi_c vcmx vcmaz ibn_ic ibp_ic ppp_int

* summing-node CMFB, output stage, divider
XCMFB VDD VSS X1 X2 vcmx cmx ibn_cm ibp_cm ppp_cmfb
XOUT VDD VSS X1 X2 OUT pho_h pho_hb phd_h phd_hb ibn_out ibp_out ppp_out
XDIV OUT FB REF VSS ppp_div

* bias
XBIAS VDD VSS IBIAS tail_a tail_b tail_c ibn_ga ibn_gb ibn_gc ibn_ia ibn_ib ibn_ic ibn_cm ibn_out
+ ibp_ga ibp_gb ibp_gc ibp_ia ibp_ib ibp_ic ibp_cm ibp_out vcmx vcmaz ppp_bias

* level shifters, 1.8 V phases to 5 V pairs
XLS_PHO DVDD VDD VSS pho pho_h pho_hb ppp_ls
XLS_PHD DVDD VDD VSS phd phd_h phd_hb ppp_ls
XLS_IN_A DVDD VDD VSS in_a in_a_h in_a_hb ppp_ls
XLS_FBK_A DVDD VDD VSS fbk_a fbk_a_h fbk_a_hb ppp_ls
XLS_AZI_A DVDD VDD VSS azi_a azi_a_h azi_a_hb ppp_ls
XLS_AZF_A DVDD VDD VSS azf_a azf_a_h azf_a_hb ppp_ls
XLS_AMP_A DVDD VDD VSS amp_a amp_a_h amp_a_hb ppp_ls
XLS_SHT_A DVDD VDD VSS sht_a sht_a_h sht_a_hb ppp_ls
XLS_NUL_A DVDD VDD VSS nul_a nul_a_h nul_a_hb ppp_ls
XLS_IN_B DVDD VDD VSS in_b in_b_h in_b_hb ppp_ls
XLS_FBK_B DVDD VDD VSS fbk_b fbk_b_h fbk_b_hb ppp_ls
XLS_AZI_B DVDD VDD VSS azi_b azi_b_h azi_b_hb ppp_ls
XLS_AZF_B DVDD VDD VSS azf_b azf_b_h azf_b_hb ppp_ls
XLS_AMP_B DVDD VDD VSS amp_b amp_b_h amp_b_hb ppp_ls
XLS_SHT_B DVDD VDD VSS sht_b sht_b_h sht_b_hb ppp_ls
XLS_NUL_B DVDD VDD VSS nul_b nul_b_h nul_b_hb ppp_ls
XLS_IN_C DVDD VDD VSS in_c in_c_h in_c_hb ppp_ls
XLS_FBK_C DVDD VDD VSS fbk_c fbk_c_h fbk_c_hb ppp_ls
XLS_AZI_C DVDD VDD VSS azi_c azi_c_h azi_c_hb ppp_ls
XLS_AZF_C DVDD VDD VSS azf_c azf_c_h azf_c_hb ppp_ls
XLS_AMP_C DVDD VDD VSS amp_c amp_c_h amp_c_hb ppp_ls
XLS_SHT_C DVDD VDD VSS sht_c sht_c_h sht_c_hb ppp_ls
XLS_NUL_C DVDD VDD VSS nul_c nul_c_h nul_c_hb ppp_ls

* wire loads
* Estimated at 0.1 fF/um of metal 2 over these routes: 150 um for X1, X2, cmx and each
* 5 V phase line, 100 um for INP, INN, FBS, REF, the auto-zero nodes and cmi, and 200 um
* for OUT (to the divider and the pin).
Cw_X1 X1 VSS 15f
Cw_X2 X2 VSS 15f
Cw_INP INP VSS 10f
Cw_INN INN VSS 10f
Cw_FBS FBS VSS 10f
Cw_REF REF VSS 10f
Cw_OUT OUT VSS 20f
Cw_cmx cmx VSS 15f
Cw_ip_a izp_a VSS 10f
Cw_in_a izn_a VSS 10f
Cw_azp_a azp_a VSS 10f
Cw_azn_a azn_a VSS 10f
Cw_cmi_a cmi_a VSS 10f
Cw_ip_b izp_b VSS 10f
Cw_in_b izn_b VSS 10f
Cw_azp_b azp_b VSS 10f
Cw_azn_b azn_b VSS 10f
Cw_cmi_b cmi_b VSS 10f
Cw_ip_c izp_c VSS 10f
Cw_in_c izn_c VSS 10f
Cw_azp_c azp_c VSS 10f
Cw_azn_c azn_c VSS 10f
Cw_cmi_c cmi_c VSS 10f
Cw_pho_h pho_h VSS 15f
Cw_pho_hb pho_hb VSS 15f
Cw_phd_h phd_h VSS 15f
Cw_phd_hb phd_hb VSS 15f
Cw_in_a_h in_a_h VSS 15f
Cw_in_a_hb in_a_hb VSS 15f
Cw_fbk_a_h fbk_a_h VSS 15f
Cw_fbk_a_hb fbk_a_hb VSS 15f
Cw_azi_a_h azi_a_h VSS 15f
Cw_azi_a_hb azi_a_hb VSS 15f
Cw_azf_a_h azf_a_h VSS 15f
Cw_azf_a_hb azf_a_hb VSS 15f
Cw_amp_a_h amp_a_h VSS 15f
Cw_amp_a_hb amp_a_hb VSS 15f
Cw_sht_a_h sht_a_h VSS 15f
Cw_sht_a_hb sht_a_hb VSS 15f
Cw_nul_a_h nul_a_h VSS 15f
Cw_nul_a_hb nul_a_hb VSS 15f
Cw_in_b_h in_b_h VSS 15f
Cw_in_b_hb in_b_hb VSS 15f
Cw_fbk_b_h fbk_b_h VSS 15f
Cw_fbk_b_hb fbk_b_hb VSS 15f
Cw_azi_b_h azi_b_h VSS 15f
Cw_azi_b_hb azi_b_hb VSS 15f
Cw_azf_b_h azf_b_h VSS 15f
Cw_azf_b_hb azf_b_hb VSS 15f
Cw_amp_b_h amp_b_h VSS 15f
Cw_amp_b_hb amp_b_hb VSS 15f
Cw_sht_b_h sht_b_h VSS 15f
Cw_sht_b_hb sht_b_hb VSS 15f
Cw_nul_b_h nul_b_h VSS 15f
Cw_nul_b_hb nul_b_hb VSS 15f
Cw_in_c_h in_c_h VSS 15f
Cw_in_c_hb in_c_hb VSS 15f
Cw_fbk_c_h fbk_c_h VSS 15f
Cw_fbk_c_hb fbk_c_hb VSS 15f
Cw_azi_c_h azi_c_h VSS 15f
Cw_azi_c_hb azi_c_hb VSS 15f
Cw_azf_c_h azf_c_h VSS 15f
Cw_azf_c_hb azf_c_hb VSS 15f
Cw_amp_c_h amp_c_h VSS 15f
Cw_amp_c_hb amp_c_hb VSS 15f
Cw_sht_c_h sht_c_h VSS 15f
Cw_sht_c_hb sht_c_hb VSS 15f
Cw_nul_c_h nul_c_h VSS 15f
Cw_nul_c_hb nul_c_hb VSS 15f
.ends ppp_analog
