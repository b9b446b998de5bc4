ls_cross: ppp_ls delay, skew and static current at one corner
* ------------------------------------------------------------------------------
* ls_cross.sp  level shifter delay, skew and static current
* ------------------------------------------------------------------------------
* a rises at 1 us and falls at 3 us. A delay runs from a at DVDD/2 to the later of the
* two outputs at VDD/2, and the static currents are averaged over 0.4 us in each state.

* supplies and input through a kit buffer
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vin in 0 pulse(0 {dvdd} 1u 1n 1n 2u 10u)
Xbuf in 0 0 dvdd dvdd a sky130_fd_sc_hd__buf_2

* level shifter, 50 fF a side for a few 5 V gates
Xls dvdd vdd 0 a y yb ppp_ls
Cy y 0 50f
Cyb yb 0 50f

.save v(dvdd) v(vdd) v(a) v(y) v(yb) i(Vvdd) i(Vdvdd)
.control
tran 0.1n 5u

* edges
let hd = v(dvdd)[0] / 2
let hv = v(vdd)[0] / 2
meas tran ta_r when v(a)=$&hd rise=1
meas tran ty_r when v(y)=$&hv rise=1
meas tran tyb_f when v(yb)=$&hv fall=1
meas tran ta_f when v(a)=$&hd fall=1
meas tran ty_f when v(y)=$&hv fall=1
meas tran tyb_r when v(yb)=$&hv rise=1

* static currents
meas tran i_hi avg i(Vvdd) from=2.5u to=2.9u
meas tran i_lo avg i(Vvdd) from=4.5u to=4.9u
meas tran id_hi avg i(Vdvdd) from=2.5u to=2.9u
meas tran id_lo avg i(Vdvdd) from=4.5u to=4.9u

* figures
* The larger of p and q is taken as (p + q + abs(p - q)) / 2.
let d_r = ((ty_r + tyb_f + abs(ty_r - tyb_f)) / 2 - ta_r) * 1e9
let d_f = ((ty_f + tyb_r + abs(ty_f - tyb_r)) / 2 - ta_f) * 1e9
let sk1 = abs(ty_r - tyb_f)
let sk2 = abs(ty_f - tyb_r)
let sk = (sk1 + sk2 + abs(sk1 - sk2)) / 2 * 1e9
let ist = (abs(i_hi) + abs(i_lo) + abs(abs(i_hi) - abs(i_lo))) / 2 * 1e9
let idst = (abs(id_hi) + abs(id_lo) + abs(abs(id_hi) - abs(id_lo))) / 2 * 1e9
echo "delay_rise_ns = $&d_r"
echo "delay_fall_ns = $&d_f"
echo "skew_ns = $&sk"
echo "idd_static_na = $&ist"
echo "iddd_static_na = $&idst"
.endc
.end
