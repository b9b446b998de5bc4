# ------------------------------------------------------------------------------
# ppp_core.tcl  drawn core: three Gm stages and their switches
# ------------------------------------------------------------------------------

# ==============================================================================
# Device tables
# ==============================================================================
# One line a drawn device: name, type, w, l, nf, nets, row. Types n and p are the
# g5v0d10v5 MOS (w the total width, nets d g s b; an NMOS body is VSS, as no
# isolated p-well is drawn); r is a res_high_po of width w (0.35, 0.69, 1.41,
# 2.85 or 5.73) and total length l drawn as nf straight segments in series (nets
# a b body); c is a cap_mim_m3_1 of w by l (nets top bottom). Nets are the
# subcircuit's own, and the two tables share one name space per stage: gp, gn,
# op, on and cmc join by name, so an inner net of one must not reuse a name of
# the other. A row's devices are drawn left to right in the order listed here,
# and every net listed gets its tracks and spine from these lines alone.

# ppp_gm
set gm_devices {
    {XCOP    c   16    16    1   {op   VSS}               caps}
    {XCBP    c    8     8    1   {gbp  VSS}               caps}
    {XCBN    c    8     8    1   {gbn  VSS}               caps}
    {XCON    c   16    16    1   {on   VSS}               caps}

    {XBNDP   n    2     2    1   {bdp  bdp  VSS  VSS}     sinks}
    {XBNOP   n    2     2    1   {gbp  bdp  VSS  VSS}     sinks}
    {XMSP    n   50     4    5   {fp   ibn  VSS  VSS}     sinks}
    {XMND    n   10     4    1   {ibn  ibn  VSS  VSS}     sinks}
    {XMSN    n   50     4    5   {fn   ibn  VSS  VSS}     sinks}
    {XBNON   n    2     2    1   {gbn  bdn  VSS  VSS}     sinks}
    {XBNDN   n    2     2    1   {bdn  bdn  VSS  VSS}     sinks}

    {XRA1    r    0.35 100   4   {at   sa1  VSS}          cascodes}
    {XMCP    n   20     1    2   {op   gbp  fp   VSS}     cascodes}
    {XRPC    r    0.35 240   8   {pb   ibp  VSS}          cascodes}
    {XRVR    r    0.35 170  10   {vr   VSS  VSS}          cascodes}
    {XMCN    n   20     1    2   {on   gbn  fn   VSS}     cascodes}
    {XRA2    r    0.35 100   4   {at   sa2  VSS}          cascodes}

    {XB1P    p    8     1    1   {gbp  fp   btp  VDD}     boost}
    {XB2P    p    8     1    1   {bdp  vr   btp  VDD}     boost}
    {XBTP    p    4     1    2   {btp  pb   VDD  VDD}     boost}
    {XMPD    p   10     1    5   {pb   pb   VDD  VDD}     boost}
    {XMVR    p    4     1    2   {vr   pb   VDD  VDD}     boost}
    {XBTN    p    4     1    2   {btn  pb   VDD  VDD}     boost}
    {XB2N    p    8     1    1   {bdn  vr   btn  VDD}     boost}
    {XB1N    p    8     1    1   {gbn  fn   btn  VDD}     boost}

    {XMKP    p   10     1    1   {op   ibp  lp   VDD}     loads}
    {XMLP    p   10     2    1   {lp   cmc  VDD  VDD}     loads}
    {XMAT    p   12     1    6   {at   pb   VDD  VDD}     loads}
    {XMLN    p   10     2    1   {ln   cmc  VDD  VDD}     loads}
    {XMKN    p   10     1    1   {on   ibp  ln   VDD}     loads}

    {XMA1    p   40     1    4   {fn   azp  sa1  at}      aux}
    {XMA2    p   40     1    4   {fp   azn  sa2  at}      aux}

    {XDUM1   p   50     1    1   {tail tail tail tail}    pair_low}
    {XMI1A1  p  350     1    7   {fn   gp   tail tail}    pair_low}
    {XMI2A1  p  350     1    7   {fp   gn   tail tail}    pair_low}
    {XMI2B1  p  350     1    7   {fp   gn   tail tail}    pair_low}
    {XMI1B1  p  350     1    7   {fn   gp   tail tail}    pair_low}
    {XDUM2   p   50     1    1   {tail tail tail tail}    pair_low}

    {XDUM3   p   50     1    1   {tail tail tail tail}    pair_high}
    {XMI2A2  p  350     1    7   {fp   gn   tail tail}    pair_high}
    {XMI1A2  p  350     1    7   {fn   gp   tail tail}    pair_high}
    {XMI1B2  p  350     1    7   {fn   gp   tail tail}    pair_high}
    {XMI2B2  p  350     1    7   {fp   gn   tail tail}    pair_high}
    {XDUM4   p   50     1    1   {tail tail tail tail}    pair_high}
}

