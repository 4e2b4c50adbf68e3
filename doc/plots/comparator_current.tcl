# Datasheet comparator current plot

# The data come from the run that make plots starts when the folder is missing:
#   signoff sim signoff/eurysar.toml comparator --corner tt,ss_cold,ff_hot --samples 5 --at loop=0,1 --out FOLDER
# It reads FOLDER/spec/values.csv and writes doc/plots/comparator_current.png. The matched
# points are the row comp_current_typ and the mismatch samples the row comp_current_low.

package require csv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set here [file join $root doc plots]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/comparator_current.tcl RUN_FOLDER"
    exit 1
}
set run [lindex $argv 0]
set corners {tt ss_cold ff_hot}
set band 0.15
set work [file join $root build plots]
file mkdir $work

# Read the currents by row, corner, loop state and sample
proc read_currents {path} {
    set file [open $path r]
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set currents {}
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit
        if {$row ni {comp_current_typ comp_current_low}} {
            continue
        }
        if {![regexp {^(\w+) loop=([01])(?:\.0)?(?: sample ([0-9]+))?$} $where -> corner loop sample]} {
            error "$path: '$where' is not a corner with loop=0 or loop=1"
        }
        if {![string is double -strict $value] || $unit ne "uA"} {
            error "$path: '$line' is not a current in uA"
        }
        dict lappend currents [list $row $corner $loop] $value
    }
    return $currents
}

if {[catch {read_currents [file join $run spec values.csv]} currents]} {
    puts stderr "comparator current: $currents"
    exit 1
}
set key [list comp_current_typ tt 1]
if {![dict exists $currents $key]} {
    puts stderr "comparator current: no matched tt current with the loop on in $run"
    exit 1
}
set typical [lindex [dict get $currents $key] 0]
puts [format "comparator current: typical %.4f uA, band %.3f to %.3f uA" $typical \
    [expr {$typical * (1 - $band)}] [expr {$typical * (1 + $band)}]]

# Write the matched points and the samples, loop on left of each corner and off right
set data [file join $work comparator_current.dat]
set output [open $data w]
foreach row {comp_current_typ comp_current_low} {
    foreach loop {1 0} {
        set shift [expr {$loop ? -0.15 : 0.15}]
        puts $output "# $row, loop $loop"
        foreach corner $corners {
            if {![dict exists $currents [list $row $corner $loop]]} {
                close $output
                puts stderr "comparator current: $row has no figure at $corner with loop=$loop in $run"
                exit 1
            }
            set values [dict get $currents [list $row $corner $loop]]
            foreach value $values {
                puts $output "[expr {[lsearch $corners $corner] + $shift}] $value"
            }
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            puts [format "comparator current: %-7s loop %d  %-16s %.4f to %.4f uA, %+.1f%% to %+.1f%%" $corner $loop $row \
                $low $high [expr {100 * ($low / $typical - 1)}] [expr {100 * ($high / $typical - 1)}]]
        }
        puts $output "\n"
    }
}
close $output

# Plot the points over the band
set samples [llength [dict get $currents [list comp_current_low tt 1]]]
set low [expr {$typical * (1 - $band)}]
set high [expr {$typical * (1 + $band)}]
set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 640,420 font ',9' noenhanced"
puts $script "set output '[file join $here comparator_current.png]'"
puts $script "set title 'Comparator first-stage current (signoff sim comparator, $run)'"
puts $script "set object 1 rectangle from graph 0, first $low to graph 1, first $high fillcolor rgb '#e4ecf4' fillstyle solid noborder behind"
puts $script "set xrange \[-0.5:2.5\]"
puts $script "set yrange \[[expr {$typical * 0.8}]:[expr {$typical * 1.2}]\]"
puts $script "set xtics ('tt' 0, 'ss_cold' 1, 'ff_hot' 2)"
puts $script "set ylabel 'i1 (uA)'"
puts $script "set grid ytics"
puts $script "set key outside bottom center horizontal"
puts $script "plot $typical with lines lc rgb '#404040' dashtype 2 title 'typical, tt loop on', \
    $low with lines lc rgb '#7090b0' title '±15%', $high with lines lc rgb '#7090b0' notitle, \
    '$data' index 0 with points pt 7 ps 1.6 lc rgb '#c03020' title 'loop on', \
    '' index 1 with points pt 5 ps 1.4 lc rgb '#2050a0' title 'EN low, well at VDDA', \
    '' index 2 with points pt 6 ps 0.8 lc rgb '#c03020' title 'loop on, $samples samples', \
    '' index 3 with points pt 4 ps 0.8 lc rgb '#2050a0' title 'EN low, $samples samples'"
close $script

set png [file join $here comparator_current.png]
exec magick $png -strip -colors 64 PNG8:$png
puts "comparator current: wrote doc/plots/comparator_current.png ([file size $png] bytes)"
