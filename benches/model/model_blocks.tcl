# Block runs and parameters of the converter model

source [file join [file dirname [info script]] noise_window.tcl]

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable model_files {model/parameters.sv model/sampler.sv model/dac.sv model/comparator.sv
        model/eurysar_model.sv rtl/sar_ctrl.sv}
}

proc blocks::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc blocks::is_number {text} {
    variable number
    return [regexp "^$number\$" $text]
}

# Lines of an ngspice log that void its results
proc blocks::log_errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|error:|[Tt]imestep too small|simulation\(s\) aborted|interrupted due to error|no such vector|failed!?\s*$|Unable to open} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Write a block deck into the run folder and run it
# The deck's title comes first, then the corner's header, the cells and the parameters. A
# drawn core is extracted flat, so its inner nets lose their hierarchy separator, as they do
# in signoff's own decks, whatever the core's instance is called.
proc blocks::simulate {folder name parameters} {
    variable root
    set template [split [read_file [file join $root benches model $name.sp]] "\n"]
    set netlist $::env(SIGNOFF_NETLIST)
    set body [join [lrange $template 1 end] "\n"]
    if {![regexp -nocase -line {^\.subckt\s+comparator\s} [read_file $netlist]]} {
        regsub -all {\m([A-Za-z]\w*)\.(x[0-9]+)\.} $body {\1.\2_} body
    }
    set lines [list [lindex $template 0] ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$netlist\""]
    dict for {key value} $parameters {
        lappend lines ".param $key=$value"
    }
    lappend lines $body
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel
    return [run_deck $folder $name $name]
}

# Run the deck NAME.sp of the folder into NAME.log and return the log, which must name no error
# What names the run in the messages.
proc blocks::run_deck {folder name what} {
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && exec ngspice -b $name.sp >$name.log 2>&1"} message]
    set text [expr {[file exists $log] ? [read_file $log] : ""}]
    if {$status} {
        error "ngspice failed on $what ($message), see $log"
    }
    if {[llength [set errors [log_errors $text]]]} {
        error "ngspice reported '[lindex $errors 0]' in $what, see $log"
    }
    return $text
}

# Write the deck benches/TEMPLATE.sp into the folder as OUTPUT.sp, as signoff would run it
# The corner's header and the cells come first. Each project file that it includes through
# $ROOT is copied into the folder with $ROOT filled in, and so are the files that those
# include, because a command bench is given no deck of its own.
proc blocks::write_deck {folder template output {parameters {}}} {
    variable root
    set lines [split [read_file [file join $root benches $template.sp]] "\n"]
    set result [list [lindex $lines 0] ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\""]
    dict for {key value} $parameters {
        lappend result ".param $key=$value"
    }
    lappend result {*}[fill_root $folder [lrange $lines 1 end]]
    set deck [file join $folder $output.sp]
    set channel [open $deck w]
    puts $channel [join $result "\n"]
    close $channel
    return $deck
}

proc blocks::fill_root {folder lines} {
    variable root
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+\$ROOT/(\S+)\s*$} $line -> path]} {
            set copy [file join $folder [file tail $path]]
            set included [fill_root $folder [split [read_file [file join $root $path]] "\n"]]
            set channel [open $copy w]
            puts -nonewline $channel [join $included "\n"]
            close $channel
            set line ".include \"$copy\""
        }
        lappend result [string map [list {$ROOT} $root] $line]
    }
    return $result
}

# Fail unless every named variable of the environment is set
proc blocks::require_env {names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
}

# Window run: integration window, the level halfway and the reset levels
proc blocks::window_levels {text} {
    variable number
    set result [dict create]
    foreach {key pattern} [list \
            window "integration window ($number) s" \
            level "integrating nodes at ($number) V halfway" \
            source_level "reset levels: common source ($number) V" \
            well_level "reset levels: common source $number V, well ($number) V"] {
        if {![regexp $pattern $text -> value]} {
            error "the window run gives no $key"
        }
        dict set result $key $value
    }
    if {[dict get $result window] <= 0} {
        error "the integration window [dict get $result window] s is not positive"
    }
    return $result
}