# ppp_sw
set sw_devices {
    {XNCMX   n    1     0.5  1   {cmc  amp_h  cmx  VSS}   out_n}
    {XNNLP   n    1     0.5  1   {op   nul_h  ip   VSS}   out_n}
    {XNCRP   n    1     0.5  1   {mp   fbk_h  xn   VSS}   out_n}
    {XNSTP   n    1     0.5  1   {mp   in_h   xp   VSS}   out_n}
    {XNAMP   n    1     0.5  1   {op   amp_h  mp   VSS}   out_n}
    {XNSHT   n    1     0.5  1   {op   sht_h  on   VSS}   out_n}
    {XNAMN   n    1     0.5  1   {on   amp_h  mn   VSS}   out_n}
    {XNSTN   n    1     0.5  1   {mn   in_h   xn   VSS}   out_n}
    {XNCRN   n    1     0.5  1   {mn   fbk_h  xp   VSS}   out_n}
    {XNNLN   n    1     0.5  1   {on   nul_h  in   VSS}   out_n}
    {XNCMI   n    1     0.5  1   {cmc  amp_hb cmi  VSS}   out_n}

    {XPCMX   p    1     0.5  1   {cmc  amp_hb cmx  VDD}   out_p}
    {XPNLP   p    1     0.5  1   {op   nul_hb ip   VDD}   out_p}
    {XPCRP   p    1     0.5  1   {mp   fbk_hb xn   VDD}   out_p}
    {XPSTP   p    1     0.5  1   {mp   in_hb  xp   VDD}   out_p}
    {XPAMP   p    1     0.5  1   {op   amp_hb mp   VDD}   out_p}
    {XPSHT   p    1     0.5  1   {op   sht_hb on   VDD}   out_p}
    {XPAMN   p    1     0.5  1   {on   amp_hb mn   VDD}   out_p}
    {XPSTN   p    1     0.5  1   {mn   in_hb  xn   VDD}   out_p}
    {XPCRN   p    1     0.5  1   {mn   fbk_hb xp   VDD}   out_p}
    {XPNLN   p    1     0.5  1   {on   nul_hb in   VDD}   out_p}
    {XPCMI   p    1     0.5  1   {cmc  amp_h  cmi  VDD}   out_p}

    {XNINP   n    2     0.5  1   {gp   in_h   inp  VSS}   gate_n}
    {XNFBP   n    2     0.5  1   {gp   fbk_h  fb   VSS}   gate_n}
    {XNAIP   n    2     0.5  1   {gp   azi_h  inn  VSS}   gate_n}
    {XNAFP   n    2     0.5  1   {gp   azf_h  ref  VSS}   gate_n}
    {XNAFN   n    2     0.5  1   {gn   azf_h  ref  VSS}   gate_n}
    {XNAIN   n    2     0.5  1   {gn   azi_h  inn  VSS}   gate_n}
    {XNFBN   n    2     0.5  1   {gn   fbk_h  ref  VSS}   gate_n}
    {XNINN   n    2     0.5  1   {gn   in_h   inn  VSS}   gate_n}
    {XNLB1   n    2     0.5  1   {ref  VSS    inp  VSS}   gate_n}
    {XNLB2   n    2     0.5  1   {ref  VSS    inp  VSS}   gate_n}

    {XPINP   p    2     0.5  1   {gp   in_hb  inp  VDD}   gate_p}
    {XPFBP   p    2     0.5  1   {gp   fbk_hb fb   VDD}   gate_p}
    {XPAIP   p    2     0.5  1   {gp   azi_hb inn  VDD}   gate_p}
    {XPAFP   p    2     0.5  1   {gp   azf_hb ref  VDD}   gate_p}
    {XPAFN   p    2     0.5  1   {gn   azf_hb ref  VDD}   gate_p}
    {XPAIN   p    2     0.5  1   {gn   azi_hb inn  VDD}   gate_p}
    {XPFBN   p    2     0.5  1   {gn   fbk_hb ref  VDD}   gate_p}
    {XPINN   p    2     0.5  1   {gn   in_hb  inn  VDD}   gate_p}
}

