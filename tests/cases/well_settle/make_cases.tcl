# Well settling test records

# Write one record on a 125 ns grid to 57.5 us, or to another last sample where the transient stopped or ran longer,
# with the well given by a command of time and VS 20 mV above VHT unless told
proc write_record {path shape {clamp_drive 1.2} {last 460} {vs 0.82}} {
    set file [open $path w]
    puts $file "time v(nwell) v(xdut.x2.vs) v(xdut.x2.vht) v(xdut.x2.vcl) v(vdda) v(clamp_drive)"
    for {set k 0} {$k <= $last} {incr k} {
        set time [expr {$k * 125e-9}]
        set nwell [{*}$shape $time]
        puts $file [format "%.6e %.9e %.6e %.6e %.6e %.6e %.6e" $time $nwell $vs 0.80 0.80 1.2 $clamp_drive]
    }
    close $file
}

# Write the list of stepped points as the deck does
proc write_points {folder text} {
    set file [open [file join $folder well_settle_points.txt] w]
    puts $file $text
    close $file
}

# Write the end of the steps in us as the deck does
proc write_end {folder text} {
    set file [open [file join $folder well_settle_end.txt] w]
    puts $file $text
    close $file
}

# Targets with VDDA at 1.2 V and VCL at 0.8 V
proc target {job} {
    return [expr {1.2 - $job / 4.0 * 0.4}]
}

# Decay from VDDA toward the target after enable at 1 us
proc decay {job tau sign time} {
    set start [expr {$sign > 0 ? 1.2 - [target $job] : 0.3}]
    if {$time < 1e-6} {
        return [expr {[target $job] + $sign * $start}]
    }
    return [expr {[target $job] + $sign * $start * exp(-($time - 1e-6) / $tau)}]
}

# Add a 1 mV peak-to-peak square wave at the clock rate
proc rippled {job tau time} {
    set phase [expr {fmod($time, 625e-9) / 625e-9}]
    set ripple [expr {$phase < 0.5 ? 0.5e-3 : -0.5e-3}]
    return [expr {[decay $job $tau 1 $time] + $ripple}]
}

# Add two bumps of unequal height to a fast decay
proc bumped {first second time} {
    set well [decay 3 2e-6 1 $time]
    if {$time >= 5e-6 && $time < 6e-6} {
        set well [expr {$well + $first}]
    }
    if {$time >= 30e-6 && $time < 31e-6} {
        set well [expr {$well + $second}]
    }
    return $well
}

# Settle well off its target, as a well still moving at the step's end
proc offtarget {time} {
    return [expr {[decay 3 5e-6 1 $time] + 10e-3}]
}

set here [file dirname [info script]]
set named {falling rising ripple bumps_large_first bumps_small_first points still_moving clamp_active missing garbled columns}
set added {stopped stopped_point missing_point mixed no_list list_unknown list_repeated list_empty unlisted_record not_a_number header_only
           longer short_of_end no_end end_garbled inputs_off}
foreach name [concat $named $added] {
    file delete -force [file join $here $name]
    file mkdir [file join $here $name]
}
write_record [file join $here falling well_step_3.txt] {decay 3 5e-6 1}
write_record [file join $here rising well_step_3.txt] {decay 3 5e-6 -1}
write_record [file join $here ripple well_step_3.txt] {rippled 3 5e-6}
write_record [file join $here bumps_large_first well_step_3.txt] {bumped 5e-3 2e-3}
write_record [file join $here bumps_small_first well_step_3.txt] {bumped 2e-3 5e-3}
write_record [file join $here points well_step_1.txt] {decay 1 10e-6 1}
write_record [file join $here points well_step_3.txt] {decay 3 2e-6 1}
write_record [file join $here still_moving well_step_3.txt] offtarget
write_record [file join $here clamp_active well_step_3.txt] {decay 3 5e-6 1} 0.8
write_record [file join $here garbled well_step_3.txt] {decay 3 5e-6 1}
write_record [file join $here columns well_step_3.txt] {decay 3 5e-6 1}

# Spoil one row of each of the last two records
foreach {name bad} {garbled "2.0e-05 0.9 abc 0.80 0.80 1.2 1.2" columns "2.0e-05 0.9 0.82 0.80 1.2 1.2"} {
    set path [file join $here $name well_step_3.txt]
    set file [open $path r]
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    set file [open $path w]
    puts $file [join [lreplace $lines 200 200 $bad] \n]
    close $file
}
file mkdir [file join $here missing]

# List the stepped points of each case
foreach name [concat $named $added] {
    write_points [file join $here $name] 3
}
foreach name {points stopped_point missing_point mixed} {
    write_points [file join $here $name] "1 3"
}
write_points [file join $here list_unknown] "3 4"
write_points [file join $here list_repeated] "3 3"
write_points [file join $here list_empty] ""
file delete [file join $here no_list well_settle_points.txt]

# Give each case the end of its steps: 57.5 us, 80 us for the longer steps, and none or a word for two
foreach name [concat $named $added] {
    write_end [file join $here $name] 57.5
}
write_end [file join $here longer] 80
write_end [file join $here short_of_end] 80
write_end [file join $here end_garbled] abc
file delete [file join $here no_end well_settle_end.txt]

# Write the records of the added cases
write_record [file join $here stopped well_step_3.txt] {decay 3 5e-6 1} 1.2 240
write_record [file join $here stopped_point well_step_1.txt] {decay 1 10e-6 1}
write_record [file join $here stopped_point well_step_3.txt] {decay 3 2e-6 1} 1.2 240
write_record [file join $here missing_point well_step_3.txt] {decay 3 2e-6 1}
write_record [file join $here mixed well_step_1.txt] {decay 1 10e-6 1} 0.8
write_record [file join $here mixed well_step_3.txt] {decay 3 2e-6 1}
foreach name {no_list list_unknown list_repeated list_empty unlisted_record not_a_number} {
    write_record [file join $here $name well_step_3.txt] {decay 3 5e-6 1}
}
write_record [file join $here unlisted_record well_step_1.txt] {decay 1 10e-6 1}
write_record [file join $here longer well_step_3.txt] {decay 3 5e-6 1} 1.2 640
foreach name {short_of_end no_end end_garbled} {
    write_record [file join $here $name well_step_3.txt] {decay 3 5e-6 1}
}
write_record [file join $here inputs_off well_step_3.txt] offtarget 1.2 460 0.70
set file [open [file join $here header_only well_step_3.txt] w]
puts $file "time v(nwell) v(xdut.x2.vs) v(xdut.x2.vht) v(xdut.x2.vcl) v(vdda) v(clamp_drive)"
close $file

# Put a nan, as ngspice prints one, in the last record
set path [file join $here not_a_number well_step_3.txt]
set file [open $path r]
set lines [split [string trimright [read $file] \n] \n]
close $file
set file [open $path w]
puts $file [join [lreplace $lines 300 300 "3.7375e-05 nan 0.82 0.80 0.80 1.2 1.2"] \n]
close $file
