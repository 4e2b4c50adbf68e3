# Shared layout procedures

proc um {x} {return [format %.3fum [expr {round($x * 200.0) / 200.0}]]}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Start from an empty cell folder under build/layout, since Magic would load a stale cell
# of the same name
proc start_cells {root folder} {
    global scratch
    set scratch [file join $root build layout $folder]
    file delete -force $scratch
    file mkdir $scratch [file join $root build gds]
    addpath $scratch
}

# Read the rectangles of some layers from a saved cell, in um
proc cell_rects {cell layers} {
    global scratch
    set file [open [file join $scratch $cell.mag]]
    set text [read $file]
    close $file
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> num den]} {set scale [expr {0.01 * $num / $den}]}
    set found {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch $layers $layer] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend found [list $layer [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    return $found
}

# Merge rectangles that share an x range into one column each
proc columns_of {rects} {
    set merged [dict create]
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        set key [format %.3f_%.3f $x1 $x2]
        if {[dict exists $merged $key]} {
            lassign [dict get $merged $key] a b c d
            dict set merged $key [list $a [expr {min($b, $y1)}] $c [expr {max($d, $y2)}]]
        } else {
            dict set merged $key [list $x1 $y1 $x2 $y2]
        }
    }
    return [lsort -real -index 0 [dict values $merged]]
}

# Draw one generator cell and save it for its geometry
proc make_cell {cell generator params} {
    global scratch cellinfo
    if {[info exists cellinfo($cell)]} return
    load $cell -force
    box 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params]
    select top cell
    set cellinfo($cell) [box values]
    save [file join $scratch $cell]
}

# Draw a substrate or well tap
proc make_tap {cell kind} {
    global scratch cellinfo
    if {[info exists cellinfo($cell)]} return
    load $cell -force
    if {$kind eq "ntap"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    paint_box $diff -0.5 -0.5 0.5 0.5
    paint_box $cont -0.08 -0.35 0.08 0.35
    paint_box metal1 -0.13 -0.42 0.13 0.42
    select top cell
    set cellinfo($cell) [box values]
    save [file join $scratch $cell]
}

# Terminals of each placed item: net, x, y, direction (up or down), relative to its origin
proc mos_cell {type w l nf} {
    set cell [string map {. p} "${type}_w${w}_l${l}_f${nf}"]
    set finger [expr {$w / double($nf)}]
    make_cell $cell sg13_lv_$type [list w $finger l $l nf $nf guard 0 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 0 gate_ring 0]
    return $cell
}

proc mos_terminals {cell d g s} {
    set terminals {}
    set index 0
    foreach stripe [columns_of [cell_rects $cell {ndiffc pdiffc}]] {
        lassign $stripe x1 y1 x2 y2
        set net [expr {$index % 2 == 0 ? $d : $s}]
        lappend terminals [list $net [expr {($x1 + $x2) / 2}] $y2 up]
        incr index
    }
    foreach contact [columns_of [cell_rects $cell {polycont}]] {
        lassign $contact x1 y1 x2 y2
        lappend terminals [list $g [expr {($x1 + $x2) / 2}] $y1 down]
    }
    return $terminals
}

proc fits {intervals x1 x2} {
    foreach interval $intervals {
        lassign $interval a b
        if {$x1 < $b + 0.5 && $x2 > $a - 0.5} {return 0}
    }
    return 1
}

proc place {r cell x} {
    global cellinfo row_instances
    lassign $cellinfo($cell) x1 y1 x2 y2
    set origin [expr {$x - $x1}]
    lappend row_instances($r) [list $cell $origin $y2 $y1]
    return [list $origin $y2 [expr {$x2 - $x1}]]
}

# Place a transistor or a tap of the row's body, and keep its terminals as net, x,
# height below the row top and direction
proc place_member {r member body x} {
    global device row_terms
    if {$member eq "TAP"} {
        set cell [expr {$body eq "VSS" ? "ptap" : "ntap"}]
        lassign [place $r $cell $x] origin top width
        lappend row_terms($r) [list $body $origin [expr {0.35 - $top}] up]
        return $width
    }
    lassign $device($member) type w l nf d g s b
    if {$b ne $body} {error "$member has its body on $b but sits in the $body row"}
    set cell [mos_cell $type $w $l $nf]
    lassign [place $r $cell $x] origin top width
    foreach term [mos_terminals $cell $d $g $s] {
        lassign $term net tx ty dir
        lappend row_terms($r) [list $net [expr {$origin + $tx}] [expr {$ty - $top}] $dir]
    }
    return $width
}

# Place a run of members from x in one row, with a tap of the row's body at each end and
# wherever the last tap lies more than tap_pitch behind. Return the x after the run and
# each member with the x at which it starts.
proc place_run {r body members x} {
    global tap_pitch gap
    set starts {}
    set last_tap -100.0
    foreach member [concat TAP $members TAP] {
        if {$member eq "TAP" || $x - $last_tap > $tap_pitch} {
            set x [expr {$x + [place_member $r TAP $body $x] + $gap}]
            set last_tap $x
            if {$member eq "TAP"} continue
        }
        lappend starts $member $x
        set x [expr {$x + [place_member $r $member $body $x] + $gap}]
    }
    return [list $x $starts]
}

# Measure a placed row: its depth below the row top and its left and right ends
proc measure_row {r} {
    global row_instances row_depth row_left row_right cellinfo
    set row_depth($r) 0.0
    set row_left($r) 1e9
    set row_right($r) -1e9
    foreach instance $row_instances($r) {
        lassign $instance cell origin top bottom
        set row_depth($r) [expr {min($row_depth($r), $bottom - $top)}]
        set row_left($r) [expr {min($row_left($r), $origin + [lindex $cellinfo($cell) 0])}]
        set row_right($r) [expr {max($row_right($r), $origin + [lindex $cellinfo($cell) 2])}]
    }
}

proc free_column {x} {
    global columns column_pitch
    foreach other $columns {
        if {abs($other - $x) < $column_pitch - 1e-6} {return 0}
    }
    return 1
}

# Drop a terminal at x, whose contact ends at height at, to its net's track at ty in the
# channel above the row (up) or below it (down)
proc stub {x at top bottom ty dir} {
    if {$dir eq "up"} {
        paint_box metal1 [expr {$x - 0.13}] [expr {$at - 0.02}] [expr {$x + 0.13}] [expr {$top + 0.6}]
        paint_box via1 [expr {$x - 0.1}] [expr {$top + 0.3}] [expr {$x + 0.1}] [expr {$top + 0.5}]
        paint_box metal2 [expr {$x - 0.1}] [expr {$top + 0.25}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    } else {
        paint_box metal1 [expr {$x - 0.13}] [expr {$bottom - 0.6}] [expr {$x + 0.13}] [expr {$at + 0.02}]
        paint_box via1 [expr {$x - 0.1}] [expr {$bottom - 0.5}] [expr {$x + 0.1}] [expr {$bottom - 0.3}]
        paint_box metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$bottom - 0.25}]
    }
    paint_box via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
}

