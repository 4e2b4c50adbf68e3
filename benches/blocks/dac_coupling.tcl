# DAC plate coupling from an extracted netlist

set bits {9 8 7 6 5 4 3 2 1 0}
set units {9 32 8 16 7 8 6 4 5 2 4 1 3 8 2 4 1 2 0 1}
set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18 k 1e3 g 1e9 t 1e12}

proc fail {message} {
    puts stderr "dac_coupling: $message"
    exit 1
}

# Read a SPICE number, with or without its scale and unit
proc spice_number {word} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumakgt])?(f|farad)?$}
    if {![regexp -nocase $pattern $word -> mantissa scale]} {
        return ""
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $::scales [string tolower $scale]]}]
}

# Name a net as the schematic does, without hierarchy or the pieces of an rc extraction
proc net_name {node} {
    set name [lindex [split $node ./] end]
    regsub {__[0-9]+$} $name {} name
    return [string toupper $name]
}

proc coupling {first second} {
    set key [lsort [list $first $second]]
    if {[dict exists $::pairs $key]} {
        return [dict get $::pairs $key]
    }
    return 0.0
}

if {$argc != 1} {
    fail "usage: tclsh benches/blocks/dac_coupling.tcl NETLIST"
}
set path [lindex $argv 0]
if {![file isfile $path]} {
    fail "no netlist at $path"
}
puts "reading $path"

# Join continuation lines
set file [open $path r]
set lines {}
foreach line [split [read $file] \n] {
    set line [string trim $line]
    if {[string index $line 0] eq "+" && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $file

# Sum the capacitors between each pair of nets
set pairs [dict create]
set count 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase c* [lindex $words 0]]} {
        continue
    }
    if {[llength $words] < 4} {
        fail "$path: a capacitor without a value: '$line'"
    }
    lassign $words name first second value
    regexp -nocase {^c=(.*)$} $value -> value
    set farads [spice_number $value]
    if {$farads eq ""} {
        fail "$path: not a capacitance in '$line'"
    }
    set key [lsort [list [net_name $first] [net_name $second]]]
    dict set pairs $key [expr {[coupling {*}$key] + $farads}]
    incr count
}
puts "read $count capacitors between [dict size $pairs] pairs of nets"

# Refuse a netlist without TOP
set on_top 0
dict for {key farads} $pairs {
    if {"TOP" in $key} {
        incr on_top
    }
}
if {$on_top == 0} {
    fail "$path holds no capacitor on TOP, so it is no extracted DAC"
}

# Print each bit's coupling per unit
# Sub bits count against SUB, because their charge reaches TOP through the bridge.
puts [format "%-4s %-7s %-4s %6s %12s %12s" bit plate node units coupling_fF per_unit_fF]
foreach bit $bits {
    set node [expr {$bit >= 4 ? "TOP" : "SUB"}]
    set count [dict get $units $bit]
    set femtofarads [expr {1e15 * [coupling $node PLATE$bit]}]
    puts [format "%-4d %-7s %-4s %6d %12.4f %12.4f" $bit PLATE$bit $node $count $femtofarads [expr {$femtofarads / $count}]]
}

# Print the coupling of each node to the other array's plates
foreach node {SUB TOP} range {{9 8 7 6 5 4} {3 2 1 0}} label {main sub} {
    puts "$node to the $label plates"
    set total 0.0
    foreach bit $range {
        set femtofarads [expr {1e15 * [coupling $node PLATE$bit]}]
        set total [expr {$total + $femtofarads}]
        puts [format "  %-7s %10.4f fF" PLATE$bit $femtofarads]
    }
    puts [format "  %-7s %10.4f fF" total $total]
}
