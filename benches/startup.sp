skylark_trio startup bench
* ------------------------------------------------------------------------------
* startup.sp  supplies ramp from zero with the sequence running
* ------------------------------------------------------------------------------
.include spice/ppp_core.spice
.include spice/ppp_analog.spice
.include spice/skylark_trio.spice

* supplies and bias
Vvdd   VDD   0      pwl(0 0 10u {vdd})
Vdvdd  DVDD  0      pwl(0 0 10u {dvdd})
Iib    VDD   IBIAS  5u
Vref   REF   0      pwl(0 0 10u 1.0)

* input through 1 kOhm a side
Vsp    sp    0      pwl(0 0 10u 1.02)
Vsn    sn    0      pwl(0 0 10u 0.98)
Rsp    sp    INP    1k
Rsn    sn    INN    1k

* logic
.include benches/lib/clock.spice
Vrst   rst0  0      pwl(0 0 12u 0 12.02u {dvdd})
Rrst   rst0  RST_N  1k
Vtest  TEST  0      0
Vts2   TS2   0      0
Vts1   TS1   0      0
Vts0   TS0   0      0

* device under test
XDUT VDD 0 DVDD IBIAS INP INN FB REF OUT CLK RST_N TEST TS2 TS1 TS0 SYNC skylark_trio
Cload  OUT   0      10p

.save v(OUT) v(REF)
.options klu

.control
* ngspice cuts trtol from 7 to 1 once the circuit holds an XSPICE device. xtrtol restores 7.
set xtrtol=7
tran 20n 400u 0 100n

* settling from the start of the ramp to 1% of the last DEM cycle's average
let vo = v(OUT) - v(REF)
meas tran vfin avg vo from=280u to=400u
let err = abs(vo - vfin) - 0.01*abs(vfin)
meas tran tlast when err=0 cross=LAST
let ts = tlast*1e6
echo "final_v = $&vfin"
echo "settle_us = $&ts"
.endc
.end
