# Well bias device operating points on the schematic

# Add the diagnostic testbench to a copy of the configuration, so that sign-off runs never see it
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set folder build/well_devices
file mkdir $folder
set source [open signoff/eurysar.toml r]
set config [read $source]
close $source
append config "\n\[\[bench\]\]\nname = \"well_devices\"\ndeck = \"benches/well/well_devices.sp\"\n"
set target [open $folder/eurysar.toml w]
puts -nonewline $target $config
close $target

# Run it at every corner, or at those named on the command line
set corners [expr {[llength $argv] > 0 ? [join $argv ,] : "tt,ss_cold,ff_hot"}]
puts "well_devices: simulating the schematic at $corners, about a minute a corner"
set failed [catch {exec signoff sim $folder/eurysar.toml well_devices --schematic --samples 0 \
    --corner $corners --out $folder/sim >@stdout 2>@stderr}]
if {$failed} {
    puts "well_devices: signoff sim reports a failed run"
}

# Print the device lines of each corner, which must run to its last line
foreach corner [split $corners ,] {
    set log $folder/sim/spec/well_devices/$corner/run.log
    if {![file exists $log]} {
        puts "well_devices: no log for $corner"
        set failed 1
        continue
    }
    set file [open $log r]
    set done 0
    foreach line [split [read $file] \n] {
        if {[string match "well_devices:*" $line]} {
            puts "$corner $line"
        }
        if {$line eq "well_devices: done"} {
            set done 1
        }
    }
    close $file
    if {!$done} {
        puts "well_devices: the run at $corner stopped before its last line"
        set failed 1
    }
}
exit $failed
