# Sampler layout

# Transistors: name, type, width, length, drain, gate, source, body (um). Drain and
# source are given as drawn, left to right, so that neighbours face on a shared net.
set transistors {
    M1   pmos  0.6   0.13  HOLD         SAMPLE     VDDA         VDDA
    M2   nmos  0.3   0.13  HOLD         SAMPLE     VSS          VSS
    M3   pmos  0.3   0.13  VDDA         HOLD       TRACK        VDDA
    M4   nmos  0.15  0.13  VSS          HOLD       TRACK        VSS
    M5   pmos  0.3   0.13  HOLD_LATE    TRACK      VDDA         VDDA
    M6   nmos  0.15  0.13  HOLD_LATE    TRACK      net1         VSS
    M21  nmos  0.15  2     net1         VDDA       VSS          VSS
    M7   pmos  0.5   0.13  VDDA         GATE       BOOST_TOP    BOOST_TOP
    M8   nmos  0.3   0.13  VSS          HOLD_LATE  BOOST_BOTTOM VSS
    M9   pmos  0.5   0.13  BOOST_TOP    PGATE      GATE         BOOST_TOP
    M10  pmos  0.3   0.13  VDDA         TRACK      PGATE        VDDA
    M11  nmos  0.15  0.13  BOOST_BOTTOM GATE       PGATE        VSS
    M12  nmos  0.15  0.13  PGATE        TRACK      BOOST_BOTTOM VSS
    M13  nmos  0.5   0.13  BOOST_BOTTOM GATE       VIN          VSS
    M14  nmos  0.5   0.13  GATE_LOW     VDDA       GATE         VSS
    M15  nmos  0.5   0.13  VSS          HOLD       GATE_LOW     VSS
    M16  nmos  0.3   0.13  VIN          GATE       MID          VSS
    M17  nmos  0.15  0.13  MID          GATE       STACK1       VSS
    M18  nmos  0.15  0.13  STACK1       GATE       STACK2       VSS
    M19  nmos  0.15  0.13  STACK2       GATE       VOUT         VSS
    M20  nmos  0.15  0.13  MID          HOLD_LATE  VCM          VSS
    M22  nmos  0.15  0.13  STACK1       HOLD_LATE  STACK1       VSS
    M23  nmos  0.15  0.13  STACK2       HOLD_LATE  STACK2       VSS
}

# Rows from the top, each a list of wells: body, then members left to right. The boosted
# PMOS devices sit in a well of their own on BOOST_TOP, the only well off VDDA. The
# switches next to the top plate close the NMOS row, away from the clock and boost nets.
set rows {
    pmos  {VDDA {M1 M3 M5 M10} BOOST_TOP {M7 M9}}
    nmos  {VSS {M2 M4 M6 M21 M8 M12 M11 M13 M15 M14 M16 M20 M17 M22 M18 M23 M19}}
}

# First device of the top-plate side. No column runs past it, and only these nets run
# beside its drains and sources.
set quiet_from M17
set quiet_nets {VIN MID VCM STACK1 STACK2 VOUT VSS}

# Pairs of nets kept off neighbouring tracks. GATE falls by up to 2 V at the sampling
# edge, while only the long M21 holds HOLD_LATE low, so a track beside GATE pulls
# HOLD_LATE below VSS.
set apart {GATE HOLD_LATE}

# Boost capacitor above the rows, as far right as the top-plate side allows (um)
set boost_size 16.3

# Ports, and the inner nets that benches probe
set ports {VIN VOUT SAMPLE VCM VDDA VSS}
set probed {BOOST_TOP BOOST_BOTTOM GATE GATE_LOW PGATE MID STACK1 STACK2 HOLD TRACK HOLD_LATE}

# Spacing rules used by the wiring (um). Wells on different nets need 1.8 um of
# p-well between them, and each well overlaps its devices by 0.6 um.
set gap          0.7
set well_gap     3.2
set tap_pitch    12.0
set track_pitch  0.5
set column_pitch 0.6
set channel_edge 1.3

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
start_cells $root sampler_cells

puts "sampler: drawing device cells"
units microns

foreach {name type w l d g s b} $transistors {
    set device($name) [list $type $w $l 1 $d $g $s $b]
}
set boost_cell [string map {. p} "cmim_w${boost_size}_l${boost_size}"]
make_cell $boost_cell cap_cmim [list w $boost_size l $boost_size doports 0]
make_tap ntap ntap
make_tap ptap ptap

puts "sampler: placing rows"
set r 0
foreach {row wells} $rows {
    set row_instances($r) {}
    set row_terms($r) {}
    set row_wells($r) {}
    set x 2.0
    foreach {body members} $wells {
        set first [llength $row_instances($r)]
        lassign [place_run $r $body $members $x] x starts
        if {[dict exists $starts $quiet_from]} {set quiet_x [expr {[dict get $starts $quiet_from] - $gap / 2}]}
        if {$body ne "VSS"} {
            set left 1e9
            set right -1e9
            foreach instance [lrange $row_instances($r) $first end] {
                lassign $instance cell origin
                set left [expr {min($left, $origin + [lindex $cellinfo($cell) 0])}]
                set right [expr {max($right, $origin + [lindex $cellinfo($cell) 2])}]
            }
            lappend row_wells($r) [list [expr {$left - 0.6}] [expr {$right + 0.6}]]
            set x [expr {$x - $gap + $well_gap}]
        }
    }
    measure_row $r
    incr r
}
set row_count $r

