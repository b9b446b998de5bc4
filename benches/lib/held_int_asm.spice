* ------------------------------------------------------------------------------
* held_int_asm.spice  held assembly with the integrators on transistors
* ------------------------------------------------------------------------------
* As ppp_analog, with the level shifters left to the bench and every line that a loop
* deck breaks brought out in two ports, forward side (gates) and return side (driver):
* FBS/FB at the tap, cmx/cmx_o at the CMFB output, and for each stage the integrator
* outputs (core side azp/azn, integrator side azpi/azni) and its stage-CM line (cmi,
* cmii). The integrator inputs izp/izn are ports, so that a bench can hold the voltage
* across each C_AZ at DC.
.subckt held_int_asm VDD VSS IBIAS INP INN FB FBS REF OUT cmx_o cmx
+ azp_a azn_a azpi_a azni_a izp_a izn_a cmi_a cmii_a
+ azp_b azn_b azpi_b azni_b izp_b izn_b cmi_b cmii_b
+ azp_c azn_c azpi_c azni_c izp_c izn_c cmi_c cmii_c
+ pho_h pho_hb phd_h phd_hb
+ in_a_h in_a_hb fbk_a_h fbk_a_hb azi_a_h azi_a_hb azf_a_h azf_a_hb amp_a_h amp_a_hb sht_a_h sht_a_hb nul_a_h nul_a_hb
+ in_b_h in_b_hb fbk_b_h fbk_b_hb azi_b_h azi_b_hb azf_b_h azf_b_hb amp_b_h amp_b_hb sht_b_h sht_b_hb nul_b_h nul_b_hb
+ in_c_h in_c_hb fbk_c_h fbk_c_hb azi_c_h azi_c_hb azf_c_h azf_c_hb amp_c_h amp_c_hb sht_c_h sht_c_hb nul_c_h nul_c_hb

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
XINTA VDD VSS izp_a izn_a azpi_a azni_a op_a on_a cmii_a vcmx vcmaz ibn_ia ibp_ia ppp_int
XINTB VDD VSS izp_b izn_b azpi_b azni_b op_b on_b cmii_b vcmx vcmaz ibn_ib ibp_ib ppp_int
XINTC VDD VSS izp_c izn_c azpi_c azni_c op_c on_c cmii_c vcmx vcmaz ibn_ic ibp_ic ppp_int

* summing-node CMFB, output stage, divider
XCMFB VDD VSS X1 X2 vcmx cmx_o ibn_cm ibp_cm ppp_cmfb
XOUT VDD VSS X1 X2 OUT pho_h pho_hb phd_h phd_hb ibn_out ibp_out ppp_out
XDIV OUT FB REF VSS ppp_div

* bias
XBIAS VDD VSS IBIAS tail_a tail_b tail_c ibn_ga ibn_gb ibn_gc ibn_ia ibn_ib ibn_ic ibn_cm ibn_out
+ ibp_ga ibp_gb ibp_gc ibp_ia ibp_ib ibp_ic ibp_cm ibp_out vcmx vcmaz ppp_bias

* wire loads as in ppp_analog
* A split line keeps its load on the core side.
Cw_X1          X1         VSS 15f
Cw_X2          X2         VSS 15f
Cw_INP         INP        VSS 10f
Cw_INN         INN        VSS 10f
Cw_FBS         FBS        VSS 10f
Cw_REF         REF        VSS 10f
Cw_OUT         OUT        VSS 20f
Cw_cmx         cmx        VSS 15f
Cw_ip_a        izp_a      VSS 10f
Cw_in_a        izn_a      VSS 10f
Cw_azp_a       azp_a      VSS 10f
Cw_azn_a       azn_a      VSS 10f
Cw_cmi_a       cmi_a      VSS 10f
Cw_ip_b        izp_b      VSS 10f
Cw_in_b        izn_b      VSS 10f
Cw_azp_b       azp_b      VSS 10f
Cw_azn_b       azn_b      VSS 10f
Cw_cmi_b       cmi_b      VSS 10f
Cw_ip_c        izp_c      VSS 10f
Cw_in_c        izn_c      VSS 10f
Cw_azp_c       azp_c      VSS 10f
Cw_azn_c       azn_c      VSS 10f
Cw_cmi_c       cmi_c      VSS 10f
Cw_pho_h       pho_h      VSS 15f
Cw_pho_hb      pho_hb     VSS 15f
Cw_phd_h       phd_h      VSS 15f
Cw_phd_hb      phd_hb     VSS 15f
Cw_in_a_h      in_a_h     VSS 15f
Cw_in_a_hb     in_a_hb    VSS 15f
Cw_fbk_a_h     fbk_a_h    VSS 15f
Cw_fbk_a_hb    fbk_a_hb   VSS 15f
Cw_azi_a_h     azi_a_h    VSS 15f
Cw_azi_a_hb    azi_a_hb   VSS 15f
Cw_azf_a_h     azf_a_h    VSS 15f
Cw_azf_a_hb    azf_a_hb   VSS 15f
Cw_amp_a_h     amp_a_h    VSS 15f
Cw_amp_a_hb    amp_a_hb   VSS 15f
Cw_sht_a_h     sht_a_h    VSS 15f
Cw_sht_a_hb    sht_a_hb   VSS 15f
Cw_nul_a_h     nul_a_h    VSS 15f
Cw_nul_a_hb    nul_a_hb   VSS 15f
Cw_in_b_h      in_b_h     VSS 15f
Cw_in_b_hb     in_b_hb    VSS 15f
Cw_fbk_b_h     fbk_b_h    VSS 15f
Cw_fbk_b_hb    fbk_b_hb   VSS 15f
Cw_azi_b_h     azi_b_h    VSS 15f
Cw_azi_b_hb    azi_b_hb   VSS 15f
Cw_azf_b_h     azf_b_h    VSS 15f
Cw_azf_b_hb    azf_b_hb   VSS 15f
Cw_amp_b_h     amp_b_h    VSS 15f
Cw_amp_b_hb    amp_b_hb   VSS 15f
Cw_sht_b_h     sht_b_h    VSS 15f
Cw_sht_b_hb    sht_b_hb   VSS 15f
Cw_nul_b_h     nul_b_h    VSS 15f
Cw_nul_b_hb    nul_b_hb   VSS 15f
Cw_in_c_h      in_c_h     VSS 15f
Cw_in_c_hb     in_c_hb    VSS 15f
Cw_fbk_c_h     fbk_c_h    VSS 15f
Cw_fbk_c_hb    fbk_c_hb   VSS 15f
Cw_azi_c_h     azi_c_h    VSS 15f
Cw_azi_c_hb    azi_c_hb   VSS 15f
Cw_azf_c_h     azf_c_h    VSS 15f
Cw_azf_c_hb    azf_c_hb   VSS 15f
Cw_amp_c_h     amp_c_h    VSS 15f
Cw_amp_c_hb    amp_c_hb   VSS 15f
Cw_sht_c_h     sht_c_h    VSS 15f
Cw_sht_c_hb    sht_c_hb   VSS 15f
Cw_nul_c_h     nul_c_h    VSS 15f
Cw_nul_c_hb    nul_c_hb   VSS 15f
.ends held_int_asm
