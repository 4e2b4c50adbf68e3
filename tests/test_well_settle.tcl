# Well settling figure

set root [file join [file dirname [info script]] ..]
set script [file join $root benches well well_settle.tcl]
set cases [file join $root tests cases well_settle]

source [file join [file dirname [info script]] check.tcl]

# Run the script on one case and return its exit code, its settle_us figures in order and its output
proc run_case {name} {
    lassign [run_script $::script [file join $::cases $name]] status output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^settle_us = ([-0-9.eE+]+)$} $line -> value]} {
            lappend figures $value
        }
    }
    return [list $status $figures $output]
}

proc within {value low high} {
    expr {[string is double -strict $value] && $value >= $low && $value <= $high}
}

proc says {output line} {
    expr {[lsearch -exact [split $output \n] $line] >= 0}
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
lassign [run_case inputs_off] status figures
check "a well 10 mV off its target with the OTA inputs 100 mV apart prints no figure" {$status == 0 && [llength $figures] == 0}
lassign [run_case clamp_active] status figures
check "a well held by the clamp prints no figure" {$status == 0 && [llength $figures] == 0}

puts "points left out with their line"
lassign [run_case inputs_off] status figures output
check "a well whose OTA inputs leave their offset says that the loop does not regulate" {[says $output "settle_us skipped at the three-quarter point: the loop does not regulate at this point"]}
lassign [run_case clamp_active] status figures output
check "a well held by the clamp says that the loop does not regulate" {[says $output "settle_us skipped at the three-quarter point: the loop does not regulate at this point"]}
lassign [run_case mixed] status figures output
check "a quarter point held by the clamp is left out and the three-quarter point still prints" {$status == 0 && [llength $figures] == 1 && [within [lindex $figures 0] 11.2 11.8] && [says $output "settle_us skipped at the quarter point: the loop does not regulate at this point"]}

puts "a regulating well off its target"
lassign [run_case still_moving] status figures output
check "a well 10 mV off its target with the OTA inputs at their offset and the clamp at rest fails as not settled" {$status != 0 && [llength $figures] == 0 && [string match "*the loop regulates, but the well ends 10.00 mV from its target, so it had not settled 56.5 us after enable*" $output]}

puts "stopped steps"
lassign [run_case stopped] status figures output
check "a record that ends at 30 us fails" {$status != 0 && [llength $figures] == 0 && [string match "*the transient stopped*" $output]}
lassign [run_case stopped_point] status figures output
check "a stopped three-quarter step fails beside a quarter point that settles" {$status != 0 && [llength $figures] == 1 && [within [lindex $figures 0] 40 47]}
lassign [run_case missing_point] status figures output
check "a listed point without a record fails beside one that settles" {$status != 0 && [llength $figures] == 1 && [string match "*at the quarter point: no enable step record*" $output]}

puts "length of the steps"
lassign [run_case longer] status figures
check "an 80 us step with its end in the folder settles at 28.5 us" {$status == 0 && [llength $figures] == 1 && [within [lindex $figures 0] 28.3 28.8]}
lassign [run_case short_of_end] status figures output
check "a record that ends at 57.5 us of an 80 us step fails" {$status != 0 && [llength $figures] == 0 && [string match "*the transient stopped*" $output]}
lassign [run_case no_end] status figures
check "a folder without the step end fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case end_garbled] status figures
check "a step end that is not a number fails" {$status != 0 && [llength $figures] == 0}

puts "bad input"
lassign [run_case missing] status figures
check "no record fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case garbled] status figures
check "a garbled number fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case columns] status figures
check "a short row fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case not_a_number] status figures
check "a nan in the record fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case header_only] status figures
check "a record without samples fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case no_list] status figures
check "a record without the list of stepped points fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case list_empty] status figures
check "an empty list of points fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case list_unknown] status figures
check "a list with point 4 fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case list_repeated] status figures
check "a list that names a point twice fails" {$status != 0 && [llength $figures] == 0}
lassign [run_case unlisted_record] status figures
check "a record of a point that was not listed fails" {$status != 0}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
