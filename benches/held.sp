* held: a held state of skylark_trio, entered from the running sequence (design review F9:
* the holding integrators have no DC point, so this is a transient). Parameter state (1-6).
*   0 to 125 us: running, input -40 mV (reset released at 2 us).
*   125 us: TEST = 1 with TS = state, and the input steps to +40 mV at the same edge:
*           settle_us to 0.01% of the 0.8 V output step (80 uV) (design review F4).
*   235 us: a 0.5 mV step injected in series between the divider's tap (FB, the return
*           side) and the feedback stage's input (FBS, the forward side): loop gain
*           T = -V(FB)/V(FBS) from the FFT of both step responses: phase margin.
*   295 us: a 1 mV input step (40 to 41 mV): closed-loop bandwidth from OUT's response.
*   355 us: the input returns to 0 mV; 435 us: the injection steps back by 0.5 mV: the
*           phase margin at zero signal, where the loop gain is highest (issue 4, case 2).
* pm_deg is the lower of the two margins; bw_khz is taken at full signal, where it is lowest.
* The figures come from python/held_post.py, which reads held_wave.txt and the event
* times in benches/lib/held_times.spice.
* Bench: ideal supplies, REF and 5 uA IBIAS; inputs through 1 kOhm a side; logic through
* 1 kOhm with real edges (CLK about 30 ns); OUT loaded with 10 pF.
.include spice/ppp_core.spice
.include spice/ppp_analog.spice
.include spice/skylark_trio.spice

.param vcm = 1.0
.include benches/lib/held_times.spice
.param b2 = {floor(state/4)}
.param b1 = {floor(state/2) - 2*floor(state/4)}
.param b0 = {state - 2*floor(state/2)}
Vvdd VDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iib VDD IBIAS 5u
Vref REF 0 1.0
Vdm dm 0 pwl(0 -0.04 {tent} -0.04 {tent+100n} 0.04 {tbw} 0.04 {tbw+100n} 0.041 {tzero} 0.041 {tzero+100n} 0)
Bsp sp 0 v = {vcm} + v(dm)/2
Bsn sn 0 v = {vcm} - v(dm)/2
Rsp sp INP 1k
Rsn sn INN 1k
* series injection at the FB tap: FBS = FB + vinj
Vinj FBS FB pwl(0 0 {tinj} 0 {tinj+100n} 0.5m {tinj2} 0.5m {tinj2+100n} 0)
* logic
* CLK 1.6 MHz through 1 kOhm
.include benches/lib/clock.spice
Vrst rst0 0 pwl(0 0 2u 0 2.02u {dvdd})
Rrst rst0 RST_N 1k
Vtest t0 0 pwl(0 0 {tent} 0 {tent+20n} {dvdd})
Rtest t0 TEST 1k
Vts2 TS2 0 {b2*dvdd}
Vts1 TS1 0 {b1*dvdd}
Vts0 TS0 0 {b0*dvdd}
XDUT VDD 0 DVDD IBIAS INP INN FB FBS REF OUT CLK RST_N TEST TS2 TS1 TS0 SYNC skylark_trio_lb
Cload OUT 0 10p

.save v(FB) v(FBS) v(OUT) v(REF) v(sp) v(sn)

* Sparse, not KLU: with KLU this deck took over 30 minutes (a 40 us slice: not done after
* 6 minutes, against 87 s with Sparse), while dem gains from KLU.
.control
set wr_singlescale
set wr_vecnames
tran 20n 495u 0 100n
let vo = v(OUT) - v(REF)
let vd = v(sp) - v(sn)
wrdata held_wave.txt vo v(FB) v(FBS) vd
.endc
.end
