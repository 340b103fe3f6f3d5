# comparator: matched rows of units from the kit's generators, logic beside them, channels above and below

# devices: type, total width, length, fingers of each placed unit, drain, gate, source
# xread and xpull must stay in one finger each. Split in two, their narrower fingers move the
# trip point by about 4 mV from the schematic's.
set devices {
    xs_pin    pfet 4    0.5 1  s_pin  cal  pin
    xs_cal    pfet 4    0.5 1  s_pin  calb vr
    xs_ref    pfet 4    0.5 1  s_ref  vss  vr
    xs_pull   pfet 3.7  0.5 1  s_pull vss  vr
    xm_ref    pfet 24   3   1  yr     tg   s_ref
    xm_pin    pfet 24   3   1  yp     tg   s_pin
    xc_tg     pfet 8    10  4  vr     tg   vr
    xc_ref    pfet 8    0.5 1  tg     vc   yr
    xc_pin    pfet 8    0.5 1  tp     vc   yp
    xbv       pfet 6    3   3  bv     bv   vra
    xb2       pfet 8    0.5 4  vc     vc   bv
    xkb       nfet 2    2   1  vc     nb   vss
    xk_ref    nfet 25   2.5 1  tn     nb   vss
    xck_ref   nfet 6    1   1  tg     kb2  tn
    xc_kb2    nfet 8    12  1  vss    kb2  vss
    xkb1      nfet 2    2   1  b1     nb   vss
    xb1       pfet 6    3   3  b1     b1   vra
    xkp2      pfet 4    4   2  kb2    b1   vra
    xkd3      nfet 0.42 20  1  kb2    kb2  vss
    xk_pin    nfet 20   2.5 1  tp     nb   vss
    xkp       pfet 1    4   1  kb     tg   vra
    xkd1      nfet 2    1   1  kb     kb   kc
    xkd2      nfet 2    1   1  kc     kc   vss
    xkeep     nfet 0.5  1.5 1  vra    kb   tp
    xclamp    nfet 1    1   1  tp     tp   vss
    xread     nfet 4    1   1  d2     tp   vss
    xpull     pfet 3.6  1   1  d2     tg   s_pull
    xi1_p     pfet 0.42 2   1  x1     d2   vra
    xi1_n     nfet 1    0.5 1  x1     d2   vss
    xi2_p     pfet 2    0.5 1  x2     x1   vra
    xi2_n     nfet 0.84 0.5 1  x2     x1   vss
    xi3_p     pfet 3    0.5 2  raw    x2   vra
    xi3_n     nfet 3    0.5 2  raw    x2   vss
    xbig_read nfet 0.42 8   1  d3     tp   vss
    xbig_pull pfet 0.42 2   1  d3     tg   vra
    xbig_p    pfet 1.5  0.5 1  big    d3   vra
    xbig_n    nfet 0.75 0.5 1  big    d3   vss
}

# rows, bottom up: logic left of the spine, matched units right of it
# A device's width is shared evenly by its units. The matched groups are mirrored about
# their middle, and d is a dummy of the device on its right, or of the one on its left at a
# row's end or before another dummy, tied off to the rail of its well. The switch row sits
# at the top, farthest from the NMOS, because pin swings below vss. The decision stage ends
# both logic rows next to the spine, one part above the other, to keep d2 and x1 short.
# xck_ref opens the right side of the sinks, so that tn stays on that side and kb2 rises in
# the spine rather than beside d2. kb2's capacitor (xc_kb2) ends the left side, beside xkd3,
# where kb2's track already starts, so that no matched unit moves and tp grows no longer.
set rows {
    sinks    {xc_kb2 xc_kb2 xkd3 xkb1 xkb xkd2 xkd1 xbig_n xi3_n xbig_read xkeep xclamp xi2_n xi1_n xread}
             {xck_ref d xk_ref xk_pin xk_ref xk_pin xk_ref xk_pin xk_ref xk_pin xk_ref xk_pin xk_ref d}
    pair     {xbv xb2 xkp2 xkp xbig_p xi3_p xbig_pull xi2_p xi1_p xpull}
             {d xc_pin xc_ref d d xm_ref xm_pin xm_pin xm_ref d}
    switches {xb1 xc_tg}
             {d xs_pin xs_cal xs_ref xs_pull xs_pull xs_ref xs_cal xs_pin d}
}