# Rows of a wrdata file with a given number of numeric columns
proc blocks::read_rows {path columns} {
    set rows {}
    foreach line [split [read_file $path] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != $columns} {
            error "$path: row '$line' has [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path: row '$line' is not numeric"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# Input at which the first stage's drain currents balance, from a sweep of {input difference}
# Exactly one crossing is accepted, because two would mean that the stage is not held in integration.
proc blocks::balance_offset {rows} {
    if {[llength $rows] < 3} {
        error "the balance sweep has [llength $rows] points"
    }
    set crossings {}
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] x1 y1
        lassign [lindex $rows $index] x2 y2
        if {$x2 <= $x1} {
            error "the balance sweep does not rise at point $index"
        }
        if {$y1 == 0} {
            lappend crossings $x1
        } elseif {$y1 * $y2 < 0} {
            lappend crossings [expr {$x1 - $y1 * ($x2 - $x1) / ($y2 - $y1)}]
        }
    }
    if {[llength $crossings] != 1} {
        error "the first stage balances [llength $crossings] times in the sweep, not once"
    }
    return [lindex $crossings 0]
}

# Kick run: the clocked threshold after each previous decision, and the differential step
# that each decision leaves on the held inputs, by the previous decision and this one
# Each search must start from a low decision at its lowest input and a high one at its
# highest, or else the threshold lies outside it, and each trial's first decision must be
# the previous decision that it stands for.
proc blocks::kick_figures {text} {
    variable number
    set result [dict create]
    set steps [dict create]
    foreach previous {1 0} name {high low} {
        set decisions [dict create]
        foreach line [split $text "\n"] {
            if {![regexp "^trial $previous\\s" $line]} continue
            if {![regexp "^trial $previous (\\d+) level ($number) first (\[01\]) decided (\[01\]) step ($number)\\s*\$" \
                    $line -> trial level first decided step]} {
                error "unreadable trial line: [string trim $line]"
            }
            if {$first != $previous} {
                error "trial $trial after a $name decision began with a decision of $first"
            }
            dict set decisions $trial [list $level $decided]
            dict lappend steps $previous,$decided $step
        }
        if {![dict exists $decisions 0] || ![dict exists $decisions 1]} {
            error "the kick run gives no search bounds after a $name decision"
        }
        lassign [dict get $decisions 0] low low_decision
        lassign [dict get $decisions 1] high high_decision
        if {$low_decision != 0 || $high_decision != 1} {
            error "after a $name decision the clocked threshold lies outside the search from $low V to $high V"
        }
        if {![regexp "clocked threshold after $previous ($number) V" $text -> threshold]} {
            error "the kick run gives no clocked threshold after a $name decision"
        }
        if {$threshold <= $low || $threshold >= $high} {
            error "the clocked threshold $threshold V after a $name decision lies outside its search"
        }
        dict set result offset_after_$name $threshold
    }
    foreach previous {1 0} before {high low} {
        foreach decided {1 0} after {high low} {
            set values [dict get $steps $previous,$decided]
            set total 0.0
            foreach value $values {
                set total [expr {$total + $value}]
            }
            dict set result kick_${before}_$after [expr {$total / [llength $values]}]
        }
    }
    return $result
}

# Least-squares polynomial of the given order through {x y} points, lowest power first
proc blocks::fit {points order} {
    set size [expr {$order + 1}]
    if {[llength $points] < $size} {
        error "[llength $points] points cannot fit order $order"
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column <= $size} {incr column} {
            lappend line 0.0
        }
        lappend matrix $line
    }
    foreach point $points {
        lassign $point x y
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + pow($x, $row + $column)}]
            }
            lset matrix $row $size [expr {[lindex $matrix $row $size] + $y * pow($x, $row)}]
        }
    }

    # Solve by elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set head [lindex $matrix $pivot $pivot]
        if {abs($head) < 1e-300} {
            error "the fit of order $order is singular"
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $matrix $row $pivot] / $head}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

