# Test mux layout

# Transistors: name, type, total width, length, fingers, drain, gate, source, body (um).
# Drain and source of some devices are swapped against the schematic, so that the
# NWELL contacts face each other at the right end of the switch row.
set transistors {
    MAP1  pmos  0.6   0.13  1  SELB      TEST_SEL   VDDA      VDDA
    MAP2  pmos  0.6   0.13  1  SELB      EN         VDDA      VDDA
    MAN1  nmos  0.6   0.13  1  SELB      TEST_SEL   SEL_STACK VSS
    MAN2  nmos  0.6   0.13  1  SEL_STACK EN         VSS       VSS
    MBP   pmos  0.6   0.13  1  SEL       SELB       VDDA      VDDA
    MBN   nmos  0.3   0.13  1  SEL       SELB       VSS       VSS
    MCP1  pmos  1.2   0.13  1  PASS_STACK SELB      VDDA      VDDA
    MCP2  pmos  1.2   0.13  1  PASS      PARK_DLY   PASS_STACK VDDA
    MCN1  nmos  0.3   0.13  1  PASS      SELB       VSS       VSS
    MCN2  nmos  0.3   0.13  1  PASS      PARK_DLY   VSS       VSS
    MDP   pmos  1.2   0.13  1  PASSB     PASS       VDDA      VDDA
    MDN   nmos  0.6   0.13  1  PASSB     PASS       VSS       VSS
    MEP   pmos  1     0.13  1  PASS_DLY  PASSB      VDDA      VDDA
    MEN   nmos  0.15  4     1  PASS_DLY  PASSB      VSS       VSS
    MFP1  pmos  1.2   0.13  1  PARK_STACK SEL       VDDA      VDDA
    MFP2  pmos  1.2   0.13  1  PARK      PASS_DLY   PARK_STACK VDDA
    MFN1  nmos  0.3   0.13  1  PARK      SEL        VSS       VSS
    MFN2  nmos  0.3   0.13  1  PARK      PASS_DLY   VSS       VSS
    MGP   pmos  0.6   0.13  1  PARKB     PARK       VDDA      VDDA
    MGN   nmos  0.3   0.13  1  PARKB     PARK       VSS       VSS
    MHP   pmos  0.6   4     1  PARK_DLY  PARKB      VDDA      VDDA
    MHN   nmos  0.3   4     1  PARK_DLY  PARKB      VSS       VSS
    M1    pmos  4     0.13  2  NWELL     MAINB      TEST_OUT  VDDA
    M2    nmos  0.5   0.13  1  TEST_OUT  MAIN       NWELL     VSS
    M3    pmos  1     0.13  1  TEST_OUT  PARKB      VDDA      VDDA
    M4    pmos  0.15  10    1  TEST_OUT  PASSB      WEAK      VDDA
    M5    pmos  0.15  10    1  WEAK      PASSB      NWELL     VDDA
    M6    nmos  0.15  10    1  BIAS1     ARM        VDDA      VSS
    M7    nmos  0.15  10    1  BIAS2     ARM        BIAS1     VSS
    M8    nmos  0.15  10    1  BIAS3     ARM        BIAS2     VSS
    M9    nmos  0.15  10    1  REF       ARM        BIAS3     VSS
    M10   nmos  4     2     1  REF       REF        VSS       VSS
    M11   nmos  0.5   4     1  SENSE     REF        VSS       VSS
    M12   nmos  0.5   4     1  DO        REF        VSS       VSS
    M13   pmos  2.6   2     1  NWELL     SENSE      SENSE     VDDA
    M14   pmos  2     2     1  DO        SENSE      TEST_OUT  VDDA
    M15   nmos  0.3   0.13  1  DO        MAIN       VSS       VSS
    MLP1  pmos  1.2   0.13  1  ARM_STACK PASSB      VDDA      VDDA
    MLP2  pmos  1.2   0.13  1  ARM       MAIN       ARM_STACK VDDA
    MLN1  nmos  0.3   0.13  1  ARM       PASSB      VSS       VSS
    MLN2  nmos  0.3   0.13  1  ARM       MAIN       VSS       VSS
    MIP   pmos  0.6   0.13  1  DOB       DO         VDDA      VDDA
    MIN   nmos  0.3   0.13  1  DOB       DO         VSS       VSS
    MJP1  pmos  0.6   0.13  1  MAINB     PASS       VDDA      VDDA
    MJP2  pmos  0.6   0.13  1  MAINB     DOB        VDDA      VDDA
    MJN1  nmos  0.6   0.13  1  MAINB     PASS       MAIN_STACK VSS
    MJN2  nmos  0.6   0.13  1  MAIN_STACK DOB       VSS       VSS
    MKP   pmos  1.2   0.13  1  MAIN      MAINB      VDDA      VDDA
    MKN   nmos  0.6   0.13  1  MAIN      MAINB      VSS       VSS
    MDU   pmos  0.3   0.13  1  DO        PASS       VDDA      VDDA
    MWU   pmos  0.15  0.13  1  WEAK      PASS       VDDA      VDDA
    MRD   nmos  0.15  0.13  1  REF       PASSB      VSS       VSS
}