# Every net with tracks in more than one channel gets a metal 3 column. A net of both sides,
# the rails among them, rises in the spine between the sides, a net of one side next to its
# rightmost contact, and a port of the right side at the right edge. Channels and the spine
# keep this order. It puts d2 and x1 next to the units, and in the spine it keeps tp between
# the rails and tg between vra and vr, away from vss. kb2 comes last, so its tracks run
# outermost with nb between them and x2: side by side, 2.4 fF from x2 let raw's edges kick
# the sink's cascode and the comparator relaxed back and forth near its trip point.
set ports {pin vr vra vss nb cal calb tp tn raw big}
set net_order {d2 x1 vss tp vra tg vr tn yp yr kb kc x2 d3 raw big vc bv b1 s_pin s_ref s_pull nb cal calb pin kb2}
set rail(pfet) vra
set rail(nfet) vss

# The turn-off delay is mostly the charge of d2 from the pull, then that of x1 and tp. These
# nets get an empty track level or column beside them wherever another net runs along them,
# a rail included.
set quiet {d2 x1 tp}

# spacing, um
# Logic units of unequal width stand far enough apart that their thick-oxide markers do
# not merge, since a merged pair can leave a notch narrower than the marker's spacing rule.
set unit_gap(right) 0.6
set unit_gap(left) 1.1
set track_width 0.32
set track_pitch 0.6
set device_clearance 0.4
set tap_width 0.29
set ring_margin 0.8
set region_gap 3.0
set well_margin 1.0
set column_width 0.6
set column_pitch 1.2
set column_offset 0.9
set spine_pitch 1.8
set edge_space 1.2

file delete -force comparator.mag
cellname create comparator
load comparator
snap internal

