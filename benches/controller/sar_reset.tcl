# SAR controller reset test

set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build sar_reset]}]
file mkdir $folder
set image [file join $folder sar_reset.vvp]
set sources [list [file join $root rtl sar_ctrl.sv] [file join $root benches controller sar_reset_tb.sv]]

proc fail {message} {
    puts stderr "sar_reset: $message"
    exit 1
}

# Compile
if {[catch {exec iverilog -V 2>@1} version]} {
    fail "iverilog is missing: $version"
}
puts "sar_reset: compiling with [lindex [split $version \n] 0]"
file delete $image
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} output]} {
    fail "iverilog failed:\n$output"
}
if {![file exists $image]} {
    fail "iverilog wrote no image"
}

# Run, and pass the testbench's lines through
if {[catch {exec vvp -n $image 2>@1} output]} {
    fail "vvp failed:\n$output"
}
set figures {}
foreach line [split $output \n] {
    if {[string match {*$finish called*} $line]} {
        continue
    }
    if {[regexp {^unknown_outputs = (\d+)$} $line -> value]} {
        lappend figures $value
        continue
    }
    puts $line
}

# Print exactly one figure
if {[llength $figures] != 1} {
    fail "expected one unknown_outputs line, got [llength $figures]"
}
puts "unknown_outputs = [lindex $figures 0]"
