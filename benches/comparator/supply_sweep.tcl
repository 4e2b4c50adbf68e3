#!/usr/bin/env tclsh
# Comparator current against supply at ss_cold

# Read "vdd=V ... i1_ua=I" from each line of signoff's summary for one loop state
# A run that decided but printed no current, because no large input flipped the latch,
# gives the current "none", which counts as outside the band.
proc parse_summary {text loop} {
    set points {}
    foreach line [split $text "\n"] {
        if {![regexp {^comparator (\S+) (.*): (.*)$} $line -> corner settings figures]} continue
        if {![regexp {vdd=([0-9.]+)} $settings -> vdd]} continue
        if {![regexp {loop=([0-9.]+)} $settings -> state] || $state != $loop} continue
        if {![regexp {i1_ua=([-+0-9.eE]+)} $figures -> current]} {
            if {![regexp {wrong_decisions=} $figures]} {
                error "no figures at vdd=$vdd, loop=$loop"
            }
            set current none
        }
        lappend points [list $vdd $current]
    }
    return $points
}

# Walk down from the highest supply and return the lowest one reached before the current leaves the band
proc lowest_supply {points typical band} {
    if {[llength $points] == 0} {
        error "no supply points"
    }
    if {![string is double -strict $typical] || $typical <= 0} {
        error "typical current '$typical' is not a positive number"
    }
    set lowest {}
    foreach point [lsort -real -decreasing -index 0 $points] {
        lassign $point vdd current
        if {![string is double -strict $vdd] || ($current ne "none" && ![string is double -strict $current])} {
            error "point '$point' is not numeric"
        }
        if {$current eq "none" || abs($current / $typical - 1) > $band} {
            break
        }
        set lowest $vdd
    }
    return $lowest
}

# Run the comparator testbench and keep its summary even when a row misses at a low supply
proc run_signoff {config args} {
    catch {exec signoff sim $config comparator {*}$args 2>@1} text
    return $text
}

proc main {arguments} {
    set config [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : "signoff/eurysar.toml"}]
    set out [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : "build/supply_sweep"}]
    set supplies {1.08 1.04 1.0 0.975 0.95 0.925 0.9 0.875 0.85}
    file mkdir $out

    # Typical current at tt with the loop on
    puts "supply_sweep: comparator at tt for the typical current"
    set text [run_signoff $config --corner tt --samples 0 --out $out/tt]
    if {![regexp {comparator tt: [^\n]*i1_ua=([-+0-9.eE]+)} $text -> typical]} {
        error "the tt run printed no i1_ua"
    }
    puts "supply_sweep: typical i1 $typical uA"

    foreach loop {1 0} {
        puts "supply_sweep: ss_cold, loop $loop, supplies [join $supplies {, }] V"
        set text [run_signoff $config --corner ss_cold --samples 0 -j 2 \
            --at vdd=[join $supplies ,] --at loop=$loop --out $out/loop$loop]
        set points [parse_summary $text $loop]
        if {[llength $points] != [llength $supplies]} {
            error "loop $loop gave [llength $points] of [llength $supplies] points"
        }
        foreach point [lsort -real -decreasing -index 0 $points] {
            lassign $point vdd current
            if {$current eq "none"} {
                puts [format "supply_sweep: loop %d  %.3f V  no current, the comparator failed" $loop $vdd]
                continue
            }
            puts [format "supply_sweep: loop %d  %.3f V  %.4f uA  %+.1f %%" $loop $vdd $current \
                [expr {100 * ($current / $typical - 1)}]]
        }
        set lowest [lowest_supply $points $typical 0.15]
        if {$lowest eq ""} {
            puts "supply_sweep: loop $loop, out of the 15% band already at the highest supply"
        } else {
            puts "supply_sweep: loop $loop, lowest supply within 15% of typical $lowest V"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $::argv} message]} {
        puts "supply_sweep: $message"
        exit 1
    }
}