# ==============================================================================
# Floorplan
# ==============================================================================
# Rows of a stage column, bottom to top, with the side that gates, bodies and
# passive terminals leave by; sources and drains leave by the other side.
set rows {
    {out_n      bottom}
    {out_p      top}
    {caps       top}
    {sinks      bottom}
    {cascodes   bottom}
    {boost      top}
    {loads      bottom}
    {aux        top}
    {pair_low   top}
    {pair_high  bottom}
    {gate_n     top}
    {gate_p     bottom}
}

# stage nets on the top level
set stages      {a b c}
set global_nets {VDD VDD VSS VSS inp INP inn INN fb FBS ref REF xp X1 xn X2 cmx cmx}
set stage_ports {ip izp in izn tail tail op op on on cmi cmi azp azp azn azn ibn ibn ibp ibp}
set top_tracks  {VDD VSS INP INN VSS FBS REF VSS X1 X2 VSS cmx VDD}

# F17: these pairs run between VSS tracks and spines, away from the controls
set shielded_pairs {{op on} {ip in}}

# grid, in um
set track_pitch  0.8
set track_width  0.4
set spine_pitch  0.8
set spine_width  0.4
set via_size     0.4
set channel_edge 1.0
set channel_min  4.0
set gap_group    0.8
set gap_other    3.0
set stage_space  6.0

# ==============================================================================
# Drawing helpers
# ==============================================================================
proc grid_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [grid_um $x0]um [grid_um $y0]um [grid_um $x1]um [grid_um $y1]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a cut with its two metals, each 0.4 um square
proc via {kind x y} {
    set layers {via1 {metal1 metal2 0.26} via2 {metal2 metal3 0.28} via3 {metal3 metal4 0.32}}
    lassign [dict get $layers $kind] below above size
    square $below $x $y 0.4
    square $above $x $y 0.4
    square $kind $x $y $size
}

proc well_cover {boxes} {
    set x0 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set y0 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    set x1 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set y1 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    rect nwell $x0 $y0 $x1 $y1
}

proc label_net {name layer x y} {
    box values [grid_um [expr {$x - 0.15}]]um [grid_um [expr {$y - 0.15}]]um [grid_um [expr {$x + 0.15}]]um [grid_um [expr {$y + 0.15}]]um
    label $name c $layer
}

proc um_box {values} {
    lmap v $values {expr {$v / 200.0}}
}

proc real_box {name} {
    select cell $name
    set b [um_box [box values]]
    select clear
    return $b
}

proc top_name {net stage} {
    global global_nets stage_ports
    if {[dict exists $global_nets $net]} {return [dict get $global_nets $net]}
    if {[dict exists $stage_ports $net]} {return "[dict get $stage_ports $net]_$stage"}
    if {[regexp {^(.*)_(h|hb)$} $net -> phase level]} {return "${phase}_${stage}_$level"}
    return "${net}_$stage"
}

proc is_control {net} {
    return [regexp {_hb?$} $net]
}

# ==============================================================================
# Devices
# ==============================================================================
# Each drawn device leaves a list of stubs {net layer x y direction}: a point on
# its own metal from which a straight stub runs up or down to the channel.

