# DAC plate coupling

set root [file join [file dirname [info script]] ..]
set script [file join $root benches blocks dac_coupling.tcl]
set cases [file join $root tests cases dac_coupling]

source [file join [file dirname [info script]] check.tcl]

# Run the script on one case and return its exit code, its output and the coupling per unit of each bit
proc run_case {name} {
    lassign [run_script $::script [file join $::cases $name]] status output
    set per_unit {}
    foreach line [split $output \n] {
        if {[regexp {^(\d)\s+PLATE\d\s+(TOP|SUB)\s+\d+\s+\S+\s+(\S+)$} $line -> bit node value]} {
            dict set per_unit $bit $value
        }
    }
    return [list $status $output $per_unit]
}

proc near {value expected} {
    expr {[string is double -strict $value] && abs($value - $expected) < 5e-5}
}

# Compare every bit with its expected coupling per unit
proc matches {per_unit expected} {
    if {[dict size $per_unit] != 10} {
        return 0
    }
    foreach {bit value} $expected {
        if {![near [dict get $per_unit $bit] $value]} {
            return 0
        }
    }
    return 1
}

set known {9 0.60 8 0.61 7 0.62 6 0.63 5 0.64 4 0.65 3 0.70 2 0.71 1 0.72 0 0.73}

puts "known couplings"
lassign [run_case known.spice] status output per_unit
check "each bit's coupling per unit, with parallel pieces, rc pieces, units and continuations" {$status == 0 && [matches $per_unit $known]}
check "SUB to the main plates totals 1 fF" {[regexp {SUB to the main plates\n(?:.*\n)*?  total\s+1\.0000 fF} $output]}
check "TOP to the sub plates totals 0.02 fF" {[regexp {TOP to the sub plates\n(?:.*\n)*?  total\s+0\.0200 fF} $output]}

puts "swapped bits"
lassign [run_case swapped.spice] status output per_unit
check "bits 5 and 4 exchanged show as 0.325 and 1.28 fF a unit" {$status == 0 && [matches $per_unit {9 0.60 8 0.61 7 0.62 6 0.63 5 0.325 4 1.28 3 0.70 2 0.71 1 0.72 0 0.73}]}
check "the exchange does not match the known case" {![matches $per_unit $known]}

puts "bad input"
lassign [run_case missing.spice] status output per_unit
check "a missing netlist fails with its path" {$status != 0 && [string match "*no netlist at*missing.spice*" $output]}
lassign [run_case garbled.spice] status output per_unit
check "a garbled capacitance fails" {$status != 0 && [string match "*not a capacitance*" $output] && [dict size $per_unit] == 0}
lassign [run_case no_top.spice] status output per_unit
check "a netlist with no capacitor on TOP fails" {$status != 0 && [string match "*no capacitor on TOP*" $output] && [dict size $per_unit] == 0}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
