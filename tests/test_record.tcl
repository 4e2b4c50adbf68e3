# Records of conversions and their comparison

source [file join [file dirname [info script]] .. benches converter record.tcl]
source [file join [file dirname [info script]] check.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases sine]

proc near {a b tolerance} {expr {abs($a - $b) < $tolerance}}

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

puts "reading a record"
set text [read_case transistors.log]
set rows [record::read $text]
check "eight conversions of the tt run read" {[llength $rows] == 8}
check "codes read in order" {[record::codes $rows] eq {802 589 112 999 221 434 911 23}}
check "input of conversion 3 read with its sign" {[near [lindex $rows 2 2] -684.973 1e-6]}
check "complete transient passes" {[near [record::reached_end $text] 1.625e-4 1e-12]}
check "transient that stopped early fails" {[catch {record::reached_end [string map {"transient end 0.0001625" "transient end 0.0001201"} $text]}]}
check "log without its end fails" {[catch {record::reached_end [regsub -line {^transient end.*$} $text ""]}]}
check "garbled conversion line fails" {[catch {record::read [string map {"code 589" "code x589"} $text]}]}
check "code that is not whole fails" {[catch {record::read [string map {"code 589" "code 589.5"} $text]}]}
check "code beyond 10 bits fails" {[catch {record::read [string map {"code 589" "code 1024"} $text]}]}
check "missing conversion fails" {[catch {record::read [regsub -line {^conversion 4 .*$} $text ""]}]}
check "log without conversions fails" {[catch {record::read "transient end 1 s of 1 s"}]}
check "missing file fails" {[catch {read_case no_such.log}]}

puts "timing"
check "conversions every 10 us from 91562.6 ns pass" {![catch {record::check_timing $rows 8 10000.0 91562.6 2.0}]}
check "seven wanted fails" {[catch {record::check_timing $rows 7 10000.0 91562.6 2.0}]}
check "a later first conversion fails" {[catch {record::check_timing $rows 8 10000.0 91572.6 2.0}]}
set skipped [lreplace $rows 4 4 [lreplace [lindex $rows 4] 1 1 141563.0]]
check "a skipped DVALID fails" {[catch {record::check_timing $skipped 8 10000.0 91562.6 2.0}]}

puts "code difference"
set difference [record::difference {10 20 30 40} {11 18 30 40}]
check "mean of +1 and -2 over four" {[near [dict get $difference mean] -0.25 1e-12]}
check "rms of +1 and -2 over four" {[near [dict get $difference rms] [expr {sqrt(5.0 / 4)}] 1e-12]}
check "largest keeps its sign, found last" {[dict get $difference largest] == -2}
check "two equal" {[dict get $difference equal] == 2}
set swapped [record::difference {11 18 30 40} {10 20 30 40}]
check "other order flips the signs" {[near [dict get $swapped mean] 0.25 1e-12] && [dict get $swapped largest] == 2}
check "largest found first" {[dict get [record::difference {10 20 30} {13 21 29}] largest] == 3}
check "unequal lengths fail" {[catch {record::difference {1 2 3} {1 2}}]}
check "no codes fail" {[catch {record::difference {} {}}]}
check "a word for a code fails" {[catch {record::difference {1 2 3} {1 x 3}}]}

puts "residue beyond the best-fit sine"
set pi [expr {acos(-1)}]
set clean {}
set rough {}
set coarse {}
for {set index 0} {$index < 64} {incr index} {
    set sine [expr {532 + 300 * sin(2 * $pi * 7 * $index / 64 + 0.4)}]
    lappend clean $sine
    lappend rough [expr {$sine + ($index % 2 ? 0.5 : -0.5)}]
    lappend coarse [expr {$sine + ($index % 2 ? 1.0 : -1.0)}]
}
check "a pure sine with an offset leaves nothing" {[near [record::sine_residue $clean 7] 0 1e-9]}
check "alternating half an LSB leaves 0.5" {[near [record::sine_residue $rough 7] 0.5 1e-9]}
check "alternating one LSB leaves 1.0" {[near [record::sine_residue $coarse 7] 1.0 1e-9]}
check "the wrong cycles leave most of the sine" {[record::sine_residue $clean 5] > 100}
check "too few codes fail" {[catch {record::sine_residue {1 2 3} 1}]}
check "cycles at half the record fail" {[catch {record::sine_residue $clean 32}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
