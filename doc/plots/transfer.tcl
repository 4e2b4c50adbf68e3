# Datasheet transfer plot

# Writes doc/plots/transfer.png from the adc_dc run logs of a sign-off run.
# Usage: tclsh doc/plots/transfer.tcl RUN_FOLDER [RUN_FOLDER ...]
# where each RUN_FOLDER holds one corner's run.log (spec/adc_dc/CORNER).

source [file join [file dirname [info script]] .. .. benches linearity.tcl]

set here [file dirname [file normalize [info script]]]

# The sign-off corners all use VREF = 0.9 V
set lsb_mv [expr {1800.0 / 1024}]
set data [file join $here transfer.dat]
set output [open $data w]
set plots {}
set deviations {}
set index 0

# Collect the points and each corner's INL
foreach folder $argv {
    set corner [file tail $folder]
    set channel [open [file join $folder run.log]]
    set points [linearity::parse [read $channel]]
    close $channel
    set figures [linearity::figures $points $lsb_mv]
    puts "transfer: $corner, INL [format %.2f [dict get $figures inl_lsb]] LSB"
    puts $output "# $corner"
    foreach point [linearity::deviations $points $lsb_mv] {
        puts $output [join $point " "]
    }
    puts $output "\n"
    lappend plots "'$data' index $index using 1:2 with linespoints title '$corner'"
    lappend deviations "'$data' index $index using 1:3 with linespoints title '$corner'"
    incr index
}
close $output

# Plot the codes against the input
set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 640,560 font ',10' noenhanced"
puts $script "set output '[file join $here transfer.png]'"
puts $script "set multiplot layout 2,1"
puts $script "set grid"
puts $script "set key left top"
puts $script "set ylabel 'code'"
puts $script "plot [join $plots ", "], 511.5 + x / $lsb_mv with lines dashtype 2 title 'ideal'"
puts $script "set xlabel 'differential input (mV)'"
puts $script "set ylabel 'deviation from endpoint line (LSB)'"
puts $script "set yrange \[-2:2\]"
puts $script "plot [join $deviations ", "]"
puts $script "unset multiplot"
close $script
file delete $data
puts "transfer: wrote [file join $here transfer.png]"
