* noise: white input-referred noise of the held signal path (state 1: A input, B feedback,
* C in auto-zero at REF), from .noise. An estimate: ngspice has no periodic noise analysis,
* and this excludes auto-zero noise folding (the stretch row's definition). The holding
* integrators of A and B are DC sources at their held level (vcmaz); their sampled noise is
* part of the folding that the row excludes. The switch controls are DC levels at 0 or VDD
* (the level shifters only hold levels in a held state). The inputs are driven directly
* (no source resistance: the bench's 1 kOhm would add 5.8 nV/rtHz of its own).
* Caveat (tool notes): the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and
* the on-switches IN and FBK sit in series with the pairs' gates, so their contribution
* reads low; the figure says so.
* en_nv: the lowest input-referred density between 1 kHz and 50 kHz (below the loop's
* bandwidth), taken as the white floor.
.include spice/ppp_core.spice
.include benches/lib/held_asm.spice
.options sparse
Vvdd VDD 0 {vdd}
Iib IBIAS 0 -5u
Vref REF 0 1.0
Vdm dm 0 dc 0 ac 1
Bsp ip0 0 v = 1.0 + v(dm)/2
Bsn in0 0 v = 1.0 - v(dm)/2
Xasm VDD 0 IBIAS ip0 in0 FB FB REF OUT cmx cmx
+ azh azh azh azh azh azh cmia cmib cmic
+ pho_h pho_hb phd_h phd_hb
+ in_a_h in_a_hb fbk_a_h fbk_a_hb azi_a_h azi_a_hb azf_a_h azf_a_hb amp_a_h amp_a_hb sht_a_h sht_a_hb nul_a_h nul_a_hb in_b_h in_b_hb fbk_b_h fbk_b_hb azi_b_h azi_b_hb azf_b_h azf_b_hb amp_b_h amp_b_hb sht_b_h sht_b_hb nul_b_h nul_b_hb in_c_h in_c_hb fbk_c_h fbk_c_hb azi_c_h azi_c_hb azf_c_h azf_c_hb amp_c_h amp_c_hb sht_c_h sht_c_hb nul_c_h nul_c_hb
+ held_asm
Vazh azh 0 0.8
Vcmia cmia 0 {vdd-1.2}
Vcmib cmib 0 {vdd-1.2}
Vcmic cmic 0 {vdd-1.2}
Vpho_h pho_h 0 {vdd}
Vpho_hb pho_hb 0 0
Vphd_h phd_h 0 0
Vphd_hb phd_hb 0 {vdd}
Vin_a_h in_a_h 0 {vdd}
Vin_a_hb in_a_hb 0 0
Vfbk_a_h fbk_a_h 0 0
Vfbk_a_hb fbk_a_hb 0 {vdd}
Vazi_a_h azi_a_h 0 0
Vazi_a_hb azi_a_hb 0 {vdd}
Vazf_a_h azf_a_h 0 0
Vazf_a_hb azf_a_hb 0 {vdd}
Vamp_a_h amp_a_h 0 {vdd}
Vamp_a_hb amp_a_hb 0 0
Vsht_a_h sht_a_h 0 0
Vsht_a_hb sht_a_hb 0 {vdd}
Vnul_a_h nul_a_h 0 0
Vnul_a_hb nul_a_hb 0 {vdd}
Vin_b_h in_b_h 0 0
Vin_b_hb in_b_hb 0 {vdd}
Vfbk_b_h fbk_b_h 0 {vdd}
Vfbk_b_hb fbk_b_hb 0 0
Vazi_b_h azi_b_h 0 0
Vazi_b_hb azi_b_hb 0 {vdd}
Vazf_b_h azf_b_h 0 0
Vazf_b_hb azf_b_hb 0 {vdd}
Vamp_b_h amp_b_h 0 {vdd}
Vamp_b_hb amp_b_hb 0 0
Vsht_b_h sht_b_h 0 0
Vsht_b_hb sht_b_hb 0 {vdd}
Vnul_b_h nul_b_h 0 0
Vnul_b_hb nul_b_hb 0 {vdd}
Vin_c_h in_c_h 0 0
Vin_c_hb in_c_hb 0 {vdd}
Vfbk_c_h fbk_c_h 0 0
Vfbk_c_hb fbk_c_hb 0 {vdd}
Vazi_c_h azi_c_h 0 0
Vazi_c_hb azi_c_hb 0 {vdd}
Vazf_c_h azf_c_h 0 {vdd}
Vazf_c_hb azf_c_hb 0 0
Vamp_c_h amp_c_h 0 0
Vamp_c_hb amp_c_hb 0 {vdd}
Vsht_c_h sht_c_h 0 {vdd}
Vsht_c_hb sht_c_hb 0 0
Vnul_c_h nul_c_h 0 0
Vnul_c_hb nul_c_hb 0 {vdd}
Cload OUT 0 10p
.control
op
noise v(OUT,REF) Vdm dec 20 100 1meg
setplot noise1
let en = inoise_spectrum*1e9
let f = frequency
let lo = f lt 1e3
let hi = f gt 50e3
let masked = en + 1e12*(lo + hi)
let en_min = vecmin(masked)
echo "en_nv = $&en_min"
let en_hi = en[length(en)-1]
echo "en_1meg_nv = $&en_hi"
.endc
.end
