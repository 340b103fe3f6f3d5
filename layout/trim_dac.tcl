# trim_dac: binary current trim, unit sinks in a common-centroid array with a dummy ring

# device sizes
set unit_w 1.75
set unit_l 11.6
set unit_nf 1
set switch_w 1
set switch_l 0.5
set switch_nf 1

# placement, top row first
# Digits are the units of that bit, o the sixteen units into tn, and h1 (tn to half) with
# h2 (half to vss) the half unit. Every kind sits at places mirrored through bit 0.
set placement {
    {4  o  4  o  4  o  4}
    {o  3  4  3  o  3  o}
    {4  o  2  h1 2  4  4}
    {o  3  1  0  1  3  o}
    {4  4  2  h2 2  o  4}
    {o  3  o  3  4  3  o}
    {4  o  4  o  4  o  4}
}

# drain and source of each kind
set terminals {
    0 {b0 vss}  1 {b1 vss}  2 {b2 vss}  3 {b3 vss}  4 {b4 vss}
    o {tn vss}  h1 {tn half}  h2 {half vss}  d {vss vss}
}

# net order in the channels, bottom up, and in the buses right of the array, inside out
# The vss track lies between tn and the switched nodes, which swing by most of a volt at
# each code change during the search and would otherwise kick tn.
set channel_order {tn vss half b4 b3 b2 b1 b0}
set bus_order {tn half b4 b3 b2 b1 b0}

# spacing, um
set unit_gap 1.0
set track_width 0.32
set vss_track_width 0.6
set track_space 0.2
set strap_width 1.2
set bus_width 1.0
set vss_bus_width 3.0
set nb_bus_width 2.0
set bus_space 0.6
set edge_space 1.5
set ring_width 0.6
set tap_height 0.29

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

# via2 over a whole rectangle, which Magic fills with cuts
proc via2 {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via2_draw
}

proc bus_via {net y1 y2} {
    lassign $::bus_x($net) x1 x2
    via2 $x1 $y1 $x2 $y2
}

proc tag {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc um {internal} {
    return [expr {$internal / 200.0}]
}

# One device cell from the kit, gate contact below only. Returns its cell name, extent,
# the x of each diffusion contact from left to right, their y span, the x of each finger
# and the y of the gate contacts, all read back from the drawn cell.
proc device {w l nf} {
    set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0 topc 0 botc 1] {
        dict set params $key $value
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 {*}$params]
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set extent [list [um $x1] [um $y1] [um $x2] [um $y2]]
    select area mvndc
    lassign [select bbox] cx1 cy1 cx2 cy2
    select area pc
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    set first [expr {[um $cx1] + 0.085}]
    set pitch [expr {([um $cx2] - [um $cx1] - 0.17) / $nf}]
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$first + $k * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$first + ($k + 0.5) * $pitch}]
    }
    save $cell
    return [dict create cell $cell extent $extent contacts $contacts \
        contact_y [list [um $cy1] [um $cy2]] fingers $fingers \
        gate_y [expr {([um $gy1] + [um $gy2]) / 2.0}]]
}

cellname create trim_dac
load trim_dac
set unit [device $unit_w $unit_l $unit_nf]
set switch [device $switch_w $switch_l $switch_nf]
load trim_dac

# grid, with the dummy ring
set columns [expr {[llength [lindex $placement 0]] + 2}]
set grid [list [lrepeat $columns d]]
foreach row $placement {
    lappend grid [list d {*}$row d]
}
lappend grid [lrepeat $columns d]
set rows [llength $grid]

# channel height from the busiest row
set channel_height 0
foreach row $grid {
    set used {}
    foreach kind $row {
        foreach net [dict get $terminals $kind] {
            if {$net ni $used} {lappend used $net}
        }
    }
    set height 0
    foreach net $used {
        set height [expr {$height + $track_space + ($net eq "vss" ? $vss_track_width : $track_width)}]
    }
    if {$height > $channel_height} {set channel_height $height}
}

lassign [dict get $unit extent] ux1 uy1 ux2 uy2
lassign [dict get $unit contact_y] ucy1 ucy2
set gate_y [dict get $unit gate_y]
set strap_low [expr {$gate_y - $strap_width / 2.0}]
set channel_low [expr {$uy2 + 0.3}]
set pitch_x [expr {$ux2 - $ux1 + $unit_gap}]
set pitch_y [expr {$channel_low + $channel_height + 0.3 - $strap_low}]
set array_left [expr {$ux1 - $unit_gap / 2.0}]
set array_right [expr {$array_left + $columns * $pitch_x}]
set array_bottom [expr {$strap_low - 0.3}]
set array_top [expr {($rows - 1) * $pitch_y + $channel_low + $channel_height + 0.3}]

