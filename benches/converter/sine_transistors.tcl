#!/usr/bin/env tclsh
# Coherent sine on transistors

source [file join [file dirname [info script]] sine_record.tcl]

proc say {text} {
    puts "sine_transistors: $text"
    flush stdout
}

proc main {} {
    blocks::require_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VREF}
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set stimulus [sine::stimulus]

    # Convert on transistors
    blocks::write_deck $folder converter/sine sine [dict filter $stimulus key conversions cycles level_dbfs start]
    say "whole converter on transistors, [dict get $stimulus conversions] conversions"
    set text [blocks::run_deck $folder sine "the converter run"]
    say [format "transient reached %.4g s" [record::reached_end $text]]

    # Check and keep the record
    set rows [record::read $text]
    sine::write_rows [file join $folder record.txt] $rows
    sine::report $rows $stimulus say
}

if {[catch main message]} {
    puts "sine_transistors: $message"
    exit 1
}
