# Stimulus and checks shared by the transistor and model records of the sine

source [file join [file dirname [info script]] .. model model_blocks.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
source [file join [file dirname [info script]] record.tcl]

namespace eval sine {
    variable period_ns 625.0
    variable level_dbfs -0.5
    variable start 20e-6
    # first DVALID of the deck's clock, reset and enable, 146.5 cycles after power-up
    variable first_ns 91562.6
}

# Conversions and cycles of the record, from --at conversions=N,cycles=M or 64 and 7
proc sine::stimulus {} {
    variable period_ns
    variable level_dbfs
    variable start
    set conversions 64
    set cycles 7
    foreach name {conversions cycles} variable {SIGNOFF_CONVERSIONS SIGNOFF_CYCLES} {
        if {[info exists ::env($variable)] && $::env($variable) ne ""} {
            if {![string is double -strict $::env($variable)] || $::env($variable) != int($::env($variable))} {
                error "$variable is '$::env($variable)', not a whole number"
            }
            set $name [expr {int($::env($variable))}]
        }
    }
    set vref $::env(SIGNOFF_VREF)
    set frequency [expr {$cycles / ($conversions * 16 * $period_ns * 1e-9)}]
    return [dict create conversions $conversions cycles $cycles level_dbfs $level_dbfs \
        frequency $frequency amplitude [expr {$vref * 10 ** ($level_dbfs / 20.0)}] start $start]
}

# Check a record's timing and print its lines and figures
proc sine::report {rows stimulus say} {
    variable period_ns
    variable first_ns
    record::check_timing $rows [dict get $stimulus conversions] [expr {16 * $period_ns}] $first_ns 2.0
    foreach row $rows {
        puts [format "conversion %d valid_ns %.3f input_mv %.4f code %d" {*}$row]
    }
    set codes [record::codes $rows]
    set figures [spectrum::figures $codes [dict get $stimulus cycles]]
    $say [format "%d conversions, %d cycles, signal %.2f dBFS" [llength $codes] [dict get $stimulus cycles] \
        [expr {10 * log10([dict get $figures signal] / (512.0 * 512 / 2))}]]
    puts [format "sndr_db = %.3f" [dict get $figures sndr_db]]
    puts [format "sfdr_db = %.3f" [dict get $figures sfdr_db]]
    puts [format "residue_lsb = %.4f" [record::sine_residue $codes [dict get $stimulus cycles]]]
}

proc sine::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [format "conversion %d valid_ns %.3f input_mv %.6f code %d" {*}$row]
    }
    close $channel
}
