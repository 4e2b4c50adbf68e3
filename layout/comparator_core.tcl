# Comparator core layout

# Transistors: name, type, total width, length, fingers, drain, gate, source, body (um)
set transistors {
    M1    pmos  4     2     1  x1_TS      VBP        VTAIL      NWELL
    M2    pmos  2     0.13  1  x1_VS      x1_TAILB   x1_TS      NWELL
    M3    pmos  2     1     1  x1_D1      INP        x1_VS      NWELL
    M4    pmos  2     1     1  x1_D2      INN        x1_VS      NWELL
    M5    nmos  0.3   0.13  1  x1_D1      x1_CLKB    VSS        VSS
    M6    nmos  0.3   0.13  1  x1_D2      x1_CLKB    VSS        VSS
    M7    pmos  0.3   0.13  1  x1_LP      CLK        VDDA       NWELL
    M8    pmos  0.3   0.13  1  x1_LN      CLK        VDDA       NWELL
    M9    pmos  0.5   0.13  1  x1_LP      x1_LN      VDDA       NWELL
    M10   pmos  0.5   0.13  1  x1_LN      x1_LP      VDDA       NWELL
    M11   nmos  0.5   0.13  1  x1_LP      x1_LN      x1_X1      VSS
    M12   nmos  0.5   0.13  1  x1_LN      x1_LP      x1_X2      VSS
    M13   nmos  1.5   0.13  1  x1_X1      x1_D1      VSS        VSS
    M14   nmos  1.5   0.13  1  x1_X2      x1_D2      VSS        VSS
    M15   pmos  0.5   0.13  1  x1_Q       x1_LN      VDDA       NWELL
    M16   pmos  0.5   0.13  1  x1_Q       x1_QB      VDDA       NWELL
    M17   nmos  0.5   0.13  1  x1_Q       x1_LN      x1_Y1      VSS
    M18   nmos  0.5   0.13  1  x1_Y1      x1_QB      VSS        VSS
    M19   pmos  0.5   0.13  1  x1_QB      x1_LP      VDDA       NWELL
    M20   pmos  0.5   0.13  1  x1_QB      x1_Q       VDDA       NWELL
    M21   nmos  0.5   0.13  1  x1_QB      x1_LP      x1_Y2      VSS
    M22   nmos  0.5   0.13  1  x1_Y2      x1_Q       VSS        VSS
    M23   pmos  1     0.13  1  OUTP       x1_QB      VDDA       NWELL
    M24   nmos  0.5   0.13  1  OUTP       x1_QB      VSS        VSS
    M25   pmos  1     0.13  1  OUTN       x1_Q       VDDA       NWELL
    M26   nmos  0.5   0.13  1  OUTN       x1_Q       VSS        VSS
    M27   pmos  1     0.13  1  x1_CLKB    CLK        VDDA       NWELL
    M28   nmos  0.5   0.13  1  x1_CLKB    CLK        VSS        VSS
    M29   pmos  0.5   0.13  1  x1_TAILB   CLK        VDDA       NWELL
    M30   pmos  0.5   0.13  1  x1_TAILB   x1_LP      VDDA       NWELL
    M31   pmos  0.5   0.13  1  x1_TAILB   x1_LN      VDDA       NWELL
    M32   nmos  0.5   0.13  1  x1_TAILB   CLK        x1_Z1      VSS
    M33   nmos  0.5   0.13  1  x1_Z1      x1_LP      x1_Z2      VSS
    M34   nmos  0.5   0.13  1  x1_Z2      x1_LN      VSS        VSS
    MD    pmos  4     2     1  IREF       VBP        VDDA       NWELL
    MRT   pmos  0.5   2     1  x2_RT      VBP        VDDA       NWELL
    MRS   pmos  0.25  0.13  1  x2_VS      x2_ENB     x2_RT      NWELL
    MR1   pmos  0.25  1     1  VSS        VCM        x2_VS      NWELL
    MR2   pmos  0.25  1     1  VSS        VCM        x2_VS      NWELL
    MIP   pmos  0.5   0.13  1  x2_ENB     EN         VDDA       VDDA
    MIN   nmos  0.3   0.13  1  x2_ENB     EN         VSS        VSS
    MNWU  pmos  1     0.13  1  NWELL      EN         VDDA       VDDA
    MPL   pmos  0.6   2     1  x2_PL      VBP        VDDA       NWELL
    MPLS  pmos  0.5   0.13  1  x2_NB      x2_ENB     x2_PL      VDDA
    MNB   nmos  1     4     1  x2_NB      x2_NB      VSS        VSS
    MNBO  nmos  0.3   0.13  1  x2_NB      x2_ENB     VSS        VSS
    MOT   nmos  9     4     9  x2_OT      x2_NB      VSS        VSS
    MOTX  nmos  18    4     6  x2_OT      x2_NB      x2_TSW     VSS
    MTS   nmos  2     0.13  1  x2_TSW     x2_TG      VSS        VSS
    MSP   pmos  0.5   0.13  1  x2_SELB    TEST_SEL   VDDA       VDDA
    MSN   nmos  0.3   0.13  1  x2_SELB    TEST_SEL   VSS        VSS
    MPU1  pmos  0.3   0.13  1  x2_TSW     TEST_SEL   VDDA       VDDA
    MRC   pmos  0.15  12    1  x2_TG      VBP        VDDA       NWELL
    MRD   nmos  0.3   0.13  1  x2_TG      x2_SELB    VSS        VSS
    MWC   pmos  0.15  2     1  x2_TOFF    VBP        VDDA       VDDA
    MWN   nmos  1     4     1  x2_TOFF    x2_NB      VSS        VSS
    MWI1  pmos  0.3   0.13  1  x2_TOFFB   x2_TOFF    VDDA       VDDA
    MWI2  nmos  0.3   0.13  1  x2_TOFFB   x2_TOFF    VSS        VSS
    MSP2  pmos  0.3   0.13  1  x2_SEL     x2_SELB    VDDA       VDDA
    MSN2  nmos  0.3   0.13  1  x2_SEL     x2_SELB    VSS        VSS
    MFP   pmos  0.3   0.5   1  x2_TG      x2_TOFFB   x2_SEL     VDDA
    MO1   nmos  8     1     2  x2_OD      x2_VHT     x2_OT      VSS
    MO2   nmos  8     1     2  WELL_DRIVE x2_VS      x2_OT      VSS
    MO3   pmos  40    1     4  x2_OD      x2_OD      VDDA       VDDA
    MO4   pmos  80    1     8  WELL_DRIVE x2_OD      VDDA       VDDA
    MVS   nmos  1     0.13  1  x2_VDIV    EN         VSS        VSS
    MAT   nmos  3     4     3  x2_AT      x2_NB      VSS        VSS
    MA1   nmos  4     4     1  x2_AD      VCM        x2_AT      VSS
    MA2   nmos  4     4     1  REF_DRIVE  x2_VR1     x2_AT      VSS
    MA3   pmos  2     8     1  x2_AD      x2_AD      VDDA       VDDA
    MA4   pmos  2     8     1  REF_DRIVE  x2_AD      VDDA       VDDA
    MAO   nmos  0.3   0.13  1  REF_DRIVE  x2_ENB     VSS        VSS
    MF    nmos  2     2     1  x2_VCL     REF_GATE   x2_VR1     VSS
    MCT   nmos  1     4     1  x2_CT      x2_NB      VSS        VSS
    MC1   nmos  4     4     1  x2_CD      NWELL      x2_CT      VSS
    MC2   nmos  4     4     1  CLAMP_DRIVE x2_VCL    x2_CT      VSS
    MC3   pmos  2     8     1  x2_CD      x2_CD      VDDA       VDDA
    MC4   pmos  2     8     1  CLAMP_DRIVE x2_CD     VDDA       VDDA
    MCO   pmos  0.3   0.13  1  CLAMP_DRIVE EN        VDDA       VDDA
    MCP   pmos  2     0.5   1  NWELL      CLAMP_GATE VDDA       VDDA
    MB1   pmos  5     1     1  x2_BY      x2_OD      VDDA       VDDA
    MB2   nmos  0.5   4     1  x2_BY      x2_NB      VSS        VSS
    MB2X  nmos  1.5   4     1  x2_BY      x2_NB      x2_TSW2    VSS
    MTS2  nmos  0.5   0.13  1  x2_TSW2    x2_TG      VSS        VSS
    MSH2  nmos  0.3   0.13  1  x2_TSW2    x2_SELB    x2_BY      VSS
    MB3   nmos  0.15  16    1  x2_BY      x2_BY      VSS        VSS
    MB4   nmos  0.15  16    1  x2_BZ      x2_BY      VSS        VSS
    MB5   pmos  1.25  1     1  x2_BZ      x2_BZ      VDDA       VDDA
    MB6   pmos  120   1     12 WELL_DRIVE x2_BZ      VDDA       VDDA
    MB7   pmos  0.3   8     1  x2_BZ      VBP        VDDA       NWELL
}