# Label each net on the middle of its longest track, and make the ports ports
proc label_nets {nets ports} {
    global net_tracks
    foreach net $nets {
        set best [lindex [lsort -real -decreasing -index 1 [lmap track $net_tracks($net) {list $track [expr {[lindex $track 1] - [lindex $track 0]}]}]] 0 0]
        lassign $best x1 x2 ty
        set xm [expr {($x1 + $x2) / 2}]
        box [um $xm] [um $ty] [um $xm] [um $ty]
        label $net c metal3
        if {$net in $ports} {port make}
    }
}

# Stack the channels and rows downwards from y, and give each net its tracks as x1, x2,
# height and half channel (2r above row r, 2r+1 below it)
proc stack_rows {y} {
    global row_count row_depth row_top row_bottom half_top half_depth half_tracks net_tracks
    global track_pitch channel_edge
    for {set r 0} {$r < $row_count} {incr r} {
        if {$r > 0} {
            set y [expr {$row_bottom([expr {$r - 1}]) - $channel_edge}]
            set upper [expr {2 * $r - 1}]
            set half_top($upper) $y
            set y [expr {$y - max($half_depth($upper) - 1, 0) * $track_pitch - 1.0}]
        }
        set half_top([expr {2 * $r}]) $y
        set below [expr {$y - max($half_depth([expr {2 * $r}]) - 1, 0) * $track_pitch}]
        set row_top($r) [expr {$below - $channel_edge}]
        set row_bottom($r) [expr {$row_top($r) + $row_depth($r)}]
    }
    set last [expr {2 * $row_count - 1}]
    set half_top($last) [expr {$row_bottom([expr {$row_count - 1}]) - $channel_edge}]
    for {set half 0} {$half <= $last} {incr half} {
        foreach track $half_tracks($half) {
            lassign $track net x1 x2 index
            lappend net_tracks($net) [list $x1 $x2 [expr {$half_top($half) - $index * $track_pitch}] $half]
        }
    }
}

# Draw one row's devices and taps, and the stubs from each terminal to its net's track
proc draw_row {r} {
    global row_top row_bottom row_instances row_terms net_tracks
    set top $row_top($r)
    set bottom $row_bottom($r)
    foreach instance $row_instances($r) {
        lassign $instance cell origin cell_top cell_bottom
        box [um $origin] [um [expr {$top - $cell_top}]] [um $origin] [um [expr {$top - $cell_top}]]
        getcell $cell child 0 0 parent [um $origin] [um [expr {$top - $cell_top}]]
    }
    foreach term $row_terms($r) {
        lassign $term net x dy dir
        set half [expr {2 * $r + ($dir eq "down")}]
        set ty ""
        foreach track $net_tracks($net) {
            if {[lindex $track 3] == $half} {set ty [lindex $track 2]}
        }
        stub $x [expr {$top + $dy}] $top $bottom $ty $dir
    }
}

# Paint a net's tracks, with a via to its column where it has one, and return the
# lowest and highest track
proc draw_tracks {net} {
    global net_tracks net_column
    set low 1e9
    set high -1e9
    foreach track $net_tracks($net) {
        lassign $track x1 x2 ty
        paint_box metal3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
        set low [expr {min($low, $ty)}]
        set high [expr {max($high, $ty)}]
        if {[info exists net_column($net)]} {
            set cx $net_column($net)
            paint_box via3 [expr {$cx - 0.1}] [expr {$ty - 0.1}] [expr {$cx + 0.1}] [expr {$ty + 0.1}]
        }
    }
    return [list $low $high]
}

# Join a net's tracks by its column
proc draw_column {net low high} {
    global net_column
    set cx $net_column($net)
    paint_box metal4 [expr {$cx - 0.1}] [expr {$low - 0.15}] [expr {$cx + 0.1}] [expr {$high + 0.15}]
}
