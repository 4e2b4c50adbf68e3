# Controller flow figures

source [file join [file dirname [info script]] .. benches controller flow_reports.tcl]

source [file join [file dirname [info script]] check.tcl]

set cases [file join [file dirname [info script]] cases sar_flow]

proc case {name} {
    flow_reports::read_text [file join $::cases $name]
}

# Return 1 when the script fails on the input, as it must on a bad report
proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

proc near {a b} {expr {abs($a - $b) < 1e-9}}

puts "route violations"
check "clean route reads 0 after 41, 4 and 2" {[flow_reports::route_violations [case route_clean.log]] == 0}
check "the last iteration counts, not the first" {[flow_reports::route_violations [case route_left.log]] == 2}
check "a route that did not complete fails" {[fails {flow_reports::route_violations [case route_unfinished.log]}]}
check "a garbled count fails" {[fails {flow_reports::route_violations [case route_garbled.log]}]}
check "an empty log fails" {[fails {flow_reports::route_violations ""}]}

puts "known corner reports"
set slow [flow_reports::corner_slacks [case slow.rpt] slow]
check "slow setup slack 11.4048 ns" {[near [dict get $slow setup] 11.4048]}
check "slow hold slack 0.2644 ns" {[near [dict get $slow hold] 0.2644]}
set fast [flow_reports::corner_slacks [case fast.rpt] fast]
check "fast setup slack 12.0628 ns" {[near [dict get $fast setup] 12.0628]}
check "fast hold slack 0.1125 ns" {[near [dict get $fast hold] 0.1125]}

puts "worst over corners"
set worst [flow_reports::worst_slacks [dict create slow [case slow.rpt] fast [case fast.rpt]]]
check "setup from slow" {[dict get $worst setup] eq {11.4048 slow}}
check "hold from fast" {[dict get $worst hold] eq {0.1125 fast}}
set worst [flow_reports::worst_slacks [dict create fast [case fast.rpt] slow [case slow.rpt]]]
check "same picks with the corners read in the other order" {[dict get $worst setup] eq {11.4048 slow} && [dict get $worst hold] eq {0.1125 fast}}
set worst [flow_reports::worst_slacks [dict create slow [case swapped_slow.rpt] fast [case swapped_fast.rpt]]]
check "swapped slacks: setup from fast" {[dict get $worst setup] eq {9.7500 fast}}
check "swapped slacks: hold from slow" {[dict get $worst hold] eq {0.0500 slow}}
set worst [flow_reports::worst_slacks [dict create fast [case swapped_fast.rpt] slow [case swapped_slow.rpt]]]
check "swapped slacks in the other order" {[dict get $worst setup] eq {9.7500 fast} && [dict get $worst hold] eq {0.0500 slow}}

puts "bad corner reports"
check "a missing hold slack fails" {[fails {flow_reports::corner_slacks [case missing_hold.rpt] slow}]}
check "a doubled hold slack fails" {[fails {flow_reports::corner_slacks [case doubled_hold.rpt] slow}]}
check "a garbled slack fails" {[fails {flow_reports::corner_slacks [case garbled_slack.rpt] slow}]}
check "an infinite slack fails" {[fails {flow_reports::corner_slacks [case infinite_slack.rpt] slow}]}
check "the fast report read as slow fails" {[fails {flow_reports::corner_slacks [case fast.rpt] slow}]}
check "a missing report fails" {[fails {case no_such.rpt}]}
check "no corners fails" {[fails {flow_reports::worst_slacks {}}]}
check "one bad corner fails the worst" {[fails {flow_reports::worst_slacks [dict create slow [case slow.rpt] fast [case missing_hold.rpt]]}]}

puts "power"
check "typical power 8.9402 uW" {[near [flow_reports::power_uw [case typical.rpt]] 8.9402]}
check "a report without a total fails" {[fails {flow_reports::power_uw [case power_no_total.rpt]}]}
check "a total that is not its parts' sum fails" {[fails {flow_reports::power_uw [case power_unbalanced.rpt]}]}

puts "step times"
set steps [flow_reports::step_seconds [file join $cases logs]]
check "two logs with a CPU line" {[dict size $steps] == 2}
check "CTS took 4.74 CPU-seconds" {[near [dict get $steps 4_1_cts] 4.74]}
check "routing took 28.9 CPU-seconds" {[near [dict get $steps 5_2_route] 28.9]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
