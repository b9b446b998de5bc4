az_tran: one stage auto-zeroes a 5 mV offset (tran)
* ------------------------------------------------------------------------------
* az_tran.sp  auto-zero residual of one stage through a step
* ------------------------------------------------------------------------------
* The stage leaves AMP at 2.00 us and goes through the auto-zero part of a step, then
* returns to AMP. The run starts from an operating point with NUL closed, since the AZ
* loop then defines the DC point (design review F9). It is made twice, at REF (AZF,
* gates at 1.0 V) and at input CM 0 V (AZI). The residual is the output current
* difference in AMP over gm, with gm read from the 1 mV step of Vos at 25 us. Every
* figure is measured by python/az_tran_post.py from the records that the deck writes.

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
Vxp xp 0 {vcmx}
Vxn xn 0 {vcmx}
* Vxp/Vxn hold X1/X2 at 1.5 V, and cmx stands in for ppp_cmfb. cmx integrates the CM
* current into Vxp and Vxn, so that none flows in AMP (crossover about 1 MHz). A fixed
* cmx left 1.1 uA of CM current, which the loads' mismatch turned into up to 92 uV of
* false residual (four draws at tt). cmx has no DC path and starts from .ic.
Ccmx cmx 0 10p
Bcmx 0 cmx I = i(Vxp) + i(Vxn)
.ic v(cmx)={vdd-1.23}

* offset on gp, 5 mV from 0.3 us and 6 mV from 25 us
Vos gp gps PWL(0 0 0.2u 0 0.3u 5m 25u 5m 25.1u 6m)

* gate side, AZF or AZI for the whole run
* IN is held closed, because its switches also join mp/mn to X1/X2 behind AMP. With IN
* open, Vxp and Vxn read about 1e-19 A. INP and INN sit at the case's AZ level, so that
* IN adds no path of its own at the gates.
Vinh in_h 0 {vdd}
Vinhb in_hb 0 0
Vfbkh fbk_h 0 0
Vfbkhb fbk_hb 0 {vdd}
* Vsel is 1 for AZF (REF) and 0 for AZI (CM 0)
Vsel sel 0 1
Bazfh azf_h 0 V = v(vdd)*v(sel)
Bazfhb azf_hb 0 V = v(vdd)*(1-v(sel))
Bazih azi_h 0 V = v(vdd)*(1-v(sel))
Bazihb azi_hb 0 V = v(vdd)*v(sel)
Binp inp 0 V = {vref}*v(sel)
Binn inn 0 V = {vref}*v(sel)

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
.save v(azp) v(azn) v(op) v(on) v(gp) v(gps) v(amp_h) v(nul_h) v(sht_h) v(vdd) vxp#branch vxn#branch

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=10

* A record left by an earlier run in the same folder would pass for this run's, so it
* is removed before the first analysis.
shell rm -f az_tran_ref.dat az_tran_cm0.dat

* REF case, then CM 0
foreach k 1 2
  set record = az_tran_ref.dat
  if $k = 2
    set record = az_tran_cm0.dat
    alter @Vsel[dc] = 0
  end
  tran 10n 28u 0 20n

  let idf = vxp#branch - vxn#branch
  let vos = v(gp) - v(gps)
  let vd = v(azp) - v(azn)
  let vcm = (v(op) + v(on))/2
  let vicm = (v(azp) + v(azn))/2
  wrdata $record idf vos vd vcm vicm v(amp_h) v(nul_h) v(sht_h) v(vdd)
  destroy all
end
.endc
.end
