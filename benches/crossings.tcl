# Crossings of the specification's ranges

# Each crossing is a corner of benches/crossings.toml and an optional supply.
# The benches are each block's shortest testbench.
set config benches/crossings.toml
set crossings {
    {ss_cold 1.32 "ss, -40 C, 1.32 V"}
    {ff_hot 1.08 "ff, 90 C, 1.08 V"}
    {ss_cold_passives_best {} "ss, -40 C, 1.08 V, passives best case"}
    {ff_hot_passives_worst {} "ff, 90 C, 1.32 V, passives worst case"}
}
set benches {sampler dac comparator well_rail test_mux idle}
set cores 4
set out build/crossings
set record doc/crossings.md

# Read the rows of one run's table, status included
proc table_rows {folder} {
    set file [file join $folder spec table.md]
    if {![file exists $file]} {
        return {}
    }
    set channel [open $file]
    set lines [split [read $channel] "\n"]
    close $channel
    return [lrange [lsearch -all -inline -regexp $lines {^\| }] 2 end]
}

# Run every bench at every crossing, mismatch samples left out
file mkdir $out
set sections {}
foreach crossing $crossings {
    lassign $crossing corner supply title
    set folder [file join $out $corner]
    set command [list signoff sim $config {*}$benches --corner $corner --samples 0 -j $cores --out $folder]
    if {$supply ne ""} {
        lappend command --at vdd=$supply
    }
    puts "crossings: $title, [llength $benches] testbenches"
    set status [catch {exec {*}$command >& $folder.log}]
    set rows {}
    foreach line [table_rows $folder] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        lassign $cells row limit worst unit where least greatest verdict
        lappend rows "| $row | $worst $unit | $limit | $verdict |"
    }
    foreach bench $benches {
        if {![regexp "\n$bench \[^\n\]*no line 'name = number'" "\n[exec cat $folder.log]"]} continue
        lappend rows "| $bench | no figure printed | | see $folder.log |"
    }
    if {[llength $rows] == 0} {
        lappend rows "| none | no figure | | see $folder.log |"
    }
    puts "crossings: [llength $rows] rows, signoff sim [expr {$status ? "exited non-zero" : "exited 0"}]"
    lappend sections [list $title $corner $supply $status $rows]
}

# Write the record
set channel [open $record w]
puts $channel "# Crossings\n"
puts $channel "This file is written by `make crossings` (benches/crossings.tcl), which runs each block's shortest testbench once at the crossings of the specification's ranges, outside CI: [join $benches {, }]. Mismatch samples are left out. Each figure is the row's worst value on the netlists that signoff/eurysar.toml names, which is the extraction for the drawn comparator core and the schematics with estimated wire loads for the rest. Failures stay in the tables.\n"
foreach section $sections {
    lassign $section title corner supply status rows
    puts $channel "## $title\n"
    set how "signoff sim $config [join $benches { }] --corner $corner --samples 0"
    if {$supply ne ""} {
        append how " --at vdd=$supply"
    }
    puts $channel "Run by `$how`, which [expr {$status ? "exited non-zero" : "exited 0"}].\n"
    puts $channel "| Row | Figure | Limit | Status |"
    puts $channel "|---|---|---|---|"
    puts $channel [join $rows "\n"]
    puts $channel ""
}
close $channel
puts "crossings: wrote $record"