# Array run: lines "KIND SIDE INDEX [NAME VALUE]..." or "KIND SIDE INDEX VALUE", as a dict by
# side and index of their values
proc blocks::array_lines {text kind names} {
    set result [dict create]
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $kind} continue
        lassign $fields - side position
        set rest [lrange $fields 3 end]
        set values {}
        if {$names eq ""} {
            set values $rest
            set good [expr {[llength $rest] == 1}]
        } else {
            set good [expr {[llength $rest] == 2 * [llength $names]}]
            foreach {name value} $rest wanted $names {
                set good [expr {$good && $name eq $wanted}]
                lappend values $value
            }
        }
        foreach value $values {
            set good [expr {$good && [is_number $value]}]
        }
        if {!$good || $side ni {p n} || ![string is integer -strict $position]} {
            error "unreadable $kind line: [string trim $line]"
        }
        if {[dict exists $result $side $position]} {
            error "$kind $side $position is given twice"
        }
        dict set result $side $position $values
    }
    return $result
}

# Sampler figures of one side: transfer, tracking residual and droop rate
# The transfer maps the tracked level to the held one about the common mode. The residual is
# the share of the step from the last held level that is left at the end of the window. The
# droop rate follows the held level.
proc blocks::sampler_side {samples vref} {
    set vcm [expr {$vref / 2.0}]
    set count [dict size $samples]
    if {$count < 5} {
        error "the sampler run gives $count conversions, not 5"
    }
    set transfer {}
    set droop {}
    set span 0.0
    set step_error 0.0
    set step_size 0.0
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $samples $index]} {
            error "the sampler run has no conversion $index"
        }
        lassign [dict get $samples $index] input error injection drift time
        set tracked [expr {$input + $error}]
        set held [expr {$tracked + $injection}]
        set late [expr {$held + $drift}]
        if {$time <= 0} {
            error "conversion $index has a hold of $time s"
        }
        lappend transfer [list [expr {$tracked - $vcm}] [expr {$held - $vcm}]]
        lappend droop [list [expr {$held - $vcm}] [expr {($late - $held) / $time}]]
        set span [expr {max($span, abs($held - $vcm))}]
        if {$index > 0} {
            lassign [dict get $samples [expr {$index - 1}]] input_before error_before injection_before drift_before
            set late_before [expr {$input_before + $error_before + $injection_before + $drift_before}]
            set step [expr {$late_before - $input}]
            set step_error [expr {$step_error + ($tracked - $input) * $step}]
            set step_size [expr {$step_size + $step * $step}]
        }
    }
    if {$step_size < 1e-6} {
        error "the sampler run has no step to track"
    }
    set result [dict create residual [expr {$step_error / $step_size}] droop_span $span]
    foreach coefficient [fit $transfer 3] index {0 1 2 3} {
        dict set result gain_$index $coefficient
    }
    foreach coefficient [fit $droop 2] index {0 1 2} {
        dict set result droop_$index $coefficient
    }
    return $result
}

# Weight of each bit on one side, as a share of VREF, built up from bit 0
# Each step of bit K is the step from its state A to its state B, which is its weight less
# the sum of the weights below it with the sign of its side. Bit 0 falls back to the mid-code
# on the P side and rises on the N side. The span is the step of bits 7 to 0 falling together,
# the sum of their weights with the same sign: bits 0 to 7 are scaled to it, because an error
# common to the small steps grows with each bit's weight as they are built up, and bits 8 and 9
# are then built on the scaled sum.
proc blocks::dac_side {steps span side vref} {
    set sign [expr {$side eq "p" ? -1.0 : 1.0}]
    set weights {}
    set below 0.0
    for {set bit 0} {$bit < 10} {incr bit} {
        if {![dict exists $steps $bit]} {
            error "the DAC run has no step for bit $bit on side $side"
        }
        set step [expr {$sign * [lindex [dict get $steps $bit] 0] / $vref}]
        if {$bit == 8} {
            set sum [expr {$sign * $span / $vref}]
            if {$sum <= 0} {
                error "the span step on side $side gives a sum of $sum for bits 7 to 0"
            }
            set scale [expr {$sum / $below}]
            if {abs($scale - 1.0) > 0.05} {
                error [format "the span step on side %s is %.3g%% off the bits built up from bit 0" \
                    $side [expr {100 * ($scale - 1.0)}]]
            }
            set weights [lmap weight $weights {expr {$weight * $scale}}]
            set below $sum
        }
        set weight [expr {$bit == 0 ? $step : $step + $below}]
        if {$weight <= 0} {
            error "bit $bit on side $side has a weight of $weight"
        }
        lappend weights $weight
        set below [expr {$below + $weight}]
    }
    set result [dict create]
    foreach weight $weights bit {0 1 2 3 4 5 6 7 8 9} {
        dict set result weight_$bit $weight
    }
    return $result
}