proc um {internal} {
    return [expr {$internal / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via2_draw
}

# tap strip with its metal 1, p-tap on vss or n-tap on vra
proc tap {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    if {$type eq "nfet"} {
        sky130::mvsubconn_draw
    } else {
        paint mvnsc
        if {$x2 - $x1 > $y2 - $y1} {
            box grow e 0.08um
            box grow w 0.08um
            paint li
            box grow e 0.04um
            box grow w 0.04um
        } else {
            box grow n 0.08um
            box grow s 0.08um
            paint li
            box grow n 0.04um
            box grow s 0.04um
        }
        paint mvnsd
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint mcon
    box grow c 0.06um
    paint m1
}

# One unit from the kit's generator, gate contacts below only, renamed so that it cannot
# meet another cell's generated devices in build/layout. Geometry is read back from it.
proc unit {name type w l nf} {
    set params [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0 topc 0 botc 1] {
        dict set params $key $value
    }
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 {*}$params]
    set cell comparator_$name
    cellname rename $generated $cell
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set extent [list [um $x1] [um $y1] [um $x2] [um $y2]]
    select area [expr {$type eq "nfet" ? "mvndc" : "mvpdc"}]
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    select area [expr {$type eq "nfet" ? "mvndiff" : "mvpdiff"}]
    set diff_y [um [lindex [select bbox] 1]]
    select clear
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
        contact_y [list [um $cy1] [um $cy2]] diff_y $diff_y fingers $fingers \
        gate_y [expr {([um $gy1] + [um $gy2]) / 2.0}]]
}

# A unit of several fingers takes its gate track at the finger nearest the spine, so that
# the track does not run along the unit's own gate strap.
proc gate_x {geometry side} {
    return [lindex [dict get $geometry fingers] [expr {$side eq "left" ? "end" : 0}]]
}

proc by_order {order nets} {
    lsort -command [list apply {{order a b} {
        expr {[lsearch $order $a] - [lsearch $order $b]}}} $order] $nets
}

# units, one cell for each device
foreach {name type w l nf drain gate source} $devices {
    set count 0
    foreach {row left right} $rows {
        foreach token [concat $left $right] {
            if {$token eq $name} {incr count}
        }
    }
    if {$count == 0} {error "device $name is placed in no row"}
    set kind($name) [dict create type $type terminals [list $drain $gate $source] \
        geometry [unit $name $type [expr {double($w) / $count / $nf}] $l $nf]]
}
load comparator

# places of each side, and each net's tracks and sides
foreach {row left right} $rows {
    set type ""
    foreach side {left right} {
        set tokens [set $side]
        set places {}
        set k 0
        foreach token $tokens {
            if {$token eq "d"} {
                set model [lsearch -inline -not -exact [lrange $tokens $k end] d]
                set before [lsearch -inline -not -exact [lreverse [lrange $tokens 0 $k]] d]
                if {$model eq "" || ([lindex $tokens $k+1] eq "d" && $before ne "")} {
                    set model $before
                }
                set type [dict get $kind($model) type]
                lappend places [dict create geometry [dict get $kind($model) geometry] \
                    terminals [list $rail($type) $rail($type) $rail($type)]]
            } else {
                if {$type ne "" && [dict get $kind($token) type] ne $type} {
                    error "row $row mixes wells"
                }
                set type [dict get $kind($token) type]
                lappend places $kind($token)
            }
            incr k
        }
        set row_places($row,$side) $places

        set width [expr {-$unit_gap($side)}]
        foreach place $places {
            lassign [dict get $place geometry extent] x1 y1 x2 y2
            set width [expr {$width + $x2 - $x1 + $unit_gap($side)}]
            lassign [dict get $place terminals] drain gate source
            foreach net [list $drain $gate $source] {
                dict set sides($net) $side 1
            }
        }
        set row_width($row,$side) [expr {max($width, 0)}]
    }
    set row_type($row) $type

    set channels {}
    foreach side {left right} {
        foreach place $row_places($row,$side) {
            lassign [dict get $place terminals] drain gate source
            dict set channels $side.g.$gate 1
            dict set channels $side.c.$drain 1
            dict set channels $side.c.$source 1
        }
    }
    foreach key [dict keys $channels] {
        incr tracks([lindex [split $key .] 2])
    }
}

set order $net_order
foreach net [lsort [array names tracks]] {
    if {$net ni $order} {lappend order $net}
}

# x of every unit, each side from its own edge
proc place_side {row side start} {
    global row_places unit_gap unit_x rightmost
    set x $start
    set xs {}
    foreach place $row_places($row,$side) {
        set geometry [dict get $place geometry]
        lassign [dict get $geometry extent] x1 y1 x2 y2
        lassign [dict get $place terminals] drain gate source
        set x0 [expr {$x - $x1}]
        lappend xs $x0
        set k 0
        foreach cx [dict get $geometry contacts] {
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            set rightmost($net) [expr {max([info exists rightmost($net)] ? $rightmost($net) : -1e9, $x0 + $cx)}]
            incr k
        }
        set xg [expr {$x0 + [gate_x $geometry $side]}]
        set rightmost($gate) [expr {max([info exists rightmost($gate)] ? $rightmost($gate) : -1e9, $xg)}]
        set x [expr {$x + $x2 - $x1 + $unit_gap($side)}]
    }
    set unit_x($row,$side) $xs
    return [expr {$x - $unit_gap($side)}]
}

# Track offsets in a channel, from the units outwards. Each net takes the innermost level
# on which its span keeps clear of the tracks already there, and a quiet net keeps the
# levels on either side clear as well where the spans overlap.
proc offsets {side channel_name nets} {
    global ends quiet track_pitch track_width
    set space [expr {$track_pitch - $track_width}]
    set placed {}
    set offsets {}
    foreach net $nets {
        lassign [dict get $ends $side.$channel_name.$net] x1 x2
        set level -1
        set clear 0
        while {!$clear} {
            incr level
            set clear 1
            foreach item $placed {
                lassign $item other o1 o2 other_net
                set reach [expr {$net in $quiet || $other_net in $quiet}]
                if {abs($other - $level) <= $reach && $o1 < $x2 + $space && $x1 < $o2 + $space} {
                    set clear 0
                    break
                }
            }
        }
        lappend placed [list $level $x1 $x2 $net]
        lappend offsets [expr {$level * $track_pitch}]
    }
    return $offsets
}

# columns, left to right
proc columns {nets start} {
    global rightmost column_offset column_pitch column_width column_x
    set anchors {}
    foreach net $nets {
        lappend anchors [list $net [expr {max($rightmost($net) + $column_offset, $start)}]]
    }
    set x [expr {$start - $column_pitch}]
    set previous ""
    foreach entry [lsort -real -index 1 $anchors] {
        lassign $entry net anchor
        set x [expr {max($anchor, $x + [spacing $previous $net $column_pitch])}]
        set column_x($net) [list $x [expr {$x + $column_width}]]
        set previous $net
    }
    return [expr {$x + $column_width}]
}

# pitch between two neighbouring tracks or columns
proc spacing {previous net pitch} {
    global quiet
    if {$previous ne "" && ($previous in $quiet || $net in $quiet)} {return [expr {2 * $pitch}]}
    return $pitch
}

set left_nets {}
set spine_nets {}
set right_nets {}
set edge_nets {}
foreach net $order {
    if {![info exists tracks($net)] || ($tracks($net) < 2 && $net ni $ports)} continue
    if {[dict exists $sides($net) left] && [dict exists $sides($net) right]} {
        lappend spine_nets $net
    } elseif {[dict exists $sides($net) left]} {
        lappend left_nets $net
    } elseif {$net in $ports} {
        lappend edge_nets $net
    } else {
        lappend right_nets $net
    }
}

set leftmost 0
foreach {row left right} $rows {
    set start [expr {-$row_width($row,left)}]
    place_side $row left $start
    set leftmost [expr {min($leftmost, $start)}]
}
columns $left_nets -1e6
set x $column_offset
foreach net $left_nets {
    set x [expr {max($x, [lindex $column_x($net) 0] + [spacing $net [lindex $spine_nets 0] $column_pitch])}]
}
foreach net $spine_nets {
    set column_x($net) [list $x [expr {$x + $column_width}]]
    set x [expr {$x + $spine_pitch}]
}
set right_start [expr {$x - $spine_pitch + $column_width + $column_offset}]
set widest $right_start
foreach {row left right} $rows {
    set widest [expr {max($widest, [place_side $row right $right_start])}]
}
set last [columns $right_nets $right_start]

set ring_left [expr {$leftmost - $ring_margin - $tap_width}]
set ring_right [expr {$widest + $ring_margin}]
set x [expr {max($ring_right + $tap_width + $edge_space, $last + $column_pitch - $column_width)}]
foreach net $edge_nets {
    set column_x($net) [list $x [expr {$x + $column_width}]]
    set x [expr {$x + $column_pitch}]
}

# rows
array set reach {}
set row_bottom [expr {$tap_width + $ring_margin}]
set strips {}
set previous_type ""
set regions {}

foreach {row left right} $rows {
    set type $row_type($row)
    set users {}

    # a new region starts with its own bottom strip, a region gap above the last one
    if {$type ne $previous_type} {
        if {$previous_type ne ""} {
            set strip_y [expr {$row_bottom - $ring_margin + $region_gap}]
            lappend regions [list $previous_type $region_bottom [expr {$row_bottom - $ring_margin}]]
            set row_bottom [expr {$strip_y + $tap_width + $ring_margin}]
        } else {
            set strip_y 0.0
        }
        set region_bottom $strip_y
        lappend strips [list $type $strip_y]
        set previous_type $type
    }

    # each side has its own channels, so that short logic keeps its tracks close
    foreach side {left right} {
        set gate_nets {}
        set contact_nets {}
        set below 0
        set above 0
        foreach place $row_places($row,$side) x0 $unit_x($row,$side) {
            set geometry [dict get $place geometry]
            lassign [dict get $place terminals] drain gate source
            if {$gate ni $gate_nets} {lappend gate_nets $gate}
            set k 0
            foreach cx [dict get $geometry contacts] {
                set net [expr {$k % 2 == 0 ? $source : $drain}]
                if {$net ni $contact_nets} {lappend contact_nets $net}
                dict lappend users $side.c.$net [expr {$x0 + $cx}]
                incr k
            }
            dict lappend users $side.g.$gate [expr {$x0 + [gate_x $geometry $side]}]
            set diff_y [dict get $geometry diff_y]
            set below [expr {max($below, $diff_y - [dict get $geometry gate_y] + 0.2)}]
            set above [expr {max($above, [lindex [dict get $geometry extent] 3] - $diff_y)}]
        }
        set channel($side) [list [by_order $order $gate_nets] [by_order $order $contact_nets] $below $above]
    }

    # track ends: across the users and on to the net's column
    set ends {}
    dict for {key xs} $users {
        set net [lindex [split $key .] 2]
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.18}]
        set x2 [expr {[lindex $xs end] + 0.18}]
        if {[info exists column_x($net)]} {
            set x1 [expr {min($x1, [lindex $column_x($net) 0])}]
            set x2 [expr {max($x2, [lindex $column_x($net) 1])}]
        }
        dict set ends $key [list $x1 $x2]
    }

    # Track heights from the units' diffusion edge: gate channel under the units, contact
    # channel over them, each in the net order from the units outwards. Tracks of both sides
    # meet in the spine, so a right-hand channel moves away from the units until none of its
    # tracks comes near another net's track of the left.
    set shift(g) 0
    set shift(c) 0
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        array unset track
        foreach side {left right} {
            lassign $channel($side) gate_nets contact_nets below above
            set moved(g) [expr {$side eq "right" ? $shift(g) : 0}]
            set moved(c) [expr {$side eq "right" ? $shift(c) : 0}]
            set y [expr {-$below - $device_clearance - $track_width - $moved(g)}]
            foreach net $gate_nets offset [offsets $side g $gate_nets] {
                set track($side.g.$net) [list [expr {$y - $offset}] [expr {$y - $offset + $track_width}]]
            }
            set y [expr {$above + $device_clearance + $moved(c)}]
            foreach net $contact_nets offset [offsets $side c $contact_nets] {
                set track($side.c.$net) [list [expr {$y + $offset}] [expr {$y + $offset + $track_width}]]
            }
        }
        set clash ""
        foreach right_key [array names track right.*] {
            lassign [split $right_key .] side channel_name net
            lassign [dict get $ends $right_key] rx1 rx2
            lassign $track($right_key) ry1 ry2
            foreach left_key [array names track left.*] {
                if {[lindex [split $left_key .] 2] eq $net} continue
                lassign [dict get $ends $left_key] lx1 lx2
                lassign $track($left_key) ly1 ly2
                set space [expr {$track_pitch - $track_width}]
                if {$lx1 < $rx2 + $space && $rx1 < $lx2 + $space \
                        && $ly1 < $ry2 + $space && $ry1 < $ly2 + $space} {
                    set clash $channel_name
                }
            }
        }
        if {$clash eq ""} break
        set shift($clash) [expr {$shift($clash) + $track_pitch}]
    }
    if {$clash ne ""} {error "row $row: tracks of the two sides still meet"}

    set lowest 0
    set highest 0
    foreach key [array names track] {
        lassign $track($key) t1 t2
        set lowest [expr {min($lowest, $t1)}]
        set highest [expr {max($highest, $t2)}]
    }
    set device_y [expr {$row_bottom - $lowest}]
    set row_top [expr {$device_y + $highest + $track_pitch - $track_width}]
    foreach key [array names track] {
        lassign $track($key) t1 t2
        set track($key) [list [expr {$device_y + $t1}] [expr {$device_y + $t2}]]
    }

    # units, contacts up and gates down, each onto its net's track
    set index 0
    foreach side {left right} {
        foreach place $row_places($row,$side) x0 $unit_x($row,$side) {
            set geometry [dict get $place geometry]
            lassign [dict get $geometry contact_y] cy1 cy2
            lassign [dict get $place terminals] drain gate source
            set y0 [expr {$device_y - [dict get $geometry diff_y]}]
            getcell [dict get $geometry cell] child 0 0 parent ${x0}um ${y0}um
            identify ${row}_$index

            set k 0
            foreach cx [dict get $geometry contacts] {
                set net [expr {$k % 2 == 0 ? $source : $drain}]
                lassign $track($side.c.$net) t1 t2
                set xc [expr {$x0 + $cx}]
                rect m1 [expr {$xc - 0.115}] [expr {$y0 + $cy1}] [expr {$xc + 0.115}] $t2
                via1 $xc [expr {($t1 + $t2) / 2.0}]
                incr k
            }

            set fingers [dict get $geometry fingers]
            set gy [expr {$y0 + [dict get $geometry gate_y]}]
            set xg [expr {$x0 + [gate_x $geometry $side]}]
            if {[llength $fingers] > 1} {
                rect m1 [expr {$x0 + [lindex $fingers 0]}] [expr {$gy - 0.115}] \
                    [expr {$x0 + [lindex $fingers end]}] [expr {$gy + 0.115}]
            }
            lassign $track($side.g.$gate) t1 t2
            rect m1 [expr {$xg - 0.115}] $t1 [expr {$xg + 0.115}] $gy
            via1 $xg [expr {($t1 + $t2) / 2.0}]
            incr index
        }
    }

    # tracks
    dict for {key span} $ends {
        lassign $track($key) t1 t2
        rect m2 [lindex $span 0] $t1 [lindex $span 1] $t2
        set net [lindex [split $key .] 2]
        if {[info exists column_x($net)]} {lappend reach($net) $track($key)}
    }

    set row_bottom [expr {$row_top + $ring_margin}]
    lappend strips [list $type $row_bottom]
    set row_bottom [expr {$row_bottom + $tap_width + $ring_margin}]
}
lappend regions [list $previous_type $region_bottom [expr {$row_bottom - $ring_margin}]]