# Resistor strings: name, bar width, body, first net, then section length, bars and
# next net for each section (um). LVS merges the bars of a section into its resistor.
set strings {
    RBP  0.5  VSS   {IREF 4 2 VBP}
    RA   0.5  VSS   {x2_VR1 756 18 VSS}
    RV   0.5  VSS   {VREF 760 16 VCM 760 16 x2_VDIV}
    RZ   0.5  VSS   {CLAMP_DRIVE 42 2 x2_CZ}
    RB   0.5  VDDA  {VDDA 651 14 x2_VHT 21 2 x2_VCL}
}

# MIM capacitors: name, width, length, top plate, bottom plate (um). The first two
# sit either side of the comparator's axis, and the rest over the bias and resistors.
set capacitors {
    C14   4.5  4.5  x1_D1       VSS
    C15   4.5  4.5  x1_D2       VSS
    CBP   40   40   VBP         VDDA
    CHT   10   10   x2_VHT      VDDA
    CCL   10   10   x2_VCL      VDDA
    CVCM  20   20   VCM         VSS
    CREF  25   25   REF_DRIVE   VSS
    CCC   50   50   x2_CZ       NWELL
    CTS   18   18   x2_TG       VSS
    CNW   70   70   NWELL       VDDA
}

# Rows from top to bottom: name, body, the left half of the mirrored comparator section
# from its outer end in, then the rest. Units a.b are parallel pieces of device a, DUM is
# a shorted dummy of the input pair, and taps are added wherever the last one is far.
set rows {
    shared_well  NWELL {TAP M23 M16 M15 M9 M7 TAP M30 MR1 DUM M3.1 M4.1}
                       {M2 M27 M29 MRS MRT M1.1 MD.1 MD.2 M1.2 MPL MB7 MRC}
    latch        VSS   {TAP M24 M18 M17 M11 M13 M5}
                       {M28 M32 M33 M34 MIN MNBO MAO MVS}
    supply_well  VDDA  {} {MIP MNWU MPLS MCO MCP MA3 MA4 MC3 MC4 MB1 MO3 MO4 MB6 MB5 MSP MPU1 MWC MWI1 MSP2 MFP}
    bias         VSS   {} {MNB MAT MA1 MA2 MF MCT MC1 MC2 MO1 MO2 MOT.1 MOT.2 MOT.3 MOTX MTS MRD MWN MWI2 MSN MSN2 MB2X MTS2 MSH2 MB2 MB3 MB4}
    resistors    VSS   {} {RBP RZ RA RV RB}
}

