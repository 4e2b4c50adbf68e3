# Capacitor DAC layout

# Transistors: name, type, width, length, drain, gate, source, body (um)
set transistors {
    M1   pmos  0.6   0.13  DRIVE9  D9     VDDA    VDDA
    M2   nmos  0.3   0.13  DRIVE9  D9     VSS     VSS
    M3   pmos  1.0   0.13  PLATE9  DRIVE9 VREF    VDDA
    M4   nmos  0.5   0.13  PLATE9  DRIVE9 VSS     VSS
    M5   pmos  0.3   0.13  DRIVE8  D8     VDDA    VDDA
    M6   nmos  0.15  0.13  DRIVE8  D8     VSS     VSS
    M7   pmos  0.5   0.13  PLATE8  DRIVE8 VREF    VDDA
    M8   nmos  0.3   0.13  PLATE8  DRIVE8 VSS     VSS
    M9   pmos  0.3   0.13  DRIVE7  D7     VDDA    VDDA
    M10  nmos  0.15  0.13  DRIVE7  D7     VSS     VSS
    M11  pmos  0.3   0.13  PLATE7  DRIVE7 VREF    VDDA
    M12  nmos  0.15  0.13  PLATE7  DRIVE7 VSS     VSS
    M13  pmos  0.3   0.13  DRIVE6  D6     VDDA    VDDA
    M14  nmos  0.15  0.13  DRIVE6  D6     VSS     VSS
    M15  pmos  0.3   0.13  PLATE6  DRIVE6 VREF    VDDA
    M16  nmos  0.15  0.13  PLATE6  DRIVE6 VSS     VSS
    M17  pmos  0.3   0.13  DRIVE5  D5     VDDA    VDDA
    M18  nmos  0.15  0.13  DRIVE5  D5     VSS     VSS
    M19  pmos  0.3   0.13  PLATE5  DRIVE5 VREF    VDDA
    M20  nmos  0.15  0.13  PLATE5  DRIVE5 VSS     VSS
    M21  pmos  0.3   0.13  DRIVE4  D4     VDDA    VDDA
    M22  nmos  0.15  0.13  DRIVE4  D4     VSS     VSS
    M23  pmos  0.3   0.13  PLATE4  DRIVE4 VREF    VDDA
    M24  nmos  0.15  0.13  PLATE4  DRIVE4 VSS     VSS
    M25  pmos  0.3   0.13  DRIVE3  D3     VDDA    VDDA
    M26  nmos  0.15  0.13  DRIVE3  D3     VSS     VSS
    M27  pmos  0.6   0.13  PLATE3  DRIVE3 VREF    VDDA
    M28  nmos  0.15  0.13  PLATE3  DRIVE3 VSS     VSS
    M29  pmos  0.3   0.13  DRIVE2  D2     VDDA    VDDA
    M30  nmos  0.15  0.13  DRIVE2  D2     VSS     VSS
    M31  pmos  0.6   0.13  PLATE2  DRIVE2 VREF    VDDA
    M32  nmos  0.15  0.13  PLATE2  DRIVE2 VSS     VSS
    M33  pmos  0.3   0.13  DRIVE1  D1     VDDA    VDDA
    M34  nmos  0.15  0.13  DRIVE1  D1     VSS     VSS
    M35  pmos  0.6   0.13  PLATE1  DRIVE1 VREF    VDDA
    M36  nmos  0.15  0.13  PLATE1  DRIVE1 VSS     VSS
    M37  pmos  0.3   0.13  DRIVE0  D0     VDDA    VDDA
    M38  nmos  0.15  0.13  DRIVE0  D0     VSS     VSS
    M39  pmos  0.6   0.13  PLATE0  DRIVE0 VREF    VDDA
    M40  nmos  0.15  0.13  PLATE0  DRIVE0 VSS     VSS
    M41  pmos  0.3   0.13  RST_N   RST    VDDA    VDDA
    M42  nmos  0.15  0.13  RST_N   RST    VSS     VSS
    M43  nmos  0.15  0.13  SUB     RST    SUBREF  VSS
    M44  pmos  0.3   0.13  SUBREF  RST_N  SUB     VDDA
}

