# Datasheet model spectrum plot

# The data come from the run that make plots starts when the folder is missing:
#   signoff sim signoff/eurysar.toml adc_model --corner tt --samples 0 --out FOLDER
# It reads the model's codes from FOLDER/spec/adc_model/tt/codes.txt and writes doc/plots/spectrum.png.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches converter spectrum.tcl]
set here [file join $root doc plots]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/spectrum.tcl RUN_FOLDER"
    exit 1
}
set run [lindex $argv 0]
set cycles 409
set work [file join $root build plots]
file mkdir $work

# Read the codes and their figures
if {[catch {
    set codes [spectrum::read_codes [file join $run spec adc_model tt codes.txt]]
    set figures [spectrum::figures $codes $cycles]
    set bins [spectrum::powers $codes]
} message]} {
    puts stderr "spectrum: $message"
    exit 1
}
set size [llength $codes]
set signal [lindex $bins $cycles]
puts [format "spectrum: %d codes, SNDR %.2f dB, SFDR %.2f dB" $size [dict get $figures sndr_db] [dict get $figures sfdr_db]]

# Write each bin against the signal, DC left out
set data [file join $work spectrum.dat]
set output [open $data w]
for {set bin 1} {$bin <= $size / 2} {incr bin} {
    set power [lindex $bins $bin]
    set level [expr {$power > 0 ? 10 * log10($power / $signal) : -200}]
    puts $output [format "%.4f %.2f" [expr {100.0 * $bin / $size}] $level]
}
close $output

# Plot the spectrum
set png [file join $here spectrum.png]
set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 640,400 font ',9' noenhanced"
puts $script "set output '$png'"
puts $script [format "set title \"Model output at tt, -0.5 dBFS at %.2f kHz, %d samples: SNDR %.1f dB, SFDR %.1f dB\\n(signoff sim adc_model, %s)\"" \
    [expr {100.0 * $cycles / $size}] $size [dict get $figures sndr_db] [dict get $figures sfdr_db] $run]
puts $script "set grid"
puts $script "set xlabel 'frequency (kHz)'"
puts $script "set ylabel 'dB against the signal'"
puts $script "set xrange \[0:50\]"
puts $script "set yrange \[-140:5\]"
puts $script "plot '$data' using 1:2 with lines lw 0.8 notitle"
close $script

# Shrink the picture to a palette
exec magick $png -strip -colors 32 PNG8:$png
puts "spectrum: wrote doc/plots/spectrum.png ([file size $png] bytes)"
