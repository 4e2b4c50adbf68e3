# SAR controller through the stock flow

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches controller flow_reports.tcl]

set folder [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]]
set work [file join $folder orfs]
set timing [file join $folder timing]
set results [file join $work results ihp-sg13g2 sar_ctrl base]
set logs [file join $work logs ihp-sg13g2 sar_ctrl base]
set cpu_seconds 0.0

proc fail {message} {
    puts stderr "sar_flow: $message"
    exit 1
}

# Run one tool with its output in a log, and add up its CPU time
proc run {name log args} {
    set times [file rootname $log].time
    puts "sar_flow: $name, log [file tail $log]"
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times {*}$args >$log 2>@1} message]} {
        set tail [lrange [split [flow_reports::read_text $log] \n] end-20 end]
        fail "$name failed ($message), last lines of $log:\n[join $tail \n]"
    }
    lassign [flow_reports::read_text $times] user system
    set seconds [expr {[flow_reports::number $user "user time"] + [flow_reports::number $system "system time"]}]
    set ::cpu_seconds [expr {$::cpu_seconds + $seconds}]
    puts [format "sar_flow: %s took %.1f CPU-seconds" $name $seconds]
}

proc need {path} {
    if {![file exists $path] || [file size $path] == 0} {
        fail "missing [file tail $path]"
    }
    return $path
}

# Check the tools
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
foreach tool {make yosys openroad sta iverilog vvp klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is missing"
    }
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set libraries [dict create \
    slow [need [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]] \
    fast [need [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]] \
    typical [need [file join $platform lib sg13g2_stdcell_typ_1p20V_25C.lib]]]

# Run the flow in a fresh folder
file delete -force $work $timing
file mkdir $work $timing
run "flow" [file join $folder flow.log] \
    make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work
foreach product {6_final.odb 6_final.v 6_final.gds} {
    need [file join $results $product]
}
dict for {step seconds} [flow_reports::step_seconds $logs] {
    puts [format "sar_flow: step %-24s %6.1f CPU-seconds" $step $seconds]
}

# Extract each corner's parasitics
set env(FLOW_ODB) [file join $results 6_final.odb]
set env(FLOW_TIMING) $timing
set env(RCX_RULES) [need [file join $platform rcx_patterns.rules]]
run "extraction" [file join $timing extract.log] \
    openroad -no_init -no_splash -exit [file join $root flow extract.tcl]

# Record ten conversions for the power figure
set image [file join $timing activity.vvp]
set vcd [file join $timing activity.vcd]
run "activity compile" [file join $timing activity_compile.log] \
    iverilog -g2012 -Wall -Wno-timescale -o $image [file join $root rtl sar_ctrl.sv] [file join $root flow activity_tb.sv]
run "activity" [file join $timing activity.log] vvp -n $image +vcd=$vcd
need $vcd

# Time each corner in its own session
set env(FLOW_NETLIST) [file join $results 6_final.v]
set env(FLOW_SDC) [file join $root flow constraint.sdc]
set reports {}
dict for {corner library} $libraries {
    set env(FLOW_CORNER) $corner
    set env(FLOW_LIB) $library
    unset -nocomplain env(FLOW_VCD)
    if {$corner eq "typical"} {
        set env(FLOW_VCD) $vcd
    }
    set report [file join $timing $corner.rpt]
    run "$corner timing" $report sta -no_init -no_splash -exit [file join $root flow corner.tcl]
    dict set reports $corner [flow_reports::read_text $report]
}

# Read the figures
if {[catch {
    set violations [flow_reports::route_violations [flow_reports::read_text [file join $logs 5_2_route.log]]]
    set worst [flow_reports::worst_slacks [dict filter $reports key slow fast]]
    set power [flow_reports::power_uw [dict get $reports typical]]
} message]} {
    fail $message
}
foreach corner {slow fast} {
    set slacks [flow_reports::corner_slacks [dict get $reports $corner] $corner]
    puts [format "sar_flow: %s corner, setup slack %.4f ns, hold slack %.4f ns" \
        $corner [dict get $slacks setup] [dict get $slacks hold]]
}
puts [format "sar_flow: %.1f CPU-seconds in all" $cpu_seconds]
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" [lindex [dict get $worst setup] 0]]
puts [format "hold_slack_ns = %.4f" [lindex [dict get $worst hold] 0]]
puts [format "power_uw = %.3f" $power]
