# Datasheet well start-up plot

# The data come from the run that make plots starts when the folder is missing:
#   signoff sim signoff/eurysar.toml well_settle --corner tt,ss_cold,ff_hot --samples 0 --out FOLDER
# It reads FOLDER/spec/well_settle/CORNER/well_step_3.txt and run.log, and writes doc/plots/well_start.png.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set here [file join $root doc plots]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/well_start.tcl RUN_FOLDER"
    exit 1
}
set run [lindex $argv 0]
set corners {tt ss_cold ff_hot}
set work [file join $root build plots]
file mkdir $work

# Keep time, NWELL, VS and VHT of one step record
proc read_step {path data} {
    set file [open $path r]
    set output [open $data w]
    set count 0
    gets $file header
    if {![string match "*time*v(nwell)*" $header]} {
        error "$path does not start with the wrdata header"
    }
    while {[gets $file line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 7} {
            error "$path: expected 7 columns in '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: not a number in '$line'"
            }
        }
        lassign $line time nwell vs vht
        puts $output [format "%.4f %.5f %.5f %.5f" [expr {$time * 1e6}] $nwell $vs $vht]
        incr count
    }
    close $file
    close $output
    if {$count < 100} {
        error "$path holds only $count samples"
    }
    return $count
}

proc step_vref {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    if {![regexp {enable step at VREF = ([0-9.eE+-]+) V} $text -> vref]} {
        error "$path names no VREF for the enable step"
    }
    return $vref
}

# Collect each corner's record
set panels {}
foreach corner $corners {
    set folder [file join $run spec well_settle $corner]
    set data [file join $work well_start_$corner.dat]
    if {[catch {
        set count [read_step [file join $folder well_step_3.txt] $data]
        set vref [step_vref [file join $folder run.log]]
    } message]} {
        puts stderr "well start-up: $message"
        exit 1
    }
    puts "well start-up: $corner, $count samples, VREF [format %.3f $vref] V"
    lappend panels $corner $data $vref
}

# Plot one panel a corner
set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 640,760 font ',9' noenhanced"
puts $script "set output '[file join $here well_start.png]'"
puts $script "set multiplot layout 3,1 title 'Well start-up after EN at 1 us, three-quarter point (signoff sim well_settle, $run)'"
puts $script "set grid"
puts $script "set key right center"
puts $script "set ylabel 'V'"
puts $script "set xrange \[0:57.5\]"
foreach {corner data vref} $panels {
    puts $script "set title '$corner, VREF [format %.3f $vref] V'"
    if {$corner eq [lindex $corners end]} {
        puts $script "set xlabel 'time (us)'"
    }
    puts $script "plot '$data' using 1:2 with lines lw 1.5 title 'NWELL', '' using 1:3 with lines title 'VS', '' using 1:4 with lines dashtype 2 title 'VHT'"
}
puts $script "unset multiplot"
close $script

# Shrink the picture to a palette
set png [file join $here well_start.png]
exec magick $png -strip -colors 64 PNG8:$png
puts "well start-up: wrote doc/plots/well_start.png ([file size $png] bytes)"