# Mirror images in the comparator section. The input pair is common-centroid
# (M3.1 M4.1 M4.2 M3.2), so each of its halves is its own image.
set twins {
    TAP TAP  DUM DUM  M23 M25  M16 M20  M15 M19  M9 M10  M7 M8  M30 M31  MR1 MR2
    M3.1 M3.2  M4.1 M4.2  M24 M26  M18 M22  M17 M21  M11 M12  M13 M14  M5 M6
}

# Differential nets, wired as mirror images or on neighbouring tracks of equal length
# The input pair comes first, so that it takes the two tracks next to its gates with a clear
# track below. A latch or clock track beside only one input kicks the held top plates apart
# at every decision (0.38 mV at ff_hot from the SR latch output QB).
set pairs {
    INP INN  x1_D1 x1_D2  x1_LP x1_LN  x1_Q x1_QB  OUTP OUTN  x1_X1 x1_X2  x1_Y1 x1_Y2
}

# Parallel pieces: device, count. A device of one finger is cut along its width, one of
# several fingers between fingers. MOT's nine fingers make 40 um of active, so it comes in
# three, with a substrate tap beside each piece.
set pieces {M1 2 MD 2 M3 2 M4 2 MOT 3}

# Nets labelled in the top cell besides the ports
set probed {x1_D1 x1_D2 x1_TAILB x1_TS x2_AD x2_AT x2_CD x2_CT x2_OD x2_OT x2_RT
            x2_VCL x2_VHT x2_VR1 x2_VS}

set ports {INP INN CLK OUTP OUTN VCM VREF IREF EN TEST_SEL NWELL WELL_DRIVE REF_DRIVE REF_GATE
           CLAMP_DRIVE CLAMP_GATE VTAIL VDDA VSS}

# Spacing rules used by the placement and the wiring (um)
set gap          0.7
set tap_pitch    12.0
set tap_reach    20.0
set track_pitch  0.5
set column_pitch 0.6
set channel_edge 1.3
set bar_pitch    1.6
set cap_gap      3.0
set shelf_width  136.0

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
start_cells $root cells

puts "comparator_core: drawing device cells"
units microns

# Device table as a dictionary
foreach {name type w l nf d g s b} $transistors {
    set device($name) [list $type $w $l $nf $d $g $s $b]
}
foreach {name count} $pieces {
    lassign $device($name) type w l nf d g s b
    if {$nf > 1 && $nf % $count} {error "$name: $nf fingers do not make $count pieces"}
    set piece_nf [expr {$nf > 1 ? $nf / $count : 1}]
    for {set k 1} {$k <= $count} {incr k} {
        set device($name.$k) [list $type [expr {$w / $count}] $l $piece_nf $d $g $s $b]
    }
}
set device(DUM) [list pmos 1 1 1 NWELL NWELL NWELL NWELL]

