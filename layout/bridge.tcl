# crossrect power bridge, placed and wired from the kit's device generators

# A stale bridge.mag from an earlier run would be loaded under the new drawing, with its
# generated subcells missing, so the cell starts empty.
file delete -force bridge.mag
load bridge
snap internal

# units and painting
proc i {um} { return [expr {round($um * 200)}] }

proc paint_rect {layer x1 y1 x2 y2} {
    box [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# Every stack is painted on full metal at each level, so the vias only need to sit inside.
proc stack {x1 y1 x2 y2 from to} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    set layers {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    set lo [lsearch $layers $from]
    set hi [lsearch $layers $to]
    for {set level $lo} {$level <= $hi} {incr level} {
        paint_rect [lindex $layers $level] $x1 $y1 $x2 $y2
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set inset [expr {$level == 0 ? 0.06 : 0.1}]
        paint_rect [lindex $vias $level] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Place a generated device with its own origin (the guard ring's centre) at x, y.
proc device {type name x y args} {
    box 0 0 0 0
    set params [sky130::${type}_defaults]
    foreach {key value} $args { dict set params $key $value }
    magic::gencell sky130::$type $name {*}$params
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    lassign [box values] left bottom
    move to [expr {$left + [i $x] + [lindex $fixed 0]}] [expr {$bottom + [i $y] + [lindex $fixed 1]}]
    select clear
}

# finger geometry of the generated g5v0d10v5 devices (l = 0.5, pitch 0.79)
set pitch 0.79
proc stripe_x {x nf k} { return [expr {$x + ($k - $nf / 2.0) * $::pitch}] }
proc gate_x {x nf k} { return [expr {$x + ($k - ($nf - 1) / 2.0) * $::pitch}] }
proc ring_half {nf} { return [expr {($nf * $::pitch + 1.34) / 2.0}] }

# Source and drain fingers reach a met2 band through via1 on every stripe of the band's net.
# Even stripes are the outer net, odd stripes the inner one.
proc band {x nf parity lo hi} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set s [stripe_x $x $nf $k]
        paint_rect metal1 [expr {$s - 0.16}] $lo [expr {$s + 0.16}] $hi
        paint_rect via1 [expr {$s - 0.13}] [expr {$lo + 0.06}] [expr {$s + 0.13}] [expr {$hi - 0.06}]
    }
}

proc band_span {x nf parity} {
    set first [stripe_x $x $nf $parity]
    set last [stripe_x $x $nf [expr {$nf - (($nf - $parity) % 2)}]]
    return [list [expr {$first - 0.3}] [expr {$last + 0.3}]]
}

# gate bar over the poly contacts (pad rows from the generator: pfet top, nfet top or bottom)
proc gate_bar {x nf lo hi} {
    paint_rect metal1 [expr {[gate_x $x $nf 0] - 0.23}] $lo [expr {[gate_x $x $nf [expr {$nf - 1}]] + 0.23}] $hi
}

proc mirror {x} { return [expr {2 * $::centre - $x}] }

# floorplan
set centre 69.24
set yp 93.0

set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5

# ---------------------------------------------------------------- power row
# Both devices of a side share one set of band rows. Odd rows carry the pin from its trunk over
# the NMOS and PMOS drains. Even rows carry VSS from the NMOS sources to a met4 column beside
# it, and VR from the PMOS sources to the bar in the middle. Long fingers keep the extracted
# netlist short, because Magic extracts every finger as a transistor of its own.
set nf_n 8
set w_n [expr {300.0 / $nf_n}]
set nf_lead 2
set w_p [expr {80.0 / $nf_lead}]
set nf_main [expr {round(560 / $w_p)}]

set switch_bottom [expr {$yp - $w_p / 2.0}]
set switch_top [expr {$yp + $w_p / 2.0}]

# 2 um bands on a 2.5 um pitch over the PMOS stripes
set rows {}
for {set k 0} {($k + 1) * 2.5 <= $w_p} {incr k} {
    set lo [expr {$switch_bottom - 0.03 + 2.5 * $k}]
    lappend rows [list $lo [expr {$lo + 2.0}] [expr {$k % 2}]]
}

# The lead sits under its gate strap (58.95), with the main beside it towards the trunk. The
# NMOS stands 4.5 um outside the n-well, and the pin trunk closes the row, though never closer
# to the middle than the snubber array (93.72 um wide) allows.
set x_lead 58.95
set x_main [expr {$x_lead - [ring_half $nf_lead] - [ring_half $nf_main]}]
set vr_left [expr {$x_lead + [ring_half $nf_lead] + 2.0}]
set well_left [expr {min(34.0, $x_main - [ring_half $nf_main] - 1.5)}]
set x_mn2 [expr {$well_left - 4.5 - [ring_half $nf_n]}]
set x_mn1 [mirror $x_mn2]
set trunk [expr {min($x_mn2 - [ring_half $nf_n] - 2.0, $centre - 93.72 / 2.0 - 2.5)}]
set edge [expr {$trunk - 8.0}]

# The NMOS stands on the PMOS's bottom edge, so that its gate pads stay under the first pin row
# whatever its finger length.
set y_n [expr {$switch_bottom + 1.25 + $w_n / 2.0}]
set n_rows {}
foreach row $rows {
    lassign $row lo hi
    if {$lo >= $y_n - $w_n / 2.0 + 0.25 && $hi <= $y_n + $w_n / 2.0 + 0.05} {
        lappend n_rows $row
    }
}

# ---------------------------------------------------------------- NMOS pair
# MN2 (drain VINP) sits by the VINP trunk, MN1 by the VINN trunk.
device $nmos xmn2 $x_mn2 $y_n w $w_n l 0.5 nf $nf_n topc 0 grc 1 viagr 70
device $nmos xmn1 $x_mn1 $y_n w $w_n l 0.5 nf $nf_n topc 0 glc 1 viagl 70

# source rows to the VSS columns, guard rings tied on the way
set column_left [expr {$x_mn2 + [ring_half $nf_n] + 1.5}]
set column_right [expr {$column_left + 4.0}]
foreach {x side} [list $x_mn2 1 $x_mn1 -1] {
    lassign [band_span $x $nf_n 0] source_lo source_hi
    set ring_x [expr {$x + $side * [ring_half $nf_n]}]
    foreach row $n_rows {
        lassign $row lo hi parity
        band $x $nf_n $parity $lo $hi
        if {$parity == 1} {
            continue
        }
        paint_rect metal1 [expr {$ring_x - 0.16}] $lo [expr {$ring_x + 0.16}] $hi
        paint_rect via1 [expr {$ring_x - 0.13}] [expr {$lo + 0.06}] [expr {$ring_x + 0.13}] [expr {$hi - 0.06}]
        if {$side == 1} {
            stack $source_lo $lo $column_right $hi metal2 metal3
            stack $column_left $lo $column_right $hi metal3 metal4
        } else {
            stack [mirror $column_right] $lo $source_hi $hi metal2 metal3
            stack [mirror $column_right] $lo [mirror $column_left] $hi metal3 metal4
        }
    }
}

# Cross-coupled gates on two runners under the row. VINP runs on met1 from its trunk to MN1 and
# VINN on met2 from MN2 to its trunk, so MN2's drop crosses the VINP runner on another layer.
set gate_lo [expr {$y_n - $w_n / 2.0 - 0.6}]
set gate_hi [expr {$y_n - $w_n / 2.0 - 0.005}]
set gate_mid [expr {($gate_lo + $gate_hi) / 2.0}]
set runner_p [expr {$switch_bottom - 1.6}]
set runner_n [expr {$runner_p - 1.2}]
gate_bar $x_mn2 $nf_n $gate_lo $gate_hi
gate_bar $x_mn1 $nf_n $gate_lo $gate_hi

paint_rect metal1 [expr {$x_mn1 - 0.3}] $runner_p [expr {$x_mn1 + 0.3}] $gate_hi
paint_rect metal1 $edge $runner_p [expr {$x_mn1 + 0.3}] [expr {$runner_p + 0.6}]
stack $edge $runner_p $trunk [expr {$runner_p + 0.6}] metal1 metal3

paint_rect via1 [expr {$x_mn2 - 0.13}] [expr {$gate_mid - 0.13}] [expr {$x_mn2 + 0.13}] [expr {$gate_mid + 0.13}]
paint_rect metal2 [expr {$x_mn2 - 0.3}] $runner_n [expr {$x_mn2 + 0.3}] [expr {$gate_mid + 0.3}]
paint_rect metal2 [expr {$x_mn2 - 0.3}] $runner_n [mirror $edge] [expr {$runner_n + 0.6}]
stack [mirror $trunk] $runner_n [mirror $edge] [expr {$runner_n + 0.6}] metal2 metal3

# ---------------------------------------------------------------- PMOS switches
# Lead and main segments share guard ring, n-well and rows.
foreach {x_m x_l side} [list $x_main $x_lead 1 [mirror $x_main] [mirror $x_lead] -1] {
    set tag [expr {$side == 1 ? "a" : "b"}]
    device $pmos xmp${tag}_main $x_m $yp w $w_p l 0.5 nf $nf_main botc 0
    if {$side == 1} {
        device $pmos xmp${tag}_lead $x_l $yp w $w_p l 0.5 nf $nf_lead botc 0 viagr 70
        set outer [lindex [band_span $x_l $nf_lead 1] 1]
        set inner [lindex [band_span $x_m $nf_main 0] 0]
        set pin_end $edge
    } else {
        device $pmos xmp${tag}_lead $x_l $yp w $w_p l 0.5 nf $nf_lead botc 0 viagl 70
        set outer [lindex [band_span $x_l $nf_lead 1] 0]
        set inner [lindex [band_span $x_m $nf_main 0] 1]
        set pin_end [mirror $edge]
    }

    # pin rows from the trunk, VR rows to the bar with the n-well ring tied on the way
    set ring_x [expr {$x_l + $side * [ring_half $nf_lead]}]
    foreach row $rows {
        lassign $row lo hi parity
        band $x_m $nf_main $parity $lo $hi
        band $x_l $nf_lead $parity $lo $hi
        if {$parity == 1} {
            stack $pin_end $lo $outer $hi metal2 metal3
        } else {
            paint_rect metal1 [expr {$ring_x - 0.16}] $lo [expr {$ring_x + 0.16}] $hi
            paint_rect via1 [expr {$ring_x - 0.13}] [expr {$lo + 0.06}] [expr {$ring_x + 0.13}] [expr {$hi - 0.06}]
            stack $inner $lo $centre $hi metal2 metal3
        }
    }
    gate_bar $x_m $nf_main [expr {$switch_top + 0.025}] [expr {$switch_top + 0.6}]
    gate_bar $x_l $nf_lead [expr {$switch_top + 0.025}] [expr {$switch_top + 0.6}]
}

# VR bar
paint_rect metal3 $vr_left [expr {$switch_bottom - 0.03}] [mirror $vr_left] [expr {$switch_top - 0.53}]

# one n-well over every PMOS
set well_top [expr {$switch_top + 15.0}]
paint_rect nwell $well_left [expr {$switch_bottom - 1.31}] [mirror $well_left] $well_top

# ---------------------------------------------------------------- VSS
# NMOS columns down to a met4 bus under the runners
set vss_bottom [expr {$runner_n - 4.5}]
set vss_top [lindex $n_rows end 1]
paint_rect metal4 $column_left $vss_bottom $column_right $vss_top
paint_rect metal4 [mirror $column_right] $vss_bottom [mirror $column_left] $vss_top
paint_rect metal4 $column_left $vss_bottom [mirror $column_left] [expr {$vss_bottom + 4.0}]
set cap_y [expr {$vss_bottom - 0.5 - 32.48}]

# ---------------------------------------------------------------- gate multiplexers
# Per side, left to right: main drive strap, main TG, gate strap, passive TG, opposite-pin strap,
# passive lead TG, lead gate strap, lead drive TG, lead drive strap. Each TG is a PMOS in the
# switch well with its NMOS above, and every strap is a met3 column.
set mux_p_bottom [expr {$switch_top + 2.835}]
set line_okb [expr {$switch_top + 16.0}]
set line_ok [expr {$switch_top + 17.2}]
set mux_n_top [expr {$switch_top + 30.12}]
set vinp_line [expr {$mux_n_top + 1.5}]
set vinn_line [expr {$mux_n_top + 4.0}]
set top [expr {$mux_n_top + 6.0}]

# name, centre, nf, w, PMOS gate line, NMOS gate line, source strap, gate strap
set muxes {
    ma 41.16 6 10 okb ok 36.3 45.8
    mp 49.75 4 10 ok okb 53.6 45.8
    lp 56.3 1 8 ok okb 53.6 58.95
    la 62.0 2 6 okb ok 65.1 58.95
}
set straps_a {36.3 main_a 45.8 ga_main 53.6 opposite 58.95 ga_lead 65.1 lead_a}

proc mux_device {type tag name x nf w ring_edge gate_line source_strap gate_strap} {
    global line_ok line_okb
    if {$type eq "p"} {
        set y [expr {$ring_edge + $w / 2.0 + 0.835}]
        device sky130_fd_pr__pfet_g5v0d10v5 $name $x $y w $w l 0.5 nf $nf botc 0
        set lo [expr {$y - $w / 2.0 - 0.18}]
        set bar_lo [expr {$y + $w / 2.0 + 0.025}]
        set bar_hi [expr {$bar_lo + 0.53}]
    } else {
        set y [expr {$ring_edge - $w / 2.0 - 0.81}]
        device sky130_fd_pr__nfet_g5v0d10v5 $name $x $y w $w l 0.5 nf $nf topc 0 viagt 100
        set lo [expr {$y - $w / 2.0 + 0.155}]
        set bar_hi [expr {$y - $w / 2.0 - 0.005}]
        set bar_lo [expr {$bar_hi - 0.53}]
    }
    set hi [expr {$lo + $w}]
    set mid [expr {($lo + $hi) / 2.0}]

    # lower band to the gate strap (odd stripes), upper band to the source strap (even stripes)
    set gate_span [band_span $x $nf 1]
    set source_span [band_span $x $nf 0]
    band $x $nf 1 [expr {$lo + 0.1}] [expr {$mid - 0.25}]
    band $x $nf 0 [expr {$mid + 0.25}] [expr {$hi - 0.1}]
    paint_rect metal2 [expr {min([lindex $gate_span 0], $gate_strap)}] [expr {$lo + 0.1}] \
        [expr {max([lindex $gate_span 1], $gate_strap)}] [expr {$mid - 0.25}]
    paint_rect metal2 [expr {min([lindex $source_span 0], $source_strap)}] [expr {$mid + 0.25}] \
        [expr {max([lindex $source_span 1], $source_strap)}] [expr {$hi - 0.1}]
    paint_rect via2 [expr {$gate_strap - 0.5}] [expr {$lo + 0.2}] [expr {$gate_strap + 0.5}] [expr {$mid - 0.35}]
    paint_rect via2 [expr {$source_strap - 0.5}] [expr {$mid + 0.35}] [expr {$source_strap + 0.5}] [expr {$hi - 0.2}]

    # Gate bar and a met2 drop to its control line. The bar runs 0.6 um past the pads so that
    # the PMOS drop (left end) and the NMOS drop (right end) of one TG never meet.
    set bar_left [expr {[gate_x $x $nf 0] - 0.83}]
    set bar_right [expr {[gate_x $x $nf [expr {$nf - 1}]] + 0.83}]
    paint_rect metal1 $bar_left $bar_lo $bar_right $bar_hi
    set x [expr {$type eq "p" ? $bar_left + 0.3 : $bar_right - 0.3}]
    set line [expr {$gate_line eq "ok" ? $line_ok : $line_okb}]
    set bar_mid [expr {($bar_lo + $bar_hi) / 2.0}]
    set line_mid [expr {$line + 0.3}]
    paint_rect metal2 [expr {$x - 0.2}] [expr {min($bar_mid, $line_mid) - 0.2}] [expr {$x + 0.2}] [expr {max($bar_mid, $line_mid) + 0.2}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$bar_mid - 0.13}] [expr {$x + 0.13}] [expr {$bar_mid + 0.13}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$line_mid - 0.13}] [expr {$x + 0.13}] [expr {$line_mid + 0.13}]
}

foreach side {1 -1} {
    set tag [expr {$side == 1 ? "a" : "b"}]
    foreach {name x nf w p_line n_line source_strap gate_strap} $muxes {
        if {$side == -1} {
            set x [mirror $x]
            set source_strap [mirror $source_strap]
            set gate_strap [mirror $gate_strap]
        }
        mux_device p $p_line xp${tag}_$name $x $nf $w $mux_p_bottom $p_line $source_strap $gate_strap
        mux_device n $n_line xn${tag}_$name $x $nf $w $mux_n_top $n_line $source_strap $gate_strap
    }

    # straps: gate straps drop onto the switch gate bars, the opposite-pin strap rises to its line
    foreach {x net} $straps_a {
        set xs [expr {$side == 1 ? $x : [mirror $x]}]
        set bottom [expr {$switch_top + 6.0}]
        set upper [expr {$mux_n_top + 0.5}]
        if {$net in {ga_main ga_lead}} {
            set bottom [expr {$switch_top + 0.025}]
            stack [expr {$xs - 0.6}] $bottom [expr {$xs + 0.6}] [expr {$switch_top + 0.6}] metal1 metal3
            set target [expr {$net eq "ga_main" ? $x_main : $x_lead}]
            if {$side == -1} {
                set target [mirror $target]
            }
            paint_rect metal1 $xs $bottom $target [expr {$switch_top + 0.6}]
        }
        if {$net eq "opposite"} {
            set line [expr {$side == 1 ? $vinn_line : $vinp_line}]
            set upper [expr {$line + 2.0}]
            stack [expr {$xs - 0.6}] $line [expr {$xs + 0.6}] $upper metal3 metal4
        }
        paint_rect metal3 [expr {$xs - 0.6}] $bottom [expr {$xs + 0.6}] $upper
    }
}

# control lines
paint_rect metal1 34.0 $line_okb [mirror 34.0] [expr {$line_okb + 0.6}]
paint_rect metal1 34.0 $line_ok [mirror 34.0] [expr {$line_ok + 0.6}]

# NMOS multiplexer rings to VSS: a met1 rail along their tops, then met4 down the middle to the bus
paint_rect metal1 37.0 [expr {$mux_n_top - 0.115}] [mirror 37.0] [expr {$mux_n_top + 0.4}]
stack [expr {$centre - 2.0}] [expr {$mux_n_top - 0.115}] [expr {$centre + 2.0}] [expr {$mux_n_top + 1.0}] metal1 metal4
paint_rect metal4 [expr {$centre - 2.0}] $vss_bottom [expr {$centre + 2.0}] [expr {$mux_n_top + 1.0}]

# pin lines to the opposite side's multiplexers
paint_rect metal4 $edge $vinp_line [expr {[mirror 53.6] + 0.6}] [expr {$vinp_line + 2.0}]
paint_rect metal4 [expr {53.6 - 0.6}] $vinn_line [mirror $edge] [expr {$vinn_line + 2.0}]
stack $edge $vinp_line $trunk [expr {$vinp_line + 2.0}] metal3 metal4
stack [mirror $trunk] $vinn_line [mirror $edge] [expr {$vinn_line + 2.0}] metal3 metal4

# ---------------------------------------------------------------- snubber
# 10 pF as six 28.58 um MIM units (the generator stops at 30 um), top plates to VINP on a met4
# bus above the array, bottom plates to the resistor on a met4 bus below it.
set cap_x $centre
device sky130_fd_pr__cap_mim_m3_1 xcsn $cap_x $cap_y w 28.58 l 28.58 nx 3 ny 2
foreach tab {-32.37 -0.73 30.91} {
    paint_rect metal4 [expr {$cap_x + $tab - 0.26}] [expr {$cap_y + 30.0}] [expr {$cap_x + $tab + 0.26}] [expr {$cap_y + 30.48}]
}
paint_rect metal4 $edge [expr {$cap_y + 30.48}] [expr {$cap_x + 31.17}] [expr {$cap_y + 32.48}]
stack $edge [expr {$cap_y + 30.48}] $trunk [expr {$cap_y + 32.48}] metal3 metal4
foreach strip {-16.68 14.96 46.6} {
    paint_rect metal4 [expr {$cap_x + $strip - 0.26}] [expr {$cap_y - 30.48}] [expr {$cap_x + $strip + 0.26}] [expr {$cap_y - 30.0}]
}

# The resistor sits under the VINN trunk, which ends on its upper contact.
set res_x [expr {[mirror $trunk] + 4.0}]
set res_y [expr {$cap_y - 24.0}]
device sky130_fd_pr__res_high_po_1p41 xrsn $res_x $res_y l 3.4
paint_rect metal4 [expr {$cap_x - 16.94}] [expr {$cap_y - 32.48}] [expr {$res_x + 0.6}] [expr {$cap_y - 30.48}]
stack [expr {$res_x - 0.6}] [expr {$cap_y - 32.48}] [expr {$res_x + 0.6}] [expr {$cap_y - 30.48}] metal1 metal4
paint_rect metal1 [expr {$res_x - 0.6}] [expr {$cap_y - 31.0}] [expr {$res_x + 0.6}] [expr {$res_y - 2.0}]
stack [expr {$res_x - 0.6}] [expr {$res_y + 2.0}] [expr {$res_x + 0.6}] [expr {$res_y + 3.4}] metal1 metal3
paint_rect metal3 [expr {$res_x - 0.6}] [expr {$res_y + 2.0}] [mirror $edge] [expr {$res_y + 3.4}]

# ---------------------------------------------------------------- pin trunks and labels
paint_rect metal3 $edge [expr {$cap_y + 30.48}] $trunk [expr {$vinp_line + 2.0}]
paint_rect metal3 [mirror $trunk] [expr {$res_y + 2.0}] [mirror $edge] [expr {$vinn_line + 2.0}]

proc pin {name layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin vinp metal3 $edge [expr {$yp - 2.0}] $trunk [expr {$yp + 2.0}]
pin vinn metal3 [mirror $trunk] [expr {$yp - 2.0}] [mirror $edge] [expr {$yp + 2.0}]
pin vr metal3 [expr {$centre - 2.0}] [expr {$yp - 2.0}] [expr {$centre + 2.0}] [expr {$yp + 1.0}]
pin vss metal4 [expr {$centre - 8.0}] $vss_bottom [expr {$centre - 4.0}] [expr {$vss_bottom + 4.0}]
pin act_ok metal1 34.0 $line_ok 36.0 [expr {$line_ok + 0.6}]
pin act_okb metal1 34.0 $line_okb 36.0 [expr {$line_okb + 0.6}]
foreach {x net} {36.3 main 65.1 lead} {
    pin ${net}_a metal3 [expr {$x - 0.6}] [expr {$mux_n_top - 1.0}] [expr {$x + 0.6}] [expr {$mux_n_top + 0.5}]
    pin ${net}_b metal3 [expr {[mirror $x] - 0.6}] [expr {$mux_n_top - 1.0}] [expr {[mirror $x] + 0.6}] [expr {$mux_n_top + 0.5}]
}

select top cell
save bridge
gds write bridge
quit -noprompt
