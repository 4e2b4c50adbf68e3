# adc_dc figures from the conversion log

source [file join [file dirname [info script]] linearity.tcl]

# Read the run
foreach name {SIGNOFF_DIR SIGNOFF_VREF} {
    if {![info exists ::env($name)]} {
        puts stderr "adc_dc_post: $name is not set"
        exit 1
    }
}
set log [file join $::env(SIGNOFF_DIR) run.log]
if {[catch {open $log} channel]} {
    puts stderr "adc_dc_post: $channel"
    exit 1
}
set text [read $channel]
close $channel

# Compute and print the figures
set lsb_mv [expr {2000.0 * $::env(SIGNOFF_VREF) / 1024}]
if {[catch {linearity::figures [linearity::parse $text] $lsb_mv} figures]} {
    puts stderr "adc_dc_post: $figures"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