# buses
set x [expr {$array_left - $bus_space}]
set bus_x(nb) [list [expr {$x - $nb_bus_width}] $x]
set x [expr {$x - $nb_bus_width - $bus_space}]
set bus_x(vss) [list [expr {$x - $vss_bus_width}] $x]
set x [expr {$array_right + $bus_space}]
foreach net $bus_order {
    set bus_x($net) [list $x [expr {$x + $bus_width}]]
    set x [expr {$x + $bus_width + $bus_space}]
}
set switch_column [expr {$x + $edge_space - [lindex [dict get $switch extent] 0]}]

# units, rows and channels
# Every unit is the same cell at the same pitch. Its contacts rise in metal 1 into the
# channel above it, where each net has a metal 2 track running to its bus.
for {set i 0} {$i < $rows} {incr i} {
    set y0 [expr {($rows - 1 - $i) * $pitch_y}]
    set row [lindex $grid $i]

    set tracks {}
    set level [expr {$y0 + $channel_low}]
    foreach net $channel_order {
        foreach kind $row {
            if {$net in [dict get $terminals $kind]} {
                set width [expr {$net eq "vss" ? $vss_track_width : $track_width}]
                dict set tracks $net [list $level [expr {$level + $width}]]
                set level [expr {$level + $width + $track_space}]
                break
            }
        }
    }

    # substrate tap along the foot of the channel, for latch-up
    set tap_low [expr {$y0 + $channel_low}]
    box ${array_left}um ${tap_low}um ${array_right}um [expr {$tap_low + $tap_height}]um
    sky130::mvsubconn_draw
    lassign [dict get $tracks vss] v1 v2

    set reach {}
    set gates {}
    for {set j 0} {$j < $columns} {incr j} {
        set kind [lindex $row $j]
        set x0 [expr {$j * $pitch_x}]
        getcell [dict get $unit cell] child 0 0 parent ${x0}um ${y0}um
        identify u${i}_$j

        set k 0
        foreach cx [dict get $unit contacts] {
            set net [lindex [dict get $terminals $kind] [expr {$k % 2}]]
            lassign [dict get $tracks $net] t1 t2
            set x [expr {$x0 + $cx}]
            rect m1 [expr {$x - 0.115}] [expr {$y0 + $ucy1}] [expr {$x + 0.115}] $t2
            via1 $x [expr {($t1 + $t2) / 2.0}]
            dict lappend reach $net $x
            incr k
        }

        # tap up to the vss track over the first finger, between two contacts
        set xt [expr {$x0 + [lindex [dict get $unit fingers] 0]}]
        set tap_y [expr {$tap_low + $tap_height / 2.0}]
        box [expr {$xt - 0.085}]um [expr {$tap_y - 0.085}]um [expr {$xt + 0.085}]um [expr {$tap_y + 0.085}]um
        sky130::mcon_draw
        rect m1 [expr {$xt - 0.18}] [expr {$tap_y - 0.115}] [expr {$xt + 0.18}] $v2
        via1 $xt [expr {$v2 - 0.18}]

        if {$kind eq "d"} {
            # dummies: gate, drain and source all shorted in metal 1
            set contacts [dict get $unit contacts]
            rect m1 [expr {$x0 + [lindex $contacts 0] - 0.115}] [expr {$y0 + $gate_y - 0.115}] \
                [expr {$x0 + [lindex $contacts end] + 0.115}] [expr {$y0 + $ucy2}]
        } else {
            foreach fx [dict get $unit fingers] {
                via1 [expr {$x0 + $fx}] [expr {$y0 + $gate_y}]
                lappend gates [expr {$x0 + $fx}]
            }
        }
    }

    # tracks to their buses
    dict for {net span} $tracks {
        lassign $span t1 t2
        set xs [lsort -real [dict get $reach $net]]
        if {$net eq "vss"} {
            rect m2 [lindex $bus_x(vss) 0] $t1 [expr {[lindex $xs end] + 0.16}] $t2
            bus_via vss $t1 $t2
        } else {
            rect m2 [expr {[lindex $xs 0] - 0.16}] $t1 [lindex $bus_x($net) 1] $t2
            bus_via $net $t1 $t2
        }
    }

    # nb strap over the gate contacts
    if {[llength $gates] > 0} {
        set s1 [expr {$y0 + $strap_low}]
        set s2 [expr {$s1 + $strap_width}]
        rect m2 [lindex $bus_x(nb) 0] $s1 [expr {[lindex $gates end] + 0.16}] $s2
        bus_via nb $s1 $s2
    }
}

