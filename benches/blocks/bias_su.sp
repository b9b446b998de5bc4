bias_su: ppp_bias start-up on a supply ramp (tran)
* ------------------------------------------------------------------------------
* bias_su.sp  ppp_bias start-up from a supply ramp
* ------------------------------------------------------------------------------
* VDD ramps from 0 in 10 us with IBIAS on, and the tail current and vcmx are read at
* 29 us.

* supply ramp and bench stand-ins
Vvdd VDD 0 pwl(0 0 10u {vdd})
Ib IBIAS 0 -5u
Vta tail_a 0 1.0
Vtb tail_b 0 1.0
Vtc tail_c 0 1.0

* bias block, one line of each kind loaded
X1 VDD 0 IBIAS tail_a tail_b tail_c ibn_ga ibn_gb ibn_gc ibn_ia ibn_ib ibn_ic ibn_cm ibn_out
+ ibp_ga ibp_gb ibp_gc ibp_ia ibp_ib ibp_ic ibp_cm ibp_out vcmx vcmaz ppp_bias
Rl1 ibn_ga 0 400k
Rl2 VDD ibp_ga 400k

.control
tran 10n 30u
meas tran ita find i(Vta) at=29u
meas tran vx find v(vcmx) at=29u
let itau = ita*1e6
echo "tail_ua = $&itau"
echo "vcmx_v = $&vx"
.endc
.end
