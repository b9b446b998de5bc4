skylark_trio held bench
* ------------------------------------------------------------------------------
* held.sp  held state entered from the running sequence
* ------------------------------------------------------------------------------
* The holding integrators have no DC point (design review F9), so the state is entered
* in a transient from the running sequence. The event times are shared with
* python/held_post.py through benches/lib/held_times.spice.
.include spice/ppp_core.spice
.include spice/ppp_analog.spice
.include spice/skylark_trio.spice

.param vcm = 1.0
.include benches/lib/held_times.spice
.param b2 = {floor(state/4)}
.param b1 = {floor(state/2) - 2*floor(state/4)}
.param b0 = {state - 2*floor(state/2)}

* supplies and bias
Vvdd   VDD   0      {vdd}
Vdvdd  DVDD  0      {dvdd}
Iib    VDD   IBIAS  5u
Vref   REF   0      1.0

* input through 1 kOhm a side
Vdm    dm    0      pwl(0 -0.04 {tent} -0.04 {tent+100n} 0.04 {tbw} 0.04 {tbw+100n} 0.041 {tzero} 0.041 {tzero+100n} 0)
Bsp    sp    0      v = {vcm} + v(dm)/2
Bsn    sn    0      v = {vcm} - v(dm)/2
Rsp    sp    INP    1k
Rsn    sn    INN    1k

* series injection at the FB tap (FBS = FB + vinj)
Vinj   FBS   FB     pwl(0 0 {tinj} 0 {tinj+100n} 0.5m {tinj2} 0.5m {tinj2+100n} 0)

* sampling grid around each injection
* The maximum step is 250 ns, which would alias a ring above 2 MHz into the loop-gain
* fit. These sources drive nothing: their corners every 50 ns force time points for 3 us
* around each injection, where the post script looks for a ring before and after it.
Vgrid1 grid1 0 pwl(0n 0 50n 1 100n 0 150n 1 200n 0 250n 1 300n 0 350n 1
+ 400n 0 450n 1 500n 0 550n 1 600n 0 650n 1 700n 0 750n 1
+ 800n 0 850n 1 900n 0 950n 1 1000n 0 1050n 1 1100n 0 1150n 1
+ 1200n 0 1250n 1 1300n 0 1350n 1 1400n 0 1450n 1 1500n 0 1550n 1
+ 1600n 0 1650n 1 1700n 0 1750n 1 1800n 0 1850n 1 1900n 0 1950n 1
+ 2000n 0 2050n 1 2100n 0 2150n 1 2200n 0 2250n 1 2300n 0 2350n 1
+ 2400n 0 2450n 1 2500n 0 2550n 1 2600n 0 2650n 1 2700n 0 2750n 1
+ 2800n 0 2850n 1 2900n 0 2950n 1 3000n 0) td={tinj-1.5u}
Rgrid1 grid1 0 1meg
Vgrid2 grid2 0 pwl(0n 0 50n 1 100n 0 150n 1 200n 0 250n 1 300n 0 350n 1
+ 400n 0 450n 1 500n 0 550n 1 600n 0 650n 1 700n 0 750n 1
+ 800n 0 850n 1 900n 0 950n 1 1000n 0 1050n 1 1100n 0 1150n 1
+ 1200n 0 1250n 1 1300n 0 1350n 1 1400n 0 1450n 1 1500n 0 1550n 1
+ 1600n 0 1650n 1 1700n 0 1750n 1 1800n 0 1850n 1 1900n 0 1950n 1
+ 2000n 0 2050n 1 2100n 0 2150n 1 2200n 0 2250n 1 2300n 0 2350n 1
+ 2400n 0 2450n 1 2500n 0 2550n 1 2600n 0 2650n 1 2700n 0 2750n 1
+ 2800n 0 2850n 1 2900n 0 2950n 1 3000n 0) td={tinj2-1.5u}
Rgrid2 grid2 0 1meg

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
XDUT VDD 0 DVDD IBIAS INP INN FB FBS REF OUT CLK RST_N TEST TS2 TS1 TS0 SYNC skylark_trio_lb
Cload  OUT   0      10p

.save v(FB) v(FBS) v(OUT) v(REF) v(sp) v(sn)

* Sparse, not KLU. With KLU this deck had not finished after 9.7 minutes, where Sparse
* took 7.3 on the same machine, while dem gains from KLU.
.control
set wr_singlescale
set wr_vecnames

* ngspice cuts trtol from 7 to 1 once the circuit holds an XSPICE device. xtrtol restores 7.
* The run starts from zero (uic). The operating point never converges here (F9): it
* fell back to ngspice's transient operating point after failed gmin and source
* stepping, a third of the run, and the running sequence sets the state all the same.
* The held state has no events, so the maximum step is 250 ns. Before the entry the
* clock's edges may then be seen up to 250 ns late, which is under a half tick.
set xtrtol=7
tran 20n 495u 0 250n uic

let vo = v(OUT) - v(REF)
let vd = v(sp) - v(sn)
wrdata held_wave.txt vo v(FB) v(FBS) vd
.endc
.end
