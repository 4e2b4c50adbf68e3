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
    switches_p  VDDA  {M1 M3 M5 M7 M9 M11 M13 M15 M17 M19 M21 M23 M25 M27 M29 M31 M33 M35 M37 M39 M41 M44}
    switches_n  VSS   {M2 M4 M6 M8 M10 M12 M14 M16 M18 M20 M22 M24 M26 M28 M30 M32 M34 M36 M38 M40 M42 M43}
}

# Main array, bits of the 63 units from the top row down. Every bit is common-centroid
# about the array's centre, except for the few units that the bottom row can hold. D is
# a dummy like those of the ring, and joins the ring above it.
set main_map {
    D 5 7 8 8 7 5 4
    9 9 9 9 9 9 9 9
    9 8 9 8 8 9 8 9
    8 7 6 9 9 6 7 8
    8 7 6 9 9 6 7 8
    9 8 9 8 8 9 8 9
    9 9 9 9 9 9 9 9
    9 8 7 9 9 7 8 9
}

# Sub array from the top row down, T the termination unit on VSS
set sub_map {
    2 3 3 2
    3 1 0 3
    3 T 1 3
    2 3 3 2
}

# Unit and bridge plates (um). The bridge is (16 Cu + sub-node parasitic) / 15.
set unit_size    4.0
set bridge_size  4.21

# Bottom-plate lines under each column, offset from its centre (um)
set line_offset {9 -1.5 8 -0.9 7 -0.3 6 0.3 5 0.9 4 1.5 3 -1.2 2 -0.6 1 0.0 0 0.6 T 1.2}

# Grid and spacing rules used by the wiring (um)
set pitch        7.0
set gap          0.7
set tap_pitch    12.0
set track_pitch  0.5
set column_pitch 0.6
set channel_edge 1.3
set strap_gap    2.8

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
start_cells $root dac_cells

puts "dac: drawing device cells"
units microns

# The top-plate strap runs in a wider gap between the middle columns, to keep it
# off the bottom plates beside it
proc column_x {c} {
    global pitch strap_gap
    return [expr {$c * $pitch + ($c >= 5 ? $strap_gap : 0.0)}]
}
set top_strap [expr {4.5 * $pitch + $strap_gap / 2}]
set sub_spine [expr {[column_x 10] + 0.5}]

foreach {name type w l d g s b} $transistors {
    set device($name) [list $type $w $l 1 $d $g $s $b]
}
set unit_cell [string map {. p} "cmim_w${unit_size}_l${unit_size}"]
set bridge_cell [string map {. p} "cmim_w${bridge_size}_l${bridge_size}"]
make_cell $unit_cell cap_cmim [list w $unit_size l $unit_size doports 0]
make_cell $bridge_cell cap_cmim [list w $bridge_size l $bridge_size doports 0]
make_tap ntap ntap
make_tap ptap ptap

# Units: column, row, net of the bottom plate and kind
set units {}
for {set c 0} {$c < 10} {incr c} {
    for {set r 0} {$r < 10} {incr r} {
        if {$c == 0 || $c == 9 || $r == 0 || $r == 9} {lappend units [list $c $r VSS ring]}
    }
}
set index 0
foreach bit $main_map {
    set c [expr {1 + $index % 8}]
    set r [expr {8 - $index / 8}]
    if {$bit eq "D"} {
        lappend units [list $c $r VSS inner]
    } else {
        lappend units [list $c $r PLATE$bit main]
    }
    incr index
}
set index 0
foreach bit $sub_map {
    set c [expr {11 + $index % 4}]
    set r [expr {4 - $index / 4}]
    lappend units [list $c $r [expr {$bit eq "T" ? "VSS" : "PLATE$bit"}] sub]
    incr index
}

puts "dac: placing rows"
set r 0
foreach {row body members} $rows {
    set row_instances($r) {}
    set row_terms($r) {}
    place_run $r $body $members 2.0
    measure_row $r
    set row_body($r) $body
    incr r
}
set row_count $r

