#!/usr/bin/env tclsh
# Coherent sine on transistors and through the model, outside CI

source [file join [file dirname [info script]] spectrum.tcl]
source [file join [file dirname [info script]] record.tcl]
source [file join [file dirname [info script]] .. .. doc views.tcl]

set config benches/converter/sine.toml
set out build/sine
set document doc/sine.md
set corners {}
set jobs 2
set model_only 0
set report_only 0
set at {}
set cycles 7
set usage "usage: tclsh benches/converter/sine.tcl \[-j JOBS\] \[--model-only | --report\] \[--conversions N --cycles M\] \[--out FOLDER\] \[CORNER ...\]"

proc say {text} {
    puts "sine: $text"
    flush stdout
}

# Read the command line
set command "tclsh benches/converter/sine.tcl $argv"
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -j { set jobs [lindex $argv [incr index]] }
        --model-only { set model_only 1 }
        --report { set report_only 1 }
        --out { set out [lindex $argv [incr index]] }
        --conversions { lappend at --at conversions=[lindex $argv [incr index]] }
        --cycles {
            set cycles [lindex $argv [incr index]]
            lappend at --at cycles=$cycles
        }
        default {
            if {[string match -* $word]} {
                puts stderr $usage
                exit 2
            }
            lappend corners $word
        }
    }
}
if {![llength $corners]} {
    set corners {tt ss_cold ff_hot}
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} {
    puts stderr "sine: from 1 to 3 corners run at once"
    exit 2
}