# Boost capacitor: the top plate comes down at its centre, the bottom plate at a tab
# beside its left edge, each onto an M4 column of its own
lassign $cellinfo($boost_cell) cap_x1 cap_y1 cap_x2 cap_y2
set cap_center [expr {$quiet_x - 1.0 - $cap_x2}]
set cap_tab [expr {$cap_center + $cap_x1 - 1.2}]
set net_column(BOOST_TOP) $cap_center
set net_column(BOOST_BOTTOM) $cap_tab
set columns [list $cap_center $cap_tab]
if {$cap_tab < 1.0} {error "the boost capacitor does not fit left of the top-plate side"}

# Nets in two or more halves get an M4 column, left of the top-plate side, where
# their tracks come out shortest
proc track_length {net x} {
    global net_halves half_terms
    set length 0.0
    foreach half $net_halves($net) {
        set xs [concat $half_terms($half,$net) $x]
        set length [expr {$length + [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    }
    return $length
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
foreach net [lsort [array names net_halves]] {
    if {[info exists net_column($net)] || [llength $net_halves($net)] < 2} continue
    set best [lindex [lsort -real -index 1 [lmap x $net_xs($net) {list $x [track_length $net $x]}]] 0 0]
    set target [expr {min(round($best / $column_pitch) * $column_pitch, $quiet_x - $column_pitch)}]
    for {set k 0} {1} {incr k} {
        set candidate [expr {$target + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $column_pitch}]
        if {$candidate < $quiet_x - 0.5 && [free_column $candidate]} break
    }
    set net_column($net) $candidate
    lappend columns $candidate
}

# Pack each half's nets onto tracks, with no partner of a net on a neighbouring track
proc clear_of {used track net x1 x2} {
    global apart
    set partners [concat [lmap {a b} $apart {expr {$a eq $net ? $b : [continue]}}] [lmap {a b} $apart {expr {$b eq $net ? $a : [continue]}}]]
    foreach side [list [expr {$track - 1}] [expr {$track + 1}]] {
        if {$side < 0 || $side >= [llength $used]} continue
        foreach interval [lindex $used $side] {
            lassign $interval a b other
            if {$other in $partners && $x1 < $b + 0.5 && $x2 > $a - 0.5} {return 0}
        }
    }
    return 1
}

set half_count [expr {2 * $row_count}]
for {set half 0} {$half < $half_count} {incr half} {
    set used {}
    set half_tracks($half) {}
    foreach key [lsort [array names half_terms $half,*]] {
        set net [lindex [split $key ,] 1]
        set xs $half_terms($key)
        if {[info exists net_column($net)]} {lappend xs $net_column($net)}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 1.0)}]
        if {$half == $half_count - 2 && $x2 > $quiet_x && $net ni $quiet_nets} {
            error "$net would run into the top-plate side"
        }
        set track 0
        while {($track < [llength $used] && ![fits [lindex $used $track] $x1 $x2]) || ![clear_of $used $track $net $x1 $x2]} {incr track}
        while {$track >= [llength $used]} {lappend used {}}
        lset used $track [concat [lindex $used $track] [list [list $x1 $x2 $net]]]
        lappend half_tracks($half) [list $net $x1 $x2 $track]
    }
    set half_depth($half) [llength $used]
}

# Stack channels and rows downwards
stack_rows -7.0

puts "sampler: drawing"
load sampler -force
box 0 0 0 0

# Devices, taps and wells
for {set r 0} {$r < $row_count} {incr r} {
    draw_row $r
    foreach well $row_wells($r) {
        lassign $well x1 x2
        paint_box nwell $x1 [expr {$row_bottom($r) - 0.6}] $x2 [expr {$row_top($r) + 0.6}]
    }
}

# Tracks and their columns. The capacitor's two nets get theirs with the capacitor.
foreach net [array names net_tracks] {
    set net_span($net) [draw_tracks $net]
    if {[info exists net_column($net)] && $net ni {BOOST_TOP BOOST_BOTTOM}} {
        draw_column $net {*}$net_span($net)
    }
}

# Boost capacitor, its bottom-plate tab and the top plate's drop to M5
set plate 0.0
getcell $boost_cell child 0 0 parent [um $cap_center] [um [expr {$plate - $cap_y1}]]
set edge [expr {$cap_center + $cap_x1}]
paint_box metal5 [expr {$edge - 1.8}] $plate [expr {$edge + 0.1}] [expr {$plate + 1.2}]
paint_box metal5 [expr {$cap_tab - 0.6}] [expr {$plate - 6.0}] [expr {$cap_tab + 0.6}] [expr {$plate + 1.2}]
paint_box metal5 [expr {$cap_center - 0.6}] [expr {$plate - 6.0}] [expr {$cap_center + 0.6}] [expr {$plate - 4.0}]
paint_box via5 [expr {$cap_center - 0.31}] [expr {$plate - 4.9}] [expr {$cap_center + 0.31}] [expr {$plate - 4.28}]
paint_box metal6 [expr {$cap_center - 0.9}] [expr {$plate - 5.3}] [expr {$cap_center + 0.9}] [expr {$plate - $cap_y1}]
foreach {net cx} [list BOOST_TOP $cap_center BOOST_BOTTOM $cap_tab] {
    lassign $net_span($net) low high
    paint_box via4 [expr {$cx - 0.1}] [expr {$plate - 5.85}] [expr {$cx + 0.1}] [expr {$plate - 5.65}]
    paint_box metal4 [expr {$cx - 0.1}] [expr {min($low - 0.15, $plate - 5.9)}] [expr {$cx + 0.1}] [expr {max($high + 0.15, $plate - 5.6)}]
}

# Labels on the ports and on the nets that benches probe
label_nets [concat $ports $probed] $ports

select top cell
set bounds [box values]
puts "sampler: [format {%.1f x %.1f um} [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]"
set gds [file join $root build gds sampler.gds]
gds write $gds
puts "sampler: wrote $gds"
quit -noprompt
