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
    return [lrange [lsearch -all -inline -regexp $lines {^\| [a-z]}] 1 end]
}

# Run every bench at every crossing
file mkdir $out
set sections {}
foreach crossing $crossings {
    lassign $crossing corner supply title
    set rows {}
    foreach bench $benches {
        set folder [file join $out $corner $bench]
        set command [list signoff sim $config $bench --corner $corner --out $folder]
        if {$supply ne ""} {
            lappend command --at vdd=$supply
        }
        puts "crossings: $title, $bench"
        set status [catch {exec {*}$command >& $folder.log} message]
        set outcome [expr {$status ? "exit non-zero" : "ran"}]
        set found [table_rows $folder]
        if {[llength $found] == 0} {
            lappend rows "| $bench | no figure | | | $outcome, see $folder.log |"
            puts "crossings: $bench printed no figure at $title"
            continue
        }
        foreach line $found {
            set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
            lassign $cells row limit worst unit where least greatest verdict
            lappend rows "| $bench | $row | $worst $unit | $limit | $verdict |"
        }
    }
    lappend sections [list $title $corner $supply $rows]
}

# Write the record
set channel [open $record w]
puts $channel "# Crossings\n"
puts $channel "This file is written by `make crossings` (benches/crossings.tcl), which runs each block's shortest testbench once at the crossings of the specification's ranges, outside CI. Every figure is from the schematics with estimated wire loads, or from the core's extraction where signoff/eurysar.toml gives the core a layout. Failures stay in the table.\n"
foreach section $sections {
    lassign $section title corner supply rows
    puts $channel "## $title\n"
    set how "`signoff sim benches/crossings.toml BENCH --corner $corner"
    if {$supply ne ""} {
        append how " --at vdd=$supply"
    }
    puts $channel "Run by ${how}`.\n"
    puts $channel "| Bench | Row | Figure | Limit | Status |"
    puts $channel "|---|---|---|---|---|"
    puts $channel [join $rows "\n"]
    puts $channel ""
}
close $channel
puts "crossings: wrote $record"
