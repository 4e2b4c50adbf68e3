# Well settling figure

set root [file join [file dirname [info script]] ..]
set script [file join $root benches well well_settle.tcl]
set cases [file join $root tests cases well_settle]

source [file join [file dirname [info script]] check.tcl]

# Run the script on one case and return its exit code and its settle_us figures in order
proc run_case {name} {
    set status 0
    if {[catch {exec tclsh $::script [file join $::cases $name] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^settle_us = ([-0-9.eE+]+)$} $line -> value]} {
            lappend figures $value
        }
    }
    return [list $status $figures]
}

proc within {value low high} {
    expr {[string is double -strict $value] && $value >= $low && $value <= $high}
}

puts "known decays"
lassign [run_case falling] status figures
check "falling well, tau 5 us from 0.3 V, settles at 5 ln 300 = 28.5 us" {$status == 0 && [llength $figures] == 1 && [within [lindex $figures 0] 28.3 28.8]}
lassign [run_case rising] status figures
check "rising well settles at the same time" {$status == 0 && [llength $figures] == 1 && [within [lindex $figures 0] 28.3 28.8]}

puts "ripple within each cycle"
lassign [run_case ripple] status figures
check "1 mV peak-to-peak ripple delays settling to about 33.2 us" {$status == 0 && [llength $figures] == 1 && [within [lindex $figures 0] 32.5 33.8]}

puts "latest excursion wins"
lassign [run_case bumps_large_first] status figures
check "large early bump, small late bump: 30 us" {$status == 0 && [llength $figures] == 1 && [within [lindex $figures 0] 29.8 30.2]}
lassign [run_case bumps_small_first] status figures
check "small early bump, large late bump: 30 us" {$status == 0 && [llength $figures] == 1 && [within [lindex $figures 0] 29.8 30.2]}

puts "every point reported"
lassign [run_case points] status figures
check "quarter point slow and three-quarter point fast both print" {$status == 0 && [llength $figures] == 2 && [within [lindex $figures 0] 40 47] && [within [lindex $figures 1] 11.2 11.8]}

puts "points that do not count"
lassign [run_case not_regulating] status figures
check "a well 10 mV off its target prints no figure" {$status == 0 && [llength $figures] == 0}
lassign [run_case clamp_active] status figures
check "a well held by the clamp prints no figure" {$status == 0 && [llength $figures] == 0}

puts "bad input"
lassign [run_case missing] status figures
check "no record fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case garbled] status figures
check "a garbled number fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case columns] status figures
check "a short row fails" {$status != 0 && [llength $figures] == 0}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