proc draw_device {instance type w l nf x y side} {
    box values [grid_um $x]um [grid_um $y]um [grid_um $x]um [grid_um $y]um
    switch $type {
        n - p {
            set topc [expr {$side eq "top"}]
            magic::gencell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 $instance \
                w [grid_um [expr {double($w) / $nf}]] l $l nf $nf \
                topc $topc botc [expr {!$topc}] guard 1 viagl 100
        }
        r {
            set width [string map {. p} [format %.2f $w]]
            magic::gencell sky130::sky130_fd_pr__res_high_po_$width $instance \
                l [grid_um [expr {double($l) / $nf}]] nx $nf guard 1 viagl 100
        }
        c {
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $w l $l
        }
    }
}

proc device_stubs {instance type w l nf nets side} {
    set fixed [um_box [instance list abutment $instance]]
    lassign $fixed fx0 fy0 fx1 fy1
    set cx [expr {($fx0 + $fx1) / 2.0}]
    set cy [expr {($fy0 + $fy1) / 2.0}]
    set out [expr {$side eq "top" ? 1 : -1}]
    set away [expr {-$out}]
    set gate_dir [expr {$side eq "top" ? "up" : "down"}]
    set sd_dir [expr {$side eq "top" ? "down" : "up"}]
    set stubs {}

    switch $type {
        n - p {
            lassign $nets d g s b
            set wf [expr {double($w) / $nf}]
            set pitch [expr {$l + 0.29}]
            # diffusion offset and gate-contact gap as the generator draws them
            set offset [expr {$type eq "n" ? 0.155 : 0.18}]
            set pad_gap [expr {$type eq "n" ? 0.16 : 0.205}]
            set dc [expr {$cy - $out * $offset}]
            set pad_in [expr {$dc + $out * ($wf / 2.0 + $pad_gap)}]
            set pad_out [expr {$pad_in + $out * 0.23}]

            # gate bar over every finger's contact
            set col0 [expr {$cx - $nf / 2.0 * $pitch}]
            set last [expr {$col0 + ($nf - 0.5) * $pitch + $l / 2.0 - 0.02}]
            rect metal1 [expr {$col0 - 0.115}] $pad_in $last $pad_out
            lappend stubs [list $g metal1 $col0 $pad_in $gate_dir]

            # source and drain columns
            for {set k 0} {$k <= $nf} {incr k} {
                set xk [expr {$col0 + $k * $pitch}]
                if {$k % 2 == 0} {
                    lappend stubs [list $s metal1 $xk $dc $sd_dir]
                } else {
                    via via1 $xk $dc
                    lappend stubs [list $d metal2 $xk $dc $sd_dir]
                }
            }

            # body from the ring's left side
            set ring_y [expr {$out > 0 ? $fy1 - 0.2 : $fy0 + 0.2}]
            lappend stubs [list $b metal1 $fx0 $ring_y $gate_dir]
        }
        r {
            lassign $nets a bterm body
            set half [expr {double($l) / $nf / 2.0}]
            set pad_y [expr {$cy + $out * ($half + 1.0)}]
            set far_y [expr {$cy + $away * ($half + 1.0)}]
            set res_pitch [expr {$w + 0.48}]
            set x0 [expr {$cx - ($nf - 1) / 2.0 * $res_pitch}]

            # segments in series, joined at alternate ends
            for {set k 0} {$k < $nf - 1} {incr k} {
                set xa [expr {$x0 + $k * $res_pitch - $w / 2.0 + 0.05}]
                set xb [expr {$x0 + ($k + 1) * $res_pitch + $w / 2.0 - 0.05}]
                set yj [expr {$k % 2 == 0 ? $far_y : $pad_y}]
                rect metal1 $xa [expr {$yj - 0.2}] $xb [expr {$yj + 0.2}]
            }
            lappend stubs [list $a metal1 $x0 $pad_y $gate_dir]
            set xn [expr {$x0 + ($nf - 1) * $res_pitch}]
            if {$nf % 2 == 0} {
                lappend stubs [list $bterm metal1 $xn $pad_y $gate_dir]
            } else {
                lappend stubs [list $bterm metal1 $xn $far_y $sd_dir]
            }
            set ring_y [expr {$out > 0 ? $fy1 - 0.2 : $fy0 + 0.2}]
            lappend stubs [list $body metal1 $fx0 $ring_y $gate_dir]
        }
        c {
            lassign $nets top bottom
            lappend stubs [list $top metal4 $cx $cy $gate_dir]
            set strip_y [expr {$cy + $out * ($cy - $fy0 - 0.3)}]
            lappend stubs [list $bottom metal4 [expr {$fx1 + 1.2}] $strip_y $gate_dir]
        }
    }
    return $stubs
}