# Bottom-plate lines come down from the arrays and land on their net's track above
# the first row. Every other net joins its tracks with one M4 column of its own.
set columns {}
foreach unit $units {
    lassign $unit c r net kind
    if {$kind ni {main sub}} continue
    set bit [expr {$net eq "VSS" ? "T" : [string range $net 5 end]}]
    set x [expr {[column_x $c] + [dict get $line_offset $bit]}]
    set key $net,[format %.3f $x]
    set y [expr {$r * $pitch - 3.2}]
    if {![info exists landing($key)] || $landing($key) < $y} {set landing($key) $y}
}
set landing(VSS,[format %.3f 0.0]) 3.5
set landing(SUB,[format %.3f $sub_spine]) 0.6
foreach key [array names landing] {
    lassign [split $key ,] net x
    lappend net_landing($net) $x
    lappend columns $x
}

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
foreach net [lsort [array names net_halves]] {
    if {[llength $net_halves($net)] < 2} continue
    set xs [lsort -real $net_xs($net)]
    set target [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $column_pitch) * $column_pitch}]
    for {set k 0} {1} {incr k} {
        set candidate [expr {$target + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $column_pitch}]
        if {[free_column $candidate]} break
    }
    set net_column($net) $candidate
    lappend columns $candidate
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

# Capacitor units, their bottom-plate tabs and the dummy ring
foreach unit $units {
    lassign $unit c r net kind
    set cx [column_x $c]
    set cy [expr {$r * $pitch}]
    getcell $unit_cell child 0 0 parent [um $cx] [um $cy]
    switch $kind {
        main - sub {
            set bit [expr {$net eq "VSS" ? "T" : [string range $net 5 end]}]
            set x [expr {$cx + [dict get $line_offset $bit]}]
            paint_box metal5 [expr {$x - 0.3}] [expr {$cy - 3.45}] [expr {$x + 0.3}] [expr {$cy - 2.5}]
            paint_box via4 [expr {$x - 0.1}] [expr {$cy - 3.3}] [expr {$x + 0.1}] [expr {$cy - 3.1}]
        }
        inner {
            # Join both plates to those of the ring unit above
            paint_box metal5 [expr {$cx - 0.5}] [expr {$cy + 2.5}] [expr {$cx + 0.5}] [expr {$cy + $pitch - 2.5}]
            paint_box metal6 [expr {$cx - 0.82}] [expr {$cy + 1.7}] [expr {$cx + 0.82}] [expr {$cy + $pitch - 1.7}]
        }
        ring {
            # Join both plates outside the ring, away from the active units
            if {$r == 9} {set dir {0 1}} elseif {$r == 0} {set dir {0 -1}} elseif {$c == 0} {set dir {-1 0}} else {set dir {1 0}}
            lassign $dir dx dy
            set along [list 2.5 3.86 1.7 4.13]
            lassign $along m1 m2 t1 t2
            if {$dx == 0} {
                paint_box metal5 [expr {$cx - 0.62}] [expr {$cy + $dy * $m1}] [expr {$cx + 0.62}] [expr {$cy + $dy * $m2}]
                paint_box metal6 [expr {$cx - 0.82}] [expr {$cy + $dy * $t1}] [expr {$cx + 0.82}] [expr {$cy + $dy * $t2}]
                paint_box via5 [expr {$cx - 0.31}] [expr {$cy + $dy * 3.5 - 0.31}] [expr {$cx + 0.31}] [expr {$cy + $dy * 3.5 + 0.31}]
            } else {
                paint_box metal5 [expr {$cx + $dx * $m1}] [expr {$cy - 0.62}] [expr {$cx + $dx * $m2}] [expr {$cy + 0.62}]
                paint_box metal6 [expr {$cx + $dx * $t1}] [expr {$cy - 0.82}] [expr {$cx + $dx * $t2}] [expr {$cy + 0.82}]
                paint_box via5 [expr {$cx + $dx * 3.5 - 0.31}] [expr {$cy - 0.31}] [expr {$cx + $dx * 3.5 + 0.31}] [expr {$cy + 0.31}]
            }
        }
    }
}

# Ring plates joined in M5, except under the top-plate strap
for {set k 0} {$k < 9} {incr k} {
    set x [column_x $k]
    set next [column_x [expr {$k + 1}]]
    foreach y [list 0.0 [expr {9 * $pitch}]] {
        if {$y > 0 && $k == 4} continue
        paint_box metal5 [expr {$x + 2.5}] [expr {$y - 0.5}] [expr {$next - 2.5}] [expr {$y + 0.5}]
    }
    set y [expr {$k * $pitch}]
    foreach cx [list 0.0 [column_x 9]] {
        paint_box metal5 [expr {$cx - 0.5}] [expr {$y + 2.5}] [expr {$cx + 0.5}] [expr {$y + $pitch - 2.5}]
    }
}
paint_box via4 -0.1 3.4 0.1 3.6