# tap rings and the strips between rows, each strip tied to its rail's column
foreach region $regions {
    lassign $region type bottom top
    tap $type $ring_left $bottom [expr {$ring_left + $tap_width}] $top
    tap $type $ring_right $bottom [expr {$ring_right + $tap_width}] $top
}
foreach strip $strips {
    lassign $strip type y
    tap $type $ring_left $y [expr {$ring_right + $tap_width}] [expr {$y + $tap_width}]
    set net $rail($type)
    lassign $column_x($net) x1 x2
    set yc [expr {$y + $tap_width / 2.0}]
    set span [list [expr {$yc - 0.16}] [expr {$yc + 0.16}]]
    via1 [expr {($x1 + $x2) / 2.0}] $yc
    rect m2 $x1 [lindex $span 0] $x2 [lindex $span 1]
    lappend reach($net) $span
}

# n-well over the PMOS region
foreach region $regions {
    lassign $region type bottom top
    if {$type eq "pfet"} {
        rect nwell [expr {$ring_left - $well_margin}] [expr {$bottom - $well_margin}] \
            [expr {$ring_right + $tap_width + $well_margin}] [expr {$top + $well_margin}]
    }
}

# columns over their reach, with a via at every track
foreach net [array names column_x] {
    lassign $column_x($net) x1 x2
    set low 1e9
    set high -1e9
    foreach span $reach($net) {
        lassign $span t1 t2
        via2 $x1 $t1 $x2 $t2
        set low [expr {min($low, $t1)}]
        set high [expr {max($high, $t2)}]
    }
    set column_span($net) [list $x1 [expr {$low - 0.1}] $x2 [expr {$high + 0.1}]]
    rect m3 {*}$column_span($net)
}

# ports on their columns
set index 1
foreach net $ports {
    lassign $column_span($net) x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c m3
    port make $index
    incr index
}

select top cell
save comparator
gds write comparator
quit -noprompt
