# Figures from the controller's flow reports

namespace eval flow_reports {

    proc read_text {path} {
        if {[catch {open $path r} channel]} {
            error "cannot read $path"
        }
        set text [read $channel]
        close $channel
        return $text
    }

    proc number {value what} {
        if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
            error "$what is not a number: '$value'"
        }
        return $value
    }

    # Violations left by the detailed router's last iteration
    proc route_violations {text} {
        if {![regexp {DRT-0198\]\s+Complete detail routing} $text]} {
            error "the detailed router did not complete"
        }
        set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([^\s.]+)\.?\s*$} $text]
        if {[llength $counts] == 0} {
            error "the detailed router reported no violation count"
        }
        set count [lindex $counts end]
        if {![string is integer -strict $count] || $count < 0} {
            error "violation count is not a count: '$count'"
        }
        return $count
    }

    # Setup and hold slack of one corner's report, which must name that corner
    proc corner_slacks {text corner} {
        if {![regexp -line {^corner = (\S+)$} $text -> named] || $named ne $corner} {
            error "the $corner report names no corner or another one"
        }
        set slacks {}
        foreach {side kind} {max setup min hold} {
            set values [regexp -all -inline -line "^worst slack $side (\\S+)\\s*\$" $text]
            if {[llength $values] != 2} {
                error "the $corner report has [expr {[llength $values] / 2}] $kind slacks"
            }
            dict set slacks $kind [number [lindex $values 1] "$corner $kind slack"]
        }
        return $slacks
    }

    # Worst setup and hold over corners, from a dict of corner and report text
    proc worst_slacks {reports} {
        if {[dict size $reports] == 0} {
            error "no corner reports"
        }
        set worst {}
        dict for {corner text} $reports {
            dict for {kind slack} [corner_slacks $text $corner] {
                if {![dict exists $worst $kind] || $slack < [lindex [dict get $worst $kind] 0]} {
                    dict set worst $kind [list $slack $corner]
                }
            }
        }
        return $worst
    }

    # Total power of a report_power table, in uW
    proc power_uw {text} {
        if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$} $text -> internal switching leakage total]} {
            error "the power report has no total"
        }
        foreach value [list $internal $switching $leakage $total] {
            number $value "a power figure"
        }
        if {abs($internal + $switching + $leakage - $total) > 1e-3 * abs($total) + 1e-12} {
            error "the power total is not the sum of its parts"
        }
        return [expr {$total * 1e6}]
    }

    # CPU seconds of each flow step, from the logs' closing lines
    proc step_seconds {folder} {
        set steps {}
        foreach path [lsort [glob -nocomplain -directory $folder *.log]] {
            set text [read_text $path]
            set total 0.0
            set found 0
            foreach {-> user system} [regexp -all -inline {CPU time: user (\S+) sys (\S+)} $text] {
                set total [expr {$total + [number $user "user time"] + [number $system "system time"]}]
                incr found
            }
            if {$found > 0} {
                dict set steps [file rootname [file tail $path]] $total
            }
        }
        return $steps
    }
}
