ls_off: ppp_ls with DVDD off
* ------------------------------------------------------------------------------
* ls_off.sp  level shifter through DVDD off and on
* ------------------------------------------------------------------------------
* VDD ramps up in 10 us with DVDD at 0, so a and its complement are both 0, and the
* presets must start the latch at y = 0 and yb = VDD. DVDD then comes up with a low, a
* pulses high, and DVDD goes off again with a low, and the latch must hold.
*
* time (us)   figure             state
* 19.9        y_up_v, yb_up_v    VDD up, DVDD off
* 25          y_on_v             DVDD up, a low
* 45          y_hi_v             a high
* 69.9        y_off_v, yb_off_v  DVDD off, a low, latch holding y = 0
* 60 to 70    idd_off_na         VDD current averaged

* supplies and input, ideal
Vvdd vdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 20u 0 20.1u {dvdd} 55u {dvdd} 55.1u 0)
Vin in 0 pwl(0 0 40u 0 40.002u {dvdd} 50u {dvdd} 50.002u 0)
Xbuf in 0 0 dvdd dvdd a sky130_fd_sc_hd__buf_2

* level shifter, 50 fF a side as in ls_cross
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
