#!/usr/bin/env tclsh
# Coherent sine through the model, silent as the transistors are in transient

source [file join [file dirname [info script]] sine_record.tcl]

proc say {text} {
    puts "sine_model: $text"
    flush stdout
}

proc main {} {
    blocks::require_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VREF SIGNOFF_TEMP SIGNOFF_SEED}
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set stimulus [sine::stimulus]

    # Take the block figures, then silence the comparator noise and kT/C
    set parameters [blocks::parameters $folder say]
    dict set parameters comparator_noise 0.0
    dict set parameters temperature_k 0.0
    say "comparator noise and kT/C set to zero, because devices are silent in transient"
    set path [file join $folder model.params]
    blocks::write_parameters $path $parameters

    # Convert the deck's stimulus
    file delete [file join $folder model_record.txt]
    set arguments "+parameters=$path"
    foreach name {conversions frequency amplitude start} {
        append arguments [format " +%s=%.12g" $name [dict get $stimulus $name]]
    }
    say [blocks::run_model $folder benches/model/model_record.sv $arguments]
    set rows [record::read [blocks::read_file [file join $folder model_record.txt]]]
    sine::write_rows [file join $folder record.txt] $rows
    sine::report $rows $stimulus say
}

if {[catch main message]} {
    puts "sine_model: $message"
    exit 1
}