# Driver rows, left to right: each bit's buffer and switch sit above each other
set rows {
    switches_p  VDDA  {M1 M3 M5 M7 M9 M11 M13 M15 M17 M19 M21 M23 M25 M27 M29 M31 M33 M35 M37 M39 TAP M41 M44}
    switches_n  VSS   {M2 M4 M6 M8 M10 M12 M14 M16 M18 M20 M22 M24 M26 M28 M30 M32 M34 M36 M38 M40 TAP M42 M43}
}

# Main array, bits of the 63 units from the top row down. Every bit is common-centroid
# about the centre unit, and bits 6 to 4 sit inside. Bits 9, 8 and 7 hold the edge places
# in proportion to their unit counts, because an edge unit sees the ring instead of a bar.
set main_map {
    8 9 8 9 7 9 8 9 9
    9 9 8 9 7 9 8 9 9
    8 9 9 6 6 8 9 9 9
    7 8 7 5 4 5 7 8 7
    9 9 9 8 6 6 9 9 8
    9 9 8 9 7 9 8 9 9
    9 9 8 9 7 9 8 9 8
}

# Sub array from the top row down, T the termination unit on VSS
set sub_map {
    2 3 3 2
    3 1 0 3
    3 T 1 3
    2 3 3 2
}

# Unit and bridge plates (um). The bridge is (16 Cu + sub-node parasitic) / 15, from the
# dac_dnl bench of both sides on the extraction.
set unit_size    4.0
set bridge_w     4.22
set bridge_l     4.22

# Grid and spacing rules used by the wiring (um)
set pitch        7.0
set line_pitch   0.5
set gap          0.7
set tap_pitch    12.0
set track_pitch  0.5
set column_pitch 0.6
set channel_edge 1.3

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
start_cells $root dac_cells

puts "dac: drawing device cells"
units microns

# Column and row centres (um). The main ring's right column stands further out, to make
# room for the top-plate strap, and is the sub array's left ring column too. The sub
# array's right ring column stands out as well, for the sub node's strap and drop.
set main_xs {}
for {set c 0} {$c < 10} {incr c} {lappend main_xs [expr {$c * $pitch}]}
set shared_x [expr {9 * $pitch + 8.5}]
lappend main_xs $shared_x
set sub_xs [list $shared_x]
for {set c 1} {$c <= 4} {incr c} {lappend sub_xs [expr {$shared_x + $c * $pitch}]}
set sub_right [expr {[lindex $sub_xs 4] + 10.5}]
lappend sub_xs $sub_right
set top_strap [expr {[lindex $main_xs 9] + 4.0}]
set bar_left [expr {[lindex $main_xs 1] - 3.5}]
set bar_right [expr {$top_strap + 1.0}]
set sub_strap [expr {[lindex $sub_xs 4] + 4.6}]
set sub_bar_left [expr {[lindex $sub_xs 1] - 3.5}]
set sub_bar_right [expr {$sub_strap + 1.0}]
set bridge_x [lindex $sub_xs 4]
set bridge_y [expr {6 * $pitch}]
set main_line_top [expr {8 * $pitch + 2.0}]
set sub_line_top [expr {5 * $pitch + 2.0}]
set top_bar_y [expr {8 * $pitch + 6.0}]

foreach {name type w l d g s b} $transistors {
    set device($name) [list $type $w $l 1 $d $g $s $b]
}
set unit_cell [string map {. p} "cmim_w${unit_size}_l${unit_size}"]
set bridge_cell [string map {. p} "cmim_w${bridge_w}_l${bridge_l}"]
make_cell $unit_cell cap_cmim [list w $unit_size l $unit_size doports 0]
make_cell $bridge_cell cap_cmim [list w $bridge_w l $bridge_l doports 0]
make_tap ntap ntap
make_tap ptap ptap

