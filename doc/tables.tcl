# Datasheet tables from sign-off figures

package require Tcl 8.6
package require csv
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root doc views.tcl]

# Rows of each table, as run, specification row and label
set tables {
    results {
        {main dc_inl "INL of eight DC inputs, endpoint fit"}
        {main dc_inl_mismatch "INL of eight DC inputs"}
        {main dc_offset "Offset before trim"}
        {main dc_gain_error "Gain error before trim"}
        {main power "VDDA power at 100 kS/s, typical"}
        {main power_corners "VDDA power at 100 kS/s"}
        {main comp_current_low "Comparator first-stage current"}
        {core core_current "Comparator first-stage current, drawn core alone"}
        {main comp_kick "Comparator input change left by a 0.88 mV decision"}
        {dac dac_top_parasitic "DAC top-plate parasitic, drawn DAC alone"}
        {dac dac_dnl "DAC DNL of each side, matched, drawn DAC alone"}
        {sampler sampler_layout_junction "Sampler junction forward bias, drawn sampler alone"}
        {mux mux_pin_error "Test pin error at the clamp level, drawn mux alone"}
        {main comp_noise "Comparator input noise, estimate from .noise"}
        {main well_pm "Well loop phase margin, least"}
        {main well_settle "Well settling after enable, test pin idle, longest"}
        {main well_settle_mismatch "Well settling after enable, test pin idle"}
        {main well_settle_selected "Well settling after enable, test pin selected"}
        {main well_settle_selected_cold_high "Well settling after enable at 1.32 V and -40 C, test pin selected"}
        {main well_settle_selected_hot_low "Well settling after enable at 1.08 V and 90 C, test pin selected"}
        {main well_settle_select_en "Well settling after enable, test pin selected with EN"}
        {main well_settle_select_en_cold_high "Well settling after enable at 1.32 V and -40 C, test pin selected with EN"}
        {main well_settle_select_en_hot_low "Well settling after enable at 1.08 V and 90 C, test pin selected with EN"}
        {main well_rail "Railed well error, test pin idle and selected"}
        {main well_rail_mismatch "Railed well error"}
        {main well_rail_high_supply_hot "Railed well error at 1.32 V and 90 C, nominal IREF"}
        {main well_rail_high_supply_cold "Railed well error at 1.32 V and -40 C, nominal IREF"}
        {main test_pin "Test pin error against NWELL"}
        {main sndr "SNDR at -0.5 dBFS"}
        {main model_agreement "Model against transistor codes"}
        {main sar_bench "Controller testbench failures"}
        {main sar_reset "Controller outputs unknown after reset"}
        {main sar_setup "Controller setup slack"}
        {main sar_hold "Controller hold slack"}
        {main sar_route "Controller routing violations"}
        {main logic_power "Controller power at 1.6 MHz"}
    }
    performance {
        {main dc_inl "INL, eight DC inputs from -0.84 to 0.84 V, endpoint fit"}
        {main dc_inl_mismatch "INL, eight DC inputs"}
        {main dc_offset "Offset before trim"}
        {main dc_gain_error "Gain error before trim"}
        {main power "VDDA power at 100 kS/s, typical"}
        {main power_corners "VDDA power at 100 kS/s"}
        {main comp_current_low "Comparator first-stage current"}
        {main comp_decision "Comparator decision time, 0.88 mV input"}
        {main comp_noise "Comparator input noise, estimate from .noise"}
        {main comp_tail_margin "Tail margin over saturation during integration"}
        {main well_pm "Well loop phase margin, least over points and loops"}
        {main well_settle "Well settling from EN to within 1 mV, ripple included, test pin idle, VREF set for the quarter, half and three-quarter points, comparator clocked on a fixed 20 mV input"}
        {main well_settle_mismatch "Well settling from EN to within 1 mV, test pin idle, VREF set for the three-quarter point, comparator clocked on a fixed 20 mV input"}
        {main well_settle_selected "Well settling from EN to within 1 mV, test pin selected into 10 MOhm and 20 pF, three-quarter point"}
        {main well_settle_selected_cold_high "Well settling as above at 1.32 V and -40 C, slow transistors"}
        {main well_settle_selected_hot_low "Well settling as above at 1.08 V and 90 C, fast transistors"}
        {main well_settle_select_en "Well settling from EN to within 1 mV, test pin raised with EN from rest into 10 MOhm and 20 pF, three-quarter point"}
        {main well_settle_select_en_cold_high "Well settling as above at 1.32 V and -40 C, slow transistors"}
        {main well_settle_select_en_hot_low "Well settling as above at 1.08 V and 90 C, fast transistors"}
        {main well_rail "Railed well error, test pin idle and selected"}
        {main well_rail_mismatch "Railed well error, test pin idle and selected"}
        {main well_rail_high_supply_hot "Railed well error at 1.32 V and 90 C, nominal IREF, test pin idle and selected"}
        {main well_rail_high_supply_cold "Railed well error at 1.32 V and -40 C, nominal IREF, test pin idle and selected"}
        {main test_pin "Test pin error, 10 MOhm and 20 pF load"}
        {main hold_droop "Hold droop over 6.25 us, comparator clocking, inputs held at 25 mV and 0.875 V"}
        {main top_parasitic "Top-plate parasitic against 64 Cu"}
        {dac dac_top_parasitic "Top-plate parasitic, drawn DAC alone with a 12 fF load"}
        {dac dac_dnl "DNL of each DAC side over every code step, matched, drawn DAC alone"}
        {main sampler_junction "Sampler junction forward bias over a full input swing"}
        {sampler sampler_layout_junction "Sampler junction forward bias, drawn sampler alone with a 1.7 pF load"}
        {mux mux_pin_error "Test pin error at the clamp level, drawn mux alone, 10 MOhm and 20 pF load"}
        {main sndr "SNDR at -0.5 dBFS"}
        {main model_dac_dnl "DAC DNL from the bit weights, largest"}
        {main model_agreement "Model against transistor codes"}
    }
    power {
        {main idle_sampler "Both samplers"}
        {main idle_dac "Both DACs"}
        {main idle_core "Comparator core with the well bias"}
        {main idle_mux "Test mux, deselected"}
        {main idle_power "VDDA power"}
        {main logic_power "Controller at 1.6 MHz, from VDDD"}
    }
    comparator {
        {main comp_current_typ "First-stage current, well loop on"}
        {main comp_current_low "First-stage current, well loop on"}
        {main comp_open_current "First-stage current, EN low and the well at VDDA"}
        {core core_current "First-stage current, drawn core alone, 20 mV inputs"}
        {main comp_decision "Decision time at 0.88 mV, well loop on"}
        {main comp_open_decision "Decision time at 0.88 mV, EN low"}
        {main comp_tail_margin "Tail margin over saturation, well loop on"}
        {main comp_open_tail_margin "Tail margin over saturation, EN low"}
        {main comp_sign "Decisions of the wrong sign"}
        {main comp_kick "Input change left by a 0.88 mV decision"}
    }
}