# ==============================================================================
# Channels and spines
# ==============================================================================
# Tracks of a half channel, in spine order, each shielded pair between VSS.
proc order_tracks {nets bank} {
    global shielded_pairs
    set order {}
    foreach pair $shielded_pairs {
        set present [lmap n $pair {expr {$n in $nets}}]
        if {1 ni $present} continue
        if {[lindex $order end] ne "VSS"} {lappend order VSS}
        lappend order {*}$pair VSS
    }
    foreach net $bank {
        if {$net in $nets && $net ni $order} {lappend order $net}
    }
    return $order
}

# Spine order: shielded pairs first, next to the devices; controls last.
proc spine_order {devices} {
    global shielded_pairs
    set bank {VSS}
    foreach pair $shielded_pairs {lappend bank {*}$pair VSS}
    set controls {}
    foreach device $devices {
        foreach net [lindex $device 5] {
            if {$net in $bank || $net in $controls || $net eq "VDD"} continue
            if {[is_control $net]} {lappend controls $net} else {lappend bank $net}
        }
    }
    return [list {*}$bank VDD {*}[lsort $controls]]
}

# ==============================================================================
# One stage column
# ==============================================================================
proc draw_stage {stage x0 y0} {
    global rows gm_devices sw_devices track_pitch track_width spine_pitch spine_width
    global via_size channel_edge channel_min gap_group gap_other shielded_pairs

    set devices [concat $gm_devices $sw_devices]
    set bank [spine_order $devices]
    set row_names [lmap r $rows {lindex $r 0}]

    # nets leaving each row by each side
    foreach row $rows {
        lassign $row name side
        set up($name) {}
        set down($name) {}
    }
    foreach device $devices {
        lassign $device name type w l nf nets row
        if {$row ni $row_names} {error "$name: no row named $row"}
        if {$type in {n r} && [lindex $nets end] ne "VSS"} {error "$name: body must be VSS"}
        set side [lindex [lsearch -inline -index 0 $rows $row] 1]
        set gate_up [expr {$side eq "top"}]
        switch $type {
            n - p {
                lassign $nets d g s b
                set gate_nets [list $g $b]
                set sd_nets [list $d $s]
            }
            default {
                set gate_nets $nets
                set sd_nets {}
                if {$type eq "r" && $nf % 2} {
                    set gate_nets [list [lindex $nets 0] [lindex $nets 2]]
                    set sd_nets [list [lindex $nets 1]]
                }
            }
        }
        if {$gate_up} {
            lappend up($row) {*}$gate_nets
            lappend down($row) {*}$sd_nets
        } else {
            lappend down($row) {*}$gate_nets
            lappend up($row) {*}$sd_nets
        }
    }

    # channel c lies below row c: lower half from row c-1, upper half from row c
    set nrows [llength $rows]
    for {set c 0} {$c <= $nrows} {incr c} {
        set lower($c) {}
        set upper($c) {}
        if {$c > 0} {set lower($c) [order_tracks $up([lindex $row_names [expr {$c - 1}]]) $bank]}
        if {$c < $nrows} {set upper($c) [order_tracks $down([lindex $row_names $c]) $bank]}
    }

    # rows placed left-aligned, bottom to top
    set y $y0
    set stubs {}
    set region_width 0
    for {set c 0} {$c <= $nrows} {incr c} {
        set height [expr {2 * $channel_edge + ([llength $lower($c)] + [llength $upper($c)]) * $track_pitch}]
        if {$height < $channel_min} {set height $channel_min}
        set channel_y($c) $y
        set y [expr {$y + $height}]
        if {$c == $nrows} break

        lassign [lindex $rows $c] row side
        set x $x0
        set top $y
        set previous {}
        set members {}
        foreach device $devices {
            lassign $device name type w l nf nets drow
            if {$drow ne $row} continue
            set group [list $type [lindex $nets end]]
            if {$previous ne ""} {
                set x [expr {$x + ($group eq $previous ? $gap_group : $gap_other)}]
            }
            set instance ${name}_$stage
            draw_device $instance $type $w $l $nf [expr {$x + 0.5}] [expr {$y + 0.5}] $side
            lassign [real_box $instance] rx0 ry0 rx1 ry1
            set x $rx1
            if {$ry1 > $top} {set top $ry1}
            lappend members [list $instance $device $side $group]
            set previous $group
        }
        set row_width($c) [expr {$x - $x0}]
        set row_members($c) $members
        if {$row_width($c) > $region_width} {set region_width $row_width($c)}
        set y $top
    }
    set stage_top $y

    # centre each row on the stage's axis and collect stubs. A run of PMOS on VDD in a
    # row shares one well; any other body gets one well over the box of all its
    # devices, so keep such devices in adjacent rows with nothing else between them.
    set run 0
    for {set c 0} {$c < $nrows} {incr c} {
        set shift [grid_um [expr {($region_width - $row_width($c)) / 2.0}]]
        set previous {}
        foreach member $row_members($c) {
            lassign $member instance device side group
            select cell $instance
            move e ${shift}um
            select clear
            lassign $device name type w l nf nets
            foreach stub [device_stubs $instance $type $w $l $nf $nets $side] {
                lappend stubs [list {*}$stub $c]
            }
            if {$group ne $previous} {incr run}
            set previous $group
            if {$type ne "p"} continue
            set body [lindex $nets end]
            set key [expr {$body eq "VDD" ? "VDD,$run" : $body}]
            lappend wells($key) [real_box $instance]
        }
    }
    foreach key [array names wells] {
        if {[llength $wells($key)] > 1} {well_cover $wells($key)}
    }

    # spine x for each net; VSS has one spine on each side of every shielded pair
    set bank_x [expr {$x0 + $region_width + 3.0}]
    set k 0
    foreach net $bank {
        lappend spine_xs($net) [expr {$bank_x + $k * $spine_pitch}]
        set spine_ys($net) {}
        incr k
    }
    set stage_right [expr {$bank_x + ($k - 1) * $spine_pitch + $spine_width}]

    # track y for each half channel
    for {set c 0} {$c <= $nrows} {incr c} {
        set i 0
        foreach half {lower upper} {
            set track_y($c,$half) {}
            foreach net [set ${half}($c)] {
                lappend track_y($c,$half) [list $net [expr {$channel_y($c) + $channel_edge + ($i + 0.5) * $track_pitch}]]
                incr i
            }
        }
    }

    # stubs to their tracks
    foreach stub $stubs {
        lassign $stub net layer sx sy direction c
        if {$direction eq "up"} {
            incr c
            set half lower
        } else {
            set half upper
        }
        set ty [lindex [lsearch -inline -index 0 $track_y($c,$half) $net] 1]
        set width [expr {$layer eq "metal4" ? 1.0 : ($layer eq "metal2" ? 0.28 : 0.23)}]
        set h [expr {$width / 2.0}]
        set end [expr {$direction eq "up" ? $ty + $via_size / 2.0 : $ty - $via_size / 2.0}]
        rect $layer [expr {$sx - $h}] $sy [expr {$sx + $h}] $end
        switch $layer {
            metal1 {via via1 $sx $ty; via via2 $sx $ty}
            metal2 {via via2 $sx $ty}
            metal4 {via via3 $sx $ty}
        }
        lappend reach($c,$half,$net) $sx
    }

    # tracks; a shielded group shares its left end, so both lines of a pair cross the same stubs
    set shielded [list VSS {*}[join $shielded_pairs]]
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach half {lower upper} {
            set group_left {}
            foreach entry $track_y($c,$half) {
                set net [lindex $entry 0]
                if {$net in $shielded && [info exists reach($c,$half,$net)]} {
                    lappend group_left {*}$reach($c,$half,$net)
                }
            }
            foreach entry $track_y($c,$half) {
                lassign $entry net ty
                set xs [lindex [array get reach $c,$half,$net] 1]
                if {$net in $shielded} {lappend xs {*}$group_left}
                if {[llength $xs] == 0} {set xs $spine_xs($net)}
                set xl [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
                set xr [expr {[tcl::mathfunc::max {*}$spine_xs($net)] + $spine_width / 2.0}]
                rect metal3 $xl [expr {$ty - $track_width / 2.0}] $xr [expr {$ty + $track_width / 2.0}]
                foreach sx $spine_xs($net) {via via3 $sx $ty}
                lappend spine_ys($net) $ty
            }
        }
    }
    return [list $stage_top $stage_right [array get spine_xs] [array get spine_ys]]
}

