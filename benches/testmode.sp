skylark_trio testmode bench
* ------------------------------------------------------------------------------
* testmode.sp  held gain of one state, read as at final test
* ------------------------------------------------------------------------------
* The state is entered from the running sequence (TEST rises with TS = state), as in the
* held bench. python/testmode_post.py reads the event times below from this file.
.include spice/ppp_core.spice
.include spice/ppp_analog.spice
.include spice/skylark_trio.spice

.param vcm = 1.0
.param b2 = {floor(state/4)}
.param b1 = {floor(state/2) - 2*floor(state/4)}
.param b0 = {state - 2*floor(state/2)}

* events
.param tent = 125u
.param tpos = 225u
.param tneg = 285u
.param tend = 345u

* supplies and bias
Vvdd   VDD   0      {vdd}
Vdvdd  DVDD  0      {dvdd}
Iib    VDD   IBIAS  5u
Vref   REF   0      1.0

* input through 1 kOhm a side
Vdm    dm    0      pwl(0 0 {tpos} 0 {tpos+100n} 0.04 {tneg} 0.04 {tneg+100n} -0.04)
Bsp    sp    0      v = {vcm} + v(dm)/2
Bsn    sn    0      v = {vcm} - v(dm)/2
Rsp    sp    INP    1k
Rsn    sn    INN    1k

* logic
.include benches/lib/clock.spice
Vrst   rst0  0      pwl(0 0 2u 0 2.02u {dvdd})
Rrst   rst0  RST_N  1k
Vtest  t0    0      pwl(0 0 {tent} 0 {tent+20n} {dvdd})
Rtest  t0    TEST   1k
Vts2   TS2   0      {b2*dvdd}
Vts1   TS1   0      {b1*dvdd}
Vts0   TS0   0      {b0*dvdd}

* device under test, FB sensed at its own tap
XDUT VDD 0 DVDD IBIAS INP INN FB FB REF OUT CLK RST_N TEST TS2 TS1 TS0 SYNC skylark_trio_lb
Cload  OUT   0      10p

.save v(OUT) v(REF) v(sp) v(sn)

* Sparse, as in the held bench. The run starts from zero (uic) for the same reason: the
* held auto-zero nodes have no DC point.
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
tran 20n 345u 0 250n uic

let vo = v(OUT) - v(REF)
let vd = v(sp) - v(sn)
wrdata testmode_wave.txt vo vd
.endc
.end