# Rows: place the items of each row left to right. Terminals are kept as net, x, height
# below the row top, and direction (up to the channel above, down to the channel below).
proc bar_cell {w l} {
    global bar_marks
    set cell [string map {. p} "rhigh_w${w}_l${l}"]
    make_cell $cell rhigh [list w $w l $l guard 0 bar 0 vias 0 doports 0 full_metal 1]
    if {![info exists bar_marks($cell)]} {
        set poly [cell_rects $cell {poly polycont xpolyres}]
        set x1 [tcl::mathfunc::min {*}[lmap rect $poly {lindex $rect 1}]]
        set y1 [tcl::mathfunc::min {*}[lmap rect $poly {lindex $rect 2}]]
        set x2 [tcl::mathfunc::max {*}[lmap rect $poly {lindex $rect 3}]]
        set y2 [tcl::mathfunc::max {*}[lmap rect $poly {lindex $rect 4}]]
        set bar_marks($cell) [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]
    }
    return $cell
}

# Magic writes rhigh without its EXTBlock (111/0) and nSD (7/0), so each bar length
# gets a cell with both, written here as GDS and read back read-only to keep the layers.
proc gds_record {type data} {
    return [binary format Su [expr {[string length $data] + 4}]][binary format Su $type]$data
}

proc gds_real {value} {
    if {$value == 0} {return [binary format W 0]}
    set exponent 64
    while {$value >= 1.0} {set value [expr {$value / 16.0}]; incr exponent}
    while {$value < 0.0625} {set value [expr {$value * 16.0}]; incr exponent -1}
    set mantissa [expr {wide(round($value * (2 ** 56)))}]
    return [binary format W [expr {($exponent << 56) | $mantissa}]]
}

proc gds_text {text} {
    if {[string length $text] % 2} {append text \0}
    return $text
}

