# Comparator current against supply

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches comparator supply_sweep.tcl]
set cases [file join $here cases supply_sweep]

source [file join [file dirname [info script]] check.tcl]

proc read_case {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    return $text
}

puts "summary lines"
set summary [read_case summary.txt]
set open [parse_summary $summary 0]
set closed [parse_summary $summary 1]
check "three points without the loop" {[llength $open] == 3}
check "three points with the loop" {[llength $closed] == 3}
check "0.95 V without the loop reads 0.418 uA" {[lsearch -exact $open {0.95 0.418}] >= 0}

puts "lowest supply in the band"
check "without the loop the band ends at 1.0 V" {[lowest_supply $open 0.4974 0.15] == 1.0}
check "the recovery at 0.9 V does not count" {[lowest_supply $open 0.4974 0.15] != 0.9}
check "with the loop the band reaches 0.9 V" {[lowest_supply $closed 0.4974 0.15] == 0.9}
check "point order does not matter" {[lowest_supply [lreverse $open] 0.4974 0.15] == 1.0}
check "point order does not matter with the loop" {[lowest_supply [lreverse $closed] 0.4974 0.15] == 0.9}
check "a current too high also leaves the band" {[lowest_supply {{1.0 0.5} {0.9 0.60}} 0.5 0.15] == 1.0}
check "a narrower band ends sooner" {[lowest_supply $closed 0.4974 0.05] == 0.95}
check "out of band at the top gives nothing" {[lowest_supply {{1.0 0.3} {0.9 0.5}} 0.5 0.15] eq ""}

puts "inputs that must fail"
check "no points is refused" {[catch {lowest_supply {} 0.5 0.15}]}
check "garbled typical is refused" {[catch {lowest_supply $open abc 0.15}]}
check "garbled point is refused" {[catch {lowest_supply {{1.0 x}} 0.5 0.15}]}
check "a run without any figure is refused" {[catch {parse_summary [read_case no_figures.txt] 0}]}
check "a failed comparator reads as no current" {[parse_summary [read_case no_current.txt] 0] eq {{1.0 none}}}
check "no current ends the band" {[lowest_supply {{1.0 0.49} {0.95 none} {0.9 0.49}} 0.5 0.15] == 1.0}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
