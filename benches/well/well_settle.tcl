# Well settling after enable

set enable_time 1e-6
set band 1e-3
set window 2.5e-6
set target_tolerance 2e-3
set offset_low -0.01
set offset_high 0.06
set clamp_idle 0.1

# Read one enable step: time, NWELL, VS, VHT, VCL, VDDA and CLAMP_DRIVE a row
proc read_step {path} {
    set file [open $path r]
    set rows {}
    set header 1
    while {[gets $file line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$header} {
            set header 0
            if {![string is double -strict [lindex $line 0]]} {
                continue
            }
        }
        if {[llength $line] != 7} {
            close $file
            error "$path: expected 7 columns, got '$line'"
        }
        foreach value $line {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                close $file
                error "$path: not a number in '$line'"
            }
        }
        lappend rows $line
    }
    close $file
    if {[llength $rows] < 2} {
        error "$path: no samples"
    }
    return $rows
}

# Read the points that the deck stepped, each of 1 to 3 once
proc read_points {path} {
    if {![file exists $path]} {
        error "no list of stepped points ([file tail $path]) in [file dirname $path]"
    }
    set file [open $path r]
    set points [string trim [read $file]]
    close $file
    if {[llength $points] == 0} {
        error "$path lists no point"
    }
    foreach job $points {
        if {$job ni {1 2 3} || [llength [lsearch -all -exact $points $job]] > 1} {
            error "$path: '$points' is not a list of distinct points 1 to 3"
        }
    }
    return $points
}

# Read the end of the steps in us, as the deck wrote it
proc read_end {path} {
    if {![file exists $path]} {
        error "no step end ([file tail $path]) in [file dirname $path]"
    }
    set file [open $path r]
    set end [string trim [read $file]]
    close $file
    if {![string is double -strict $end] || $end <= 0} {
        error "$path: '$end' is not a step end in us"
    }
    return [expr {$end * 1e-6}]
}

# Measure one step: the settled well, its target, the OTA input offset, the clamp drive and the settling time
proc measure_step {rows fraction} {
    global enable_time band window
    set end [lindex $rows end 0]
    set count 0
    set well 0.0
    set offset 0.0
    set supply 0.0
    set clamp 0.0
    set drive 0.0
    foreach row $rows {
        lassign $row time nwell vs vht vcl vdda clamp_drive
        if {$time >= $end - $window} {
            incr count
            set well [expr {$well + $nwell}]
            set offset [expr {$offset + $vs - $vht}]
            set supply [expr {$supply + $vdda}]
            set clamp [expr {$clamp + $vcl}]
            set drive [expr {$drive + $vdda - $clamp_drive}]
        }
    }
    set well [expr {$well / $count}]
    set offset [expr {$offset / $count}]
    set supply [expr {$supply / $count}]
    set clamp [expr {$clamp / $count}]
    set drive [expr {$drive / $count}]
    set target [expr {$supply - $fraction * ($supply - $clamp)}]

    # Take the first sample after the last one outside the band, so that ripple counts
    set settled ""
    set previous ""
    foreach row $rows {
        lassign $row time nwell
        if {$previous ne "" && abs([lindex $previous 1] - $well) > $band} {
            set settled $time
        }
        set previous $row
    }
    if {$settled ne ""} {
        set settled [expr {($settled - $enable_time) * 1e6}]
    }
    return [list $well $target $offset $drive $settled]
}

# Print a failure and keep it for the last line, which signoff quotes
proc fail {text} {
    puts $text
    lappend ::failures $text
}

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]
set names {1 quarter 2 half 3 three-quarter}
if {[catch {read_points [file join $folder well_settle_points.txt]} points]} {
    puts "settle_us not measured: $points"
    exit 1
}
if {[catch {read_end [file join $folder well_settle_end.txt]} step_end]} {
    puts "settle_us not measured: $step_end"
    exit 1
}
puts "well_settle: judging the step records of points [join $points {, }] in $folder"

# Fail on a record of a point that was not stepped
set failures {}
foreach path [lsort [glob -nocomplain -directory $folder well_step_*.txt]] {
    if {![regexp {well_step_([123])\.txt$} $path -> job] || $job ni $points} {
        fail "settle_us not measured: $path is not a step record of a listed point"
    }
}

# Judge each point that regulates
foreach job $points {
    set name [dict get $names $job]
    set path [file join $folder well_step_$job.txt]
    if {![file exists $path]} {
        fail "settle_us not measured at the $name point: no enable step record ([file tail $path])"
        continue
    }
    if {[catch {read_step $path} rows]} {
        fail "settle_us not measured at the $name point: $rows"
        continue
    }

    # Fail a record that ends more than 0.1 us before the step's end, as a stopped transient leaves it
    set end [lindex $rows end 0]
    if {$end < $step_end - 0.1e-6} {
        fail "settle_us not measured at the $name point: the record ends at $end s, so the transient stopped"
        continue
    }
    lassign [measure_step $rows [expr {$job / 4.0}]] well target offset drive settled
    puts [format "well_settle: %s point, NWELL ends at %.5f V, %.2f mV from its target, VS - VHT %.1f mV, CLAMP_DRIVE at VDDA - %.3f V" \
        $name $well [expr {($well - $target) * 1e3}] [expr {$offset * 1e3}] $drive]

    # Count the point only where the OTA inputs sit near their usual offset and the clamp amplifier
    # rests at VDDA. There the well must end at its target, or it was still moving at the step's end.
    if {$offset < $offset_low || $offset > $offset_high || $drive > $clamp_idle} {
        puts "settle_us skipped at the $name point: the loop does not regulate at this point"
        continue
    }
    if {abs($well - $target) > $target_tolerance} {
        fail [format "settle_us not measured at the %s point: the loop regulates, but the well ends %.2f mV from its target, so it had not settled %.1f us after enable" \
            $name [expr {($well - $target) * 1e3}] [expr {($end - $enable_time) * 1e6}]]
        continue
    }
    if {$settled eq ""} {
        fail "settle_us not measured at the $name point: the well never leaves 1 mV of its settled value"
        continue
    }
    puts [format "settle_us = %.4g" $settled]
}
if {[llength $failures] > 0} {
    puts "well_settle: [llength $failures] failure(s), the first of them: [lindex $failures 0]"
    exit 1
}
