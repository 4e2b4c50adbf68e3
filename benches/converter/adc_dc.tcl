#!/usr/bin/env tclsh
# Eight DC inputs on transistors, then through the model

source [file join [file dirname [info script]] .. model model_blocks.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
source [file join [file dirname [info script]] linearity.tcl]
source [file join [file dirname [info script]] .. model model_agreement.tcl]

proc say {text} {
    puts "adc_dc: $text"
    flush stdout
}

proc main {} {
    blocks::require_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VREF SIGNOFF_TEMP SIGNOFF_SEED}
    set folder [file normalize $::env(SIGNOFF_DIR)]

    # Convert on transistors
    blocks::write_deck $folder converter/adc_dc run
    say "whole converter on transistors, eight conversions"
    set text [blocks::run_deck $folder run "the converter run"]
    foreach line [split $text "\n"] {
        if {[regexp {^(conversion \d+ .*|(vref_)?power_uw = \S+)\s*$} $line -> kept]} {
            puts $kept
        }
    }
    if {[catch {exec tclsh [file join $::blocks::root benches converter adc_dc_post.tcl] 2>@1} figures]} {
        error "the linearity figures failed: $figures"
    }
    puts $figures

    # Convert the same inputs with the model, on matched devices only, because the block
    # runs of a mismatch sample do not draw the devices of the converter run
    set points [linearity::parse $text]
    if {[llength $points] != 8} {
        error "the converter run gave [llength $points] conversions, not 8"
    }
    if {[string match "* sample *" [lindex [split [blocks::read_file $::env(SIGNOFF_HEADER)] "\n"] 0]]} {
        say "mismatch sample, so the model is not run and model_diff_lsb is not printed"
        return
    }
    set parameters [blocks::parameters $folder say 6]
    set path [file join $folder model.params]
    blocks::write_parameters $path $parameters
    set channel [open [file join $folder inputs.txt] w]
    foreach point $points {
        puts $channel [format %.9g [expr {[lindex $point 0] / 1000.0}]]
    }
    close $channel
    file delete [file join $folder model_codes.txt]
    say [blocks::run_model $folder benches/model/model_dc.sv "+parameters=$path +inputs=inputs.txt"]
    set model [spectrum::read_codes [file join $folder model_codes.txt]]
    set transistor {}
    foreach point $points {
        lappend transistor [expr {int([lindex $point 1])}]
    }
    say "transistor codes $transistor"
    say "model codes      $model"
    puts [format "model_diff_lsb = %d" [agreement::largest_difference $transistor $model]]
}

if {[catch main message]} {
    puts "adc_dc: $message"
    exit 1
}
