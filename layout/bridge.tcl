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
set trunk 8.0
set centre 69.24
set yn 73.0
set yp [expr {$yn + 15.2}]
set cap_y [expr {$yn - 40.44}]

set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5

# ---------------------------------------------------------------- lower pair
# MN2 (drain VINP) sits by the VINP trunk, MN1 by the VINN trunk. Each takes its gate from the
# far pin on a met1 bar along its own contact row and across the other device's free edge.
set nf_n 30
set x_mn2 [expr {$trunk + 2.0 + [ring_half $nf_n]}]
set x_mn1 [mirror $x_mn2]
device $nmos xmn2 $x_mn2 $yn w 10 l 0.5 nf $nf_n botc 0 grc 1 viagr 70
device $nmos xmn1 $x_mn1 $yn w 10 l 0.5 nf $nf_n topc 0 glc 1 viagl 70

set n_bands {{-4.75 -2.75 0} {-2.25 -0.25 1} {0.25 2.25 0} {2.75 4.75 1}}
set plate_left [expr {$x_mn2 + [ring_half $nf_n] + 1.5}]
foreach {x side} [list $x_mn2 1 $x_mn1 -1] {
    lassign [band_span $x $nf_n 1] drain_lo drain_hi
    lassign [band_span $x $nf_n 0] source_lo source_hi
    foreach b $n_bands {
        lassign $b lo hi parity
        set lo [expr {$yn + $lo}]
        set hi [expr {$yn + $hi}]
        band $x $nf_n $parity $lo $hi
        if {$side == 1} {
            set pin_end 0.0
            set plate_end $plate_left
        } else {
            set pin_end [mirror 0.0]
            set plate_end [mirror $plate_left]
        }
        if {$parity == 1} {
            set far [expr {$side == 1 ? $drain_hi : $drain_lo}]
            stack $pin_end $lo $far $hi metal2 metal3
        } else {
            set near [expr {$side == 1 ? $source_lo : $source_hi}]
            stack $near $lo $plate_end $hi metal2 metal3
        }
    }
}

# VSS plate between the pair; guard rings tied through the source bands
paint_rect metal3 $plate_left [expr {$yn - 4.75}] [mirror $plate_left] [expr {$yn + 4.75}]
foreach x [list [expr {$x_mn2 + [ring_half $nf_n]}] [expr {$x_mn1 - [ring_half $nf_n]}]] {
    paint_rect metal1 [expr {$x - 0.16}] [expr {$yn + 0.25}] [expr {$x + 0.16}] [expr {$yn + 2.25}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$yn + 0.31}] [expr {$x + 0.13}] [expr {$yn + 2.19}]
}

# cross-coupled gates
gate_bar $x_mn2 $nf_n [expr {$yn + 5.005}] [expr {$yn + 5.6}]
paint_rect metal1 $x_mn2 [expr {$yn + 5.3}] [mirror 0.0] [expr {$yn + 5.6}]
stack [mirror $trunk] [expr {$yn + 5.3}] [mirror 0.0] [expr {$yn + 6.3}] metal1 metal3
gate_bar $x_mn1 $nf_n [expr {$yn - 5.6}] [expr {$yn - 5.005}]
paint_rect metal1 0.0 [expr {$yn - 5.6}] $x_mn1 [expr {$yn - 5.3}]
stack 0.0 [expr {$yn - 6.3}] $trunk [expr {$yn - 5.3}] metal1 metal3

# ---------------------------------------------------------------- upper switches
# Lead and main segments share guard ring, n-well and bands: drains to the pin trunk on the
# outside, sources to the VR bar in the middle.
set nf_main 56
set nf_lead 8
set x_main [expr {$trunk + 2.0 + [ring_half $nf_main]}]
set x_lead [expr {$x_main + [ring_half $nf_main] + [ring_half $nf_lead]}]
set vr_left [expr {$x_lead + [ring_half $nf_lead] + 2.0}]