# Rows from top to bottom. The switch and the detector sit next to each other at the
# top, so that NWELL stays at their right end and the logic keeps to the rows below.
set rows {
    switch    VDDA  {MDU MIP M14 M3 MWU M4 M5 M13 M1}
    detector  VSS   {MIN M7 M8 M9 M10 M11 M12 M15 MRD M2}
    logic_n   VSS   {M6 MAN1 MAN2 MBN MCN1 MCN2 MDN MEN MFN1 MFN2 MGN MHN MLN1 MLN2 MJN1 MJN2 MKN}
    logic_p   VDDA  {MAP1 MAP2 MBP MCP1 MCP2 MDP MEP MFP1 MFP2 MGP MHP MLP1 MLP2 MJP1 MJP2 MKP}
}

set ports {NWELL TEST_OUT TEST_SEL EN VDDA VSS}
set probed {SEL SELB PASS PASSB PASS_DLY PARK PARKB PARK_DLY MAIN MAINB ARM WEAK REF SENSE DO DOB}

# Spacing rules used by the wiring (um)
set gap          0.7
set tap_pitch    12.0
set track_pitch  0.5
set column_pitch 0.6
set channel_edge 1.3

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
start_cells $root test_mux_cells

puts "test_mux: drawing device cells"
units microns

foreach {name type w l nf d g s b} $transistors {
    set device($name) [list $type $w $l $nf $d $g $s $b]
}
make_tap ntap ntap
make_tap ptap ptap

puts "test_mux: placing rows"
set placed {}
set r 0
foreach {row body members} $rows {
    set row_instances($r) {}
    set row_terms($r) {}
    lassign [place_run $r $body $members 0.0] x starts
    lappend placed {*}[dict keys $starts]
    measure_row $r
    set row_body($r) $body
    incr r
}
set row_count $r
foreach name [array names device] {
    if {$name ni $placed} {error "$name is in no row"}
}

# Align the rows on the right, so that M1 and M2 sit above each other at the edge
set right_end -1e9
for {set r 0} {$r < $row_count} {incr r} {set right_end [expr {max($right_end, $row_right($r))}]}
for {set r 0} {$r < $row_count} {incr r} {
    set shift [expr {$right_end - $row_right($r)}]
    set row_instances($r) [lmap instance $row_instances($r) {lreplace $instance 1 1 [expr {[lindex $instance 1] + $shift}]}]
    set row_terms($r) [lmap term $row_terms($r) {lreplace $term 1 1 [expr {[lindex $term 1] + $shift}]}]
    set row_left($r) [expr {$row_left($r) + $shift}]
    set row_right($r) $right_end
}

