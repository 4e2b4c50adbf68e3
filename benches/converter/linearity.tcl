# Static linearity of DC conversions

namespace eval linearity {
    variable mid_code 511.5
}

# Read "conversion K input_mv X code C" lines. Any other line that starts with
# "conversion" is an error, so a garbled log never yields figures.
proc linearity::parse {text} {
    set points {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![string match "conversion*" $line]} continue
        if {[llength $line] != 6 || [lindex $line 2] ne "input_mv" || [lindex $line 4] ne "code"} {
            error "unreadable conversion line: $line"
        }
        set input [lindex $line 3]
        set code [lindex $line 5]
        set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
        if {![regexp $number $input] || ![regexp $number $code]} {
            error "unreadable conversion line: $line"
        }
        if {$code < 0 || $code > 1023 || $code != round($code)} {
            error "not a 10-bit code: $line"
        }
        lappend points [list $input $code]
    }
    return $points
}

# Give the line through the end points as {first_input first_code slope}
proc linearity::endpoint_line {points lsb_mv} {
    if {$lsb_mv <= 0} {
        error "LSB must be positive, not $lsb_mv"
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] first_input first_code
    lassign [lindex $points end] last_input last_code
    if {$last_input - $first_input < $lsb_mv} {
        error "the inputs span less than one LSB"
    }
    return [list $first_input $first_code [expr {double($last_code - $first_code) / ($last_input - $first_input)}]]
}

# Give each point's distance from the endpoint line, in LSB,
# as a list of {input code deviation} sorted by input
proc linearity::deviations {points lsb_mv} {
    lassign [endpoint_line $points $lsb_mv] first_input first_code slope
    set result {}
    foreach point [lsort -real -index 0 $points] {
        lassign $point input code
        lappend result [list $input $code [expr {$code - ($first_code + $slope * ($input - $first_input))}]]
    }
    return $result
}

# Fit the endpoints and give INL, offset and gain error against the ideal line.
# The ideal code is 511.5 + input / LSB, so its mid transition sits at 0 V.
proc linearity::figures {points lsb_mv {expected 8}} {
    variable mid_code
    if {[llength $points] != $expected} {
        error "expected $expected conversions, found [llength $points]"
    }
    lassign [endpoint_line $points $lsb_mv] first_input first_code slope

    # Take the worst deviation
    set inl 0.0
    foreach point [deviations $points $lsb_mv] {
        set error [expr {abs([lindex $point 2])}]
        if {$error > $inl} {set inl $error}
    }

    # Compare with the ideal transfer
    set offset [expr {$first_code + $slope * (0.0 - $first_input) - $mid_code}]
    set gain [expr {100.0 * ($slope * $lsb_mv - 1.0)}]
    return [dict create inl_lsb $inl offset_lsb $offset gain_error_pct $gain]
}