# Benches and figures that the netlist column cannot tell apart
set views {
    adc_model model
    adc_dc.model_diff_lsb model
    sar_bench RTL
    sar_reset RTL
    sar_flow routed
}
set netlist_views {schematic held configured held layout extracted}

# Short names of the blocks in the view column
set block_names {comparator_core core dac DAC sampler sampler test_mux mux}

# Read the corners and the specification rows of a configuration and its includes
proc read_config {path {rows {}} {corners {}}} {
    if {[catch {open $path r} file]} {
        error "cannot read configuration $path"
    }
    set lines [split [read $file] \n]
    close $file
    set section ""
    set entry {}
    set number 0
    lappend lines {[[end]]}
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # close the entry above at each header
        if {[regexp {^\[\[?([a-z_]+)\]\]?$} $line -> name]} {
            if {$section eq "spec"} {
                if {![dict exists $entry name] || ![dict exists $entry figure]} {
                    error "$path: a \[\[spec\]\] above line $number has no name or figure"
                }
                set row [dict get $entry name]
                if {[dict exists $rows $row]} {
                    error "$path: row $row is given twice"
                }
                dict set rows $row $entry
            } elseif {$section eq "corner"} {
                lappend corners [dict get $entry name]
            }
            set section $name
            set entry {}
            continue
        }

        if {![regexp {^([a-z_]+) = (.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[string index $value 0] eq "\["} {
            set value [regexp -all -inline {[^][", ]+} $value]
        } elseif {$value ni {true false} && [string index $value 0] ne "\{" && ![string is double -strict $value]} {
            error "$path:$number: cannot read the value of $key"
        }
        if {$section eq "" && $key eq "include"} {
            lassign [read_config [file join $::root $value] $rows $corners] rows corners
        }
        dict set entry $key $value
    }
    return [list $rows $corners]
}

# Read the figures that a run left, as row, corner, value, sample and netlist
proc read_values {folder} {
    set path [file join $folder spec values.csv]
    if {[catch {open $path r} file]} {
        error "no figures in $folder, $path is missing"
    }
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5} {
            error "$path:$number: expected 5 fields in '$line'"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^(\w+)((?: \w+=\S+)*)(?: sample ([0-9]+))?(?:, \S+ of [0-9]+ samples)?$} $where -> corner conditions sample]} {
            error "$path:$number: cannot read the point '$where'"
        }
        set conditions [lmap condition $conditions {split $condition =}]
        if {![string is double -strict $value] || $value ne [string trim $value] || $value != $value || abs($value) > 1e300} {
            error "$path:$number: '$value' is not a number"
        }
        if {![dict exists $::netlist_views $netlist]} {
            error "$path:$number: unknown netlist '$netlist'"
        }
        dict lappend values $row [list $corner $value $sample $netlist $unit $conditions]
    }
    puts "tables: [expr {$number - 1}] figures of [dict size $values] rows in $path"
    return $values
}

proc lookup {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc number {value} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.3g $value]
}

