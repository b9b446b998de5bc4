az_loops: auto-zero loops of one stage (.ac)
* ------------------------------------------------------------------------------
* az_loops.sp  auto-zero loops of one stage
* ------------------------------------------------------------------------------
* The AZ loop (NUL closed), the stage-CM loop in NUL, SHT and open, and the integrator's
* output-CM loop in NUL, on ppp_gm, ppp_sw and ppp_int.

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
Vcmxs cmx 0 {vdd-1.25}

* switch controls, AZF closed and the output side set per state
Von1 on_h 0 {vdd}
Voff1 off_h 0 0
Vsh sht_h 0 0
Vshb sht_hb 0 {vdd}
Vnl nul_h 0 {vdd}
Vnlb nul_hb 0 0

* stage, switches and integrator
XS vdd 0 inp inn fb ref gp gn op on xp xn ip in cmc cmx cmi
+ off_h on_h off_h on_h off_h on_h on_h off_h off_h on_h sht_h sht_hb nul_h nul_hb ppp_sw
XG vdd 0 gp gn tail op on cmc azpg azng ibng ibpg ppp_gm
XI vdd 0 ip in azp azn op on cmi vcmx vcmaz ibni ibpi ppp_int
* wire loads, 8 fF
Cw_op op 0 8f
Cw_on on 0 8f
Cw_cmc cmc 0 8f

* DC-only paths
* Lnp/Lnn keep the NUL operating point in every state (the AZ loop defines it, design
* review F9) and are open at AC, so the switches alone set the state. In the open state
* Lsh holds the outputs' difference at DC, which in the chip only SHT's charge defines.
Lnp op ip 1e9
Lnn on in 1e9
Lsh op sh 1e9
Rsh sh on 1e15

* AZ loop break at the aux gates
* Lbp/Lbn close the loop at DC and Cip/Cin inject a differential voltage. In SHT and open
* the gates are held at their NUL values through Lhp/Lhn instead, and the integrator may
* sit anywhere, as it takes no part in the stage-CM loop there.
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

* CM injections, AC only
* A CM loop is measured by two runs at a node N that only gates load downstream. Run A
* injects a CM current into the sensed node (op/on or azp/azn) for H1 = v(N)/v_cm, and
* run B injects into N (cmi, or xi.cmfb) for H2 = v_cm/v(N). T = -H1 H2 is exact for a
* break at gates, with every other loop closed. The AZ loop's break is AC-grounded by
* Cip/Cin, and being differential it does not couple to the CM loops.
Iop 0 op dc 0 ac 0
Ion 0 on dc 0 ac 0
Icmi 0 cmi dc 0 ac 0
Iazp 0 azp dc 0 ac 0
Iazn 0 azn dc 0 ac 0
Icmf 0 xi.cmfb dc 0 ac 0

* starting point
.nodeset v(xg.fp)=0.25 v(xg.fn)=0.25 v(xg.gbp)=1.1 v(xg.gbn)=1.1 v(op)=1.5 v(on)=1.5 v(azp)=0.8 v(azn)=0.8 v(cmc)={vdd-1.25} v(cmi)={vdd-1.25}
.nodeset v(ip)=1.5 v(in)=1.5 v(xi.dyc)={vdd-0.3} v(xi.cmfb)=0.8 v(xi.ex)=0.9 v(xi.fa)={vdd-0.4} v(xi.fb)={vdd-0.4}
.nodeset v(xi.pbi)={vdd-1.1} v(ibpi)={vdd-1.5} v(xg.pb)={vdd-1.05} v(ibpg)={vdd-1.65} v(xg.lp)={vdd-0.4} v(xg.ln)={vdd-0.4} v(tail)=1.9
.options reltol=1e-6 abstol=1e-14

.control
set noaskquit

* operating point in NUL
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

* AZ loop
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

* stage CM loop in NUL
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

* integrator output CM loop in NUL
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

* stage CM loop in SHT and open, aux gates held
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
