gm_dc: ppp_gm alone, gm against input CM, gain and nulling range
* ------------------------------------------------------------------------------
* gm_dc.sp  Gm stage transconductance, gain and nulling range
* ------------------------------------------------------------------------------
* The outputs are held at vcmx by ideal sources and their currents read. gm is taken by
* .ac at 1 Hz, an exact small-signal ratio. vos_uv is nonzero only in mismatch samples.

* bench stand-ins for tail, bias and levels
.param itail=12u vcmx=1.5 vcmaz=0.8
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Itail vbs tail {itail}
Iibn vbs ibn 2.5u
Iibp ibp 0 2.5u

* inputs, outputs and aux gates
* ntop is the CM top of the input range, VDD - 1.8 V
Vtop ntop 0 {vdd-1.8}
Vgp gp 0 dc 1.0 ac 0.5
Vgn gn 0 dc 1.0 ac 0.5 180
Vop op 0 dc {vcmx} ac 0
Von on 0 dc {vcmx} ac 0
Vazp azp 0 dc {vcmaz} ac 0
Vazn azn 0 dc {vcmaz} ac 0

* CM loop stand-in, cmc rises 100 mV per nA into the outputs
Bcm cmc 0 V = max(min({vdd-1.2} + 1e8*(i(Vop)+i(Von)), {vdd-0.5}), {vdd-2.5})

* starting point, needed because the ideal current sources make it stiff
.nodeset v(x1.fp)=0.2 v(x1.fn)=0.2 v(x1.gbp)=1.2 v(x1.gbn)=1.2 v(x1.pb)={vdd-1.1} v(ibp)={vdd-1.7} v(x1.vr)=0.2 v(cmc)={vdd-1.25}

* stage
X1 vdd 0 gp gn tail op on cmc azp azn ibn ibp ppp_gm
.options reltol=1e-5 abstol=1e-14 gmin=1e-15

.control
set noaskquit
let vd = 0

* operating point and gm at REF
op
let idd_own = -i(Vdd)*1e6
let idd_stage = idd_own + @Itail[dc]*1e6
let vfp = v(x1.fp)
let vfn = v(x1.fn)
let vtail = v(tail)
let vcmc = v(cmc)
let vgb = v(x1.gbp)
let vvr = v(x1.vr)
let vat = v(x1.at)
let vibp = v(ibp)
echo "idd_own_ua = $&idd_own"
echo "idd_stage_ua = $&idd_stage"
echo "v_fold = $&vfp"
echo "v_fold_n = $&vfn"
echo "v_tail_ref = $&vtail"
echo "v_cmc = $&vcmc"
echo "v_boost = $&vgb"
echo "v_vr = $&vvr"
echo "v_auxtail = $&vat"
echo "v_ibp = $&vibp"
* main pair offset, output current at equal gates
let idiff0 = i(Vop) - i(Von)
set idiffv = "$&idiff0"
ac lin 1 1 1
let gm1 = real(i(Vop)-i(Von))
let gm_ref_us = gm1*1e6
echo "gm_ref_us = $&gm_ref_us"
let vos_uv = -1e6*$idiffv/gm1
echo "vos_uv = $&vos_uv"
set gm1v = "$&gm1"

* CM 0 V
alter @Vgp[dc] = 0
alter @Vgn[dc] = 0
op
let vtail0 = v(tail)
let vtop = v(ntop)
set vtopv = "$&vtop"
let vfp0 = v(x1.fp)
echo "v_tail_cm0 = $&vtail0"
echo "v_fold_cm0 = $&vfp0"
ac lin 1 1 1
let gm0 = real(i(Vop)-i(Von))
let gm_cm0_us = gm0*1e6
let dgm_cm0_pct = (gm0-$gm1v)/$gm1v*100
echo "gm_cm0_us = $&gm_cm0_us"
echo "dgm_cm0_pct = $&dgm_cm0_pct"

* CM top
alter @Vgp[dc] = $vtopv
alter @Vgn[dc] = $vtopv
op
let vtailt = v(tail)
echo "v_tail_cmtop = $&vtailt"
ac lin 1 1 1
let gmt = real(i(Vop)-i(Von))
let gm_cmtop_us = gmt*1e6
let dgm_cmtop_pct = (gmt-$gm1v)/$gm1v*100
echo "gm_cmtop_us = $&gm_cmtop_us"
echo "dgm_cmtop_pct = $&dgm_cmtop_pct"

* output resistance and A_fc at REF
alter @Vgp[dc] = 1.0
alter @Vgn[dc] = 1.0
alter @Vgp[acmag] = 0
alter @Vgn[acmag] = 0
alter @Vop[acmag] = 0.5
alter @Von[acmag] = 0.5
alter @Von[acphase] = 180
op
ac lin 1 1 1
let gout = real(-i(Vop))/0.5
let ro_mohm = 1e-6/gout
let afc = $gm1v/gout
let afc_db = 20*log10(afc)
echo "ro_mohm = $&ro_mohm"
echo "a_fc_db = $&afc_db"

* gm_aux
alter @Vop[acmag] = 0
alter @Von[acmag] = 0
alter @Von[acphase] = 0
alter @Vazp[acmag] = 0.5
alter @Vazn[acmag] = 0.5
alter @Vazn[acphase] = 180
op
ac lin 1 1 1
let gma = real(i(Vop)-i(Von))
let gm_aux_us = gma*1e6
echo "gm_aux_us = $&gm_aux_us"

* nulling range, aux gates at vcmaz +/- 0.25 V
op
let i00 = i(Vop)-i(Von)
set i00v = "$&i00"
let iaux = @m.x1.xmat.msky130_fd_pr__pfet_g5v0d10v5[id]
let aux_tail_ua = abs(iaux)*1e6
echo "aux_tail_ua = $&aux_tail_ua"
alter @Vazp[dc] = 1.05
alter @Vazn[dc] = 0.55
op
let ipos = i(Vop)-i(Von) - $i00v
set iposv = "$&ipos"
let vatp = v(x1.at)
set vatpv = "$&vatp"
alter @Vazp[dc] = 0.55
alter @Vazn[dc] = 1.05
op
let ineg = i(Vop)-i(Von) - $i00v
let rpos = abs($iposv)/$gm1v*1e3
let rneg = abs(ineg)/$gm1v*1e3
let null_range_mv = rpos
if rneg < rpos
  let null_range_mv = rneg
end
echo "null_pos_mv = $&rpos"
echo "null_neg_mv = $&rneg"
echo "null_range_mv = $&null_range_mv"
echo "v_auxtail_max = $vatpv"
.endc
.end