# Units: x, y, net of the bottom plate, kind and, for an active unit, its line's x
set units {}
proc add_unit {x y net kind {line ""}} {
    global units
    lappend units [list $x $y $net $kind $line]
}
for {set c 0} {$c <= 10} {incr c} {
    for {set r 0} {$r <= 8} {incr r} {
        if {$c == 0 || $c == 10 || $r == 0 || $r == 8} {
            add_unit [lindex $main_xs $c] [expr {$r * $pitch}] VSS ring
        }
    }
}
set index 0
foreach bit $main_map {
    set c [expr {1 + $index % 9}]
    set r [expr {7 - $index / 9}]
    set x [lindex $main_xs $c]
    add_unit $x [expr {$r * $pitch}] PLATE$bit main [expr {$x + ($r - 4) * $line_pitch}]
    incr index
}
for {set c 1} {$c <= 5} {incr c} {
    for {set r 0} {$r <= 7} {incr r} {
        if {$c == 5 || $r == 0 || $r == 7} {add_unit [lindex $sub_xs $c] [expr {$r * $pitch}] VSS ring}
    }
}
set index 0
foreach bit $sub_map {
    set c [expr {1 + $index % 4}]
    set r [expr {4 - $index / 4}]
    set x [lindex $sub_xs $c]
    add_unit $x [expr {$r * $pitch}] [expr {$bit eq "T" ? "VSS" : "PLATE$bit"}] sub [expr {$x + ($r - 2.5) * $line_pitch}]
    incr index
}
for {set c 1} {$c <= 4} {incr c} {
    add_unit [lindex $sub_xs $c] [expr {5 * $pitch}] VSS inner
    if {$c < 4} {add_unit [lindex $sub_xs $c] [expr {6 * $pitch}] VSS inner}
}
add_unit $bridge_x $bridge_y SUB bridge

# Every active unit has a line of its own under its column, from the channel up to a
# height shared by every line of its array, so that each line passes the same gaps.
# A VSS line at each side of a column's lines gives the outer lines the same neighbours.
set columns {}
set dummy_lines {}
foreach unit $units {
    lassign $unit x y net kind line
    if {$kind eq "main"} {set top $main_line_top} elseif {$kind eq "sub"} {set top $sub_line_top} else continue
    set landing($net,[format %.3f $line]) $top
}
foreach x [lrange $main_xs 1 9] {lappend dummy_lines [list [expr {$x - 2.0}] $main_line_top] [list [expr {$x + 2.0}] $main_line_top]}
foreach x [lrange $sub_xs 1 4] {lappend dummy_lines [list [expr {$x - 1.25}] $sub_line_top] [list [expr {$x + 1.25}] $sub_line_top]}
set landing(VSS,[format %.3f 0.0]) 3.5
set landing(SUB,[format %.3f $sub_strap]) -4.2
foreach key [array names landing] {
    lassign [split $key ,] net x
    lappend net_landing($net) $x
    lappend columns $x
}
foreach line $dummy_lines {lappend columns [lindex $line 0]}

# Each row ends where its last members, the sub node's reset switch, come under the sub
# node's drop, so that SUB needs no long track beside the bottom-plate tracks
puts "dac: placing rows"
set r 0
foreach {row body members} $rows {
    set row_instances($r) {}
    set row_terms($r) {}
    set width [lindex [place_run $r $body $members 0.0] 0]
    set row_instances($r) {}
    set row_terms($r) {}
    place_run $r $body $members [expr {$sub_strap + 1.5 - $width}]
    measure_row $r
    set row_body($r) $body
    incr r
}
set row_count $r

