seq_tran: skylark_trio's sequencer rotating, seen on the 5 V level-shifter outputs
* ------------------------------------------------------------------------------
* seq_tran.sp  sequencer rotating, seen on the 5 V phases
* ------------------------------------------------------------------------------
* The sequencer runs in d_cosim inside skylark_trio, so `make seq` must come first. The
* run is 262 us long (reset, two whole cycles and one more step), and
* python/seq_tran_post.py reads the 5 V phases from seq_tran.dat.

* ppp_analog stand-in, bench only
* The 23 level shifters, each output on 50 fF of ideal bench capacitance for the gates
* of a few 5 V transmission gates, and no other analog block.
.subckt ppp_analog VDD VSS DVDD IBIAS INP INN FB FBS REF OUT
+ pho phd in_a fbk_a azi_a azf_a amp_a sht_a nul_a in_b fbk_b azi_b
+ azf_b amp_b sht_b nul_b in_c fbk_c azi_c azf_c amp_c sht_c nul_c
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

CL_PHO_H pho_h VSS 50f
CL_PHO_HB pho_hb VSS 50f
CL_PHD_H phd_h VSS 50f
CL_PHD_HB phd_hb VSS 50f
CL_IN_A_H in_a_h VSS 50f
CL_IN_A_HB in_a_hb VSS 50f
CL_FBK_A_H fbk_a_h VSS 50f
CL_FBK_A_HB fbk_a_hb VSS 50f
CL_AZI_A_H azi_a_h VSS 50f
CL_AZI_A_HB azi_a_hb VSS 50f
CL_AZF_A_H azf_a_h VSS 50f
CL_AZF_A_HB azf_a_hb VSS 50f
CL_AMP_A_H amp_a_h VSS 50f
CL_AMP_A_HB amp_a_hb VSS 50f
CL_SHT_A_H sht_a_h VSS 50f
CL_SHT_A_HB sht_a_hb VSS 50f
CL_NUL_A_H nul_a_h VSS 50f
CL_NUL_A_HB nul_a_hb VSS 50f
CL_IN_B_H in_b_h VSS 50f
CL_IN_B_HB in_b_hb VSS 50f
CL_FBK_B_H fbk_b_h VSS 50f
CL_FBK_B_HB fbk_b_hb VSS 50f
CL_AZI_B_H azi_b_h VSS 50f
CL_AZI_B_HB azi_b_hb VSS 50f
CL_AZF_B_H azf_b_h VSS 50f
CL_AZF_B_HB azf_b_hb VSS 50f
CL_AMP_B_H amp_b_h VSS 50f
CL_AMP_B_HB amp_b_hb VSS 50f
CL_SHT_B_H sht_b_h VSS 50f
CL_SHT_B_HB sht_b_hb VSS 50f
CL_NUL_B_H nul_b_h VSS 50f
CL_NUL_B_HB nul_b_hb VSS 50f
CL_IN_C_H in_c_h VSS 50f
CL_IN_C_HB in_c_hb VSS 50f
CL_FBK_C_H fbk_c_h VSS 50f
CL_FBK_C_HB fbk_c_hb VSS 50f
CL_AZI_C_H azi_c_h VSS 50f
CL_AZI_C_HB azi_c_hb VSS 50f
CL_AZF_C_H azf_c_h VSS 50f
CL_AZF_C_HB azf_c_hb VSS 50f
CL_AMP_C_H amp_c_h VSS 50f
CL_AMP_C_HB amp_c_hb VSS 50f
CL_SHT_C_H sht_c_h VSS 50f
CL_SHT_C_HB sht_c_hb VSS 50f
CL_NUL_C_H nul_c_h VSS 50f
CL_NUL_C_HB nul_c_hb VSS 50f
.ends

.include ../../spice/skylark_trio.spice

* supplies and logic inputs
* Ideal sources through 1 kOhm with 2 ns edges. RST_N is released at 2 us, TEST stays
* low and the analog pins are grounded.
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclk clk_s 0 pulse(0 {dvdd} 0.3125u 2n 2n 310.5n 625n)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 2u 0 2.002u {dvdd})
Rrst rst_s rst_n 1k
Vtest test_s 0 0
Rtest test_s test 1k
Rts2 test_s ts2 1k
Rts1 test_s ts1 1k
Rts0 test_s ts0 1k

* SYNC load, an ADC's input
Csync sync 0 20f

* device under test
Xdut vdd 0 dvdd 0 0 0 0 0 0 clk rst_n test ts2 ts1 ts0 sync skylark_trio

.save v(vdd) v(sync) v(xdut.xlb.xana.pho_h) v(xdut.xlb.xana.phd_h) v(xdut.xlb.xana.in_a_h) v(xdut.xlb.xana.fbk_a_h)
+ v(xdut.xlb.xana.azi_a_h) v(xdut.xlb.xana.azf_a_h) v(xdut.xlb.xana.amp_a_h) v(xdut.xlb.xana.sht_a_h) v(xdut.xlb.xana.nul_a_h) v(xdut.xlb.xana.in_b_h)
+ v(xdut.xlb.xana.fbk_b_h) v(xdut.xlb.xana.azi_b_h) v(xdut.xlb.xana.azf_b_h) v(xdut.xlb.xana.amp_b_h) v(xdut.xlb.xana.sht_b_h) v(xdut.xlb.xana.nul_b_h)
+ v(xdut.xlb.xana.in_c_h) v(xdut.xlb.xana.fbk_c_h) v(xdut.xlb.xana.azi_c_h) v(xdut.xlb.xana.azf_c_h) v(xdut.xlb.xana.amp_c_h) v(xdut.xlb.xana.sht_c_h)
+ v(xdut.xlb.xana.nul_c_h)

.control
tran 10n 262u 0 50n
rusage time
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata seq_tran.dat v(vdd) v(sync)
+ v(xdut.xlb.xana.pho_h) v(xdut.xlb.xana.phd_h) v(xdut.xlb.xana.in_a_h) v(xdut.xlb.xana.fbk_a_h) v(xdut.xlb.xana.azi_a_h) v(xdut.xlb.xana.azf_a_h)
+ v(xdut.xlb.xana.amp_a_h) v(xdut.xlb.xana.sht_a_h) v(xdut.xlb.xana.nul_a_h) v(xdut.xlb.xana.in_b_h) v(xdut.xlb.xana.fbk_b_h) v(xdut.xlb.xana.azi_b_h)
+ v(xdut.xlb.xana.azf_b_h) v(xdut.xlb.xana.amp_b_h) v(xdut.xlb.xana.sht_b_h) v(xdut.xlb.xana.nul_b_h) v(xdut.xlb.xana.in_c_h) v(xdut.xlb.xana.fbk_c_h)
+ v(xdut.xlb.xana.azi_c_h) v(xdut.xlb.xana.azf_c_h) v(xdut.xlb.xana.amp_c_h) v(xdut.xlb.xana.sht_c_h) v(xdut.xlb.xana.nul_c_h)
.endc
.end
