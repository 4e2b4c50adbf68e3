# Crossings of the specification's ranges

# Each crossing is a corner of benches/converter/crossings.toml, an optional supply and its testbenches.
# The process crossings run each block's shortest testbench. The skew corners run the
# circuits with both device types in one path: the well loop, whose rail is a PMOS pull-up
# against NMOS inputs, the comparator with its PMOS pair and NMOS latch, and the whole
# converter with its inverter-style DAC switches.
set config benches/converter/crossings.toml
set blocks {sampler dac comparator well_rail test_mux idle}
set skewed {comparator well_loop well_rail adc_dc}
set crossings [list \
    [list ss_cold 1.32 "ss, -40 C, 1.32 V" $blocks] \
    [list ff_hot 1.08 "ff, 90 C, 1.08 V" $blocks] \
    [list ss_cold_passives_best {} "ss, -40 C, 1.08 V, passives best case" $blocks] \
    [list ff_hot_passives_worst {} "ff, 90 C, 1.32 V, passives worst case" $blocks]]
foreach process {sf fs} {
    foreach {temp name} {-40 cold 90 hot} {
        foreach supply {1.08 1.32} {
            lappend crossings [list ${process}_$name $supply "$process, $temp C, $supply V" $skewed]
        }
    }
}
set jobs 4
set cores 1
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

proc folder_of {crossing} {
    lassign $crossing corner supply
    return [file join $::out $corner[expr {$supply eq "" ? "" : "_$supply"}]]
}

# Write one small file beside a crossing's folder
proc note {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

proc slurp {path} {
    set file [open $path]
    set text [string trim [read $file]]
    close $file
    return $text
}

# Start one crossing's signoff sim, its output collected into its log. The commit of the
# tree that it runs and the command are kept beside its folder, so that a record can name
# them later.
proc start {index} {
    global crossings out config cores running
    lassign [lindex $crossings $index] corner supply title benches
    set folder [folder_of [lindex $crossings $index]]
    file delete -force $folder $folder.status $folder.command
    set changed [expr {[exec git status --porcelain --untracked-files=no] eq "" ? "" : " with uncommitted changes"}]
    note $folder.commit "[exec git rev-parse --short HEAD]$changed"
    set command [list signoff sim $config {*}$benches --corner $corner --samples 0 -j $cores --out $folder]
    if {$supply ne ""} {
        lappend command --at vdd=$supply
    }
    note $folder.command [join $command]
    puts "crossings: starting $title, [llength $benches] testbenches"
    set log [open $folder.log w]
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $log $index]
    incr running
}

# Copy output to the log, and at its end record the exit status and start the next crossing
proc collect {channel log index} {
    global exit_status running next crossings jobs
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set exit_status($index) [catch {close $channel}]
    close $log
    note [folder_of [lindex $crossings $index]].status $exit_status($index)
    incr running -1
    puts "crossings: [lindex $crossings $index 2] done, signoff sim [expr {$exit_status($index) ? "exited non-zero" : "exited 0"}]"
    if {$next < [llength $::queue]} {
        start_next
    }
}

# Run every bench at the crossings named on the command line (folder names such as
# fs_cold_1.32), or at all of them, or at none with --report, mismatch samples left out, a few crossings at once.
# The record is written from every crossing's folder, each with the commit that it ran.
file mkdir $out
set report_only [expr {[lindex $argv 0] eq "--report"}]
if {$report_only} {
    set argv [lrange $argv 1 end]
}
set queue {}
set index 0
foreach crossing $crossings {
    if {$report_only} break
    if {[llength $argv] == 0 || [file tail [folder_of $crossing]] in $argv} {
        lappend queue $index
    }
    incr index
}
foreach name $argv {
    if {$name ni [lmap crossing $crossings {file tail [folder_of $crossing]}]} {
        puts stderr "crossings: no crossing is called $name"
        exit 1
    }
}
set running 0
set next 0
proc start_next {} {
    global queue next
    start [lindex $queue $next]
    incr next
}
while {$next < min($jobs, [llength $queue])} {
    start_next
}
while {$running > 0} {
    vwait running
}

# Read each crossing's table
set sections {}
set index 0
foreach crossing $crossings {
    lassign $crossing corner supply title benches
    set folder [folder_of $crossing]
    if {![file exists $folder.status] || ![file exists $folder.commit] || ![file exists $folder.command]} {
        puts "crossings: $title has not been run"
        lappend sections [list $title $corner $supply "" {} "" ""]
        incr index
        continue
    }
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

    # Keep the runs that stopped or timed out, which leave their rows not measured
    set stops {}
    foreach line [split [exec cat $folder.log] "\n"] {
        if {[regexp {^(\w+) [^:]*: (the command of bench .*|ngspice .*)$} $line -> bench why] && [string match "*had not finished*" $why]} {
            lappend stops "$bench: [lindex [split $why ";"] 0]"
        } elseif {[regexp {^(\w+) [^:]*: the command of bench \w+ exited with \d+: (.*)$} $line -> bench why]} {
            regsub -all {(?:/[^/\s]+)+/(build/crossings/)} [lindex [split $why ";"] 0] {\1} why
            lappend stops "$bench: $why"
        }
    }
    puts "crossings: $title, [llength $rows] rows"
    lappend sections [list $title $corner $supply [slurp $folder.status] $rows [slurp $folder.command] [slurp $folder.commit] $stops]
    incr index
}

# Write the record
set channel [open $record w]
puts $channel "# Crossings\n"
puts $channel "This file is written by `make crossings` (benches/converter/crossings.tcl), which runs testbenches once at the crossings of the specification's ranges, outside CI. At the process crossings it runs each block's shortest testbench ([join $blocks {, }]), and at the skew corners, with passives typical, the circuits that hold both device types in one path ([join $skewed {, }]). Mismatch samples are left out. Each figure is the row's worst value on the netlists that signoff/eurysar.toml names, which is the extraction for each drawn block and the schematic for the rest. Each section names the command and the commit at which its run started. The status words are signoff's own, and signoff says 'on the schematic' whenever any block of the testbench is a schematic. Failures stay in the tables.\n"
foreach section $sections {
    lassign $section title corner supply status rows how commit stops
    puts $channel "## $title\n"
    if {$status eq ""} {
        puts $channel "Not run.\n"
        continue
    }
    puts $channel "Run by `$how` at commit $commit, which [expr {$status ? "exited non-zero" : "exited 0"}].\n"
    puts $channel "| Row | Figure | Limit | Status |"
    puts $channel "|---|---|---|---|"
    puts $channel [join $rows "\n"]
    puts $channel ""
    if {[llength $stops]} {
        puts $channel "Runs that gave no figures:\n"
        foreach stop $stops {
            puts $channel "- $stop"
        }
        puts $channel ""
    }
}
close $channel
puts "crossings: wrote $record"
