* ------------------------------------------------------------------------------
* skylark_trio.spice  hard block with its sequencer and logic glue
* ------------------------------------------------------------------------------
* skylark_trio_lb brings FB and FBS out on two ports, so that the held bench can inject
* its loop-gain step in series at the tap. XSPICE digital nodes cannot be subcircuit
* ports, so every port is analog and the bridges sit inside.
.subckt skylark_trio_lb VDD VSS DVDD IBIAS INP INN FB FBS REF OUT CLK RST_N TEST TS2 TS1 TS0 SYNC

* input bridges, MSB first
* The logic inputs go straight to the bridge. A kit buffer on CLK tripled the transient's
* time (40 us of dem took 57.7 s with input buffers and 18.7 s without). One threshold
* at DVDD/2 never gives an unknown, and 0.1 ns stands for an input stage's delay.
ABIN [CLK RST_N TEST TS2 TS1 TS0] [d_clk d_rst_n d_test d_ts2 d_ts1 d_ts0] seq_in
.model seq_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n)

* sequencer
* `make seq` builds the library. signoff puts the project's root for $ROOT, and ngspice
* lowers the case of the path, so the root must have no capital letters. Plain ngspice
* needs $ROOT replaced by hand. The 0.8 ns delay is clock to Q plus the dual-edge XOR.
ASEQ [d_clk d_rst_n d_test d_ts2 d_ts1 d_ts0]
+ [d_sync d_pho d_phd
+ d_in_a d_fbk_a d_azi_a d_azf_a d_amp_a d_sht_a d_nul_a
+ d_in_b d_fbk_b d_azi_b d_azf_b d_amp_b d_sht_b d_nul_b
+ d_in_c d_fbk_c d_azi_c d_azf_c d_amp_c d_sht_c d_nul_c] seq_rtl
.model seq_rtl d_cosim(simulation="$ROOT/build/seq/ppp_seq_cosim.so" delay=0.8n)

* output bridges
* 0.2 ns edges, as a sky130_fd_sc_hd flop's output into one gate. The high level is the
* parameter dvdd, not the DVDD node, so a bench that ramps DVDD still drives the output
* buffers' inputs from a fixed level that only their gates see.
ABOUT
+ [d_sync d_pho d_phd
+ d_in_a d_fbk_a d_azi_a d_azf_a d_amp_a d_sht_a d_nul_a
+ d_in_b d_fbk_b d_azi_b d_azf_b d_amp_b d_sht_b d_nul_b
+ d_in_c d_fbk_c d_azi_c d_azf_c d_amp_c d_sht_c d_nul_c]
+ [s_sync s_pho s_phd
+ s_in_a s_fbk_a s_azi_a s_azf_a s_amp_a s_sht_a s_nul_a
+ s_in_b s_fbk_b s_azi_b s_azf_b s_amp_b s_sht_b s_nul_b
+ s_in_c s_fbk_c s_azi_c s_azf_c s_amp_c s_sht_c s_nul_c] seq_out
.model seq_out dac_bridge(out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n)