foreach {x_m x_l side} [list $x_main $x_lead 1 [mirror $x_main] [mirror $x_lead] -1] {
    set tag [expr {$side == 1 ? "a" : "b"}]
    device $pmos xmp${tag}_main $x_m $yp w 10 l 0.5 nf $nf_main botc 0
    if {$side == 1} {
        device $pmos xmp${tag}_lead $x_l $yp w 10 l 0.5 nf $nf_lead botc 0 viagr 70
    } else {
        device $pmos xmp${tag}_lead $x_l $yp w 10 l 0.5 nf $nf_lead botc 0 viagl 70
    }
    set p_bands {{-5.03 -3.03 0} {-2.53 -0.53 1} {-0.03 1.97 0} {2.47 4.47 1}}
    foreach b $p_bands {
        lassign $b lo hi parity
        set lo [expr {$yp + $lo}]
        set hi [expr {$yp + $hi}]
        band $x_m $nf_main $parity $lo $hi
        band $x_l $nf_lead $parity $lo $hi
        if {$side == 1} {
            set outer [lindex [band_span $x_l $nf_lead 1] 1]
            set inner [lindex [band_span $x_m $nf_main 0] 0]
            set pin_end 0.0
            set bar_end $centre
        } else {
            set outer [lindex [band_span $x_l $nf_lead 1] 0]
            set inner [lindex [band_span $x_m $nf_main 0] 1]
            set pin_end [mirror 0.0]
            set bar_end $centre
        }
        if {$parity == 1} {
            stack $pin_end $lo $outer $hi metal2 metal3
        } else {
            stack $inner $lo $bar_end $hi metal2 metal3
        }
    }
    # n-well ring to VR through the source band
    set ring_x [expr {$x_l + $side * [ring_half $nf_lead]}]
    paint_rect metal1 [expr {$ring_x - 0.16}] [expr {$yp - 0.03}] [expr {$ring_x + 0.16}] [expr {$yp + 1.97}]
    paint_rect via1 [expr {$ring_x - 0.13}] [expr {$yp + 0.03}] [expr {$ring_x + 0.13}] [expr {$yp + 1.91}]
    gate_bar $x_m $nf_main [expr {$yp + 5.025}] [expr {$yp + 5.6}]
    gate_bar $x_l $nf_lead [expr {$yp + 5.025}] [expr {$yp + 5.6}]
}

# VR bar
paint_rect metal3 $vr_left [expr {$yp - 5.03}] [mirror $vr_left] [expr {$yp + 4.47}]

# one n-well over every PMOS
set well_top [expr {$yp + 20.0}]
paint_rect nwell [expr {$trunk + 1.5}] [expr {$yp - 6.31}] [mirror [expr {$trunk + 1.5}]] $well_top