# switches beside the array, each level with a row body, bit 4 at the top
# Even contacts are the switch's bk side, joined by a metal 1 bar above the device and
# led to the bus at the bar's height. Odd contacts are tp, on metal 2 columns through all
# five switches. The gate contacts share a metal 1 bar out to the pin.
set switch_contacts [dict get $switch contacts]
set switch_fingers [dict get $switch fingers]
set switch_gate_y [dict get $switch gate_y]
lassign [dict get $switch contact_y] scy1 scy2
set bar_low [expr {$uy2 - 0.32}]
set switch_offset [expr {$bar_low - 0.3 - $scy2}]
set pin_x [expr {$switch_column + [lindex [dict get $switch extent] 2] + $edge_space}]
set first_row [expr {($rows - 5) / 2}]
set sources {}
set drains {}
set k 0
foreach cx $switch_contacts {
    if {$k % 2 == 0} {
        lappend sources [expr {$switch_column + $cx}]
    } else {
        lappend drains [expr {$switch_column + $cx}]
    }
    incr k
}
set pins {}
for {set bit 0} {$bit < 5} {incr bit} {
    set y0 [expr {($first_row + $bit) * $pitch_y}]
    set ys [expr {$y0 + $switch_offset}]
    getcell [dict get $switch cell] child 0 0 parent ${switch_column}um ${ys}um
    identify sw$bit

    set b1 [expr {$y0 + $bar_low}]
    set b2 [expr {$b1 + 0.32}]
    foreach x $sources {
        rect m1 [expr {$x - 0.115}] [expr {$ys + $scy1}] [expr {$x + 0.115}] $b2
    }
    rect m1 [expr {[lindex $sources 0] - 0.115}] $b1 [expr {[lindex $sources end] + 0.115}] $b2
    via1 [lindex $sources 0] [expr {($b1 + $b2) / 2.0}]
    rect m2 [lindex $bus_x(b$bit) 0] $b1 [expr {[lindex $sources 0] + 0.16}] $b2
    bus_via b$bit $b1 $b2

    foreach x $drains {
        via1 $x [expr {$ys + ($scy1 + $scy2) / 2.0}]
    }

    set yg [expr {$ys + $switch_gate_y}]
    lappend pins $yg
    rect m1 [expr {$switch_column + [lindex $switch_fingers 0]}] [expr {$yg - 0.115}] \
        [expr {$pin_x + 0.16}] [expr {$yg + 0.115}]
    via1 $pin_x $yg
    rect m2 [expr {$pin_x - 0.3}] [expr {$yg - 0.3}] [expr {$pin_x + 0.3}] [expr {$yg + 0.3}]
}

# tp columns, joined above the top switch
set tp_low [expr {$first_row * $pitch_y + $switch_offset + $scy1}]
set tp_high [expr {($first_row + 4) * $pitch_y + $switch_offset + $scy2}]
foreach x $drains {
    rect m2 [expr {$x - 0.3}] $tp_low [expr {$x + 0.3}] [expr {$tp_high + 0.6}]
}
rect m2 [expr {[lindex $drains 0] - 0.3}] $tp_high [expr {[lindex $drains end] + 0.3}] [expr {$tp_high + 0.6}]
set tp_x [lindex $drains 0]

# buses
foreach net [concat nb $bus_order] {
    rect m3 [lindex $bus_x($net) 0] $array_bottom [lindex $bus_x($net) 1] $array_top
}

# substrate ring on vss
set ring_left [expr {[lindex $bus_x(vss) 0] - $edge_space - $ring_width}]
set ring_right [expr {$pin_x + 0.3 + $edge_space}]
set ring_bottom [expr {$array_bottom - $edge_space - $ring_width}]
set ring_top [expr {$array_top + $edge_space}]
foreach side [list \
        [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]] \
        [list $ring_left $ring_top $ring_right [expr {$ring_top + $ring_width}]] \
        [list $ring_left $ring_bottom [expr {$ring_left + $ring_width}] [expr {$ring_top + $ring_width}]] \
        [list $ring_right $ring_bottom [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}]]] {
    lassign $side x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mvsubconn_draw
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint mcon
    box grow c 0.06um
    paint m1
}

# vss bus down to the ring at both ends
lassign $bus_x(vss) v1 v2
rect m3 $v1 $ring_bottom $v2 [expr {$ring_top + $ring_width}]
foreach y [list $ring_bottom $ring_top] {
    box ${v1}um ${y}um ${v2}um [expr {$y + $ring_width}]um
    sky130::via1_draw
    via2 $v1 $y $v2 [expr {$y + $ring_width}]
}

# ports, in the schematic's order
tag tp m2 [expr {$tp_x - 0.3}] $tp_low [expr {$tp_x + 0.3}] $tp_high 1
tag tn m3 [lindex $bus_x(tn) 0] $array_bottom [lindex $bus_x(tn) 1] $array_top 2
tag vss m3 $v1 $ring_bottom $v2 [expr {$ring_top + $ring_width}] 3
tag nb m3 [lindex $bus_x(nb) 0] $array_bottom [lindex $bus_x(nb) 1] $array_top 4
for {set bit 0} {$bit < 5} {incr bit} {
    set yg [lindex $pins $bit]
    tag d$bit m2 [expr {$pin_x - 0.3}] [expr {$yg - 0.3}] [expr {$pin_x + 0.3}] [expr {$yg + 0.3}] \
        [expr {$bit + 5}]
}

select top cell
save trim_dac
gds write trim_dac
quit -noprompt
