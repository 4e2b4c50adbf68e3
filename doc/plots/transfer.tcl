# Datasheet transfer plot

# The data come from the adc_dc runs of a sign-off run, or of
#   signoff sim signoff/eurysar.toml adc_dc --corner tt,ss_cold,ff_hot --samples 0 --out FOLDER
# It reads FOLDER/spec/adc_dc/CORNER/run.log and writes doc/plots/transfer.png.

source [file join [file dirname [info script]] .. .. benches converter linearity.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set here [file join $root doc plots]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/transfer.tcl RUN_FOLDER"
    exit 1
}
set run [lindex $argv 0]
set work [file join $root build plots]
file mkdir $work

# The sign-off corners all use VREF = 0.9 V
set lsb_mv [expr {1800.0 / 1024}]
set data [file join $work transfer.dat]
set output [open $data w]
set plots {}
set deviations {}
set index 0

# Collect the points and each corner's INL
foreach corner {tt ss_cold ff_hot} {
    set channel [open [file join $run spec adc_dc $corner run.log]]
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
puts $script "set multiplot layout 2,1 title 'DC transfer (adc_dc runs in $run)'"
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
puts "transfer: wrote doc/plots/transfer.png ([file size [file join $here transfer.png]] bytes)"
