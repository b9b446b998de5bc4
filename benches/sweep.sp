* ------------------------------------------------------------------------------
* sweep.sp  core transconductance over input CM and temperature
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
let t = v(vcmx)
set vx = "$&t"
foreach z vzp_a vzn_a vzp_b vzn_b vzp_c vzn_c
  alter @{$z}[dc] = $vx
end
let t = v(VDD) - 1.8
set top = "$&t"
let t = floor((v(VDD) - 1.8)/0.1 + 1e-6)
set ncm = "$&t"
let t = $ncm + 1
echo "cm_points = $&t"

* part 1: input CM from 0 to VDD - 1.8 V in 0.1 V steps at the corner's temperature
* (point 10 is REF, 1.0 V); part 2: -40 to 125 C at CM 0 (end 0), CM top (end 1) and REF (end 2).
* Each .ac is destroyed once read, or the plots fill the memory.
foreach part 1 2
  foreach s a b c

    * stage s in the input role
    alter @vazf_{$s}_h[dc] = 0
    alter @vazf_{$s}_hb[dc] = $vh
    alter @vnul_{$s}_h[dc] = 0
    alter @vnul_{$s}_hb[dc] = $vh
    alter @vin_{$s}_h[dc] = $vh
    alter @vin_{$s}_hb[dc] = 0
    alter @vamp_{$s}_h[dc] = $vh
    alter @vamp_{$s}_hb[dc] = 0

    if $part = 1
      set k = 0
      let t = $ncm + 1
      repeat $&t
        let t = 0.1*$k
        set c = "$&t"
        alter @vinp[dc] = $c
        alter @vinn[dc] = $c
        ac lin 1 1 1
        let g = real(i(vx1) - i(vx2))
        echo "gm_cm_{$s}_$k = $&g"
        destroy all
        let t = $k + 1
        set k = "$&t"
      end
    else
      set j = 0
      foreach tj -40 -25 -10 5 20 35 50 65 80 95 110 125
        option temp = $tj
        foreach end 0 1 2
          set c = 1.0
          if $end = 0
            set c = 0
          end
          if $end = 1
            set c = $top
          end
          alter @vinp[dc] = $c
          alter @vinn[dc] = $c
          ac lin 1 1 1
          let g = real(i(vx1) - i(vx2))
          echo "gm_temp_{$s}_e{$end}_$j = $&g"
          destroy all
        end
        let t = $j + 1
        set j = "$&t"
      end
    end

    * back to auto-zero at REF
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
end
.endc
.end
