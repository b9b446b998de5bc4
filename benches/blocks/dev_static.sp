dev_static: ppp_analog held in state 1, short transient
* ------------------------------------------------------------------------------
* dev_static.sp  time points the analog part needs with nothing switching
* ------------------------------------------------------------------------------
.include spice/ppp_core.spice
.include spice/ppp_analog.spice
.include build/held/state_1.spice

* supplies and input
Vvdd VDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iib IBIAS 0 -5u
Vref REF 0 1.0
Vsp sp 0 1.02
Vsn sn 0 0.98
Rsp sp INP 1k
Rsn sn INN 1k

* analog part on the held state-1 phases
XA VDD 0 DVDD IBIAS INP INN FB FB REF OUT pho phd in_a fbk_a azi_a azf_a amp_a sht_a nul_a
+ in_b fbk_b azi_b azf_b amp_b sht_b nul_b in_c fbk_c azi_c azf_c amp_c sht_c nul_c ppp_analog
Cload OUT 0 10p

.control
tran 20n 30u 0 100n
rusage everything
let vo = v(OUT)
meas tran outend find vo at=29u
echo "out_v = $&outend"

* node levels
meas tran q0 find v(OUT) at=29u
meas tran q1 find v(FB) at=29u
meas tran q2 find v(xa.x1) at=29u
meas tran q3 find v(xa.x2) at=29u
meas tran q4 find v(xa.cmx) at=29u
meas tran q5 find v(xa.vcmx) at=29u
meas tran q6 find v(xa.vcmaz) at=29u
meas tran q7 find v(xa.op_a) at=29u
meas tran q8 find v(xa.on_a) at=29u
meas tran q9 find v(xa.op_b) at=29u
meas tran q10 find v(xa.on_b) at=29u
meas tran q11 find v(xa.op_c) at=29u
meas tran q12 find v(xa.on_c) at=29u
meas tran q13 find v(xa.azp_a) at=29u
meas tran q14 find v(xa.azn_a) at=29u
meas tran q15 find v(xa.azp_b) at=29u
meas tran q16 find v(xa.azn_b) at=29u
meas tran q17 find v(xa.azp_c) at=29u
meas tran q18 find v(xa.azn_c) at=29u
meas tran q19 find v(xa.tail_a) at=29u
meas tran q20 find v(xa.tail_b) at=29u
meas tran q21 find v(xa.xcore.gp_a) at=29u
meas tran q22 find v(xa.xcore.gn_a) at=29u
meas tran q23 find v(xa.xcore.gp_b) at=29u
meas tran q24 find v(xa.xcore.gn_b) at=29u
meas tran q25 find v(xa.cmi_a) at=29u
meas tran q26 find v(xa.xcore.cmc_a) at=29u
meas tran q27 find v(xa.xcore.cmc_b) at=29u
meas tran q28 find v(xa.xcore.cmc_c) at=29u
.endc
.end
