* az_loops: loop figures of one stage's auto-zero (ppp_gm + ppp_sw + ppp_int), by .ac.
*   pm_az_deg, ugf_az_khz : the AZ loop (stage + integrator, NUL closed), broken at the aux
*                           pair's gates: Lbp/Lbn (1 GH) close it at DC, Cip/Cin (1 F)
*                           inject a differential voltage; T = -v(azp-azn)/v(azpg-azng).
*   pm_azcm_sht_deg, pm_azcm_nul_deg, pm_azcm_open_deg : the stage-CM loop (op/on CM ->
*                           ppp_int's CM sense -> cmi -> cmc -> loads -> op/on) with SHT
*                           closed, with NUL closed, and with both open (after NUL opens,
*                           before AMP closes).
*   pm_intcm_deg          : the integrator's output-CM loop (azp/azn CM -> PMOS DD pairs ->
*                           node cmfb inside ppp_int -> output sinks -> azp/azn), in NUL.
* CM loops by two injections at one node of the loop that only gates load downstream
* (Middlebrook's double injection reduced to a unilateral break): run A injects a CM current
* into the sensed node (op/on, or azp/azn) and gives H1 = v(node N)/v_cm; run B injects a
* current into N (cmi, or cmfb inside ppp_int, reached as xi.cmfb) and gives H2 = v_cm/v(N).
* The loop gain is T = -H1 H2, exact for a break at gates, and every other loop stays closed
* (except the AZ loop, whose break at the aux gates is AC-grounded by Cip/Cin: it is
* differential and does not couple to the CM loops in a symmetric circuit).
* DC point: the bench's 1 GH inductors Lnp/Lnn from op/on to ip/in keep the NUL operating
* point in every state (the AZ loop defines it, F9), while at AC they are open, so the
* switches alone set the state; in the open state Lsh (1 GH) across op/on holds the outputs'
* difference at DC only (nothing defines it in the chip but the charge left by SHT). In SHT
* and open the aux gates are held at their NUL values through Lhp/Lhn (DC only) and the
* integrator, whose inputs then see no difference, may sit anywhere: it takes no part in
* the stage-CM loop in those states.
* Wire loads as in ppp_core: 8 fF on op/on and cmc.
* Bench stand-ins (bench only): ideal VDD, 12 uA tail, 2.5 uA ibn/ibp sources, vcmx 1.5 V,
* vcmaz 0.8 V, REF 1.0 V, the loop-breaking L/C, switch controls as DC levels (gate side AZF).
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
Vcmxs cmx 0 {vdd-1.25}
* switch controls: AZF closed on the gate side; output side set per state below
Von1 on_h 0 {vdd}
Voff1 off_h 0 0
Vsh sht_h 0 0
Vshb sht_hb 0 {vdd}
Vnl nul_h 0 {vdd}
Vnlb nul_hb 0 0
XS vdd 0 inp inn fb ref gp gn op on xp xn ip in cmc cmx cmi
+ off_h on_h off_h on_h off_h on_h on_h off_h off_h on_h sht_h sht_hb nul_h nul_hb ppp_sw
XG vdd 0 gp gn tail op on cmc azpg azng ibng ibpg ppp_gm
XI vdd 0 ip in azp azn op on cmi vcmx vcmaz ibni ibpi ppp_int
Cw_op op 0 8f
Cw_on on 0 8f
Cw_cmc cmc 0 8f
* DC-only paths (see above)
Lnp op ip 1e9
Lnn on in 1e9
Lsh op sh 1e9
Rsh sh on 1e15
* AZ loop break at the aux gates, with a DC hold used in SHT and open
Lbp azp bp 1e9
Rbp bp azpg 1m
Lbn azn bn 1e9
Rbn bn azng 1m
Cip azpg injp 1
Cin azng injn 1
Vinjp injp 0 dc 0 ac 0
Vinjn injn 0 dc 0 ac 0 180
Vhp hp 0 {vcmaz}
Vhn hn 0 {vcmaz}
Lhp hp hp2 1e9
Rhp hp2 azpg 1e15
Lhn hn hn2 1e9
Rhn hn2 azng 1e15
* current injections (AC only)
Iop 0 op dc 0 ac 0
Ion 0 on dc 0 ac 0
Icmi 0 cmi dc 0 ac 0
Iazp 0 azp dc 0 ac 0
Iazn 0 azn dc 0 ac 0
Icmf 0 xi.cmfb dc 0 ac 0
.nodeset v(xg.fp)=0.25 v(xg.fn)=0.25 v(xg.gbp)=1.1 v(xg.gbn)=1.1 v(op)=1.5 v(on)=1.5 v(azp)=0.8 v(azn)=0.8 v(cmc)={vdd-1.25} v(cmi)={vdd-1.25}
.nodeset v(ip)=1.5 v(in)=1.5 v(xi.dyc)={vdd-0.3} v(xi.cmfb)=0.8 v(xi.ex)=0.9 v(xi.fa)={vdd-0.4} v(xi.fb)={vdd-0.4}
.nodeset v(xi.pbi)={vdd-1.1} v(ibpi)={vdd-1.5} v(xg.pb)={vdd-1.05} v(ibpg)={vdd-1.65} v(xg.lp)={vdd-0.4} v(xg.ln)={vdd-0.4} v(tail)=1.9
.options reltol=1e-6 abstol=1e-14
.control
set noaskquit
* ================= NUL =================
op
let cm_stage = (v(op)+v(on))/2
let cm_int = (v(azp)+v(azn))/2
let vcmi = v(cmi)
echo "azl_stage_cm_nul = $&cm_stage"
echo "azl_int_cm_nul = $&cm_int"
echo "azl_cmi_nul = $&vcmi"
let vazp = v(azp)
let vazn = v(azn)
set vazpv = "$&vazp"
set vaznv = "$&vazn"
let vddv = v(vdd)
set vddq = "$&vddv"
* --- AZ loop ---
alter @Vinjp[acmag] = 0.5
alter @Vinjn[acmag] = 0.5
ac dec 20 1 1g
let t = -(v(azp)-v(azn))/(v(azpg)-v(azng))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph at=ugf
let ugf_az_khz = ugf/1e3
let pm_az_deg = 180 + phu
echo "ugf_az_khz = $&ugf_az_khz"
echo "pm_az_deg = $&pm_az_deg"
alter @Vinjp[acmag] = 0
alter @Vinjn[acmag] = 0
* --- stage CM loop in NUL: run A (CM current into op/on), run B (current into cmi) ---
alter @Iop[acmag] = 1
alter @Ion[acmag] = 1
ac dec 20 1 1g
let h1 = v(cmi)/((v(op)+v(on))/2)
set pa = $curplot
alter @Iop[acmag] = 0
alter @Ion[acmag] = 0
alter @Icmi[acmag] = 1
ac dec 20 1 1g
let h2 = ((v(op)+v(on))/2)/v(cmi)
let t = -{$pa}.h1*h2
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph at=ugf
let ugf_azcm_nul_khz = ugf/1e3
let pm_azcm_nul_deg = 180 + phu
let t0 = tdb[0]
echo "ugf_azcm_nul_khz = $&ugf_azcm_nul_khz"
echo "pm_azcm_nul_deg = $&pm_azcm_nul_deg"
echo "t0_azcm_nul_db = $&t0"
alter @Icmi[acmag] = 0
* --- integrator output CM loop (NUL): run A into azp/azn, run B into cmfb ---
alter @Iazp[acmag] = 1
alter @Iazn[acmag] = 1
ac dec 20 1 1g
let h1 = v(xi.cmfb)/((v(azp)+v(azn))/2)
set pa = $curplot
alter @Iazp[acmag] = 0
alter @Iazn[acmag] = 0
alter @Icmf[acmag] = 1
ac dec 20 1 1g
let h2 = ((v(azp)+v(azn))/2)/v(xi.cmfb)
let t = -{$pa}.h1*h2
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph at=ugf
let ugf_intcm_khz = ugf/1e3
let pm_intcm_deg = 180 + phu
echo "ugf_intcm_khz = $&ugf_intcm_khz"
echo "pm_intcm_deg = $&pm_intcm_deg"
alter @Icmf[acmag] = 0
* ================= SHT and open: aux gates held at their NUL values =================
alter @Vhp[dc] = $vazpv
alter @Vhn[dc] = $vaznv
alter Rbp 1e15
alter Rbn 1e15
alter Rhp 1m
alter Rhn 1m
foreach k 1 2
  set st = sht
  set nmu = ugf_azcm_sht_khz
  set nmp = pm_azcm_sht_deg
  if $k = 2
    set st = open
    set nmu = ugf_azcm_open_khz
    set nmp = pm_azcm_open_deg
  end
  if $k = 1
    alter @Vsh[dc] = $vddq
    alter @Vshb[dc] = 0
  else
    alter @Vsh[dc] = 0
    alter @Vshb[dc] = $vddq
    alter Rsh 1m
  end
  alter @Vnl[dc] = 0
  alter @Vnlb[dc] = $vddq
  op
  let cm_stage = (v(op)+v(on))/2
  let vcmi = v(cmi)
  echo "azl_stage_cm_$st = $&cm_stage"
  echo "azl_cmi_$st = $&vcmi"
  alter @Iop[acmag] = 1
  alter @Ion[acmag] = 1
  ac dec 20 1 1g
  let h1 = v(cmi)/((v(op)+v(on))/2)
  set pa = $curplot
  alter @Iop[acmag] = 0
  alter @Ion[acmag] = 0
  alter @Icmi[acmag] = 1
  ac dec 20 1 1g
  let h2 = ((v(op)+v(on))/2)/v(cmi)
  let t = -{$pa}.h1*h2
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let ugf_k = ugf/1e3
  let pm_d = 180 + phu
  echo "$nmu = $&ugf_k"
  echo "$nmp = $&pm_d"
  alter @Icmi[acmag] = 0
end
.endc
.end
