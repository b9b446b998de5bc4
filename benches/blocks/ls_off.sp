ls_off: ppp_ls with DVDD off
* VDD ramps from 0 to its corner value in 10 us while DVDD stays at 0 (the sequencer off),
* so a (from a kit buffer on DVDD) and the complement are both 0. The presets must start
* the latch at y = 0, yb = VDD (switch open). Then DVDD comes up with a low (nothing may
* move), a pulses high (y to VDD), and DVDD goes off again with a low: the latch holds.
* y_up_v, yb_up_v: outputs at 19.9 us (VDD up, DVDD off); y_on_v: y at 25 us (DVDD up,
* a low); y_hi_v: y at 45 us (a high); y_off_v: y at 70 us (DVDD off, a low again; the
* latch holds y = 0 from the last flip; yb_off_v likewise); idd_off_na: VDD current averaged 60 to 70 us.
* Sources ideal (bench only); 50 fF loads as in ls_cross.
Vvdd vdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 20u 0 20.1u {dvdd} 55u {dvdd} 55.1u 0)
Vin in 0 pwl(0 0 40u 0 40.002u {dvdd} 50u {dvdd} 50.002u 0)
Xbuf in 0 0 dvdd dvdd a sky130_fd_sc_hd__buf_2
Xls dvdd vdd 0 a y yb ppp_ls
Cy y 0 50f
Cyb yb 0 50f
.save v(y) v(yb) i(Vvdd)
.control
tran 10n 70u
meas tran y_up_v find v(y) at=19.9u
meas tran yb_up_v find v(yb) at=19.9u
meas tran y_on_v find v(y) at=25u
meas tran y_hi_v find v(y) at=45u
meas tran y_off_v find v(y) at=69.9u
meas tran yb_off_v find v(yb) at=69.9u
meas tran i_off avg i(Vvdd) from=60u to=70u
let idd_off_na = abs(i_off) * 1e9
echo "idd_off_na = $&idd_off_na"
.endc
.end
