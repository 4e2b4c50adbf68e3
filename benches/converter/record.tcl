# Records of conversions and their comparison

namespace eval record {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Conversion lines "conversion N valid_ns T input_mv X code C" of a log, in order from 1
proc record::read {text} {
    variable number
    set rows {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*conversion\s} $line]} continue
        if {![regexp "^\\s*conversion (\\d+) valid_ns ($number) input_mv ($number) code ($number)\\s*\$" \
                $line -> index valid input code]} {
            error "unreadable conversion line: [string trim $line]"
        }
        if {$index != [llength $rows] + 1} {
            error "conversion $index follows conversion [llength $rows]"
        }
        if {abs($code - round($code)) > 0.01 || $code < 0 || $code > 1023} {
            error "conversion $index reads '$code', not a 10-bit code"
        }
        lappend rows [list $index $valid $input [expr {int(round($code))}]]
    }
    if {![llength $rows]} {
        error "the log has no conversion"
    }
    return $rows
}

# Fail unless the transient reached its stop time
proc record::reached_end {text} {
    variable number
    if {![regexp "transient end ($number) s of ($number) s" $text -> end stop]} {
        error "the log does not say where the transient ended"
    }
    if {$end < $stop * (1 - 1e-9)} {
        error "the transient stopped at $end s, short of $stop s"
    }
    return $end
}

# Fail unless there are exactly COUNT conversions, one every PERIOD_NS, the first at FIRST_NS
proc record::check_timing {rows count period_ns first_ns tolerance_ns} {
    if {[llength $rows] != $count} {
        error "[llength $rows] conversions, not $count"
    }
    set index 0
    foreach row $rows {
        set expected [expr {$first_ns + $index * $period_ns}]
        if {abs([lindex $row 1] - $expected) > $tolerance_ns} {
            error [format "conversion %d is valid at %.3f ns, not %.3f ns" [lindex $row 0] [lindex $row 1] $expected]
        }
        incr index
    }
}

proc record::codes {rows} {
    return [lmap row $rows {lindex $row 3}]
}

# Code-by-code difference of B less A: mean, rms, the largest by magnitude with its sign, and
# how many codes are equal
proc record::difference {first second} {
    if {![llength $first] || [llength $first] != [llength $second]} {
        error "[llength $first] codes against [llength $second]"
    }
    set sum 0.0
    set squares 0.0
    set largest 0
    set equal 0
    foreach a $first b $second {
        foreach code [list $a $b] {
            if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
                error "'$code' is not a 10-bit code"
            }
        }
        set difference [expr {$b - $a}]
        set sum [expr {$sum + $difference}]
        set squares [expr {$squares + $difference * $difference}]
        if {abs($difference) > abs($largest)} {
            set largest $difference
        }
        if {$difference == 0} {
            incr equal
        }
    }
    set count [llength $first]
    return [dict create mean [expr {$sum / $count}] rms [expr {sqrt($squares / $count)}] \
        largest $largest equal $equal count $count]
}

# Rms of the codes beyond the least-squares sine of the given cycles over the record, with its
# offset, amplitude and phase free
proc record::sine_residue {codes cycles} {
    set count [llength $codes]
    if {$count < 4 || $cycles <= 0 || 2 * $cycles >= $count} {
        error "$cycles cycles in $count codes cannot be fitted"
    }
    set pi [expr {acos(-1)}]
    set columns {}
    set index 0
    foreach code $codes {
        set angle [expr {2 * $pi * $cycles * $index / $count}]
        lappend columns [list 1.0 [expr {sin($angle)}] [expr {cos($angle)}] [expr {double($code)}]]
        incr index
    }

    # Normal equations of the three terms
    set matrix {}
    for {set row 0} {$row < 3} {incr row} {
        set line {}
        for {set column 0} {$column < 4} {incr column} {
            set total 0.0
            foreach point $columns {
                set total [expr {$total + [lindex $point $row] * [lindex $point $column]}]
            }
            lappend line $total
        }
        lappend matrix $line
    }
    for {set pivot 0} {$pivot < 3} {incr pivot} {
        set head [lindex $matrix $pivot $pivot]
        if {abs($head) < 1e-9} {
            error "the sine fit is singular"
        }
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $matrix $row $pivot] / $head}]
            for {set column 0} {$column < 4} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set fit [lmap row {0 1 2} {expr {[lindex $matrix $row 3] / [lindex $matrix $row $row]}}]

    set squares 0.0
    foreach point $columns {
        lassign $point one s c code
        set squares [expr {$squares + ($code - [lindex $fit 0] - [lindex $fit 1] * $s - [lindex $fit 2] * $c) ** 2}]
    }
    return [expr {sqrt($squares / $count)}]
}
