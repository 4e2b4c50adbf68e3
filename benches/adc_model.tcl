#!/usr/bin/env tclsh
# SNDR of the converter model from its block runs

source [file join [file dirname [info script]] model_blocks.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

# Sine of -0.5 dBFS, 409 cycles in 4096 conversions, about fs/10
set samples 4096
set cycles 409
set level_dbfs -0.5

# Hold from SAMPLE falling to the last decision, 9.5 cycles of 625 ns
set hold 5.9375e-6

proc say {text} {
    puts "adc_model: $text"
    flush stdout
}

# Run every block at this corner and sample, and gather the model's parameters
proc block_parameters {folder} {
    set vref $::env(SIGNOFF_VREF)
    set temperature [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set seed [expr {[string is integer -strict $::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 1}]
    set parameters [dict create vref $vref temperature_k $temperature seed $seed]

    say "comparator window run, one 20 mV decision on the core"
    set window [blocks::window_levels [blocks::simulate $folder model_window {}]]
    say [format "window %.1f ns, integrating nodes at %.4f V halfway, common source %.4f V and well %.4f V in reset" \
        [expr {[dict get $window window] * 1e9}] [dict get $window level] \
        [dict get $window source_level] [dict get $window well_level]]

    say "comparator balance run, DC sweep and .noise of the core held in integration"
    set text [blocks::simulate $folder model_balance [dict create level [dict get $window level]]]
    set offset [blocks::balance_offset [blocks::read_rows [file join $folder balance.txt] 2]]
    set noise [blocks::comparator_noise $text [file join $folder noise_spectrum.txt] \
        [dict get $window window] $::env(SIGNOFF_TEMP)]
    dict set parameters comparator_offset $offset
    dict set parameters comparator_noise $noise
    say [format "comparator offset %.3f mV from the first stage's balance, latch not included" [expr {$offset * 1e3}]]
    say [format "comparator noise %.1f uV rms, an estimate from .noise, because devices are silent in transient" [expr {$noise * 1e6}]]

    say "array run, transient of both samplers and DACs with the comparator's gate load"
    set text [blocks::simulate $folder model_array [dict create \
        comparator_source [dict get $window source_level] comparator_well [dict get $window well_level]]]
    set parameters [dict merge $parameters [blocks::array_figures $text $vref]]
    set lsb [expr {2.0 * $vref / 1024}]
    foreach side {p n} {
        set total 0.0
        for {set bit 0} {$bit < 10} {incr bit} {
            set total [expr {$total + [dict get $parameters dac_${side}_weight_$bit]}]
        }
        set parasitic [expr {100 * (1023.0 / 1024 / $total - 1)}]
        say [format "side %s: DAC top-plate parasitic %.2f %% from the bit steps, top plate %.4f pF, tracking residual %.2g, sampler offset %.3f LSB" \
            $side $parasitic [expr {[dict get $parameters sampler_${side}_capacitance] * 1e12}] \
            [dict get $parameters sampler_${side}_residual] [expr {[dict get $parameters sampler_${side}_gain_0] / $lsb}]]
    }
    return $parameters
}

proc main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VREF SIGNOFF_TEMP SIGNOFF_SEED} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set vref $::env(SIGNOFF_VREF)
    set lsb [expr {2.0 * $vref / 1024}]
    set amplitude [expr {$vref * 10 ** ($::level_dbfs / 20.0)}]

    set parameters [block_parameters $folder]
    set path [file join $folder model.params]
    blocks::write_parameters $path $parameters
    say "parameters written to $path"

    say "model run, $::samples conversions of a [format %.4f $amplitude] V sine at $::cycles cycles"
    file delete [file join $folder codes.txt]
    say [blocks::run_model $folder benches/model_sine.sv \
        "+parameters=$path +samples=$::samples +cycles=$::cycles +amplitude=$amplitude"]
    set codes [spectrum::read_codes [file join $folder codes.txt]]
    if {[llength $codes] != $::samples} {
        error "the model wrote [llength $codes] codes, not $::samples"
    }
    set figures [spectrum::figures $codes $::cycles]

    # Terms from the parameters beside the spectrum's own split
    set terms [blocks::terms $parameters $vref $amplitude $::samples $::cycles $::hold]
    set total 0.0
    dict for {name power} $terms {
        say [format "term %-12s %.4f LSB2 from the block figures" $name $power]
        set total [expr {$total + $power}]
    }
    say [format "terms add to %.4f LSB2, %.2f dB against the signal" $total \
        [expr {10 * log10([dict get $figures signal] / $total)}]]
    say [format "spectrum: harmonics 2 to 9 %.4f LSB2, the rest %.4f LSB2" \
        [dict get $figures harmonics] [dict get $figures rest]]
    say [format "signal %.2f dBFS" [expr {10 * log10([dict get $figures signal] / (512.0 * 512 / 2))}]]

    puts [format "sndr_db = %.3f" [dict get $figures sndr_db]]
    puts [format "sfdr_db = %.3f" [dict get $figures sfdr_db]]
    puts [format "enob = %.3f" [dict get $figures enob]]
}

if {[catch main message]} {
    puts "adc_model: $message"
    exit 1
}