proc limit {spec} {
    set words {}
    if {[dict exists $spec min]} {
        lappend words "at least [number [dict get $spec min]]"
    }
    if {[dict exists $spec max]} {
        lappend words "at most [number [dict get $spec max]]"
    }
    set text [join $words ", "]
    if {[lookup $spec stretch false]} {
        return [expr {$text eq "" ? "reported" : "$text, stretch"}]
    }
    return $text
}

# Check that a figure's conditions are those that its row sets with at
proc at_point {spec conditions} {
    set at {}
    foreach {- name values} [regexp -all -inline {(\w+) = (\[[^]]*\]|[^,\}]+)} [lookup $spec at ""]] {
        dict set at $name [regexp -all -inline {[^][", ]+} $values]
    }
    if {[llength $conditions] != [dict size $at]} {
        return 0
    }
    foreach condition $conditions {
        lassign $condition name value
        if {![dict exists $at $name]} {
            return 0
        }
        set found 0
        foreach allowed [dict get $at $name] {
            if {$allowed eq $value || ([string is double -strict $allowed] && [string is double -strict $value] && $allowed == $value)} {
                set found 1
            }
        }
        if {!$found} {
            return 0
        }
    }
    return 1
}

# Pick the value that is furthest outside, or least inside, the row's limit
proc worst {spec numbers} {
    set worst ""
    set least ""
    foreach value $numbers {
        set margins {}
        if {[dict exists $spec min]} {
            lappend margins [expr {$value - [dict get $spec min]}]
        }
        if {[dict exists $spec max]} {
            lappend margins [expr {[dict get $spec max] - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set worst $value
        }
    }
    return $worst
}

# Write one cell: a range over samples, else the worst value at the corner
proc cell {spec found corner} {
    set numbers {}
    set sampled 0
    foreach value $found {
        lassign $value point number sample
        if {$point eq $corner} {
            lappend numbers $number
            if {$sample ne ""} {
                set sampled 1
            }
        }
    }
    if {[llength $numbers] == 0} {
        set corners [lookup $spec corners $::corners]
        return [expr {$corner in $corners ? "not measured" : ""}]
    }
    set low [tcl::mathfunc::min {*}$numbers]
    set high [tcl::mathfunc::max {*}$numbers]
    if {$low == $high} {
        return [number $low]
    }
    if {$sampled || !([dict exists $spec min] || [dict exists $spec max])} {
        return "[number $low] to [number $high]"
    }
    return [number [worst $spec $numbers]]
}

# Read which blocks a bench held and which of them were extracted, from the cells.spice
# that signoff leaves in each of its run folders
proc bench_cells {folder bench} {
    set paths [lsort [glob -nocomplain -directory [file join $folder spec $bench] */cells.spice]]
    if {[llength $paths] == 0} {
        error "no cells.spice of bench $bench in $folder, so the view of its figures is unknown"
    }
    set held ""
    foreach path $paths {
        set file [open $path r]
        set cells [views::held [read $file]]
        close $file
        if {[llength $cells] == 0} {
            error "$path names no cell"
        }
        if {$held ne "" && $cells ne $held} {
            error "the runs of bench $bench in $folder held different cells"
        }
        set held $cells
    }
    return $held
}

proc block_list {cells} {
    join [lmap cell $cells {lookup $::block_names $cell $cell}] ", "
}

# Name the view of a row's figures, naming the extracted and the schematic blocks of a mixed bench
proc view {spec found folder} {
    set figure [dict get $spec figure]
    foreach key [list $figure [lindex [split $figure .] 0]] {
        if {[dict exists $::views $key]} {
            return [dict get $::views $key]
        }
    }
    set netlists [lsort -unique [lmap value $found {lindex $value 3}]]
    if {[llength $netlists] == 0} {
        return ""
    }
    if {[lsearch -all -inline -exact [lmap netlist $netlists {dict get $::netlist_views $netlist}] held] eq ""} {
        return extracted
    }
    set bench [lindex [split $figure .] 0]
    set extracted {}
    set schematic {}
    foreach cell [bench_cells $folder $bench] {
        lassign $cell name drawn
        if {$drawn} {
            lappend extracted $name
        } else {
            lappend schematic $name
        }
    }
    if {"schematic" in $netlists && [llength $schematic] == 0} {
        error "figures of $bench in $folder are marked schematic, but its cells.spice has every block extracted"
    }
    if {[llength $schematic] == 0} {
        return extracted
    }
    if {[llength $extracted] == 0} {
        return schematic
    }
    return "extracted [block_list $extracted]; schematic [block_list $schematic]"
}

# Build one table, the line that names its runs first
proc table {name} {
    global runs corners
    set used {}
    set lines [list "| Figure | View | Unit | [join $corners { | }] | Limit |" "|---|---|---|[string repeat ---| [llength $corners]]---|"]
    set missing 0
    foreach entry [dict get $::tables $name] {
        lassign $entry run row label
        if {![dict exists $runs $run]} {
            error "table $name needs the run $run, which was not given"
        }
        lassign [dict get $runs $run] config folder specs values
        if {$run ni $used} {
            lappend used $run
        }
        if {![dict exists $specs $row]} {
            error "table $name lists row $row, which $config does not have"
        }
        set spec [dict get $specs $row]
        set found [lookup $values $row {}]
        foreach value $found {
            if {[lindex $value 0] ni $corners} {
                error "row $row in $folder has a figure at [lindex $value 0], which is not a corner of [lindex [dict get $runs main] 0]"
            }
            if {[lindex $value 4] ne [lookup $spec unit ""]} {
                error "row $row in $folder is in '[lindex $value 4]', but $config gives it in '[lookup $spec unit {}]'"
            }
            if {![at_point $spec [lindex $value 5]]} {
                set point [join [lmap condition [lindex $value 5] {join $condition =}]]
                error "row $row in $folder has a figure at '$point', which $config does not set for it (a sweep with --at?)"
            }
        }

        # name the sample count of a mismatch row from its figures, else from its configuration
        set samples [llength [lsort -unique [lmap value $found {lindex $value 2}]]]
        if {[dict exists $spec samples]} {
            if {$samples <= 1} {
                set samples [dict get $spec samples]
            }
            append label ", $samples mismatch samples"
        }
        set cells [lmap corner $corners {cell $spec $found $corner}]
        if {"not measured" in $cells} {
            incr missing
        }
        lappend lines "| $label | [view $spec $found $folder] | [lookup $spec unit {}] | [join $cells { | }] | [limit $spec] |"
    }

    # name each run, which only signoff run leaves a report.json for
    set sources [lmap run $used {
        lassign [dict get $runs $run] config folder
        set command [expr {[file exists [file join $folder report.json]] ? "signoff run" : "signoff sim"}]
        lassign [run_place $folder] commit relative
        format "`%s %s` at commit %s (run folder `%s`)" $command $config $commit $relative
    }]
    puts "tables: $name, [expr {[llength $lines] - 2}] rows, $missing with a corner not measured"
    set heading "Generated by `doc/tables.tcl` from the figures of [join $sources { and }]."
    return [join [list $heading "" {*}$lines] \n]
}

# Read the areas of the drawn blocks from a sign-off run's report, as cell and um2
# A run without report.json gives none, because only signoff run draws and measures.
proc read_areas {folder} {
    set path [file join $folder report.json]
    if {![file exists $path]} {
        return {}
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {[catch {json::json2dict $text} report] || ![dict exists $report figures]} {
        error "$path is not a sign-off report with figures"
    }
    set areas {}
    dict for {key value} [dict get $report figures] {
        if {[regexp {^(\w+)\.area_um2$} $key -> cell]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path gives $cell an area of '$value'"
            }
            dict set areas $cell $value
        }
    }
    return $areas
}

# Count the instances of a block in the text of the top schematic
proc instances {cell top} {
    return [llength [regexp -all -inline -line "^C \\{$cell\\.sym\\}" $top]]
}

# Build the table of drawn blocks, one line a block and their sum in the macro
proc area_table {} {
    global runs
    set lines [list "| Block | Area (um2) | Instances | In the macro (um2) |" "|---|---|---|---|"]
    set sources {}
    set total 0.0
    set file [open [file join $::root xschem eurysar.sch]]
    set top [read $file]
    close $file
    dict for {run entry} $runs {
        lassign $entry config folder
        set areas [read_areas $folder]
        if {[dict size $areas] == 0} {
            continue
        }
        lassign [run_place $folder] commit relative
        lappend sources [format "`signoff run %s` at commit %s (run folder `%s`)" $config $commit $relative]
        dict for {cell area} $areas {
            set count [instances $cell $top]
            if {$count == 0} {
                error "$cell is drawn but not placed in the top schematic"
            }
            lappend lines [format "| `%s` | %.0f | %d | %.0f |" $cell $area $count [expr {$count * $area}]]
            set total [expr {$total + $count * $area}]
        }
    }
    if {[llength $sources] == 0} {
        error "table areas needs a signoff run with the area of a drawn block"
    }
    lappend lines [format "| All drawn blocks | | | %.0f |" $total]
    puts "tables: areas, [expr {[llength $lines] - 3}] drawn blocks, [format %.0f $total] um2 in the macro"
    set heading "Generated by `doc/tables.tcl` from the figures of [join $sources { and }]."
    return [join [list $heading "" {*}$lines] \n]
}

# Name a run folder by the commit of the checkout that holds it and its path there,
# because an absolute folder names only the machine that made the run
proc run_place {folder} {
    set folder [file normalize $folder]
    if {[catch {exec git -C $folder rev-parse --show-toplevel} top] || [catch {exec git -C $folder rev-parse --short HEAD} commit]} {
        error "$folder is not inside a git checkout, so its run cannot be named by a commit"
    }
    set top [file normalize $top]
    set relative [string range $folder [string length $top] end]
    if {[string first $top $folder] != 0 || ([string index $relative 0] ne "/" && $relative ne "")} {
        error "$folder lies outside its checkout $top"
    }
    return [list $commit [expr {$relative eq "" ? "." : [string range $relative 1 end]}]]
}

# Replace what lies between each pair of markers
proc rewrite {path} {
    if {[catch {open $path r} file]} {
        error "cannot read $path"
    }
    set text [read $file]
    close $file
    set output ""
    set count 0
    set start {<!-- table: ([a-z_]+) -->\n}
    set stop "<!-- end table -->"
    while {[regexp -indices $start $text match name]} {
        set name [string range $text {*}$name]
        if {[string first $stop [string range $text 0 [lindex $match 0]]] >= 0} {
            error "$path: an end marker has no table marker above it"
        }
        if {$name ne "areas" && ![dict exists $::tables $name]} {
            error "$path: no table is called $name"
        }
        set end [string first $stop $text [lindex $match 1]]
        set next [regexp -indices -start [lindex $match 1] $start $text another]
        if {$end < 0 || ($next && [lindex $another 0] < $end)} {
            error "$path: table $name has no end marker"
        }
        set built [expr {$name eq "areas" ? [area_table] : [table $name]}]
        append output [string range $text 0 [lindex $match 1]] $built \n $stop
        set text [string range $text [expr {$end + [string length $stop]}] end]
        incr count
    }
    if {[string first $stop $text] >= 0} {
        error "$path: an end marker has no table marker above it"
    }
    if {$count == 0} {
        error "$path has no table markers"
    }
    return [list $count "$output$text"]
}

proc main {arguments} {
    global runs corners
    set runs {}
    set corners {}
    while {[lindex $arguments 0] eq "-run"} {
        if {[llength $arguments] < 4} {
            error "-run takes a name, a configuration and a run folder"
        }
        lassign $arguments - run config folder
        lassign [read_config $config] specs configured
        if {$run eq "main"} {
            set corners $configured
        }
        set values [read_values $folder]
        foreach row [dict keys $values] {
            if {![dict exists $specs $row]} {
                error "$folder has figures of row $row, which $config does not have"
            }
        }
        dict set runs $run [list $config $folder $specs $values]
        set arguments [lrange $arguments 4 end]
    }
    if {[dict size $runs] == 0 || [llength $arguments] == 0} {
        error "usage: tclsh doc/tables.tcl -run NAME CONFIGURATION FOLDER ... DOCUMENT ..."
    }
    if {![dict exists $runs main]} {
        error "the run main is needed, because its corners head the columns"
    }

    # write nothing until every document has been built
    set written {}
    foreach path $arguments {
        lassign [rewrite $path] count text
        lappend written $path $count $text
    }
    foreach {path count text} $written {
        set file [open $path.new w]
        puts -nonewline $file $text
        close $file
        file rename -force $path.new $path
        puts "tables: rewrote $count tables in $path"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "tables: $message"
    exit 1
}