* output buffers on DVDD
* They give the real edges that the level shifters see, each into one shifter's input
* (about 15 fF with its wire).
XBO_SYNC s_sync VSS VSS DVDD DVDD SYNC sky130_fd_sc_hd__buf_1
XBO_PHO s_pho VSS VSS DVDD DVDD pho sky130_fd_sc_hd__buf_1
XBO_PHD s_phd VSS VSS DVDD DVDD phd sky130_fd_sc_hd__buf_1
XBO_IN_A s_in_a VSS VSS DVDD DVDD in_a sky130_fd_sc_hd__buf_1
XBO_FBK_A s_fbk_a VSS VSS DVDD DVDD fbk_a sky130_fd_sc_hd__buf_1
XBO_AZI_A s_azi_a VSS VSS DVDD DVDD azi_a sky130_fd_sc_hd__buf_1
XBO_AZF_A s_azf_a VSS VSS DVDD DVDD azf_a sky130_fd_sc_hd__buf_1
XBO_AMP_A s_amp_a VSS VSS DVDD DVDD amp_a sky130_fd_sc_hd__buf_1
XBO_SHT_A s_sht_a VSS VSS DVDD DVDD sht_a sky130_fd_sc_hd__buf_1
XBO_NUL_A s_nul_a VSS VSS DVDD DVDD nul_a sky130_fd_sc_hd__buf_1
XBO_IN_B s_in_b VSS VSS DVDD DVDD in_b sky130_fd_sc_hd__buf_1
XBO_FBK_B s_fbk_b VSS VSS DVDD DVDD fbk_b sky130_fd_sc_hd__buf_1
XBO_AZI_B s_azi_b VSS VSS DVDD DVDD azi_b sky130_fd_sc_hd__buf_1
XBO_AZF_B s_azf_b VSS VSS DVDD DVDD azf_b sky130_fd_sc_hd__buf_1
XBO_AMP_B s_amp_b VSS VSS DVDD DVDD amp_b sky130_fd_sc_hd__buf_1
XBO_SHT_B s_sht_b VSS VSS DVDD DVDD sht_b sky130_fd_sc_hd__buf_1
XBO_NUL_B s_nul_b VSS VSS DVDD DVDD nul_b sky130_fd_sc_hd__buf_1
XBO_IN_C s_in_c VSS VSS DVDD DVDD in_c sky130_fd_sc_hd__buf_1
XBO_FBK_C s_fbk_c VSS VSS DVDD DVDD fbk_c sky130_fd_sc_hd__buf_1
XBO_AZI_C s_azi_c VSS VSS DVDD DVDD azi_c sky130_fd_sc_hd__buf_1
XBO_AZF_C s_azf_c VSS VSS DVDD DVDD azf_c sky130_fd_sc_hd__buf_1
XBO_AMP_C s_amp_c VSS VSS DVDD DVDD amp_c sky130_fd_sc_hd__buf_1
XBO_SHT_C s_sht_c VSS VSS DVDD DVDD sht_c sky130_fd_sc_hd__buf_1
XBO_NUL_C s_nul_c VSS VSS DVDD DVDD nul_c sky130_fd_sc_hd__buf_1

* wire loads, 100 um of route from each buffer to its level shifter
Cw_pho pho VSS 10f
Cw_phd phd VSS 10f
Cw_in_a in_a VSS 10f
Cw_fbk_a fbk_a VSS 10f
Cw_azi_a azi_a VSS 10f
Cw_azf_a azf_a VSS 10f
Cw_amp_a amp_a VSS 10f
Cw_sht_a sht_a VSS 10f
Cw_nul_a nul_a VSS 10f
Cw_in_b in_b VSS 10f
Cw_fbk_b fbk_b VSS 10f
Cw_azi_b azi_b VSS 10f
Cw_azf_b azf_b VSS 10f
Cw_amp_b amp_b VSS 10f
Cw_sht_b sht_b VSS 10f
Cw_nul_b nul_b VSS 10f
Cw_in_c in_c VSS 10f
Cw_fbk_c fbk_c VSS 10f
Cw_azi_c azi_c VSS 10f
Cw_azf_c azf_c VSS 10f
Cw_amp_c amp_c VSS 10f
Cw_sht_c sht_c VSS 10f
Cw_nul_c nul_c VSS 10f

* analog part, 1.8 V phases in the sequencer's vector order
XANA VDD VSS DVDD IBIAS INP INN FB FBS REF OUT pho phd
+ in_a fbk_a azi_a azf_a amp_a sht_a nul_a
+ in_b fbk_b azi_b azf_b amp_b sht_b nul_b
+ in_c fbk_c azi_c azf_c amp_c sht_c nul_c ppp_analog
.ends skylark_trio_lb

* block as delivered, FBS joined to FB
.subckt skylark_trio VDD VSS DVDD IBIAS INP INN FB REF OUT CLK RST_N TEST TS2 TS1 TS0 SYNC
XLB VDD VSS DVDD IBIAS INP INN FB FB REF OUT CLK RST_N TEST TS2 TS1 TS0 SYNC skylark_trio_lb
.ends skylark_trio