proc write_marks {path marks} {
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set data [gds_record 0x0002 [binary format S 600]]
    append data [gds_record 0x0102 $date] [gds_record 0x0206 [gds_text marks]]
    append data [gds_record 0x0305 [gds_real 0.001][gds_real 1e-9]]
    foreach {name x1 y1 x2 y2} $marks {
        append data [gds_record 0x0502 $date] [gds_record 0x0606 [gds_text $name]]
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        foreach {layer type} {111 0 7 0} {
            append data [gds_record 0x0800 ""] [gds_record 0x0D02 [binary format S $layer]]
            append data [gds_record 0x0E02 [binary format S $type]] [gds_record 0x1003 [binary format I10 $points]]
            append data [gds_record 0x1100 ""]
        }
        append data [gds_record 0x0700 ""]
    }
    append data [gds_record 0x0400 ""]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

proc item_cell {member body} {
    global device
    if {$member eq "TAP"} {
        set kind [expr {$body eq "VSS" ? "ptap" : "ntap"}]
        make_tap $kind $kind
        return $kind
    }
    lassign $device($member) type w l nf d g s b
    if {$b ne $body} {error "$member has its body on $b but sits in the $body row"}
    return [mos_cell $type $w $l $nf]
}

proc cell_width {cell} {
    global cellinfo
    return [expr {[lindex $cellinfo($cell) 2] - [lindex $cellinfo($cell) 0]}]
}

# Place a transistor or tap, mirrored devices with drain and source swapped
proc place_member {r member body x {mirrored 0}} {
    global device row_terms
    set cell [item_cell $member $body]
    lassign [place $r $cell $x] origin top width
    if {$member eq "TAP"} {
        lappend row_terms($r) [list $body $origin [expr {0.35 - $top}] up]
        return $width
    }
    lassign $device($member) type w l nf d g s b
    if {$mirrored} {lassign [list $s $d] d s}
    foreach term [mos_terminals $cell $d $g $s] {
        lassign $term net tx ty dir
        lappend row_terms($r) [list $net [expr {$origin + $tx}] [expr {$ty - $top}] $dir]
    }
    return $width
}

# Latch-up: every part of a device lies within tap_reach of a tap of its row (SG13G2
# Layout Rules, section 7.2 Latch-up: 20 um from any part of an active to a tie of its
# well or substrate), taking the full height of a device below the tap as distance too.
proc check_tap_reach {r row} {
    global row_instances cellinfo tap_reach
    set taps {}
    foreach instance $row_instances($r) {
        lassign $instance cell origin top bottom
        if {$cell in {ptap ntap}} {
            lappend taps [list [expr {$origin + [lindex $cellinfo($cell) 0]}] \
                [expr {$origin + [lindex $cellinfo($cell) 2]}] [expr {$top - $bottom}]]
        }
    }
    foreach instance $row_instances($r) {
        lassign $instance cell origin top bottom
        if {$cell in {ptap ntap}} continue
        set a [expr {$origin + [lindex $cellinfo($cell) 0]}]
        set b [expr {$origin + [lindex $cellinfo($cell) 2]}]
        for {set x $a} {$x < $b + 0.05} {set x [expr {$x + 0.1}]} {
            set near 1e9
            foreach tap $taps {
                lassign $tap t1 t2 depth
                set dx [expr {max(0.0, $t1 - $x, $x - $t2)}]
                set dy [expr {max(0.0, $top - $bottom - $depth)}]
                set near [expr {min($near, hypot($dx, $dy))}]
            }
            if {$near > $tap_reach} {
                error "$row row: $cell at x = [format %.2f $x] um is [format %.1f $near] um from the nearest tap"
            }
        }
    }
}

puts "comparator_core: placing rows"

# The comparator sections of all rows share one axis
set axis 0.0
foreach {row body mirrored members} $rows {
    set half 0.0
    foreach member $mirrored {set half [expr {$half + [cell_width [item_cell $member $body]] + $gap}]}
    set axis [expr {max($axis, $half)}]
}
set section [list [expr {$gap / 2}] [expr {2 * $axis - $gap / 2}]]

set r 0
foreach {row body mirrored members} $rows {
    set row_instances($r) {}
    set row_terms($r) {}
    set row_links($r) {}
    set row_wells($r) {}
    set x 0.0
    set last_tap -100.0
    if {[llength $mirrored]} {
        set half 0.0
        foreach member $mirrored {set half [expr {$half + [cell_width [item_cell $member $body]] + $gap}]}
        set x [expr {$axis - $half + $gap / 2}]
        foreach member $mirrored {
            set width [place_member $r $member $body $x]
            set twin [expr {[dict exists $twins $member] ? [dict get $twins $member] : [dict get [lreverse $twins] $member]}]
            place_member $r $twin $body [expr {2 * $axis - $x - $width}] 1
            set x [expr {$x + $width + $gap}]
        }
        set x [expr {2 * $axis + $gap / 2}]
        set last_tap $x
    }
    foreach member [concat $members [expr {$row eq "resistors" ? "" : "TAP"}]] {
        if {$row ne "resistors" && ($member eq "TAP" || $x - $last_tap > $tap_pitch)} {
            set x [expr {$x + [place_member $r TAP $body $x] + $gap}]
            set last_tap $x
            if {$member eq "TAP"} continue
        }
        if {$row eq "resistors"} {
            lassign [lsearch -inline -index 0 [lmap {a b c d} $strings {list $a $b $c $d}] $member] name w string_body sections
            set start $x
            if {$string_body ne "VSS"} {
                # A string on VDDA sits in a well of its own, tapped at its left end
                make_tap ntap ntap
                lassign [place $r ntap [expr {$x + 0.8}]] origin top width
                lappend row_terms($r) [list $string_body $origin [expr {0.35 - $top}] up]
                set x [expr {$x + 0.8 + $width + 1.0}]
            }
            set net [lindex $sections 0]
            set bar 0
            set previous ""
            foreach {length count next} [lrange $sections 1 end] {
                set cell [bar_cell $w [expr {$length / double($count)}]]
                set contacts [lsort -real -index 2 [cell_rects $cell polycont]]
                for {set k 0} {$k < $count} {incr k} {
                    lassign [place $r $cell $x] origin top width
                    set ends {}
                    foreach contact $contacts {
                        lassign $contact layer cx1 cy1 cx2 cy2
                        lappend ends [list [expr {$origin + ($cx1 + $cx2) / 2}] [expr {$cy1 - $top}] [expr {$cy2 - $top}]]
                    }
                    # Bars alternate, so the string starts at a top end and every section ends at one
                    if {$bar % 2 == 0} {lassign $ends far near} else {lassign $ends near far}
                    if {$previous eq ""} {
                        lappend row_terms($r) [list $net [lindex $near 0] [lindex $near 2] up]
                    } else {
                        lappend row_links($r) [list $previous $near]
                    }
                    set previous $far
                    incr bar
                    set x [expr {$x + $bar_pitch}]
                }
                if {$bar % 2} {error "$name: a section must have an even number of bars"}
                lappend row_terms($r) [list $next [lindex $previous 0] [lindex $previous 2] up]
                set net $next
            }
            if {$string_body ne "VSS"} {lappend row_wells($r) [list $start [expr {$x - $bar_pitch + 1.2}]]}
            set x [expr {$x + 2.0}]
            continue
        }
        set x [expr {$x + [place_member $r $member $body $x] + $gap}]
    }

    if {$row ne "resistors"} {check_tap_reach $r $row}

    # One well over the whole row, from the extents of what was placed
    set left 1e9
    set right -1e9
    set row_depth($r) 0.0
    foreach instance $row_instances($r) {
        lassign $instance cell origin top bottom
        set row_depth($r) [expr {min($row_depth($r), $bottom - $top)}]
        set left [expr {min($left, $origin + [lindex $cellinfo($cell) 0])}]
        set right [expr {max($right, $origin + [lindex $cellinfo($cell) 2])}]
    }
    if {$row ne "resistors" && $body ne "VSS"} {lappend row_wells($r) [list [expr {$left - 0.6}] [expr {$right + 0.6}]]}
    set row_right($r) $right
    set row_name($r) $row
    incr r
}
set row_count $r

# Capacitors: the comparator's pair above its axis, the rest on shelves over the right
# of the rows, largest first. Only M4 columns run under them.
puts "comparator_core: placing capacitors"
set row_end 0.0
for {set r 0} {$r < $row_count} {incr r} {set row_end [expr {max($row_end, $row_right($r))}]}
set shelf_start [expr {2 * $axis + 4.0}]
set cap_items {}
set cap_xs {}
set shelves {}
set index 0
set others {}
foreach {name w l top bottom} $capacitors {
    set cell [string map {. p} "cmim_w${w}_l${l}"]
    make_cell $cell cap_cmim [list w $w l $l doports 0]
    if {$index < 2} {
        # The second capacitor mirrors the first, bottom plate tab and all
        set side [expr {$index ? 1 : -1}]
        lappend cap_items [list $cell [expr {$axis + $side * 4.0}] top $top $bottom $side]
        lassign $cellinfo($cell) x1 y1 x2 y2
        lappend cap_xs [expr {$axis + $side * 4.0}] [expr {$axis + $side * (4.0 - $x1 + 1.2)}]
    } else {
        lappend others [list $cell $w $top $bottom]
    }
    incr index
}
foreach item [lsort -real -decreasing -index 1 $others] {
    lassign $item cell w top bottom
    lassign $cellinfo($cell) x1 y1 x2 y2
    set footprint [expr {$x2 - $x1 + 1.8 + $cap_gap}]
    set shelf 0
    while {$shelf < [llength $shelves] && [lindex $shelves $shelf 0] + $footprint > $shelf_width} {incr shelf}
    if {$shelf == [llength $shelves]} {lappend shelves [list 0.0 0.0]}
    lassign [lindex $shelves $shelf] used height

    # Slide a plate right until neither of its columns meets another plate's
    set center [expr {$shelf_start + $used + 1.8 - $x1}]
    while {1} {
        set clash 0
        foreach x [list $center [expr {$center + $x1 - 1.2}]] {
            foreach other $cap_xs {if {abs($other - $x) < $column_pitch} {set clash 1}}
        }
        if {!$clash} break
        set center [expr {$center + 0.3}]
        set footprint [expr {$footprint + 0.3}]
    }
    lappend cap_xs $center [expr {$center + $x1 - 1.2}]
    lappend cap_items [list $cell $center $shelf $top $bottom -1]
    lset shelves $shelf [list [expr {$used + $footprint}] [expr {max($height, $y2 - $y1)}]]
}

# Half channels: 2r above row r, 2r+1 below it. Each net gets a track in every half
# that it uses, and an M4 column joins its tracks.
set columns {}
set cap_columns {}
foreach item $cap_items {
    lassign $item cell center shelf top bottom side
    set tab [expr {$center - $side * ([lindex $cellinfo($cell) 0] - 1.2)}]
    foreach x [list $center $tab] {
        if {![free_column $x]} {error "two capacitors share the column at x = $x"}
    }
    lappend net_columns($top) $center
    lappend net_columns($bottom) $tab
    lappend columns $center $tab
    lappend cap_columns $center $tab
}
for {set r 0} {$r < $row_count} {incr r} {
    foreach term $row_terms($r) {
        lassign $term net x dy dir
        set half [expr {2 * $r + ($dir eq "down")}]
        lappend half_terms($half,$net) $x
        if {![info exists net_halves($net)] || [lsearch $net_halves($net) $half] < 0} {lappend net_halves($net) $half}
        lappend net_xs($net) $x
    }
}
proc median_column {net} {
    global net_xs column_pitch
    set xs [lsort -real $net_xs($net)]
    return [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $column_pitch) * $column_pitch}]
}

