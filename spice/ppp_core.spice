* ------------------------------------------------------------------------------
* ppp_core.spice  drawn core: three Gm stages and their switches
* ------------------------------------------------------------------------------
.subckt ppp_core VDD VSS INP INN FBS REF X1 X2 cmx
+ tail_a op_a on_a izp_a izn_a cmi_a azp_a azn_a ibn_a ibp_a
+ tail_b op_b on_b izp_b izn_b cmi_b azp_b azn_b ibn_b ibp_b
+ tail_c op_c on_c izp_c izn_c cmi_c azp_c azn_c ibn_c ibp_c
+ in_a_h in_a_hb fbk_a_h fbk_a_hb azi_a_h azi_a_hb azf_a_h azf_a_hb amp_a_h amp_a_hb sht_a_h sht_a_hb nul_a_h nul_a_hb
+ in_b_h in_b_hb fbk_b_h fbk_b_hb azi_b_h azi_b_hb azf_b_h azf_b_hb amp_b_h amp_b_hb sht_b_h sht_b_hb nul_b_h nul_b_hb
+ in_c_h in_c_hb fbk_c_h fbk_c_hb azi_c_h azi_c_hb azf_c_h azf_c_hb amp_c_h amp_c_hb sht_c_h sht_c_hb nul_c_h nul_c_hb

* stage A
XGMA VDD VSS gp_a gn_a tail_a op_a on_a cmc_a azp_a azn_a ibn_a ibp_a ppp_gm
XSWA VDD VSS INP INN FBS REF gp_a gn_a op_a on_a X1 X2 izp_a izn_a cmc_a cmx cmi_a
+ in_a_h in_a_hb fbk_a_h fbk_a_hb azi_a_h azi_a_hb azf_a_h azf_a_hb amp_a_h amp_a_hb sht_a_h sht_a_hb nul_a_h nul_a_hb ppp_sw

* stage B
XGMB VDD VSS gp_b gn_b tail_b op_b on_b cmc_b azp_b azn_b ibn_b ibp_b ppp_gm
XSWB VDD VSS INP INN FBS REF gp_b gn_b op_b on_b X1 X2 izp_b izn_b cmc_b cmx cmi_b
+ in_b_h in_b_hb fbk_b_h fbk_b_hb azi_b_h azi_b_hb azf_b_h azf_b_hb amp_b_h amp_b_hb sht_b_h sht_b_hb nul_b_h nul_b_hb ppp_sw

* stage C
XGMC VDD VSS gp_c gn_c tail_c op_c on_c cmc_c azp_c azn_c ibn_c ibp_c ppp_gm
XSWC VDD VSS INP INN FBS REF gp_c gn_c op_c on_c X1 X2 izp_c izn_c cmc_c cmx cmi_c
+ in_c_h in_c_hb fbk_c_h fbk_c_hb azi_c_h azi_c_hb azf_c_h azf_c_hb amp_c_h amp_c_hb sht_c_h sht_c_hb nul_c_h nul_c_hb ppp_sw
.ends ppp_core
