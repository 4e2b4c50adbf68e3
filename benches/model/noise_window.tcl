#!/usr/bin/env tclsh
# Comparator noise over the integration window

# Read the window, the resistor check and the spectrum that comp_noise wrote
proc read_log {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set result [dict create]
    if {[regexp {integration window ([-+0-9.eE]+) s} $text -> window]} {
        dict set result window $window
    }
    if {[regexp {resistor noise ([-+0-9.eE]+) V/rtHz from ([-+0-9.eE]+) Ohm} $text -> density resistance]} {
        dict set result resistor_density $density
        dict set result resistance $resistance
    }
    return $result
}

proc read_spectrum {path} {
    set file [open $path]
    set rows {}
    while {[gets $file line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 4} {
            close $file
            error "spectrum row '$line' has [llength $fields] fields, not 4"
        }
        lassign $fields frequency output - input
        foreach value [list $frequency $output $input] {
            if {![string is double -strict $value]} {
                close $file
                error "spectrum row '$line' is not numeric"
            }
        }
        lappend rows [list $frequency $output $input]
    }
    close $file
    if {[llength $rows] < 10} {
        error "spectrum has [llength $rows] rows"
    }
    return $rows
}

# Integrate an output noise density against the integrator's sinc squared
# The spectrum is log spaced, so each interval is cut into steps of a fortieth
# of 1/window, with the density interpolated as a power law, and the part beyond
# the last point is added with sin squared at its mean of one half.
proc window_power {rows window} {
    if {$window <= 0} {
        error "integration window $window s is not positive"
    }
    set pi [expr {acos(-1)}]
    set total 0.0
    for {set index 0} {$index < [llength $rows] - 1} {incr index} {
        lassign [lindex $rows $index] f1 d1
        lassign [lindex $rows [expr {$index + 1}]] f2 d2
        if {$f1 <= 0 || $f2 <= $f1 || $d1 <= 0 || $d2 <= 0} {
            error "spectrum point $index is not a rising, positive pair"
        }
        set slope [expr {log($d2 / $d1) / log($f2 / $f1)}]
        set steps [expr {max(1, int(ceil(($f2 - $f1) * $window * 40)))}]
        set width [expr {($f2 - $f1) / $steps}]
        for {set step 0} {$step <= $steps} {incr step} {
            set f [expr {$f1 + $step * $width}]
            set density [expr {$d1 * pow($f / $f1, $slope)}]
            set x [expr {$pi * $f * $window}]
            set weight [expr {$x == 0 ? 1.0 : pow(sin($x) / $x, 2)}]
            set term [expr {$density * $density * $weight * $width}]
            if {$step == 0 || $step == $steps} {
                set term [expr {$term / 2}]
            }
            set total [expr {$total + $term}]
        }
    }
    lassign [lindex $rows end] f_last d_last
    set tail [expr {$d_last * $d_last / (2 * $pi * $pi * $window * $window * $f_last)}]
    return [expr {$total + $tail}]
}

# Refer the windowed output noise to the input by the gain at the lowest frequency
proc input_noise {rows window} {
    lassign [lindex $rows 0] - output input
    if {$input <= 0} {
        error "input-referred density at the lowest frequency is not positive"
    }
    set gain [expr {$output / $input}]
    set output_rows {}
    foreach row $rows {
        lappend output_rows [lrange $row 0 1]
    }
    return [expr {sqrt([window_power $output_rows $window]) / $gain}]
}

# Ratio of a resistor's noise density to 4kTR
proc resistor_ratio {density resistance temperature} {
    if {$resistance <= 0} {
        error "resistance $resistance Ohm is not positive"
    }
    set expected [expr {sqrt(4 * 1.380649e-23 * ($temperature + 273.15) * $resistance)}]
    return [expr {$density / $expected}]
}

proc main {} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        puts "noise_window: SIGNOFF_TEMP is not set, so the resistor check cannot run"
        exit 1
    }
    puts "noise_window: reading $folder/run.log and $folder/noise_spectrum.txt"
    set found [read_log $folder/run.log]
    foreach key {window resistor_density resistance} {
        if {![dict exists $found $key]} {
            puts "noise_window: the log has no $key, so no noise figure"
            exit 1
        }
    }

    # Check the resistors first, because a silent resistor would make the figure low
    set ratio [resistor_ratio [dict get $found resistor_density] [dict get $found resistance] $::env(SIGNOFF_TEMP)]
    puts [format "noise_window: kit resistor at %.3g of its 4kTR noise" $ratio]
    if {$ratio < 0.8 || $ratio > 1.25} {
        puts "noise_window: resistors do not make their thermal noise in .noise, so no noise figure"
        exit 1
    }

    set rows [read_spectrum $folder/noise_spectrum.txt]
    set window [dict get $found window]
    set noise [input_noise $rows $window]
    puts [format "noise_window: %.1f ns window, estimate from .noise, not a transient noise run" [expr {$window * 1e9}]]
    puts [format "noise_uv = %.2f" [expr {$noise * 1e6}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts "noise_window: $message"
        exit 1
    }
}
