* ------------------------------------------------------------------------------
* core_fixture.spice  extracted core fed as in the chip
* ------------------------------------------------------------------------------
* Needs the parameter vdd and the cells ppp_core, ppp_bias and ppp_cmfb.

* supplies and bias
Vvdd   VDD  0 {vdd}
Iibias VDD  ibias 5u
Vref   REF  0 1.0
Vfbs   FBS  0 1.0
Vtop   ntop 0 {vdd-1.8}

* input
Vinp INP 0 dc 1.0 ac 0.5
Vinn INN 0 dc 1.0 ac 0.5 180

* summing nodes: a differential short read by two ammeters, CM held by ppp_cmfb
Vx1   X1 xc dc 0
Vx2   X2 xc dc 0
XCMFB VDD 0 X1 X2 vcmx cmx ibn_cm ibp_cm ppp_cmfb

* the core, fed by ppp_bias
XCORE VDD 0 INP INN FBS REF X1 X2 cmx
+ tail_a op_a on_a izp_a izn_a cmi_a vcmaz vcmaz ibn_ga ibp_ga
+ tail_b op_b on_b izp_b izn_b cmi_b vcmaz vcmaz ibn_gb ibp_gb
+ tail_c op_c on_c izp_c izn_c cmi_c vcmaz vcmaz ibn_gc ibp_gc
+ in_a_h in_a_hb fbk_a_h fbk_a_hb azi_a_h azi_a_hb azf_a_h azf_a_hb amp_a_h amp_a_hb sht_a_h sht_a_hb nul_a_h nul_a_hb
+ in_b_h in_b_hb fbk_b_h fbk_b_hb azi_b_h azi_b_hb azf_b_h azf_b_hb amp_b_h amp_b_hb sht_b_h sht_b_hb nul_b_h nul_b_hb
+ in_c_h in_c_hb fbk_c_h fbk_c_hb azi_c_h azi_c_hb azf_c_h azf_c_hb amp_c_h amp_c_hb sht_c_h sht_c_hb nul_c_h nul_c_hb
+ ppp_core
XBIAS VDD 0 ibias tail_a tail_b tail_c ibn_ga ibn_gb ibn_gc ibn_ia ibn_ib ibn_ic ibn_cm ibn_out
+ ibp_ga ibp_gb ibp_gc ibp_ia ibp_ib ibp_ic ibp_cm ibp_out vcmx vcmaz ppp_bias

* integrator inputs held at the summing nodes' level
* The idle stages null into them, so every stage output has a DC point.
Vzp_a izp_a 0 dc 1.5
Vzn_a izn_a 0 dc 1.5
Vzp_b izp_b 0 dc 1.5
Vzn_b izn_b 0 dc 1.5
Vzp_c izp_c 0 dc 1.5
Vzn_c izn_c 0 dc 1.5

* other blocks' bias lines
* Each left-out block's line ends in a resistor that carries its 2.5 uA at about a diode's
* voltage, so the bias bank sits at its chip operating point.
Vcmi_a cmi_a 0 {vdd-1.2}
Vcmi_b cmi_b 0 {vdd-1.2}
Vcmi_c cmi_c 0 {vdd-1.2}
Rdn_ia  ibn_ia  0 400k
Rdn_ib  ibn_ib  0 400k
Rdn_ic  ibn_ic  0 400k
Rdn_out ibn_out 0 400k
Rdp_ia  VDD ibp_ia  400k
Rdp_ib  VDD ibp_ib  400k
Rdp_ic  VDD ibp_ic  400k
Rdp_out VDD ibp_out 400k

* switch controls, start: every stage auto-zeroed at REF, nulling
Vin_a_h   in_a_h   0 0
Vin_a_hb  in_a_hb  0 {vdd}
Vfbk_a_h  fbk_a_h  0 0
Vfbk_a_hb fbk_a_hb 0 {vdd}
Vazi_a_h  azi_a_h  0 0
Vazi_a_hb azi_a_hb 0 {vdd}
Vazf_a_h  azf_a_h  0 {vdd}
Vazf_a_hb azf_a_hb 0 0
Vamp_a_h  amp_a_h  0 0
Vamp_a_hb amp_a_hb 0 {vdd}
Vsht_a_h  sht_a_h  0 0
Vsht_a_hb sht_a_hb 0 {vdd}
Vnul_a_h  nul_a_h  0 {vdd}
Vnul_a_hb nul_a_hb 0 0
Vin_b_h   in_b_h   0 0
Vin_b_hb  in_b_hb  0 {vdd}
Vfbk_b_h  fbk_b_h  0 0
Vfbk_b_hb fbk_b_hb 0 {vdd}
Vazi_b_h  azi_b_h  0 0
Vazi_b_hb azi_b_hb 0 {vdd}
Vazf_b_h  azf_b_h  0 {vdd}
Vazf_b_hb azf_b_hb 0 0
Vamp_b_h  amp_b_h  0 0
Vamp_b_hb amp_b_hb 0 {vdd}
Vsht_b_h  sht_b_h  0 0
Vsht_b_hb sht_b_hb 0 {vdd}
Vnul_b_h  nul_b_h  0 {vdd}
Vnul_b_hb nul_b_hb 0 0
Vin_c_h   in_c_h   0 0
Vin_c_hb  in_c_hb  0 {vdd}
Vfbk_c_h  fbk_c_h  0 0
Vfbk_c_hb fbk_c_hb 0 {vdd}
Vazi_c_h  azi_c_h  0 0
Vazi_c_hb azi_c_hb 0 {vdd}
Vazf_c_h  azf_c_h  0 {vdd}
Vazf_c_hb azf_c_hb 0 0
Vamp_c_h  amp_c_h  0 0
Vamp_c_hb amp_c_hb 0 {vdd}
Vsht_c_h  sht_c_h  0 0
Vsht_c_hb sht_c_hb 0 {vdd}
Vnul_c_h  nul_c_h  0 {vdd}
Vnul_c_hb nul_c_hb 0 0

.options reltol=1e-5 abstol=1e-14 gmin=1e-15