# ==============================================================================
# Top cell
# ==============================================================================
# boxes are given in um and kept on the 5 nm grid
units internal
snap internal
load ppp_core -silent
box values 0 0 0 0

# stages side by side
set x 0.0
set top 0.0
foreach stage $stages {
    lassign [draw_stage $stage $x 0.0] stage_top stage_right spines ys
    set stage_spines($stage) $spines
    set stage_ys($stage) $ys
    if {$stage_top > $top} {set top $stage_top}
    set x [expr {$stage_right + $stage_space}]
}
set right [expr {$x - $stage_space}]

# global tracks over the three stages
set global_y {}
set i 0
foreach net $top_tracks {
    set ty [expr {$top + $channel_edge + ($i + 0.5) * $track_pitch}]
    rect metal3 -0.5 [expr {$ty - $track_width / 2.0}] $right [expr {$ty + $track_width / 2.0}]
    if {![dict exists $global_y $net]} {
        label_net $net metal3 -0.2 $ty
    }
    dict lappend global_y $net $ty
    incr i
}
set chip_top [expr {$top + 2 * $channel_edge + $i * $track_pitch}]

# spines, joined to the global tracks; a stage port runs on to the nearer edge
# of the core and is labelled there
foreach stage $stages {
    set ys $stage_ys($stage)
    foreach {net xs} $stage_spines($stage) {
        if {![dict exists $ys $net] || [llength [dict get $ys $net]] == 0} continue
        set net_ys [dict get $ys $net]
        set name [top_name $net $stage]
        set lo [tcl::mathfunc::min {*}$net_ys]
        set hi [tcl::mathfunc::max {*}$net_ys]
        set joins {}
        set pin {}
        if {[dict exists $global_y $name]} {
            set joins [dict get $global_y $name]
            set hi [tcl::mathfunc::max $hi {*}$joins]
        } elseif {[dict exists $stage_ports $net] || [is_control $net]} {
            if {$lo + $hi < $top} {
                set lo 0.0
                set pin 0.3
            } else {
                set hi $chip_top
                set pin [expr {$chip_top - 0.3}]
            }
        }
        if {$hi - $lo < 1.0} {set hi [expr {$lo + 1.0}]}
        set h [expr {$spine_width / 2.0}]
        foreach sx $xs {
            rect metal4 [expr {$sx - $h}] [expr {$lo - $h}] [expr {$sx + $h}] [expr {$hi + $h}]
            foreach ty $joins {via via3 $sx $ty}
        }
        if {$pin ne ""} {label_net $name metal4 [lindex $xs 0] $pin}
    }
}

# ==============================================================================
# Checks and output
# ==============================================================================
select top cell
drc check
drc catchup
set drc_count [drc list count total]
puts "ppp_core: size [format %.1f [expr {$right + 0.5}]] x [format %.1f $chip_top] um, DRC errors $drc_count, feedback [feedback count]"
file mkdir build/layout
gds write build/layout/ppp_core.gds
puts "ppp_core: wrote build/layout/ppp_core.gds"
quit -noprompt