# Half channels: 2r above row r, 2r+1 below it
for {set r 0} {$r < $row_count} {incr r} {
    foreach term $row_terms($r) {
        lassign $term net x dy dir
        set half [expr {2 * $r + ($dir eq "down")}]
        lappend half_terms($half,$net) $x
        if {![info exists net_halves($net)] || $half ni $net_halves($net)} {lappend net_halves($net) $half}
        lappend net_xs($net) $x
    }
}

# NWELL joins its two tracks by a column beyond the right end of every row, so that it
# crosses no other track. Every other net takes a free column near its median terminal,
# but left of the first NWELL terminal, so that only the nets of the switch itself run
# beside the well's tracks.
set columns {}
set net_column(NWELL) [expr {ceil(($right_end + 1.0) / $column_pitch) * $column_pitch}]
lappend columns $net_column(NWELL)
set well_edge [expr {[tcl::mathfunc::min {*}$net_xs(NWELL)] - 1.0}]
foreach net [lsort [array names net_halves]] {
    if {$net eq "NWELL" || [llength $net_halves($net)] < 2} continue
    set xs [lsort -real $net_xs($net)]
    set target [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $column_pitch) * $column_pitch}]
    for {set k 0} {1} {incr k} {
        set candidate [expr {$target + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $column_pitch}]
        if {$candidate < $well_edge && [free_column $candidate]} break
    }
    set net_column($net) $candidate
    lappend columns $candidate
}

# Pack each half's nets onto tracks. NWELL takes the first track with the next one
# left clear beside it, so that no switching net runs alongside the well.
set half_count [expr {2 * $row_count}]
for {set half 0} {$half < $half_count} {incr half} {
    set spans [dict create]
    foreach key [array names half_terms $half,*] {
        set net [lindex [split $key ,] 1]
        set xs $half_terms($key)
        if {[info exists net_column($net)]} {lappend xs $net_column($net)}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 1.0)}]
        dict set spans $net [list $x1 $x2]
    }
    set used {}
    set half_tracks($half) {}
    if {[dict exists $spans NWELL]} {
        lassign [dict get $spans NWELL] x1 x2
        lappend used [list [list $x1 $x2]] [list [list [expr {$x1 - 1.0}] [expr {$x2 + 1.0}]]]
        lappend half_tracks($half) [list NWELL $x1 $x2 0]
        dict unset spans NWELL
    }
    foreach net [lsort [dict keys $spans]] {
        lassign [dict get $spans $net] x1 x2
        set track 0
        while {$track < [llength $used] && ![fits [lindex $used $track] $x1 $x2]} {incr track}
        if {$track == [llength $used]} {lappend used {}}
        lset used $track [concat [lindex $used $track] [list [list $x1 $x2]]]
        lappend half_tracks($half) [list $net $x1 $x2 $track]
    }
    set half_depth($half) [llength $used]
}

# Stack channels and rows downwards
stack_rows 0.0

puts "test_mux: drawing"
load test_mux -force
box 0 0 0 0

# Devices, taps and wells
for {set r 0} {$r < $row_count} {incr r} {
    draw_row $r
    if {$row_body($r) ne "VSS"} {
        paint_box nwell [expr {$row_left($r) - 0.6}] [expr {$row_bottom($r) - 0.6}] [expr {$row_right($r) + 0.6}] [expr {$row_top($r) + 0.6}]
    }
}

# Tracks and the columns that join them
foreach net [array names net_tracks] {
    set span [draw_tracks $net]
    if {[info exists net_column($net)]} {
        draw_column $net {*}$span
    }
}

# Labels on the ports and on the nets worth probing
label_nets [concat $ports $probed] $ports

select top cell
set bounds [box values]
puts "test_mux: [format {%.1f x %.1f um} [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]"
set gds [file join $root build gds test_mux.gds]
gds write $gds
puts "test_mux: wrote $gds"
quit -noprompt
