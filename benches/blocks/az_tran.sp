az_tran: one stage auto-zeroes a 5 mV offset (tran)
* ------------------------------------------------------------------------------
* az_tran.sp  auto-zero residual of one stage through a step
* ------------------------------------------------------------------------------
* The stage leaves AMP at 2.00 us and goes through the auto-zero part of a step, then
* returns to AMP. The residual is the output current difference in AMP over gm, with gm
* read in the same run from a 1 mV step of Vos at 25 us. The run starts from an operating
* point with NUL closed, since the AZ loop then defines the DC point (design review F9).
* It is made twice, at REF (AZF, gates at 1.0 V) and at input CM 0 V (AZI).

* bench stand-ins for bias and levels
.param vcmx=1.5 vcmaz=0.8 vref=1.0
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Itail vbs tail 12u
Iibng vbs ibng 2.5u
Iibpg ibpg 0 2.5u
Iibni vbs ibni 2.5u
Iibpi ibpi 0 2.5u
Vcx vcmx 0 {vcmx}
Vcz vcmaz 0 {vcmaz}
Vref ref 0 {vref}
Vfb fb 0 {vref}
Vinp inp 0 0
Vinn inn 0 0
Vxp xp 0 {vcmx}
Vxn xn 0 {vcmx}
* Vxp/Vxn hold X1/X2 at 1.5 V, and cmx stands in for ppp_cmfb. The CM current then
* flows into Vxp and Vxn equally and leaves their difference, the figure read, alone.
Vcmxs cmx 0 {vdd-1.23}

* offset on gp, 5 mV from 0.3 us and 6 mV from 25 us
Vos gp gps PWL(0 0 0.2u 0 0.3u 5m 25u 5m 25.1u 6m)

* gate side, AZF or AZI for the whole run
Vinh in_h 0 0
Vinhb in_hb 0 {vdd}
Vfbkh fbk_h 0 0
Vfbkhb fbk_hb 0 {vdd}
* Vsel is 1 for AZF (REF) and 0 for AZI (CM 0)
Vsel sel 0 1
Bazfh azf_h 0 V = v(vdd)*v(sel)
Bazfhb azf_hb 0 V = v(vdd)*(1-v(sel))
Bazih azi_h 0 V = v(vdd)*(1-v(sel))
Bazihb azi_hb 0 V = v(vdd)*v(sel)

* output side, 20 ns edges
* phase   closed (us)
* NUL     0 to 0.10, then 3.60 to 20.50
* AMP     0.40 to 2.00, then from 21.46
* SHT     2.02 to 3.27
.param tn1=0.1u ta1=0.4u ta2=2.0u ts1=2.02u ts2=3.27u tn2=3.6u tn3=20.5u ta3=21.46u te=20n
Vnulh nul_h 0 PWL(0 {vdd} {tn1} {vdd} {tn1+te} 0 {tn2} 0 {tn2+te} {vdd} {tn3} {vdd} {tn3+te} 0)
Vnulhb nul_hb 0 PWL(0 0 {tn1} 0 {tn1+te} {vdd} {tn2} {vdd} {tn2+te} 0 {tn3} 0 {tn3+te} {vdd})
Vamph amp_h 0 PWL(0 0 {ta1} 0 {ta1+te} {vdd} {ta2} {vdd} {ta2+te} 0 {ta3} 0 {ta3+te} {vdd})
Vamphb amp_hb 0 PWL(0 {vdd} {ta1} {vdd} {ta1+te} 0 {ta2} 0 {ta2+te} {vdd} {ta3} {vdd} {ta3+te} 0)
Vshth sht_h 0 PWL(0 0 {ts1} 0 {ts1+te} {vdd} {ts2} {vdd} {ts2+te} 0)
Vshthb sht_hb 0 PWL(0 {vdd} {ts1} {vdd} {ts1+te} 0 {ts2} 0 {ts2+te} {vdd})

* stage, switches and integrator
XS vdd 0 inp inn fb ref gps gn op on xp xn ip in cmc cmx cmi
+ in_h in_hb fbk_h fbk_hb azi_h azi_hb azf_h azf_hb amp_h amp_hb sht_h sht_hb nul_h nul_hb ppp_sw
XG vdd 0 gp gn tail op on cmc azp azn ibng ibpg ppp_gm
XI vdd 0 ip in azp azn op on cmi vcmx vcmaz ibni ibpi ppp_int

* starting point
.nodeset v(xg.fp)=0.25 v(xg.fn)=0.25 v(xg.gbp)=1.1 v(xg.gbn)=1.1 v(op)=1.5 v(on)=1.5 v(azp)=0.8 v(azn)=0.8 v(cmc)={vdd-1.25} v(cmi)={vdd-1.25}
.nodeset v(ip)=1.5 v(in)=1.5 v(xi.dyc)={vdd-0.3} v(xi.cmfb)=0.8 v(xi.ex)=0.9 v(xi.fa)={vdd-0.4} v(xi.fb)={vdd-0.4}
.nodeset v(xi.pbi)={vdd-1.1} v(ibpi)={vdd-1.5} v(xg.pb)={vdd-1.05} v(ibpg)={vdd-1.65} v(xg.lp)={vdd-0.4} v(xg.ln)={vdd-0.4} v(tail)=1.9
.options reltol=1e-4 abstol=1e-12 vntol=1e-6
.save v(azp) v(azn) v(op) v(on) v(cmc) vxp#branch vxn#branch

.control
set noaskquit

* REF case, then CM 0
foreach k 1 2
  set case = ref
  if $k = 2
    set case = cm0
    alter @Vsel[dc] = 0
  end
  tran 10n 28u 0 20n

* figures
  let vd = v(azp)-v(azn)
  let vcm = (v(op)+v(on))/2
  let vicm = (v(azp)+v(azn))/2
  let idf = vxp#branch - vxn#branch
  meas tran ioff avg idf from=23u to=25u
  meas tran ion avg idf from=27u to=28u
  meas tran vd0 find vd at=3.6u
  meas tran vdf avg vd from=20.3u to=20.45u
  meas tran vcmn find vcm at=20.45u
  meas tran vcmo find vcm at=21.44u
  meas tran vicmn find vicm at=20.45u
  meas tran shtmin min vcm from=2.1u to=3.6u
  meas tran shtmax max vcm from=2.1u to=3.6u
  let gmm = (ion-ioff)/1m
  let gm_us = gmm*1e6
  let vos_uv = ioff/gmm*1e6
  let band = vd0 + 0.99*(vdf-vd0)
  meas tran tset when vd=band cross=last
  let settle_us = (tset-3.6u)*1e6
  let dvaz_mv = (vdf-vd0)*1e3
  echo "az_gm_us_$case = $&gm_us"
  echo "az_residual_uv_$case = $&vos_uv"
  echo "az_settle_us_$case = $&settle_us"
  echo "az_dvaz_mv_$case = $&dvaz_mv"
  echo "az_stage_cm_$case = $&vcmn"
  echo "az_shtcm_min_$case = $&shtmin"
  echo "az_shtcm_max_$case = $&shtmax"
  echo "az_opencm_$case = $&vcmo"
  echo "az_int_cm_$case = $&vicmn"
  destroy all
end
.endc
.end