# ---------------------------------------------------------------- gate multiplexers
# Per side, left to right: main drive strap, main TG, gate strap, passive TG, opposite-pin strap,
# passive lead TG, lead gate strap, lead drive TG, lead drive strap. Each TG is a PMOS in the
# switch well with its NMOS above, and every strap is a met3 column.
set mux_p_bottom [expr {$yp + 7.835}]
set line_okb [expr {$yp + 21.0}]
set line_ok [expr {$yp + 22.2}]
set mux_n_top [expr {$yp + 35.12}]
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
        set bottom [expr {$yp + 11.0}]
        set upper [expr {$mux_n_top + 0.5}]
        if {$net in {ga_main ga_lead}} {
            set bottom [expr {$yp + 5.025}]
            stack [expr {$xs - 0.6}] $bottom [expr {$xs + 0.6}] [expr {$yp + 5.6}] metal1 metal3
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

# NMOS multiplexer rings to VSS: a met1 rail along their tops, then met4 down the middle to the plate
paint_rect metal1 37.0 [expr {$mux_n_top - 0.115}] [mirror 37.0] [expr {$mux_n_top + 0.4}]
stack [expr {$centre - 2.0}] [expr {$mux_n_top - 0.115}] [expr {$centre + 2.0}] [expr {$mux_n_top + 1.0}] metal1 metal4
paint_rect metal4 [expr {$centre - 2.0}] [expr {$yn - 4.0}] [expr {$centre + 2.0}] [expr {$mux_n_top + 1.0}]
stack [expr {$centre - 2.0}] [expr {$yn - 4.0}] [expr {$centre + 2.0}] [expr {$yn + 4.0}] metal3 metal4

# pin lines to the opposite side's multiplexers
paint_rect metal4 0.0 $vinp_line [expr {[mirror 53.6] + 0.6}] [expr {$vinp_line + 2.0}]
paint_rect metal4 [expr {53.6 - 0.6}] $vinn_line [mirror 0.0] [expr {$vinn_line + 2.0}]
stack 0.0 $vinp_line $trunk [expr {$vinp_line + 2.0}] metal3 metal4
stack [mirror $trunk] $vinn_line [mirror 0.0] [expr {$vinn_line + 2.0}] metal3 metal4

# ---------------------------------------------------------------- snubber
# 10 pF as six 28.58 um MIM units (the generator stops at 30 um), top plates to VINP on a met4
# bus above the array, bottom plates to the resistor on a met4 bus below it.
set cap_x [expr {$trunk + 2.0 + 46.86}]
device sky130_fd_pr__cap_mim_m3_1 xcsn $cap_x $cap_y w 28.58 l 28.58 nx 3 ny 2
foreach tab {-32.37 -0.73 30.91} {
    paint_rect metal4 [expr {$cap_x + $tab - 0.26}] [expr {$cap_y + 30.0}] [expr {$cap_x + $tab + 0.26}] [expr {$cap_y + 30.48}]
}
paint_rect metal4 0.0 [expr {$cap_y + 30.48}] [expr {$cap_x + 31.17}] [expr {$cap_y + 32.48}]
stack 0.0 [expr {$cap_y + 30.48}] $trunk [expr {$cap_y + 32.48}] metal3 metal4
foreach strip {-16.68 14.96 46.6} {
    paint_rect metal4 [expr {$cap_x + $strip - 0.26}] [expr {$cap_y - 30.48}] [expr {$cap_x + $strip + 0.26}] [expr {$cap_y - 30.0}]
}

set res_x 112.0
set res_y [expr {$cap_y - 24.0}]
device sky130_fd_pr__res_high_po_1p41 xrsn $res_x $res_y l 3.4
paint_rect metal4 [expr {$cap_x - 16.94}] [expr {$cap_y - 32.48}] [expr {$res_x + 0.6}] [expr {$cap_y - 30.48}]
stack [expr {$res_x - 0.6}] [expr {$cap_y - 32.48}] [expr {$res_x + 0.6}] [expr {$cap_y - 30.48}] metal1 metal4
paint_rect metal1 [expr {$res_x - 0.6}] [expr {$cap_y - 31.0}] [expr {$res_x + 0.6}] [expr {$res_y - 2.0}]
stack [expr {$res_x - 0.6}] [expr {$res_y + 2.0}] [expr {$res_x + 0.6}] [expr {$res_y + 3.4}] metal1 metal3
paint_rect metal3 [expr {$res_x - 0.6}] [expr {$res_y + 2.0}] [mirror 0.0] [expr {$res_y + 3.4}]

# ---------------------------------------------------------------- pin trunks and labels
paint_rect metal3 0.0 [expr {$cap_y + 30.48}] $trunk [expr {$vinp_line + 2.0}]
paint_rect metal3 [mirror $trunk] [expr {$res_y + 2.0}] [mirror 0.0] [expr {$vinn_line + 2.0}]

proc pin {name layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin vinp metal3 0.0 [expr {$yn - 2.0}] $trunk [expr {$yn + 2.0}]
pin vinn metal3 [mirror $trunk] [expr {$yn - 2.0}] [mirror 0.0] [expr {$yn + 2.0}]
pin vr metal3 [expr {$centre - 2.0}] [expr {$yp - 2.0}] [expr {$centre + 2.0}] [expr {$yp + 1.0}]
pin vss metal3 [expr {$centre - 8.0}] [expr {$yn - 2.0}] [expr {$centre - 4.0}] [expr {$yn + 2.0}]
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
