* dem: skylark_trio rotating, whole circuit on transistors with the sequencer in d_cosim.
* +40 mV for a warm-up cycle and a measured DEM cycle, then -40 mV, one step discarded and
* a measured cycle (six consecutive steps each). The deck prints the cycle averages of
* FB-REF and OUT-REF and the input currents; python/dem_post.py turns them into offset
* (half-sum: the line's intercept) and gain (half-difference over 40 mV) (design review F3).
* Parameter cmtop: the input common mode is cmtop x (VDD - 1.8 V).
* Bench: supplies and REF ideal; IBIAS an ideal 5 uA; the inputs through 1 kOhm a side
* (design review F5); CLK 1.6 MHz and the logic inputs through 1 kOhm with real edges (CLK about 30 ns);
* OUT loaded with 10 pF.
.include spice/ppp_core.spice
.include spice/ppp_analog.spice
.include spice/skylark_trio.spice

.param vcm = {cmtop*(vdd-1.8)}
.param tsw = 242.5u
Vvdd VDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iib VDD IBIAS 5u
Vref REF 0 1.0
* differential input: +40 mV, then -40 mV from tsw (100 ns edge)
Vdm dm 0 pwl(0 0.04 {tsw} 0.04 {tsw+100n} -0.04)
Bsp sp 0 v = {vcm} + v(dm)/2
Bsn sn 0 v = {vcm} - v(dm)/2
Vinp sp spi 0
Vinn sn sni 0
Rsp spi INP 1k
Rsn sni INN 1k
* logic
* CLK 1.6 MHz through 1 kOhm
.include benches/lib/clock.spice
Vrst rst0 0 pwl(0 0 2u 0 2.02u {dvdd})
Rrst rst0 RST_N 1k
Vtest TEST 0 0
Vts2 TS2 0 0
Vts1 TS1 0 0
Vts0 TS0 0 0
XDUT VDD 0 DVDD IBIAS INP INN FB REF OUT CLK RST_N TEST TS2 TS1 TS0 SYNC skylark_trio
Cload OUT 0 10p

.save v(FB) v(OUT) v(REF) v(SYNC) i(Vinp) i(Vinn) i(Vvdd) v(INP) v(INN)
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 20n 383u 0 100n
* cycle boundaries from SYNC (high in step 1; reset starts in step 1, so SYNC's first
* rise is at t = 0): rise 2 starts cycle 2 (the measured +40 mV cycle), rise 3 starts
* cycle 3 (input switched at tsw = 242.5 us, the same edge; one step discarded).
meas tran tc2 when v(SYNC)=0.9 rise=2
meas tran tc3 when v(SYNC)=0.9 rise=3
let tp0 = tc2
let tp1 = tc3
let tn0 = tc3 + 20u
let tn1 = tc3 + 140u
let vfb = v(FB) - v(REF)
let vout = v(OUT) - v(REF)
meas tran fbp_v avg vfb from=$&tp0 to=$&tp1
meas tran outp_v avg vout from=$&tp0 to=$&tp1
meas tran fbn_v avg vfb from=$&tn0 to=$&tn1
meas tran outn_v avg vout from=$&tn0 to=$&tn1
let ip = i(Vinp)
let in = i(Vinn)
meas tran iinp_a avg ip from=$&tp0 to=$&tp1
meas tran iinn_a avg in from=$&tp0 to=$&tp1
let iinp = iinp_a*1e9
let iinn = iinn_a*1e9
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
* OUT, FB and REF over the measured +40 mV cycle, for the datasheet's plot
linearize v(OUT) v(FB) v(REF) v(SYNC)
wrdata dem_wave.txt v(OUT) v(FB) v(REF) v(SYNC)
.endc
.end
