az_ac: auto-zero loop of one stage in NUL (.ac)
* ------------------------------------------------------------------------------
* az_ac.sp  auto-zero loop gain and integrator DC gain
* ------------------------------------------------------------------------------
* The loop is broken at the aux-pair gates for AC only. Lbp/Lbn (1 GH) close it at DC,
* so that the loop sets its own operating point, and Cip/Cin (1 F) inject there, with
* T = -(v(azp)-v(azn)) / (v(azpg)-v(azng)). A_int is read at 1 mHz on a second ppp_int
* (XI2) whose inputs sit at the loop's own input voltages, where C_AZ is open next to
* the OTA's output resistance.

* bench stand-ins for bias and levels
.param vcmx=1.5 vcmaz=0.8 vref=1.0
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Itail vbs tail 12u
Iibng vbs ibng 2.5u
Iibpg ibpg 0 2.5u
Iibni vbs ibni 2.5u
Iibpi ibpi 0 2.5u
Iibni2 vbs ibni2 2.5u
Iibpi2 ibpi2 0 2.5u
Vcx vcmx 0 {vcmx}
Vcz vcmaz 0 {vcmaz}
Vref ref 0 {vref}
Vfb fb 0 {vref}
Vinp inp 0 0
Vinn inn 0 0
Vxp xp 0 {vcmx}
Vxn xn 0 {vcmx}
Vcmxs cmx 0 {vdd-1.25}

* 5 mV offset on gp
Vos gp gps 5m

* switch controls, AZF and NUL closed, the rest open
Von1 on_h 0 {vdd}
Voff1 off_h 0 0

* stage, switches and integrator
XS vdd 0 inp inn fb ref gps gn op on xp xn ip in cmc cmx cmi
+ off_h on_h off_h on_h off_h on_h on_h off_h off_h on_h off_h on_h on_h off_h ppp_sw
XG vdd 0 gp gn tail op on cmc azpg azng ibng ibpg ppp_gm
XI vdd 0 ip in azp azn op on cmi vcmx vcmaz ibni ibpi ppp_int

* loop break at the aux gates
Lbp azp azpg 1e9
Lbn azn azng 1e9
Cip azpg injp 1
Cin azng injn 1
Vinjp injp 0 dc 0 ac 0.5
Vinjn injn 0 dc 0 ac 0.5 180

* separate integrator for A_int
Vip2 ip2 0 dc {vcmx} ac 0
Vin2 in2 0 dc {vcmx} ac 0
XI2 vdd 0 ip2 in2 azp2 azn2 ip2 in2 cmi2 vcmx vcmaz ibni2 ibpi2 ppp_int

* starting point
.nodeset v(xg.fp)=0.25 v(xg.fn)=0.25 v(xg.gbp)=1.1 v(xg.gbn)=1.1 v(op)=1.5 v(on)=1.5 v(azp)=0.8 v(azn)=0.8 v(cmc)={vdd-1.25} v(cmi)={vdd-1.25}
.nodeset v(ip)=1.5 v(in)=1.5 v(xi.dyc)={vdd-0.3} v(xi.cmfb)=0.8 v(xi.ex)=0.9 v(xi.fa)={vdd-0.4} v(xi.fb)={vdd-0.4}
.nodeset v(xi.pbi)={vdd-1.1} v(ibpi)={vdd-1.5} v(xg.pb)={vdd-1.05} v(ibpg)={vdd-1.65} v(xg.lp)={vdd-0.4} v(xg.ln)={vdd-0.4} v(tail)=1.9
.options reltol=1e-6 abstol=1e-14

.control
set noaskquit

* operating point
op
let cm_stage = (v(op)+v(on))/2
let cm_int = (v(azp)+v(azn))/2
let azd_mv = (v(azp)-v(azn))*1e3
let idd_int = -@Iibpi[dc]
echo "az_stage_cm = $&cm_stage"
echo "az_int_cm = $&cm_int"
echo "az_azdiff_mv = $&azd_mv"
let vipv = v(ip)
let vinv = v(in)
set vip = "$&vipv"
set vin = "$&vinv"

* loop gain
ac dec 40 100 100meg
let t = -(v(azp)-v(azn))/(v(azpg)-v(azng))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph at=ugf
let ugf_khz = ugf/1e3
let pm = 180 + phu
echo "az_ugf_khz = $&ugf_khz"
echo "az_pm_deg = $&pm"

* A_int at the loop's own input voltages
alter @Vinjp[acmag] = 0
alter @Vinjn[acmag] = 0
alter @Vip2[dc] = $vip
alter @Vin2[dc] = $vin
alter @Vip2[acmag] = 0.5
alter @Vin2[acmag] = 0.5
alter @Vin2[acphase] = 180
op
let a2d_mv = (v(azp2)-v(azn2))*1e3
echo "aint_outdiff_mv = $&a2d_mv"
ac lin 1 1m 1m
let aint = abs((v(azp2)-v(azn2))/(v(ip2)-v(in2)))
let aint_db = db(aint)
echo "a_int_db = $&aint_db"
.endc
.end
