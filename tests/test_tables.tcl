# Datasheet tables

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root doc tables.tcl]
set cases [file join $root tests cases tables]
set work [file join $root build tests tables]
set main [file join $root signoff eurysar.toml]
set core [file join $root signoff eurysar_core.toml]

source [file join [file dirname [info script]] check.tcl]

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Copy a document into the work folder, run the script on it and return its exit code and the result
proc run_case {document args} {
    file mkdir $::work
    set copy [file join $::work [file tail $document]]
    file copy -force [file join $::cases $document] $copy
    set status 0
    if {[catch {exec tclsh $::script {*}$args $copy 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status [slurp $copy] $output]
}

proc known_runs {{folder known}} {
    list -run main $::main [file join $::cases $folder] -run core $::core [file join $::cases core]
}

# Return the cells of the table line that begins with a label
proc cells {text label} {
    foreach line [split $text \n] {
        if {[string match "| $label |*" $line]} {
            return [lrange [split [string trim $line " |"] |] 1 end]
        }
    }
    return {}
}

proc cell {text label column} {
    set columns {view unit tt ss_cold ff_hot limit}
    string trim [lindex [cells $text $label] [lsearch $columns $column]]
}

puts "known figures"
lassign [run_case document.md {*}[known_runs]] status text output
check "the script succeeds" {$status == 0}
check "idle core at tt reads 2.14" {[cell $text "Comparator core with the well bias" tt] eq "2.14"}
check "idle core at ff_hot reads 2.56" {[cell $text "Comparator core with the well bias" ff_hot] eq "2.56"}
check "idle core limit is at most 3" {[cell $text "Comparator core with the well bias" limit] eq "at most 3"}
check "idle core unit is uA" {[cell $text "Comparator core with the well bias" unit] eq "uA"}
check "a bench that holds only the drawn core reads as extracted" {[cell $text "First-stage current, well loop on" view] eq "extracted"}
check "a bench that holds drawn and schematic blocks names both" {[cell $text "Both samplers" view] eq "extracted core; schematic sampler, DAC, mux"}
check "every row of a mixed bench names its blocks" {[cell $text "Comparator core with the well bias" view] eq "extracted core; schematic sampler, DAC, mux"}
check "the drawn core alone reads as extracted" {[cell $text "First-stage current, drawn core alone, 20 mV inputs" view] eq "extracted"}
check "a small current keeps three digits" {[cell $text "Both samplers" tt] eq "0.0013"}
check "a tiny current is not rounded away" {[cell $text "Both DACs" ss_cold] eq "2.5e-05"}
check "the core configuration's row is read from its own run" {[cell $text "First-stage current, drawn core alone, 20 mV inputs" ss_cold] eq "0.488"}
check "a stretch row with a floor says so" {[cell $text "First-stage current, EN low and the well at VDDA" limit] eq "at least 0, stretch"}
check "a loop=0 point counts at its corner" {[cell $text "First-stage current, EN low and the well at VDDA" ss_cold] eq "0.483"}
check "loop=0.0 is the row's loop = 0" {[cell $text "First-stage current, EN low and the well at VDDA" ff_hot] eq "0.512"}

puts "least and greatest over samples"
set label "First-stage current, well loop on, 3 mismatch samples"
check "the label counts the samples in the figures" {[llength [cells $text $label]] == 6}
check "greatest first, least in the middle" {[cell $text $label tt] eq "0.495 to 0.52"}
check "least first, greatest last" {[cell $text $label ss_cold] eq "0.48 to 0.51"}
check "greatest first, least second" {[cell $text $label ff_hot] eq "0.504 to 0.526"}

puts "worst of several plain figures"
check "greatest against a ceiling, greatest first" {[cell $text "Test mux, deselected" tt] eq "0.0015"}
check "greatest against a ceiling, least first" {[cell $text "Test mux, deselected" ss_cold] eq "0.0004"}
check "least against a floor, greatest first" {[cell $text "Tail margin over saturation, well loop on" tt] eq "109"}
check "least against a floor, negative first" {[cell $text "Tail margin over saturation, well loop on" ss_cold] eq "-5"}

puts "rows without figures"
check "a missing corner is not measured" {[cell $text "Both DACs" ff_hot] eq "not measured"}
check "a row without figures is not measured at every corner" {[cell $text "VDDA power" tt] eq "not measured" && [cell $text "VDDA power" ff_hot] eq "not measured"}
check "a typical-only row leaves the other corners blank" {[cell $text "First-stage current, well loop on" tt] eq "0.504" && [cell $text "First-stage current, well loop on" ss_cold] eq ""}
check "a wrong-decision row without figures still prints" {[cell $text "Decisions of the wrong sign" tt] eq "not measured"}

puts "document around the tables"
set before [slurp [file join $cases document.md]]
set marked {(<!-- table: [a-z]+? -->\n).*?(<!-- end table -->)}
check "prose outside the markers is unchanged" {[regsub -all $marked $before {\1\2}] eq [regsub -all $marked $text {\1\2}]}
check "the old table is gone" {[string first "Old row" $text] < 0}
set commit [exec git -C $root rev-parse --short HEAD]
check "the heading line names the command, the commit and the folder" {[string first "Generated by `doc/tables.tcl` from the figures of `signoff sim $main` at commit $commit (run folder `tests/cases/tables/known`)" $text] >= 0}
check "a two-run table names both runs" {[string first "(run folder `tests/cases/tables/known`) and `signoff sim $core` at commit $commit (run folder `tests/cases/tables/core`)" $text] >= 0}
check "no absolute folder is named" {[string first "`/" $text] < 0}
set copy [file join $work document.md]
set status [catch {exec tclsh $script {*}[known_runs] $copy 2>@1}]
check "a second run gives the same document" {$status == 0 && [slurp $copy] eq $text}

puts "inputs that must fail"
set original [slurp [file join $cases document.md]]
foreach {name folder} {
    "a missing values.csv" missing
    "a value that is not a number" garbled
    "a line with four fields" columns
    "a header without the netlist column" header
    "a row that the configuration lacks" stranger
    "a point with a space in its corner" point
    "a figure at a loop that its row does not set" sweep
} {
    lassign [run_case document.md {*}[known_runs $folder]] status text output
    check "$name fails and leaves the document" {$status != 0 && $text eq $original}
}
foreach {name folder message} {
    "a bench without cells.spice" nocells "no cells.spice of bench idle"
    "a cells.spice that names no block" nameless "names no cell"
    "schematic figures of a bench with every block extracted" allextracted "every block extracted"
    "runs of one bench that held different blocks" differing "held different cells"
} {
    lassign [run_case document.md {*}[known_runs $folder]] status text output
    check "$name fails for that reason and leaves the document" {$status != 0 && $text eq $original && [string match "*$message*" $output]}
}
lassign [run_case power.md -run main $main [file join $cases idle]] status text output
check "the power table alone builds from its idle figures" {$status == 0 && [cell $text "Both DACs" tt] eq "0.0003"}
check "a bench with every block from its schematic reads as schematic" {[cell $text "Both DACs" view] eq "schematic"}
set outside [file join /tmp eurysar_tables_[pid]]
file delete -force $outside
file copy [file join $cases idle] $outside
lassign [run_case power.md -run main $main $outside] status text output
check "a run folder outside a checkout fails" {$status != 0 && [string match "*not inside a git checkout*" $output]}
file delete -force $outside
lassign [run_case power.md -run main [file join $cases short.toml] [file join $cases idle]] status text output
check "a listed row that the configuration lacks fails" {$status != 0 && [string match "*idle_power*" $output] && [string match "*<!-- table: power -->\n<!-- end table -->*" $text]}
lassign [run_case document.md -run main $main [file join $cases known]] status text output
check "a table whose run is not given fails" {$status != 0 && $text eq $original}
lassign [run_case unclosed.md {*}[known_runs]] status text output
check "a table without its end marker fails" {$status != 0 && $text eq [slurp [file join $cases unclosed.md]]}
lassign [run_case stray.md {*}[known_runs]] status text output
check "an end marker above every table marker fails" {$status != 0 && $text eq [slurp [file join $cases stray.md]]}
lassign [run_case unknown.md {*}[known_runs]] status text output
check "an unknown table fails" {$status != 0 && $text eq [slurp [file join $cases unknown.md]]}

puts "views of a run's cells"
source [file join $root doc views.tcl]
set headings "* The cells of bench idle\n* dac, extracted by Magic\nR1 a b 1\n* sampler\n* comparator_core, extracted by Magic\n"
check "headings give each block and its view in order" {[views::held $headings] eq {{dac 1} {sampler 0} {comparator_core 1}}}
check "the title line names no block" {[views::held "* The cells of bench idle\n"] eq {}}
check "a netlist without headings names none" {[views::held "R1 a b 1\n"] eq {}}

puts "areas of the drawn blocks"
set dac [file join $root signoff eurysar_dac.toml]
set area_runs [list -run main $main [file join $cases idle] -run core $core [file join $cases areas core] -run dac $dac [file join $cases areas dac]]
lassign [run_case areas.md {*}$area_runs] status text output
proc area_cells {text label} {
    lmap cell [cells $text $label] {string trim $cell}
}
check "the area table builds" {$status == 0}
check "the core is placed once" {[area_cells $text "`comparator_core`"] eq {25377 1 25377}}
check "the DAC is placed twice" {[area_cells $text "`dac`"] eq {10654 2 21308}}
check "the sum counts every instance" {[lindex [area_cells $text "All drawn blocks"] end] eq "46685"}
check "the old line is gone" {[string first "Old block" $text] < 0}
check "the heading names both drawing runs and not the simulation" {[string first "`signoff run $core` at commit" $text] >= 0 && [string first "`signoff run $dac` at commit" $text] >= 0 && [string first "run folder `tests/cases/tables/idle`" $text] < 0}
lassign [run_case areas.md -run main $main [file join $cases idle] -run dac $dac [file join $cases areas dac] -run core $core [file join $cases areas core]] status reversed output
check "the runs in the other order give the same sum" {$status == 0 && [lindex [area_cells $reversed "All drawn blocks"] end] eq "46685"}
set original [slurp [file join $cases areas.md]]
lassign [run_case areas.md -run main $main [file join $cases idle]] status text output
check "no run with a report fails" {$status != 0 && $text eq $original && [string match "*needs a signoff run*" $output]}
foreach {name folder message} {
    "a report that is not JSON" garbled "not a sign-off report"
    "a zero area" zero "an area of '0'"
    "a block that the top does not place" stranger "not placed in the top schematic"
} {
    lassign [run_case areas.md -run main $main [file join $cases idle] -run core $core [file join $cases areas $folder]] status text output
    check "$name fails and leaves the document" {$status != 0 && $text eq $original && [string match "*$message*" $output]}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
