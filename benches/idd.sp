skylark_trio idd bench
* ------------------------------------------------------------------------------
* idd.sp  supply current over one running DEM cycle
* ------------------------------------------------------------------------------
.include spice/ppp_core.spice
.include spice/ppp_analog.spice
.include spice/skylark_trio.spice

* supplies and bias
* IBIAS is fed from ground, so that its 5 uA is not VDD current.
Vvdd   VDD   0      {vdd}
Vdvdd  DVDD  0      {dvdd}
Iib    IBIAS 0      -5u
Vref   REF   0      1.0

* input through 1 kOhm a side
Vsp    sp    0      1.02
Vsn    sn    0      0.98
Rsp    sp    INP    1k
Rsn    sn    INN    1k

* logic
.include benches/lib/clock.spice
Vrst   rst0  0      pwl(0 0 2u 0 2.02u {dvdd})
Rrst   rst0  RST_N  1k
Vtest  TEST  0      0
Vts2   TS2   0      0
Vts1   TS1   0      0
Vts0   TS0   0      0

* device under test
XDUT VDD 0 DVDD IBIAS INP INN FB REF OUT CLK RST_N TEST TS2 TS1 TS0 SYNC skylark_trio
Cload  OUT   0      10p

.save v(SYNC) i(Vvdd) i(Vdvdd)
.options klu

.control
* ngspice cuts trtol from 7 to 1 once the circuit holds an XSPICE device. xtrtol restores 7.
set xtrtol=7
tran 20n 246u 0 100n

* second cycle after reset
* Reset starts in step 1, so SYNC's first rise is at t = 0.
meas tran tc2 when v(SYNC)=0.9 rise=2
meas tran tc3 when v(SYNC)=0.9 rise=3
meas tran ivdd avg i(Vvdd) from=$&tc2 to=$&tc3
meas tran idvdd avg i(Vdvdd) from=$&tc2 to=$&tc3
let idd = -ivdd*1e6
let iddd = -idvdd*1e6
echo "idd_ua = $&idd"
echo "idvdd_ua = $&iddd"
.endc
.end