# Columns of a pair mirror each other about the axis
foreach {a b} $pairs {
    if {[info exists net_columns($a)] || ![info exists net_halves($a)] || [llength $net_halves($a)] < 2} continue
    set target [expr {min([median_column $a], $axis - $column_pitch)}]
    for {set k 0} {1} {incr k} {
        set candidate [expr {$target - $k * $column_pitch}]
        set image [expr {2 * $axis - $candidate}]
        if {[free_column $candidate] && [free_column $image]} break
    }
    set net_columns($a) [list $candidate]
    set net_columns($b) [list $image]
    lappend columns $candidate $image
}

# Other nets keep their columns out of the comparator section
foreach net [lsort [array names net_halves]] {
    if {[info exists net_columns($net)] || [llength $net_halves($net)] < 2} continue
    set target [median_column $net]
    for {set k 0} {1} {incr k} {
        set candidate [expr {$target + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $column_pitch}]
        if {$candidate > [lindex $section 0] - 0.5 && $candidate < [lindex $section 1] + 0.5} continue
        if {[free_column $candidate]} break
    }
    set net_columns($net) [list $candidate]
    lappend columns $candidate
}

# Pack each half's nets onto tracks. Pairs come first, both on one track where they
# do not overlap, else on neighbouring tracks of the same span. The rest fill in.

