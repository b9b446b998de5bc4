* ------------------------------------------------------------------------------
* core.sp  drawn core's transconductance against input CM
* ------------------------------------------------------------------------------
.include spice/ppp_core.spice
.include spice/ppp_bias.spice
.include spice/ppp_cmfb.spice

.include benches/lib/core_fixture.spice


.control
set noaskquit
op
let t = v(VDD)
set vh = "$&t"
let t = v(ntop)
set top = "$&t"
let t = v(vcmx)
set vx = "$&t"
foreach z vzp_a vzn_a vzp_b vzn_b vzp_c vzn_c
  alter @{$z}[dc] = $vx
end
set err0 = 0
set errt = 0

foreach s a b c

  * stage s in the input role: gates on INP/INN, outputs straight onto X1/X2
  alter @vazf_{$s}_h[dc] = 0
  alter @vazf_{$s}_hb[dc] = $vh
  alter @vnul_{$s}_h[dc] = 0
  alter @vnul_{$s}_hb[dc] = $vh
  alter @vin_{$s}_h[dc] = $vh
  alter @vin_{$s}_hb[dc] = 0
  alter @vamp_{$s}_h[dc] = $vh
  alter @vamp_{$s}_hb[dc] = 0

  foreach c 1.0 0 $top
    alter @vinp[dc] = $c
    alter @vinn[dc] = $c
    ac lin 1 1 1
    let g = real(i(vx1) - i(vx2))
    if $c = 1.0
      set gref = "$&g"
      let t = 1e6*g
      echo "gm_ref_{$s}_us = $&t"
    else
      let e = 100*(g/$gref - 1)
      if $c = 0
        let t = $err0 + e/3
        set err0 = "$&t"
        echo "gm_cm0_err_{$s}_pct = $&e"
      else
        let t = $errt + e/3
        set errt = "$&t"
        echo "gm_cmtop_err_{$s}_pct = $&e"
      end
    end
  end

  * back to auto-zero at REF, nulling
  alter @vinp[dc] = 1.0
  alter @vinn[dc] = 1.0
  alter @vamp_{$s}_h[dc] = 0
  alter @vamp_{$s}_hb[dc] = $vh
  alter @vin_{$s}_h[dc] = 0
  alter @vin_{$s}_hb[dc] = $vh
  alter @vnul_{$s}_h[dc] = $vh
  alter @vnul_{$s}_hb[dc] = 0
  alter @vazf_{$s}_h[dc] = $vh
  alter @vazf_{$s}_hb[dc] = 0
end

* the worse end of the input CM range, averaged over the three stages
echo "gm_cm0_err_pct = $err0"
echo "gm_cmtop_err_pct = $errt"
set worst = "$err0"
if abs($errt) > abs($err0)
  set worst = "$errt"
end
echo "gm_cm_err_pct = $worst"
.endc
.end