for {set r 0} {$r < $row_count} {incr r} {
    foreach term $row_terms($r) {
        lassign $term net x dy dir
        set half [expr {2 * $r + ($dir eq "down")}]
        lappend half_terms($half,$net) $x
        if {![info exists net_halves($net)] || $half ni $net_halves($net)} {lappend net_halves($net) $half}
        lappend net_xs($net) $x
    }
}
foreach net [array names net_landing] {
    if {![info exists half_terms(0,$net)]} {set half_terms(0,$net) {}}
    if {![info exists net_halves($net)] || 0 ni $net_halves($net)} {lappend net_halves($net) 0}
}
# SUB takes its column first, with the places beside it kept free, because any bottom-plate
# column there would couple into the sub node and weigh on that bit
set guarded SUB
foreach net [concat $guarded [lsort [lsearch -all -inline -not -exact [array names net_halves] $guarded]]] {
    if {[llength $net_halves($net)] < 2} continue
    set xs [lsort -real $net_xs($net)]
    set target [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $column_pitch) * $column_pitch}]
    for {set k 0} {1} {incr k} {
        set candidate [expr {$target + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $column_pitch}]
        if {[free_column $candidate]} break
    }
    set net_column($net) $candidate
    lappend columns $candidate
    if {$net in $guarded} {
        foreach k {-3 -2 -1 1 2 3} {lappend columns [expr {$candidate + $k * $column_pitch}]}
    }
}

# Pack each half's nets onto tracks
set half_count [expr {2 * $row_count}]
for {set half 0} {$half < $half_count} {incr half} {
    set used {}
    set half_tracks($half) {}
    foreach key [lsort [array names half_terms $half,*]] {
        set net [lindex [split $key ,] 1]
        set xs $half_terms($key)
        if {[info exists net_column($net)]} {lappend xs $net_column($net)}
        if {$half == 0 && [info exists net_landing($net)]} {set xs [concat $xs $net_landing($net)]}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 1.0)}]
        set track 0
        while {$track < [llength $used] && ![fits [lindex $used $track] $x1 $x2]} {incr track}
        if {$track == [llength $used]} {lappend used {}}
        lset used $track [concat [lindex $used $track] [list [list $x1 $x2]]]
        lappend half_tracks($half) [list $net $x1 $x2 $track]
    }
    set half_depth($half) [llength $used]
}

# Stack channels and rows downwards
stack_rows -7.0

puts "dac: drawing"
load dac -force
box 0 0 0 0

# Capacitor units and the vias from each active unit's plate down to its line
foreach unit $units {
    lassign $unit x y net kind line
    if {$kind eq "bridge"} continue
    getcell $unit_cell child 0 0 parent [um $x] [um $y]
    if {$kind in {main sub}} {
        paint_box via4 [expr {$line - 0.1}] [expr {$y - 2.45}] [expr {$line + 0.1}] [expr {$y - 2.25}]
    }
}

# Dummy units: join both plates outside the arrays, away from the active units. The
# shared ring column has no room outside, so its top plates are chained to those of the
# corners, which join their bottom plates.
foreach unit $units {
    lassign $unit x y net kind
    if {$kind ne "ring" || $x == $shared_x && $y > 0 && $y < 8 * $pitch} continue
    set top_row [expr {$x <= $shared_x ? 8 * $pitch : 7 * $pitch}]
    if {$y == $top_row} {set dir {0 1}} elseif {$y == 0} {set dir {0 -1}} elseif {$x == 0} {set dir {-1 0}} else {set dir {1 0}}
    lassign $dir dx dy
    if {$dx == 0} {
        paint_box metal5 [expr {$x - 0.62}] [expr {$y + $dy * 2.5}] [expr {$x + 0.62}] [expr {$y + $dy * 3.86}]
        paint_box metal6 [expr {$x - 0.82}] [expr {$y + $dy * 1.7}] [expr {$x + 0.82}] [expr {$y + $dy * 4.13}]
        paint_box via5 [expr {$x - 0.31}] [expr {$y + $dy * 3.5 - 0.31}] [expr {$x + 0.31}] [expr {$y + $dy * 3.5 + 0.31}]
    } else {
        paint_box metal5 [expr {$x + $dx * 2.5}] [expr {$y - 0.62}] [expr {$x + $dx * 3.86}] [expr {$y + 0.62}]
        paint_box metal6 [expr {$x + $dx * 1.7}] [expr {$y - 0.82}] [expr {$x + $dx * 4.13}] [expr {$y + 0.82}]
        paint_box via5 [expr {$x + $dx * 3.5 - 0.31}] [expr {$y - 0.31}] [expr {$x + $dx * 3.5 + 0.31}] [expr {$y + 0.31}]
    }
}
for {set r 0} {$r < 8} {incr r} {
    set y [expr {$r * $pitch}]
    paint_box metal6 [expr {$shared_x - 0.82}] [expr {$y + 1.7}] [expr {$shared_x + 0.82}] [expr {$y + $pitch - 1.7}]
}