set half_count [expr {2 * $row_count}]
for {set half 0} {$half < $half_count} {incr half} {
    set spans [dict create]
    foreach key [array names half_terms $half,*] {
        set net [lindex [split $key ,] 1]
        set xs $half_terms($key)
        if {[info exists net_columns($net)]} {set xs [concat $xs $net_columns($net)]}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 1.0)}]
        dict set spans $net [list $x1 $x2]
    }
    set used {}
    set half_tracks($half) {}
    foreach {a b} $pairs {
        if {![dict exists $spans $a] || ![dict exists $spans $b]} continue
        lassign [dict get $spans $a] a1 a2
        lassign [dict get $spans $b] b1 b2
        if {$a2 + 0.5 < $b1 || $b2 + 0.5 < $a1} {
            lappend used [list [list $a1 $a2] [list $b1 $b2]]
            lappend half_tracks($half) [list $a $a1 $a2 [expr {[llength $used] - 1}]] [list $b $b1 $b2 [expr {[llength $used] - 1}]]
        } else {
            set x1 [expr {min($a1, $b1)}]
            set x2 [expr {max($a2, $b2)}]
            foreach net [list $a $b] {
                lappend used [list [list $x1 $x2]]
                lappend half_tracks($half) [list $net $x1 $x2 [expr {[llength $used] - 1}]]
            }
            # Keep the next track clear beside the pair, so that both see the same neighbours
            lappend used [list [list [expr {$x1 - 1.0}] [expr {$x2 + 1.0}]]]
        }
        dict unset spans $a
        dict unset spans $b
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

# Stack rows and channels downwards from the capacitor tabs
set y -7.0
for {set r 0} {$r < $row_count} {incr r} {
    if {$r > 0} {
        set y [expr {$row_bottom([expr {$r - 1}]) - $channel_edge}]
        set upper [expr {2 * $r - 1}]
        set half_top($upper) $y
        set y [expr {$y - max($half_depth($upper) - 1, 0) * $track_pitch - 1.0}]
    }
    set below [expr {$y - max($half_depth([expr {2 * $r}]) - 1, 0) * $track_pitch}]
    set half_top([expr {2 * $r}]) $y
    set row_top($r) [expr {$below - $channel_edge}]
    set row_bottom($r) [expr {$row_top($r) + $row_depth($r)}]
}
set last [expr {2 * $row_count - 1}]
set half_top($last) [expr {$row_bottom([expr {$row_count - 1}]) - $channel_edge}]

# Track heights
for {set half 0} {$half < $half_count} {incr half} {
    foreach track $half_tracks($half) {
        lassign $track net x1 x2 index
        set ty [expr {$half_top($half) - $index * $track_pitch}]
        lappend net_tracks($net) [list $x1 $x2 $ty]
    }
}

set marks {}
foreach cell [array names bar_marks] {lappend marks ${cell}_marks {*}$bar_marks($cell)}
write_marks [file join $scratch marks.gds] $marks
gds readonly true
gds read [file join $scratch marks.gds]

puts "comparator_core: drawing"
load comparator_core -force
box 0 0 0 0

# Devices, taps and wells
for {set r 0} {$r < $row_count} {incr r} {
    set top $row_top($r)
    set bottom $row_bottom($r)
    foreach instance $row_instances($r) {
        lassign $instance cell origin cell_top cell_bottom
        box [um $origin] [um [expr {$top - $cell_top}]] [um $origin] [um [expr {$top - $cell_top}]]
        getcell $cell child 0 0 parent [um $origin] [um [expr {$top - $cell_top}]]
        if {[info exists bar_marks($cell)]} {
            getcell ${cell}_marks child 0 0 parent [um $origin] [um [expr {$top - $cell_top}]]
        }
    }
    foreach well $row_wells($r) {
        lassign $well x1 x2
        paint_box nwell $x1 [expr {$bottom - 0.6}] $x2 [expr {$top + 0.6}]
    }
    foreach link $row_links($r) {
        lassign $link a b
        lassign $a xa ya1 ya2
        lassign $b xb yb1 yb2
        paint_box metal1 [expr {min($xa, $xb) - 0.23}] [expr {$top + $ya1 - 0.06}] [expr {max($xa, $xb) + 0.23}] [expr {$top + $ya2 + 0.06}]
    }

    # Stubs from each terminal to its net's track
    foreach term $row_terms($r) {
        lassign $term net x dy dir
        set ty ""
        set half [expr {2 * $r + ($dir eq "down")}]
        foreach track $half_tracks($half) {
            if {[lindex $track 0] eq $net} {set ty [expr {$half_top($half) - [lindex $track 3] * $track_pitch}]}
        }
        stub $x [expr {$top + $dy}] $top $bottom $ty $dir
    }
}

# Tracks and columns
foreach net [array names net_tracks] {
    set low 1e9
    set high -1e9
    foreach track $net_tracks($net) {
        lassign $track x1 x2 ty
        paint_box metal3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
        set low [expr {min($low, $ty)}]
        set high [expr {max($high, $ty)}]
        if {[info exists net_columns($net)]} {
            foreach cx $net_columns($net) {
                paint_box via3 [expr {$cx - 0.1}] [expr {$ty - 0.1}] [expr {$cx + 0.1}] [expr {$ty + 0.1}]
            }
        }
    }
    set net_span($net) [list $low $high]
    if {[info exists net_columns($net)]} {
        foreach cx $net_columns($net) {
            if {[lsearch $cap_columns $cx] >= 0} continue
            paint_box metal4 [expr {$cx - 0.1}] [expr {$low - 0.15}] [expr {$cx + 0.1}] [expr {$high + 0.15}]
        }
    }
}

# Capacitors and their tabs. Each plate comes down to a via4 on its net's column.
set base [expr {$row_bottom([expr {$row_count - 1}]) + 7.0}]
set shelf_base {}
foreach shelf $shelves {
    lappend shelf_base $base
    set base [expr {$base + [lindex $shelf 1] + 9.0}]
}
foreach item $cap_items {
    lassign $item cell center shelf top bottom side
    lassign $cellinfo($cell) x1 y1 x2 y2
    set plate [expr {$shelf eq "top" ? 0.0 : [lindex $shelf_base $shelf]}]
    getcell $cell child 0 0 parent [um $center] [um [expr {$plate - $y1}]]
    set edge [expr {$center - $side * $x1}]
    set tab [expr {$edge + $side * 1.2}]
    paint_box metal5 [expr {min($edge - $side * 0.1, $edge + $side * 1.8)}] $plate [expr {max($edge - $side * 0.1, $edge + $side * 1.8)}] [expr {$plate + 1.2}]
    paint_box metal5 [expr {$tab - 0.6}] [expr {$plate - 6.0}] [expr {$tab + 0.6}] [expr {$plate + 1.2}]
    paint_box metal5 [expr {$center - 0.6}] [expr {$plate - 6.0}] [expr {$center + 0.6}] [expr {$plate - 4.0}]
    paint_box via5 [expr {$center - 0.31}] [expr {$plate - 4.9}] [expr {$center + 0.31}] [expr {$plate - 4.28}]
    paint_box metal6 [expr {$center - 0.9}] [expr {$plate - 5.3}] [expr {$center + 0.9}] [expr {$plate - $y1}]
    foreach {net cx} [list $top $center $bottom $tab] {
        lassign $net_span($net) low high
        paint_box via4 [expr {$cx - 0.1}] [expr {$plate - 5.85}] [expr {$cx + 0.1}] [expr {$plate - 5.65}]
        paint_box metal4 [expr {$cx - 0.1}] [expr {min($low - 0.15, $plate - 5.9)}] [expr {$cx + 0.1}] [expr {max($high + 0.15, $plate - 5.6)}]
    }
}

# Labels on the ports and on the nets that benches probe
label_nets [concat $ports $probed] $ports

select top cell
set bounds [box values]
puts "comparator_core: [format {%.1f x %.1f um} [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]"
set gds [file join $root build gds comparator_core.gds]
gds write $gds
puts "comparator_core: wrote $gds"
quit -noprompt
