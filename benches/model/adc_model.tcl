#!/usr/bin/env tclsh
# SNDR of the converter model from its block runs

source [file join [file dirname [info script]] model_blocks.tcl]
source [file join [file dirname [info script]] .. converter spectrum.tcl]

# Sine of -0.5 dBFS, 409 cycles in 4096 conversions, about fs/10
set samples 4096
set cycles 409
set level_dbfs -0.5

# Hold from SAMPLE falling to the last decision, 9.5 cycles of 625 ns
set hold 5.9375e-6

# Search the clocked threshold only when asked, because a DC offset leaves SNDR alone and
# the searches take most of the block runs' time. make spread asks for them.
set searches 0
if {[info exists ::env(THRESHOLD_SEARCHES)]} {
    set searches $::env(THRESHOLD_SEARCHES)
    if {![string is integer -strict $searches] || $searches < 0 || $searches > 12} {
        puts "adc_model: THRESHOLD_SEARCHES is '$searches', not a count from 0 to 12"
        exit 1
    }
}

proc say {text} {
    puts "adc_model: $text"
    flush stdout
}

proc main {} {
    blocks::require_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VREF SIGNOFF_TEMP SIGNOFF_SEED}
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set vref $::env(SIGNOFF_VREF)
    set lsb [expr {2.0 * $vref / 1024}]
    set amplitude [expr {$vref * 10 ** ($::level_dbfs / 20.0)}]

    set parameters [blocks::parameters $folder say $::searches]
    set path [file join $folder model.params]
    blocks::write_parameters $path $parameters
    say "parameters written to $path"

    say "model run, $::samples conversions of a [format %.4f $amplitude] V sine at $::cycles cycles"
    file delete [file join $folder codes.txt]
    say [blocks::run_model $folder benches/model/model_sine.sv \
        "+parameters=$path +samples=$::samples +cycles=$::cycles +amplitude=$amplitude"]
    set codes [spectrum::read_codes [file join $folder codes.txt]]
    if {[llength $codes] != $::samples} {
        error "the model wrote [llength $codes] codes, not $::samples"
    }
    set figures [spectrum::figures $codes $::cycles]

    # Terms from the parameters beside the spectrum's own split
    set terms [blocks::terms $parameters $vref $amplitude $::samples $::cycles $::hold]
    set total 0.0
    dict for {name power} $terms {
        say [format "term %-12s %.4f LSB2 from the block figures" $name $power]
        set total [expr {$total + $power}]
    }
    say [format "terms add to %.4f LSB2, %.2f dB against the signal" $total \
        [expr {10 * log10([dict get $figures signal] / $total)}]]
    say [format "spectrum: harmonics 2 to 9 %.4f LSB2, the rest %.4f LSB2" \
        [dict get $figures harmonics] [dict get $figures rest]]
    say [format "signal %.2f dBFS" [expr {10 * log10([dict get $figures signal] / (512.0 * 512 / 2))}]]

    puts [format "sndr_db = %.3f" [dict get $figures sndr_db]]
    puts [format "sfdr_db = %.3f" [dict get $figures sfdr_db]]
    puts [format "enob = %.3f" [dict get $figures enob]]
    puts [format "dac_dnl_lsb = %.4f" [blocks::dac_dnl $parameters]]
}

if {[catch main message]} {
    puts "adc_model: $message"
    exit 1
}