# Bottom plates of neighbouring dummies joined in M5
foreach unit $units {
    lassign $unit x y net kind
    if {$kind ni {ring inner}} continue
    set right ""
    set up ""
    foreach other $units {
        lassign $other ox oy
        if {$oy == $y && $ox > $x && ($right eq "" || $ox < [lindex $right 0])} {set right $other}
        if {$ox == $x && $oy > $y && ($up eq "" || $oy < [lindex $up 1])} {set up $other}
    }
    if {$right ne "" && [lindex $right 3] in {ring inner}} {
        paint_box metal5 [expr {$x + 2.5}] [expr {$y - 0.5}] [expr {[lindex $right 0] - 2.5}] [expr {$y + 0.5}]
    }
    if {$up ne "" && [lindex $up 3] in {ring inner}} {
        paint_box metal5 [expr {$x - 0.5}] [expr {$y + 2.5}] [expr {$x + 0.5}] [expr {[lindex $up 1] - 2.5}]
    }
}
paint_box via4 -0.1 3.4 0.1 3.6

# Main top plate: a TM1 bar over each row, joined by a TM2 strap at the right end. The ring
# rows carry VSS bars of the same shape, so that the edge rows see a bar beside them.
for {set r 0} {$r <= 8} {incr r} {
    set y [expr {$r * $pitch}]
    paint_box metal6 $bar_left [expr {$y - 1.8}] $bar_right [expr {$y + 1.8}]
    if {$r > 0 && $r < 8} {
        paint_box via6 [expr {$top_strap - 0.95}] [expr {$y - 0.95}] [expr {$top_strap + 0.95}] [expr {$y + 0.95}]
    }
}
paint_box metal7 [expr {$top_strap - 1.0}] [expr {$pitch - 1.0}] [expr {$top_strap + 1.0}] [expr {$top_bar_y + 1.0}]
paint_box metal7 [expr {$top_strap - 1.0}] [expr {$top_bar_y - 1.0}] [expr {$bridge_x + 1.0}] [expr {$top_bar_y + 1.0}]

# Sub node: a TM1 bar over each sub row, joined by a TM2 strap in the right-hand gap,
# which also drops the node to its switch below the array. The dummy rows above carry
# VSS bars joined to the shared ring column.
for {set r 1} {$r <= 4} {incr r} {
    set y [expr {$r * $pitch}]
    paint_box metal6 $sub_bar_left [expr {$y - 1.8}] $sub_bar_right [expr {$y + 1.8}]
    paint_box via6 [expr {$sub_strap - 0.95}] [expr {$y - 0.95}] [expr {$sub_strap + 0.95}] [expr {$y + 0.95}]
}
paint_box metal6 $shared_x [expr {5 * $pitch - 1.8}] [expr {[lindex $sub_xs 4] + 1.8}] [expr {5 * $pitch + 1.8}]
paint_box metal6 $shared_x [expr {6 * $pitch - 1.8}] [expr {[lindex $sub_xs 3] + 1.8}] [expr {6 * $pitch + 1.8}]
paint_box metal7 [expr {$sub_strap - 1.0}] -2.0 [expr {$sub_strap + 1.0}] [expr {$bridge_y + 1.7}]
paint_box metal6 [expr {$sub_strap - 1.0}] -3.3 [expr {$sub_strap + 1.0}] 0.3
paint_box via6 [expr {$sub_strap - 0.95}] -1.65 [expr {$sub_strap + 0.95}] 0.25
paint_box metal5 [expr {$sub_strap - 0.62}] -4.6 [expr {$sub_strap + 0.62}] -2.0
paint_box via5 [expr {$sub_strap - 0.31}] -2.91 [expr {$sub_strap + 0.31}] -2.29
paint_box via4 [expr {$sub_strap - 0.1}] -4.3 [expr {$sub_strap + 0.1}] -4.1

