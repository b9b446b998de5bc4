skylark_trio drift bench
* ------------------------------------------------------------------------------
* drift.sp  held-state drift over a millisecond
* ------------------------------------------------------------------------------
.include spice/ppp_core.spice
.include spice/ppp_analog.spice
.include spice/skylark_trio.spice

.param vcm = 1.0
.param tent = 125u
.param b2 = {floor(state/4)}
.param b1 = {floor(state/2) - 2*floor(state/4)}
.param b0 = {state - 2*floor(state/2)}

* supplies and bias
Vvdd   VDD   0      {vdd}
Vdvdd  DVDD  0      {dvdd}
Iib    VDD   IBIAS  5u
Vref   REF   0      1.0

* input at +40 mV through 1 kOhm a side
Bsp    sp    0      v = {vcm} + 0.02
Bsn    sn    0      v = {vcm} - 0.02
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

* device under test
XDUT VDD 0 DVDD IBIAS INP INN FB REF OUT CLK RST_N TEST TS2 TS1 TS0 SYNC skylark_trio
Cload  OUT   0      10p

.save v(OUT) v(REF)

.control
* The sequencer still sees CLK in the held state, so the step stays at 250 ns, under a
* half tick, as in the held bench.
set xtrtol=7
tran 20n 1.25m 0 250n uic
* OUT read 100 us and 1 ms after the entry at tent = 125 us
let vo = v(OUT) - v(REF)
meas tran out_early avg vo from=225u to=235u
meas tran out_late avg vo from=1125u to=1135u
let drift = (out_late - out_early)/10/0.9m*1e6*1e-3
let early = out_early*1e3
echo "out_early_mv = $&early"
echo "drift_uv_per_ms = $&drift"
.endc
.end