# Every figure of the array run, by parameter name
proc blocks::array_figures {text vref} {
    set samples [array_lines $text sample {input error injection droop time}]
    set steps [array_lines $text step {}]
    set spans [array_lines $text span {}]
    set lags [array_lines $text lag {}]
    set result [dict create]
    foreach side {p n} {
        foreach part {samples steps} {
            if {![dict exists [set $part] $side]} {
                error "the array run gives no $part for side $side"
            }
        }
        dict for {key value} [sampler_side [dict get $samples $side] $vref] {
            dict set result sampler_${side}_$key $value
        }
        if {![dict exists $spans $side 8]} {
            error "the array run gives no span step for side $side"
        }
        dict for {key value} [dac_side [dict get $steps $side] [lindex [dict get $spans $side 8] 0] $side $vref] {
            dict set result dac_${side}_$key $value
        }
        if {![dict exists $lags $side 0]} {
            error "the array run gives no lag for side $side"
        }
        set lag [lindex [dict get $lags $side 0] 0]
        if {$lag < 0 || $lag > 1e-6} {
            error "the array run gives a lag of $lag s for side $side"
        }
        dict set result sampler_${side}_lag $lag
        if {![regexp "capacitance $side ($::blocks::number)" $text -> capacitance] || $capacitance <= 0} {
            error "the array run gives no top-plate capacitance for side $side"
        }
        dict set result sampler_${side}_capacitance $capacitance
    }
    return $result
}

# Comparator noise over the window, after checking that the kit's resistors make their noise
proc blocks::comparator_noise {text spectrum window temperature} {
    variable number
    if {![regexp "check resistor ($number) Ohm" $text -> resistance]
        || ![regexp "check resistor noise ($number) V/rtHz" $text -> density]} {
        error "the balance run gives no resistor check"
    }
    set ratio [resistor_ratio $density $resistance $temperature]
    if {$ratio < 0.8 || $ratio > 1.25} {
        error [format "the kit resistor makes %.3g of its 4kTR noise in .noise, so no noise estimate" $ratio]
    }
    return [input_noise [read_spectrum $spectrum] $window]
}

