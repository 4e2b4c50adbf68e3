#!/usr/bin/env tclsh
# Controller testbench around the ideal model

source [file join [file dirname [info script]] .. model model_blocks.tcl]

proc main {} {
    blocks::require_env {SIGNOFF_DIR}
    set folder [file normalize $::env(SIGNOFF_DIR)]

    # Name a parameter file that does not exist, so that the model runs ideal
    set parameters [file join $folder ideal.params]
    file delete $parameters
    puts "sar_bench: the controller in Icarus with the ideal model"
    set output [blocks::run_model $folder benches/controller/sar_bench.sv "+parameters=$parameters"]
    puts $output
    if {![regexp -line {^failures = \d+$} $output]} {
        error "the testbench printed no count of failures"
    }
}

if {[catch main message]} {
    puts "sar_bench: $message"
    exit 1
}