proc commit {} {
    set hash [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append hash " with local changes"
    }
    return $hash
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Shell line of one half at one corner, which leaves its status and CPU time beside its folder
proc half_line {corner half} {
    global config out at
    set folder [file join $out $corner $half]
    set sim [list signoff sim $config sine_$half --corner $corner --samples 0 {*}$at --out $folder]
    return "/usr/bin/time -f 'cpu %U %S' -o $folder.time [join $sim] >$folder.log 2>&1; echo \$? >$folder.status"
}

# Start every corner's runs, at most JOBS corners at once, the transistors before the model
set waiting [expr {$report_only ? {} : $corners}]
set running {}
set cpu [dict create]
while {[llength $waiting] || [llength $running]} {
    while {[llength $waiting] && [llength $running] < $jobs} {
        set waiting [lassign $waiting corner]
        file mkdir [file join $out $corner]
        set halves [expr {$model_only ? {model} : {transistors model}}]
        if {$model_only && ![file exists [file join $out $corner transistors.stamp]]} {
            error "--model-only needs the transistor record of $corner in [file join $out $corner]"
        }
        set lines {}
        foreach half $halves {
            file delete [file join $out $corner $half.status]
            write_file [file join $out $corner $half.stamp] "command $::command\ncommit [commit]\ncycles $::cycles\n"
            lappend lines [half_line $corner $half]
        }
        say "$corner: [join $halves { then }]"
        set pid [exec sh -c [join $lines "; "] &]
        lappend running [list $corner $pid [lindex $halves end]]
    }
    after 10000
    set still {}
    foreach job $running {
        lassign $job corner pid last
        if {[file exists [file join $out $corner $last.status]]} {
            say "$corner: done"
        } else {
            lappend still $job
        }
    }
    set running $still
}

# Name the extracted and the schematic blocks of a run from the headings of its cells
proc views {text} {
    set extracted {}
    set schematic {}
    foreach cell [views::held $text] {
        lassign $cell name drawn
        if {$drawn} {
            lappend extracted $name
        } else {
            lappend schematic $name
        }
    }
    set parts {}
    if {[llength $extracted]} {
        lappend parts "extracted [join [lsort $extracted] {, }]"
    }
    if {[llength $schematic]} {
        lappend parts "schematic [join [lsort $schematic] {, }]"
    }
    return [expr {[llength $parts] ? [join $parts {; }] : "no blocks named"}]
}

# Read one half: its record, figures, CPU time and any failure
proc read_half {corner half} {
    global out
    set folder [file join $out $corner $half]
    set result [dict create failure "" rows {} cpu "" stamp "" views "not read"]
    if {[file exists $folder.stamp]} {
        dict set result stamp [read_file $folder.stamp]
    }
    if {[file exists $folder.time] && [regexp {cpu (\S+) (\S+)} [read_file $folder.time] -> user system]} {
        dict set result cpu [expr {round($user + $system)}]
    }
    set logs [glob -nocomplain [file join $folder spec sine_$half * command.log]]
    if {[llength $logs] != 1} {
        dict set result failure "no run log, see $folder.log"
        return $result
    }
    set cells [file join [file dirname [lindex $logs 0]] cells.spice]
    if {[file exists $cells]} {
        dict set result views [views [read_file $cells]]
    }
    set text [read_file [lindex $logs 0]]
    if {[catch {record::read $text} rows]} {
        set last [lindex [lsearch -all -inline -regexp [split $text "\n"] "^sine_$half: "] end]
        dict set result failure [expr {$last ne "" ? [string trim $last] : $rows}]
        return $result
    }
    if {![regexp -line {^sndr_db = } $text]} {
        dict set result failure "the run gave no figures, see [lindex $logs 0]"
        return $result
    }
    dict set result rows $rows
    return $result
}

# Gather each corner's figures
set sections {}
foreach folder [lsort [glob -nocomplain -type d [file join $out *]]] {
    set corner [file tail $folder]
    set halves [dict create]
    foreach half {transistors model} {
        dict set halves $half [read_half $corner $half]
    }
    lappend sections $corner $halves
}

# Write the record
set figures {}
set differences {}
set runs {}
set failures {}
set order {}
foreach corner {tt ss_cold ff_hot} {
    if {[dict exists $sections $corner]} {
        lappend order $corner
    }
}
foreach corner [dict keys $sections] {
    if {$corner ni $order} {
        lappend order $corner
    }
}
foreach corner $order {
    set halves [dict get $sections $corner]
    set codes [dict create]
    set inputs [dict create]
    foreach half {transistors model} name {Transistors Model} {
        set data [dict get $halves $half]
        regexp -line {^command (.*)$} [dict get $data stamp] -> how
        regexp -line {^commit (.*)$} [dict get $data stamp] -> hash
        if {![info exists how]} {
            set how "unknown"
            set hash "unknown"
        }
        lappend runs "| $corner | $name | `$how` | $hash | [dict get $data views] | [dict get $data cpu] |"
        unset -nocomplain how hash
        if {[dict get $data failure] ne ""} {
            lappend failures "$corner, [string tolower $name]: [dict get $data failure]"
            lappend figures "| $corner | $name | failed | | | |"
            continue
        }
        set rows [dict get $data rows]
        set list [record::codes $rows]
        dict set codes $half $list
        dict set inputs $half [lmap row $rows {lindex $row 2}]
        if {![regexp -line {^cycles (\d+)$} [dict get $data stamp] -> cycles]} {
            lappend failures "$corner, [string tolower $name]: no cycles in its stamp"
            continue
        }
        if {[catch {spectrum::figures $list $cycles} spectrum]} {
            lappend failures "$corner, [string tolower $name]: $spectrum"
            continue
        }
        lappend figures [format "| %s | %s | %d | %.2f | %.2f | %.3f |" $corner $name [llength $list] \
            [dict get $spectrum sndr_db] [dict get $spectrum sfdr_db] [record::sine_residue $list $cycles]]
    }
    if {[dict size $codes] != 2} continue
    set worst 0.0
    foreach a [dict get $inputs transistors] b [dict get $inputs model] {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    # Both halves read the ideal source at the same clock edge, so they agree to rounding;
    # 1 mV is left for the transistors' edge time, and a stimulus one clock off would be
    # tens of mV away.
    if {[llength [dict get $inputs transistors]] != [llength [dict get $inputs model]] || $worst > 1.0} {
        lappend failures [format "%s: the two records did not sample the same input (%.3f mV apart)" $corner $worst]
        continue
    }
    set difference [record::difference [dict get $codes transistors] [dict get $codes model]]
    set within [expr {abs([dict get $difference largest]) <= 1 && [dict get $difference rms] < 0.5}]
    lappend differences [format "| %s | %+.3f | %.3f | %+d | %d of %d | %.3f | %s |" $corner \
        [dict get $difference mean] [dict get $difference rms] [dict get $difference largest] \
        [dict get $difference equal] [dict get $difference count] $worst [expr {$within ? "yes" : "no"}]]
}

set text "# Sine record\n\n"
append text "This record compares the whole converter on transistors with its real-number model on one coherent sine of 64 conversions, 7 cycles (10.94 kHz at 100 kS/s) and -0.5 dBFS. The transistor deck (`benches/converter/sine.sp`) includes the converter, supplies, clock, reset and enable of `benches/converter/adc_dc.sp` (`benches/converter/converter.sp`) with its options (gmin 1e-15, rshunt 1e12, 200 ns step bound, ramped start with uic), and the codes are read on DVALID. The model (`benches/model/model_record.sv`) is driven by the same clock, reset, enable and sine, with the parameters of the block runs of `adc_model` made in the same run and corner, and with its comparator noise and kT/C set to zero, because devices are silent in transient. Each record holds the netlists that signoff/eurysar.toml names at its commit, the extraction of each drawn block and the schematic of the rest, and the table of runs lists them.\n\n"
append text "You can run it with `make sine` (all three corners, two at once) or `tclsh benches/converter/sine.tcl tt`. With `--model-only` only the model half is run again, against the transistor record that is left in `build/sine`, and `--conversions 8 --cycles 3` makes a short record. A run that stops early, misses a DVALID or reads no figure is listed under failures. The table of runs gives each record's CPU time.\n\n"
append text "## Records\n\nThe residue is the rms error of the codes beyond the best-fit sine (offset, amplitude and phase free). An ideal quantizer gives 63.1 dB SNDR on this record.\n\n"
append text "| Corner | Record | Conversions | SNDR (dB) | SFDR (dB) | Residue (LSB rms) |\n|---|---|---|---|---|---|\n"
append text [join $figures "\n"]
append text "\n\n## Model against transistors\n\nEach difference is the model's code less the transistors' code at the same conversion. The aim is every code within 1 LSB and an rms difference under 0.5 LSB. The input column is the largest difference between the inputs that the two records sampled, both read at the ideal source at the sampling edge.\n\n"
append text "| Corner | Mean (LSB) | Rms (LSB) | Largest (LSB) | Equal | Input (mV) | Aim met |\n|---|---|---|---|---|---|---|\n"
append text [join $differences "\n"]
append text "\n\n## Runs\n\nThis file was written by `$command` at commit [commit]. Each record was made by the command below.\n\n| Corner | Record | Command | Commit | Blocks | CPU (s) |\n|---|---|---|---|---|---|\n"
append text [join $runs "\n"]
append text "\n\n## Failures\n\n"
if {[llength $failures]} {
    foreach failure $failures {
        append text "- $failure\n"
    }
} else {
    append text "None.\n"
}
write_file $document $text
say "wrote $document"