# Main top plate: a TM1 bar over each row of units, joined by a TM2 strap in the middle.
# Each bar runs half a gap past its end units, so that they see the same TM1 as the rest.
for {set r 1} {$r <= 8} {incr r} {
    set y [expr {$r * $pitch}]
    set cs [lmap unit $units {expr {[lindex $unit 1] == $r && [lindex $unit 3] eq "main" ? [lindex $unit 0] : [continue]}}]
    set x1 [expr {[column_x [tcl::mathfunc::min {*}$cs]] - 3.5}]
    set x2 [expr {[column_x [tcl::mathfunc::max {*}$cs]] + 3.5}]
    paint_box metal6 $x1 [expr {$y - 1.8}] $x2 [expr {$y + 1.8}]
    paint_box via6 [expr {$top_strap - 0.95}] [expr {$y - 0.95}] [expr {$top_strap + 0.95}] [expr {$y + 0.95}]
}
set top_bar [expr {10 * $pitch - 1.0}]
set bridge_x [column_x 11]
set bridge_y [expr {5 * $pitch}]
paint_box metal7 [expr {$top_strap - 1.0}] [expr {$pitch - 1.0}] [expr {$top_strap + 1.0}] [expr {$top_bar + 1.0}]
paint_box metal7 [expr {$top_strap - 1.0}] [expr {$top_bar - 1.0}] [expr {$bridge_x + 1.0}] [expr {$top_bar + 1.0}]
paint_box metal7 [expr {$bridge_x - 1.0}] [expr {$bridge_y + 3.2}] [expr {$bridge_x + 1.0}] [expr {$top_bar + 1.0}]

# Bridge: top plate up to the TM2 strap, bottom plate across to the sub node's spine
getcell $bridge_cell child 0 0 parent [um $bridge_x] [um $bridge_y]
set half_bridge [expr {$bridge_size / 2 + 0.6}]
paint_box metal6 [expr {$bridge_x - 1.0}] [expr {$bridge_y + 1.5}] [expr {$bridge_x + 1.0}] [expr {$bridge_y + 5.2}]
paint_box via6 [expr {$bridge_x - 0.95}] [expr {$bridge_y + 3.25}] [expr {$bridge_x + 0.95}] [expr {$bridge_y + 5.15}]
paint_box metal5 [expr {$sub_spine - 0.62}] [expr {$bridge_y - 0.62}] [expr {$bridge_x - $half_bridge + 0.1}] [expr {$bridge_y + 0.62}]
paint_box via5 [expr {$sub_spine - 0.31}] [expr {$bridge_y - 0.31}] [expr {$sub_spine + 0.31}] [expr {$bridge_y + 0.31}]

# Sub node: a TM1 comb over the sub array, down to M4 at its foot
paint_box metal6 [expr {$sub_spine - 1.0}] 1.37 [expr {$sub_spine + 1.0}] [expr {$bridge_y + 1.0}]
for {set r 1} {$r <= 4} {incr r} {
    set y [expr {$r * $pitch}]
    paint_box metal6 [expr {$sub_spine - 1.0}] [expr {$y - 1.8}] [expr {[column_x 14] + 1.8}] [expr {$y + 1.8}]
}
paint_box metal5 [expr {$sub_spine - 0.62}] 0.3 [expr {$sub_spine + 0.62}] 2.62
paint_box via5 [expr {$sub_spine - 0.31}] 1.69 [expr {$sub_spine + 0.31}] 2.31
paint_box via4 [expr {$sub_spine - 0.1}] 0.5 [expr {$sub_spine + 0.1}] 0.7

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
box [um [expr {($top_strap + $bridge_x) / 2}]] [um $top_bar] [um [expr {($top_strap + $bridge_x) / 2}]] [um $top_bar]
label TOP c metal7
port make

select top cell
set bounds [box values]
puts "dac: [format {%.1f x %.1f um} [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]"
set gds [file join $root build gds dac.gds]
gds write $gds
puts "dac: wrote $gds"
quit -noprompt
