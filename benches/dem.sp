skylark_trio dem bench
* ------------------------------------------------------------------------------
* dem.sp  rotating amplifier over two DEM cycles
* ------------------------------------------------------------------------------
.include spice/ppp_core.spice
.include spice/ppp_analog.spice
.include spice/skylark_trio.spice

* input common mode at cmtop x (VDD - 1.8 V)
.param vcm = {cmtop*(vdd-1.8)}
.param tsw = 242.5u

* supplies and bias
Vvdd   VDD   0      {vdd}
Vdvdd  DVDD  0      {dvdd}
Iib    VDD   IBIAS  5u
Vref   REF   0      1.0

* input: +40 mV, then -40 mV from tsw, through 1 kOhm a side
Vdm    dm    0      pwl(0 0.04 {tsw} 0.04 {tsw+100n} -0.04)
Bsp    sp    0      v = {vcm} + v(dm)/2
Bsn    sn    0      v = {vcm} - v(dm)/2
Vinp   sp    spi    0
Vinn   sn    sni    0
Rsp    spi   INP    1k
Rsn    sni   INN    1k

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

.save v(FB) v(OUT) v(REF) v(SYNC) i(Vinp) i(Vinn)
.options klu

* A charge tolerance of 100 fC in place of 10 fC saves 13% of the iterations and moves
* no figure by more than 0.5% of its margin (doc/timing.md).
.options chgtol=1e-13

.control
set wr_singlescale
set wr_vecnames

* ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an XSPICE device
* (the sequencer's bridges). Restoring 7 halves the time points and moves each figure
* by under 1% of its margin (doc/timing.md).
set xtrtol=7
tran 20n 383u 0 100n

* cycle boundaries from SYNC
* Reset starts in step 1, so SYNC's first rise is at t = 0. Rise 2 starts the measured
* +40 mV cycle, rise 3 the -40 mV cycle, whose first step is discarded.
meas tran tc2 when v(SYNC)=0.9 rise=2
meas tran tc3 when v(SYNC)=0.9 rise=3
let tp0 = tc2
let tp1 = tc3
let tn0 = tc3 + 20u
let tn1 = tc3 + 140u

* cycle averages, for python/dem_post.py
let vfb = v(FB) - v(REF)
let vout = v(OUT) - v(REF)
meas tran fbp_v avg vfb from=$&tp0 to=$&tp1
meas tran outp_v avg vout from=$&tp0 to=$&tp1
meas tran fbn_v avg vfb from=$&tn0 to=$&tn1
meas tran outn_v avg vout from=$&tn0 to=$&tn1

* step averages, for python/dem_post.py
* Written before linearize, so that the post script integrates on the solver's own grid.
wrdata dem_steps.txt vfb vout v(SYNC)

* input currents
let ip = i(Vinp)
let in = i(Vinn)
meas tran iinp_a avg ip from=$&tp0 to=$&tp1
meas tran iinn_a avg in from=$&tp0 to=$&tp1
let iinp = iinp_a*1e9
let iinn = iinn_a*1e9

* figures
let tc2u = tc2*1e6
let tc3u = tc3*1e6
echo "cycle2_start_us = $&tc2u"
echo "cycle3_start_us = $&tc3u"
echo "fbp_v = $&fbp_v"
echo "fbn_v = $&fbn_v"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "vin_v = 0.04"
echo "iinp_na = $&iinp"
echo "iinn_na = $&iinn"

* waveforms for the datasheet's plot
linearize v(OUT) v(FB) v(REF) v(SYNC)
wrdata dem_wave.txt v(OUT) v(FB) v(REF) v(SYNC)
.endc
.end
