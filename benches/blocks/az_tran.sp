* az_tran: one Gm stage (ppp_gm) with its switches (ppp_sw) and its auto-zero integrator
* (ppp_int): a deliberate 5 mV offset (Vos, in series with gp) is nulled. The stage works
* in AMP into a bench load at 1.5 V, leaves it at 2.00 us and goes through the auto-zero
* part of a step as the architecture's Sequence sets it: SHT 1.25 us, a 312 ns gap, NUL
* 16.9 us, NUL open 0.94 us, then AMP again (break-before-make, 20 ns edges). The residual
* input-referred offset is the output current difference in AMP over gm, gm being read in
* the same run from a 1 mV step of Vos at 25 us. Run at REF (AZF, gates at 1.0 V) and at
* input CM 0 V (AZI, gates at inn = 0 V).
* Figures per case (ref, cm0): az_residual_uv (budget 20 uV before DEM), az_gm_us,
* az_settle_us (AZ output to 1 % of its final step, from NUL closing), az_dvaz_mv (the AZ
* output's step), az_stage_cm (stage output CM at the end of NUL), az_shtcm_min/max (the
* stage output CM over SHT and the gap: it must not ring, F2), az_opencm (at the end of the
* open interval before AMP), az_int_cm (integrator output CM at the end of NUL).
* Bench stand-ins (bench only): ideal VDD, 12 uA tail source, 2.5 uA ibn/ibp sources (ibn
* into each block, ibp out of each block), vcmx = 1.5 V and vcmaz = 0.8 V sources, the
* X1/X2 load held at 1.5 V by ideal sources Vxp/Vxn, and cmx held by an ideal source (for
* ppp_cmfb). Switch controls are ideal PWL sources, 0 to VDD, 20 ns edges. The transient
* starts from an operating point with NUL closed (the AZ loop then defines the DC point,
* F9), with Vos at 0; NUL opens at 0.1 us, AMP closes at 0.4 us, Vos rises to 5 mV at 0.3 us.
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
* cmx held at a fixed level (stand-in of ppp_cmfb): the CM current flows into Vxp/Vxn
* equally and leaves their difference, the figure read, alone
Vcmxs cmx 0 {vdd-1.23}
* offset in series with the gate gp: 0 -> 5 mV at 0.3 us -> 6 mV at 25 us (gm read)
Vos gp gps PWL(0 0 0.2u 0 0.3u 5m 25u 5m 25.1u 6m)
* gate side: AZF (REF case) or AZI (CM 0 case), held for the whole run; IN, FBK open
Vinh in_h 0 0
Vinhb in_hb 0 {vdd}
Vfbkh fbk_h 0 0
Vfbkhb fbk_hb 0 {vdd}
* Vsel = 1: AZF (REF case); Vsel = 0: AZI (CM 0 case)
Vsel sel 0 1
Bazfh azf_h 0 V = v(vdd)*v(sel)
Bazfhb azf_hb 0 V = v(vdd)*(1-v(sel))
Bazih azi_h 0 V = v(vdd)*(1-v(sel))
Bazihb azi_hb 0 V = v(vdd)*v(sel)
* output side (us): NUL 0 -> 0.10; AMP 0.40 -> 2.00; SHT 2.02 -> 3.27; gap 312 ns;
* NUL 3.60 -> 20.50; open 0.94 us; AMP from 21.46
.param tn1=0.1u ta1=0.4u ta2=2.0u ts1=2.02u ts2=3.27u tn2=3.6u tn3=20.5u ta3=21.46u te=20n
Vnulh nul_h 0 PWL(0 {vdd} {tn1} {vdd} {tn1+te} 0 {tn2} 0 {tn2+te} {vdd} {tn3} {vdd} {tn3+te} 0)
Vnulhb nul_hb 0 PWL(0 0 {tn1} 0 {tn1+te} {vdd} {tn2} {vdd} {tn2+te} 0 {tn3} 0 {tn3+te} {vdd})
Vamph amp_h 0 PWL(0 0 {ta1} 0 {ta1+te} {vdd} {ta2} {vdd} {ta2+te} 0 {ta3} 0 {ta3+te} {vdd})
Vamphb amp_hb 0 PWL(0 {vdd} {ta1} {vdd} {ta1+te} 0 {ta2} 0 {ta2+te} {vdd} {ta3} {vdd} {ta3+te} 0)
Vshth sht_h 0 PWL(0 0 {ts1} 0 {ts1+te} {vdd} {ts2} {vdd} {ts2+te} 0)
Vshthb sht_hb 0 PWL(0 {vdd} {ts1} {vdd} {ts1+te} 0 {ts2} 0 {ts2+te} {vdd})
XS vdd 0 inp inn fb ref gps gn op on xp xn ip in cmc cmx cmi
+ in_h in_hb fbk_h fbk_hb azi_h azi_hb azf_h azf_hb amp_h amp_hb sht_h sht_hb nul_h nul_hb ppp_sw
XG vdd 0 gp gn tail op on cmc azp azn ibng ibpg ppp_gm
XI vdd 0 ip in azp azn op on cmi vcmx vcmaz ibni ibpi ppp_int
.nodeset v(xg.fp)=0.25 v(xg.fn)=0.25 v(xg.gbp)=1.1 v(xg.gbn)=1.1 v(op)=1.5 v(on)=1.5 v(azp)=0.8 v(azn)=0.8 v(cmc)={vdd-1.25} v(cmi)={vdd-1.25}
.nodeset v(ip)=1.5 v(in)=1.5 v(xi.dyc)={vdd-0.3} v(xi.cmfb)=0.8 v(xi.ex)=0.9 v(xi.fa)={vdd-0.4} v(xi.fb)={vdd-0.4}
.nodeset v(xi.pbi)={vdd-1.1} v(ibpi)={vdd-1.5} v(xg.pb)={vdd-1.05} v(ibpg)={vdd-1.65} v(xg.lp)={vdd-0.4} v(xg.ln)={vdd-0.4} v(tail)=1.9
.options reltol=1e-4 abstol=1e-12 vntol=1e-6
.save v(azp) v(azn) v(op) v(on) v(cmc) vxp#branch vxn#branch
.control
set noaskquit
foreach k 1 2
  set case = ref
  if $k = 2
    set case = cm0
    alter @Vsel[dc] = 0
  end
  tran 10n 28u 0 20n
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