# Bridge in the sub array's ring: top plate up to the TOP bar, bottom plate across to the
# sub node's strap
getcell $bridge_cell child 0 0 parent [um $bridge_x] [um $bridge_y]
paint_box via6 [expr {$bridge_x - 0.95}] [expr {$bridge_y - 0.95}] [expr {$bridge_x + 0.95}] [expr {$bridge_y + 0.95}]
paint_box metal7 [expr {$bridge_x - 1.0}] [expr {$bridge_y - 1.0}] [expr {$bridge_x + 1.0}] [expr {$top_bar_y + 1.0}]
paint_box metal5 [expr {$bridge_x + $bridge_w / 2}] [expr {$bridge_y - 1.62}] [expr {$sub_strap + 0.62}] [expr {$bridge_y - 0.38}]
paint_box via5 [expr {$sub_strap - 0.31}] [expr {$bridge_y - 1.31}] [expr {$sub_strap + 0.31}] [expr {$bridge_y - 0.69}]
paint_box metal6 [expr {$sub_strap - 1.0}] [expr {$bridge_y - 1.7}] [expr {$sub_strap + 1.0}] [expr {$bridge_y + 1.7}]
paint_box via6 [expr {$sub_strap - 0.95}] [expr {$bridge_y - 0.25}] [expr {$sub_strap + 0.95}] [expr {$bridge_y + 1.65}]

# Dummy lines, joined to the plates of the ring row below the array
foreach line $dummy_lines {
    lassign $line x top
    paint_box metal4 [expr {$x - 0.1}] -3.0 [expr {$x + 0.1}] [expr {$top + 0.15}]
    paint_box via4 [expr {$x - 0.1}] -2.45 [expr {$x + 0.1}] -2.25
}

# Devices, taps and the well
for {set r 0} {$r < $row_count} {incr r} {
    draw_row $r
    if {$row_body($r) ne "VSS"} {
        paint_box nwell [expr {$row_left($r) - 0.6}] [expr {$row_bottom($r) - 0.6}] [expr {$row_right($r) + 0.6}] [expr {$row_top($r) + 0.6}]
    }
}

# Tracks, joining columns and the lines that land from the arrays
foreach net [array names net_tracks] {
    set span [draw_tracks $net]
    if {[info exists net_landing($net)]} {
        foreach track $net_tracks($net) {
            lassign $track x1 x2 ty half
            if {$half != 0} continue
            foreach cx $net_landing($net) {
                paint_box via3 [expr {$cx - 0.1}] [expr {$ty - 0.1}] [expr {$cx + 0.1}] [expr {$ty + 0.1}]
                paint_box metal4 [expr {$cx - 0.1}] [expr {$ty - 0.15}] [expr {$cx + 0.1}] [expr {$landing($net,$cx) + 0.15}]
            }
        }
    }
    if {[info exists net_column($net)]} {
        draw_column $net {*}$span
    }
}

# Labels on the ports and on the nets that benches probe
set ports {D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 RST SUBREF VREF VDDA VSS}
set probed {SUB RST_N DRIVE9 DRIVE8 DRIVE7 DRIVE6 DRIVE5 DRIVE4 DRIVE3 DRIVE2 DRIVE1 DRIVE0
            PLATE9 PLATE8 PLATE7 PLATE6 PLATE5 PLATE4 PLATE3 PLATE2 PLATE1 PLATE0}
label_nets [concat $ports $probed] $ports
set label_x [expr {($top_strap + $bridge_x) / 2}]
box [um $label_x] [um $top_bar_y] [um $label_x] [um $top_bar_y]
label TOP c metal7
port make

select top cell
set bounds [box values]
puts "dac: [format {%.1f x %.1f um} [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]"
set gds [file join $root build gds dac.gds]
gds write $gds
puts "dac: wrote $gds"
quit -noprompt