# Run every block at this corner and sample, and gather the model's parameters
# Progress goes to the command say.
# A run that needs no threshold, because a DC offset leaves SNDR alone, asks for no
# searches: the kick run then makes only its bounds and the balance stands for the offset.
proc blocks::parameters {folder say {searches 8}} {
    set vref $::env(SIGNOFF_VREF)
    set temperature [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set seed [expr {[string is integer -strict $::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 1}]
    set parameters [dict create vref $vref temperature_k $temperature seed $seed]

    $say "comparator window run, one 20 mV decision on the core"
    set window [blocks::window_levels [blocks::simulate $folder model_window {}]]
    $say [format "window %.1f ns, integrating nodes at %.4f V halfway, common source %.4f V and well %.4f V in reset" \
        [expr {[dict get $window window] * 1e9}] [dict get $window level] \
        [dict get $window source_level] [dict get $window well_level]]

    $say "comparator balance run, DC sweep and .noise of the core held in integration"
    set text [blocks::simulate $folder model_balance [dict create level [dict get $window level]]]
    set balance [blocks::balance_offset [blocks::read_rows [file join $folder balance.txt] 2]]
    set noise [blocks::comparator_noise $text [file join $folder noise_spectrum.txt] \
        [dict get $window window] $::env(SIGNOFF_TEMP)]
    dict set parameters comparator_noise $noise
    $say [format "first stage balances at %.3f mV, latch not included" [expr {$balance * 1e3}]]
    $say [format "comparator noise %.1f uV rms, an estimate from .noise, because devices are silent in transient" [expr {$noise * 1e6}]]

    $say "array run, transient of both samplers and DACs with the comparator core in reset on the top plates"
    set text [blocks::simulate $folder model_array {}]
    set parameters [dict merge $parameters [blocks::array_figures $text $vref]]
    set lsb [expr {2.0 * $vref / 1024}]
    set sum 0.0
    foreach side {p n} {
        set total 0.0
        for {set bit 0} {$bit < 10} {incr bit} {
            set total [expr {$total + [dict get $parameters dac_${side}_weight_$bit]}]
        }
        set parasitic [expr {100 * (1023.0 / 1024 / $total - 1)}]
        $say [format "side %s: DAC top-plate parasitic %.2f %% from the bit steps, top plate %.4f pF, tracking residual %.2g, lag %.1f ns, sampler offset %.3f LSB" \
            $side $parasitic [expr {[dict get $parameters sampler_${side}_capacitance] * 1e12}] \
            [dict get $parameters sampler_${side}_residual] [expr {[dict get $parameters sampler_${side}_lag] * 1e9}] \
            [expr {[dict get $parameters sampler_${side}_gain_0] / $lsb}]]
        set sum [expr {$sum + $total}]
    }

    # Report the differential figure, in which a drift common to both plates cancels
    $say [format "differential DAC top-plate parasitic %.2f %%" [expr {100 * (2 * 1023.0 / 1024 / $sum - 1)}]]

    # Clocked comparator on inputs held by the top plates' own capacitance
    set hold [expr {([dict get $parameters sampler_p_capacitance] + [dict get $parameters sampler_n_capacitance]) / 2}]
    if {$searches > 0} {
        $say [format "kick run, clocked core on %.4f pF held inputs, %d threshold searches after each decision" \
            [expr {$hold * 1e12}] $searches]
    } else {
        $say [format "kick run, clocked core on %.4f pF held inputs, bounds only" [expr {$hold * 1e12}]]
    }
    # Bound a search within 3 mV of the balance, and the kick alone within 20 mV, because with
    # mismatch the latch can put the clocked threshold more than 3 mV from the first stage's balance.
    set span [expr {$searches > 0 ? 3e-3 : 20e-3}]
    set text [blocks::simulate $folder model_kick [dict create hold $hold center $balance searches $searches span $span]]
    dict for {key value} [blocks::kick_figures $text] {
        dict set parameters comparator_$key $value
    }
    if {$searches > 0} {
        set offset [expr {([dict get $parameters comparator_offset_after_high] + [dict get $parameters comparator_offset_after_low]) / 2}]
        $say [format "comparator offset %.3f mV, the clocked threshold, %.3f mV after a high decision and %.3f mV after a low one" \
            [expr {$offset * 1e3}] [expr {[dict get $parameters comparator_offset_after_high] * 1e3}] \
            [expr {[dict get $parameters comparator_offset_after_low] * 1e3}]]
    } else {
        $say [format "comparator threshold not searched, the first stage's balance of %.3f mV stands for it" \
            [expr {$balance * 1e3}]]
    }
    foreach before {high low} {
        $say [format "kick after a %s decision: %+.3f mV when the next is high, %+.3f mV when it is low" $before \
            [expr {[dict get $parameters comparator_kick_${before}_high] * 1e3}] \
            [expr {[dict get $parameters comparator_kick_${before}_low] * 1e3}]]
    }
    return $parameters
}

proc blocks::write_parameters {path parameters} {
    set channel [open $path w]
    foreach key [lsort [dict keys $parameters]] {
        puts $channel [format "%s %.12g" $key [dict get $parameters $key]]
    }
    close $channel
}

# Compile the model with a testbench and run it in the folder
proc blocks::run_model {folder testbench arguments} {
    variable root
    variable model_files
    set sources {}
    foreach file [concat $model_files [list $testbench]] {
        lappend sources [file join $root $file]
    }
    set name [file rootname [file tail $testbench]]
    set binary [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        error "iverilog failed on $testbench: $message"
    }
    if {[catch {exec sh -c "cd '$folder' && exec vvp -n '$binary' $arguments 2>&1"} output]} {
        error "the model run $name failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|.*\$fatal).*} $output line]} {
        error "the model run $name stopped: $line"
    }
    return $output
}

# Error power of each cause in LSB² against the sine, from the parameters alone
# Noise adds the comparator's estimate and kT/C of both sides. Mismatch is the DAC's deviation
# at each code from its best line, and distortion the samplers' transfer and their droop over
# the whole hold as if the plates stayed at the input, less the best line, so it is an upper
# bound. Gain and offset errors make no error power.
proc blocks::terms {parameters vref amplitude samples cycles hold} {
    set lsb [expr {2.0 * $vref / 1024}]
    set p $parameters
    set kt_c 0.0
    foreach side {p n} {
        set kt_c [expr {$kt_c + 1.380649e-23 * [dict get $p temperature_k] / [dict get $p sampler_${side}_capacitance]}]
    }
    set noise [expr {([dict get $p comparator_noise] ** 2 + $kt_c) / $lsb / $lsb}]

    # DAC level of every code, from the differential weight of each bit
    set levels {}
    for {set code 0} {$code < 1024} {incr code} {
        set level 0.0
        for {set bit 0} {$bit < 10} {incr bit} {
            set weight [expr {[dict get $p dac_p_weight_$bit] + [dict get $p dac_n_weight_$bit]}]
            set away [expr {(($code >> $bit) & 1) - ($bit == 9 ? 0 : 1)}]
            set level [expr {$level + $weight * $away * $vref / $lsb}]
        }
        lappend levels $level
    }

    # Visit the codes and levels of the sine
    set pi [expr {acos(-1)}]
    set dac_points {}
    set sampler_points {}
    for {set index 0} {$index < $samples} {incr index} {
        set input [expr {$amplitude * sin(2 * $pi * $cycles * $index / $samples + 0.3)}]
        set code [expr {min(1023, max(0, int(floor(512 + $input / $lsb))))}]
        lappend dac_points [list $code [lindex $levels $code]]
        set held 0.0
        foreach side {p n} sign {1 -1} {
            set x [expr {$sign * $input / 2}]
            set transfer 0.0
            for {set k 0} {$k < 4} {incr k} {
                set transfer [expr {$transfer + [dict get $p sampler_${side}_gain_$k] * $x ** $k}]
            }
            set rate 0.0
            for {set k 0} {$k < 3} {incr k} {
                set rate [expr {$rate + [dict get $p sampler_${side}_droop_$k] * $x ** $k}]
            }
            set held [expr {$held + $sign * ($transfer + $rate * $hold)}]
        }
        lappend sampler_points [list $input [expr {$held / $lsb}]]
    }
    return [dict create quantization [expr {1.0 / 12}] noise $noise \
        mismatch [residual_power $dac_points] distortion [residual_power $sampler_points]]
}

# Mean square of the points' distance from their least-squares line
proc blocks::residual_power {points} {
    lassign [fit $points 1] offset slope
    set total 0.0
    foreach point $points {
        lassign $point x y
        set total [expr {$total + ($y - $offset - $slope * $x) ** 2}]
    }
    return [expr {$total / [llength $points]}]
}

# Largest DNL in LSB over every code step, from the differential weight of each bit
# The LSB is the mean step, so that the DAC's gain does not count.
proc blocks::dac_dnl {parameters} {
    set weights {}
    set total 0.0
    for {set bit 0} {$bit < 10} {incr bit} {
        set weight [expr {[dict get $parameters dac_p_weight_$bit] + [dict get $parameters dac_n_weight_$bit]}]
        lappend weights $weight
        set total [expr {$total + $weight}]
    }
    set lsb [expr {$total / 1023}]
    if {$lsb <= 0} {
        error "the DAC has no span"
    }
    set largest 0.0
    set level 0.0
    for {set code 1} {$code < 1024} {incr code} {
        set next 0.0
        foreach weight $weights bit {0 1 2 3 4 5 6 7 8 9} {
            set next [expr {$next + $weight * (($code >> $bit) & 1)}]
        }
        set dnl [expr {($next - $level) / $lsb - 1}]
        if {abs($dnl) > abs($largest)} {
            set largest $dnl
        }
        set level $next
    }
    return [expr {abs($largest)}]
}
