* coupling test netlist: a flat extracted core, capacitors only where the test needs them
.subckt ppp_core VDD VSS INP INN FBS REF X1 X2 cmx tail_a op_a on_a izp_a izn_a cmi_a azp_a azn_a ibn_a ibp_a tail_b op_b on_b izp_b izn_b cmi_b azp_b azn_b ibn_b ibp_b tail_c opx_c on_c izp_c izn_c cmi_c azp_c azn_c ibn_c ibp_c
+ in_a_h in_a_hb fbk_a_h fbk_a_hb azi_a_h azi_a_hb azf_a_h azf_a_hb amp_a_h amp_a_hb
+ sht_a_h sht_a_hb nul_a_h nul_a_hb in_b_h in_b_hb fbk_b_h fbk_b_hb azi_b_h azi_b_hb
+ azf_b_h azf_b_hb amp_b_h amp_b_hb sht_b_h sht_b_hb nul_b_h nul_b_hb in_c_h in_c_hb
+ fbk_c_h fbk_c_hb azi_c_h azi_c_hb azf_c_h azf_c_hb amp_c_h amp_c_hb sht_c_h sht_c_hb
+ nul_c_h nul_c_hb
X0 op_a in_a_h mp_a VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 izp_a in_a_h 0.30f
C1 in_a_h izn_a 0.25f
C2 fbk_b_hb izp_b 1.0e-16
C3 izn_b fbk_b_hb 0.3fF
C4 opx_c sht_c_h 0.12f
C5 on_c sht_c_h 0.04f
C6 op_a VSS 5.1f
.ends
