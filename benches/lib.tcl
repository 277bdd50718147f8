source [file join [file dirname [file dirname [file normalize [info script]]]] char runs.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char liberty_read.tcl]

namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
}

# READING
proc bench::number {text} {
    if {![runs::number $text]} {
        return -code error "not a number: $text"
    }
    return [expr {double($text)}]
}

# A run log holds "RESULT name value" lines among ngspice's own output, read
# by the project's one parser, which stops on an error line, a missing,
# repeated or unexpected name and a value that is no plain number.
proc bench::results {path names} {
    if {![file readable $path]} {
        return -code error "no run log at $path"
    }
    return [runs::parse_log [runs::read_file $path] $names $path]
}

proc bench::run_log {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        return -code error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) run.log]
}

# PICKING
proc bench::greatest {entries} {
    if {[llength $entries] == 0} {
        return -code error "nothing to pick from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 1] > [lindex $best 1]} {
            set best $entry
        }
    }
    return $best
}

proc bench::least {entries} {
    if {[llength $entries] == 0} {
        return -code error "nothing to pick from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 1] < [lindex $best 1]} {
            set best $entry
        }
    }
    return $best
}

# PRINTING
proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Scripts end through here, so that any error exits non-zero with its message.
proc bench::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "bench: $message"
        exit 1
    }
    exit 0
}

# SETTLING AND STATE
# Two readings far apart in time have settled when they differ by at most a
# share of the later one, or by at most a floor for readings near zero.
proc bench::settled {name early late share floor} {
    set difference [expr {abs($late - $early)}]
    if {$difference > $share * abs($late) && $difference > $floor} {
        return -code error [format "%s has not settled: %.6g, then %.6g" $name $early $late]
    }
    return $late
}

# A node is high from 90% of its rail and low up to 10%, as for converting.
proc bench::held {name value rail level} {
    switch -- $level {
        high { set ok [expr {$value >= 0.9 * $rail}] }
        low { set ok [expr {$value <= 0.1 * $rail}] }
        default { return -code error "level must be high or low, not $level" }
    }
    if {!$ok} {
        return -code error "$name reads $value V against a rail of $rail V, so it is not $level"
    }
}

# SERIES
# Results named PREFIX_1 to PREFIX_N, as a list in that order. A gap, or an
# index out of order in the run log, stops the script.
proc bench::series {results prefix} {
    set values {}
    set expected 1
    dict for {name value} $results {
        if {![string match ${prefix}_* $name]} {
            continue
        }
        set index [string range $name [string length ${prefix}_] end]
        if {![string is digit -strict $index]} {
            continue
        }
        if {$index ne $expected} {
            return -code error "result $name is out of order, where ${prefix}_$expected was due"
        }
        lappend values $value
        incr expected
    }
    return $values
}

# A run log whose results include series PREFIX_1 to PREFIX_N, whose length is
# known only once the run is over. The series' names are taken from the log, so
# that the project's parser still reads every line and checks every name.
proc bench::results_with_series {path names prefixes} {
    if {![file readable $path]} {
        return -code error "no run log at $path"
    }
    set text [runs::read_file $path]
    set numbered {}
    foreach prefix $prefixes {
        foreach {-> name} [regexp -all -inline -line "^RESULT\\s+(${prefix}_\\d+)(?:\\s|$)" $text] {
            lappend numbered $name
        }
    }
    return [runs::parse_log $text [concat $names [lsort -unique $numbered]] $path]
}

# KIT COMPARISON
namespace eval bench {
    # Times in ns. A is high from rise_at to fall_at, and each quiet window
    # ends a state that has had 7.5 ns to settle.
    variable comparison {
        rise_at 2.0 fall_at 12.0 edge 0.02 stop 22.0 step 0.005
        from 1.0 to 21.0
        high_from 9.5 high_to 11.5
        low_from 19.5 low_to 21.5
        load_ff 45
    }
}

proc bench::read_text {path what} {
    if {![file isfile $path]} {
        return -code error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A side is a dict of prefix, cell, roles (a, y, vdd, vddh or vss for each
# port in order) and seeds (the latch node that is high with A low, then the
# one that is low). Every side has supply sources of its own and shares A.
# Rails name the supply, vdd or vddh, whose levels A and Y swing between.
proc bench::comparison_deck {title includes sides {rails {a vdd y vddh}}} {
    variable comparison
    dict with comparison {}
    foreach pin {a y} {
        if {![dict exists $rails $pin] || [dict get $rails $pin] ni {vdd vddh}} {
            return -code error "rails must give vdd or vddh for a and y, not: $rails"
        }
    }
    set input [dict get $rails a]
    set output [dict get $rails y]
    set lines [list $title]
    foreach path $includes {
        lappend lines ".include $path"
    }

    lappend lines "" "* INPUT"
    lappend lines [format "VA a 0 pwl(0 0 %gn 0 %gn {%s} %gn {%s} %gn 0)" \
        $rise_at [expr {$rise_at + $edge}] $input $fall_at $input [expr {$fall_at + $edge}]]

    set seeds {}
    set index 0
    foreach side $sides {
        incr index
        set nets [dict create a a y y_$index vdd vdd_$index vddh vddh_$index vss 0]
        lappend lines "" "* [string toupper [dict get $side cell]]"
        lappend lines "VVDD_$index vdd_$index 0 {vdd}" "VVDDH_$index vddh_$index 0 {vddh}"
        lappend lines "X$index [lmap role [dict get $side roles] {dict get $nets $role}] [dict get $side cell]"
        lappend lines "C$index y_$index 0 ${load_ff}f"
        if {[dict exists $side seeds] && [llength [dict get $side seeds]] == 2} {
            lassign [dict get $side seeds] high low
            lappend seeds "v(x$index.$high)={vddh}" "v(x$index.$low)=0" "v(y_$index)=0"
        }
    }
    if {[llength $seeds] > 0} {
        lappend lines "" ".ic [join $seeds]"
    }

    lappend lines "" ".control" [format "tran %gn %gn 0 %gn" $step $stop $step]
    lappend lines "meas tran rail_vdd find v(vdd_1) at=${from}n" "meas tran rail_vddh find v(vddh_1) at=${from}n"
    lappend lines "let half_vdd = rail_vdd / 2" "let half_vddh = rail_vddh / 2"
    set index 0
    foreach side $sides {
        incr index
        set prefix [dict get $side prefix]
        lappend lines \
            "meas tran ${prefix}rise trig v(a) val=\$&half_$input rise=1 targ v(y_$index) val=\$&half_$output rise=1" \
            "meas tran ${prefix}fall trig v(a) val=\$&half_$input fall=1 targ v(y_$index) val=\$&half_$output fall=1" \
            "let ${prefix}power = -v(vdd_$index) * i(VVDD_$index) - v(vddh_$index) * i(VVDDH_$index)" \
            "meas tran ${prefix}energy integ ${prefix}power from=${from}n to=${to}n" \
            "meas tran ${prefix}power_high avg ${prefix}power from=${high_from}n to=${high_to}n" \
            "meas tran ${prefix}power_low avg ${prefix}power from=${low_from}n to=${low_to}n"
    }

    # Latch nodes over the same window as the energy
    set latched {}
    set index 0
    foreach side $sides {
        incr index
        if {![dict exists $side seeds] || [llength [dict get $side seeds]] != 2} {
            continue
        }
        set prefix [dict get $side prefix]
        lappend latched $prefix
        foreach node [dict get $side seeds] number {1 2} {
            lappend lines \
                "meas tran ${prefix}latch_least_$number min v(x$index.$node) from=${from}n to=${to}n" \
                "meas tran ${prefix}latch_most_$number max v(x$index.$node) from=${from}n to=${to}n"
        }
    }

    set names [comparison_names [lmap side $sides {dict get $side prefix}]]
    if {[llength $latched] > 0} {
        set names [concat $names [latch_names $latched]]
    }
    foreach name $names {
        lappend lines "echo \"RESULT $name \$&$name\""
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

proc bench::comparison_names {prefixes} {
    set names {}
    foreach prefix $prefixes {
        foreach reading {rise fall energy power_high power_low} {
            lappend names $prefix$reading
        }
    }
    return $names
}

# VDDH's rail and the least and most voltage of each latch node
proc bench::latch_names {prefixes} {
    set names rail_vddh
    foreach prefix $prefixes {
        foreach reading {latch_least_1 latch_most_1 latch_least_2 latch_most_2} {
            lappend names $prefix$reading
        }
    }
    return $names
}

# The largest voltage that a latch node puts across the gate of a device it
# drives. A node below VSS puts VDDH less its voltage on a load PMOS, whose
# source is on VDDH, and a node above VSS puts its own voltage on an NMOS.
proc bench::latch_peak {results prefix} {
    set rail [dict get $results rail_vddh]
    if {![runs::number $rail] || $rail <= 0} {
        return -code error "rail_vddh is not a positive number: $rail"
    }
    set peak 0.0
    foreach reading {latch_least_1 latch_most_1 latch_least_2 latch_most_2} {
        set value [dict get $results $prefix$reading]
        if {![runs::number $value]} {
            return -code error "$prefix$reading is not a finite number: $value"
        }
        if {[string match *least* $reading]} {
            set peak [expr {max($peak, $rail - $value)}]
        } else {
            set peak [expr {max($peak, $value)}]
        }
    }
    return $peak
}

# The window holds a rise and a fall. Each state's quiet power, times the time
# spent in that state, is its leakage.
proc bench::comparison_figures {results prefix} {
    variable comparison
    dict with comparison {}
    set middle [expr {$edge / 2.0}]
    set high_time [expr {($fall_at - $rise_at) * 1e-9}]
    set low_time [expr {(($rise_at + $middle - $from) + ($to - $fall_at - $middle)) * 1e-9}]
    foreach reading {rise fall energy power_high power_low} {
        set $reading [dict get $results $prefix$reading]
        if {![runs::number [set $reading]]} {
            return -code error "$prefix$reading is not a finite number: [set $reading]"
        }
    }
    foreach reading {rise fall} {
        if {[set $reading] <= 0} {
            return -code error "$prefix$reading delay is [set $reading] s, so Y crossed before A"
        }
    }
    set switching [expr {$energy - $power_high * $high_time - $power_low * $low_time}]
    if {$switching <= 0} {
        return -code error "${prefix}energy less leakage is $switching J, not positive"
    }
    return [dict create ${prefix}rise_ns [expr {$rise * 1e9}] ${prefix}fall_ns [expr {$fall * 1e9}] \
        ${prefix}energy_pj [expr {$switching * 1e12}]]
}

# Some devices of a kit cell's schematic as a subcircuit of their own, for a
# kit cell that Magic cannot extract. Each device must be found once, a MOS
# device with its drain, gate, source and bulk among the given nets.
proc bench::kit_part {path cell devices part ports nets} {
    set lines {}
    set inside 0
    set found 0
    foreach line [runs::logical_lines [read_text $path "kit netlist"]] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            incr found
            set inside 1
        } elseif {$inside && $keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [lsearch -exact -nocase $devices [lindex $words 0]] >= 0} {
            lappend lines $words
        }
    }
    if {$found != 1} {
        return -code error "kit netlist $path defines .subckt $cell $found times, not once"
    }
    if {$inside} {
        return -code error "kit netlist $path: .subckt $cell has no .ends"
    }

    set body {}
    foreach device $devices {
        set matches [lsearch -all -inline -nocase -index 0 $lines $device]
        if {[llength $matches] != 1} {
            return -code error "kit netlist $path: .subckt $cell has [llength $matches] devices $device, not one"
        }
        set words [lindex $matches 0]
        set terminals [lrange $words 1 4]
        if {![regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} [lindex $words 5]]} {
            return -code error "kit netlist $path: $device of $cell is a '[lindex $words 5]', not a MOS device"
        }
        foreach net $terminals {
            if {[lsearch -exact -nocase $nets $net] < 0} {
                return -code error "kit netlist $path: $device of $cell reaches net $net, outside [join $nets {, }]"
            }
        }
        lappend body [join $words]
    }
    return "* $devices of $cell in $path\n.subckt $part [join $ports]\n[join $body \n]\n.ends $part\n"
}

proc bench::gds_area {path cell} {
    variable here
    if {![file readable $path]} {
        return -code error "no GDS at $path"
    }
    if {[catch {exec python3 [file join $here gds_extent.py] $path $cell} output]} {
        return -code error "extent of $cell in $path: $output"
    }
    if {[llength $output] != 2 || ![runs::positive [lindex $output 0]] || ![runs::positive [lindex $output 1]]} {
        return -code error "extent of $cell in $path is garbled: $output"
    }
    return [expr {[lindex $output 0] * [lindex $output 1]}]
}

# IN CONTEXT
namespace eval bench {
    # Times in ns. The buffers' input is a straight edge of 167 ps from rail
    # to rail, 100 ps from 20% to 80%. Steps are 2.5 ps because at 2 ps
    # ngspice 45 stops with "Timestep too small" on the last point; against
    # 1 ps steps the delays agree within 0.01% and the slews on A within 0.4%.
    variable context {
        rise_at 2.0 fall_at 12.0 edge 0.167 stop 22.0 step 0.0025
        rail_at 1.0 high_at 11.5 low_at 21.5
        delay_share 0.5 slew_low 0.2 slew_high 0.8
        drivers {buf_1 sg13g2_buf_1 buf_4 sg13g2_buf_4}
        loads {2p45ff 2.45 45ff 45}
        settled_share 0.01
        rail_tolerance 0.001
    }
}

# Each driver into each load, as labels such as buf_1_2p45ff
proc bench::context_chains {} {
    variable context
    set chains {}
    foreach {driver cell} [dict get $context drivers] {
        foreach {load femtofarads} [dict get $context loads] {
            lappend chains [dict create label ${driver}_$load driver $cell load_ff $femtofarads]
        }
    }
    return $chains
}

proc bench::context_names {} {
    set names {rail_vdd rail_vddh}
    foreach chain [context_chains] {
        set label [dict get $chain label]
        foreach reading {rise fall slew_rise slew_fall y_high y_low} {
            lappend names ${reading}_$label
        }
    }
    return $names
}

# Every chain is a kit buffer on VDD driving A of one cell, whose Y drives
# one capacitor. All share the supplies and the buffers' input. Roles give
# each of the cell's ports in order as a, y, vdd, vddh or vss, so that an
# enable can be tied to VDDH.
proc bench::context_deck {title includes cell seeds {roles {a y vdd vddh vss}}} {
    variable context
    dict with context {}
    set lines [list $title]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines ".option reltol=1e-4"

    lappend lines "" "* SUPPLIES AND INPUT" "VVDD vdd 0 {vdd}" "VVDDH vddh 0 {vddh}"
    lappend lines [format "VIN in 0 pwl(0 0 %gn 0 %gn {vdd} %gn {vdd} %gn 0)" \
        $rise_at [expr {$rise_at + $edge}] $fall_at [expr {$fall_at + $edge}]]

    set initial {}
    lassign $seeds high low
    foreach chain [context_chains] {
        dict with chain {}
        lappend lines "" "* [string toupper $label]" \
            "XD_$label a_$label in vdd 0 $driver" \
            "X_$label [lmap role $roles {dict get [dict create a a_$label y y_$label vdd vdd vddh vddh vss 0] $role}] $cell" \
            "C_$label y_$label 0 ${load_ff}f"
        lappend initial "v(x_$label.$high)={vddh}" "v(x_$label.$low)=0" "v(y_$label)=0"
    }
    lappend lines "" ".ic [join $initial]"

    lappend lines "" ".control" [format "tran %gn %gn 0 %gn" $step $stop $step]
    lappend lines \
        "meas tran rail_vdd find v(vdd) at=${rail_at}n" \
        "meas tran rail_vddh find v(vddh) at=${rail_at}n" \
        "let half_vdd = rail_vdd * $delay_share" "let half_vddh = rail_vddh * $delay_share" \
        "let low_vdd = rail_vdd * $slew_low" "let high_vdd = rail_vdd * $slew_high"
    foreach chain [context_chains] {
        set label [dict get $chain label]
        set a v(a_$label)
        set y v(y_$label)
        lappend lines \
            "meas tran rise_$label trig $a val=\$&half_vdd rise=1 targ $y val=\$&half_vddh rise=1" \
            "meas tran fall_$label trig $a val=\$&half_vdd fall=1 targ $y val=\$&half_vddh fall=1" \
            "meas tran slew_rise_$label trig $a val=\$&low_vdd rise=1 targ $a val=\$&high_vdd rise=1" \
            "meas tran slew_fall_$label trig $a val=\$&high_vdd fall=1 targ $a val=\$&low_vdd fall=1" \
            "meas tran y_high_$label find $y at=${high_at}n" \
            "meas tran y_low_$label find $y at=${low_at}n"
    }
    foreach name [context_names] {
        lappend lines "echo \"RESULT $name \$&$name\""
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

# LIBERTY ARCS
# The deck measures by fixed shares of each rail, so the library must define
# its delays and slews by the same shares, in ns and pF.
proc bench::liberty_conventions {library} {
    variable context
    set expected [dict create time_unit 1ns capacitive_load_unit {1 pf}]
    foreach edge {rise fall} {
        foreach {name share} [list \
            input_threshold_pct_$edge delay_share output_threshold_pct_$edge delay_share \
            slew_lower_threshold_pct_$edge slew_low slew_upper_threshold_pct_$edge slew_high] {
            dict set expected $name [format %g [expr {100.0 * [dict get $context $share]}]]
        }
    }
    dict for {name value} $expected {
        if {![liberty::has $library $name]} {
            return -code error "the library has no $name"
        }
        set found [liberty::attribute $library $name]
        if {[runs::number $value] ? (![runs::number $found] || $found != $value) : [string tolower $found] ne $value} {
            return -code error "the library's $name is $found, where the bench measures by $value"
        }
    }
    if {[liberty::has $library slew_derate_from_library] && [liberty::attribute $library slew_derate_from_library] != 1} {
        return -code error "the library's slew_derate_from_library is [liberty::attribute $library slew_derate_from_library], not 1"
    }
}

proc bench::only_group {parent kind name what} {
    set found {}
    foreach group [liberty::groups $parent $kind] {
        if {[lindex $group 1 0] eq $name} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        return -code error "$what has [llength $found] $kind groups named $name, not one"
    }
    return [lindex $found 0]
}

proc bench::axis_numbers {group name what} {
    set values [liberty::numbers [lindex [liberty::attribute $group $name] 0]]
    if {[llength $values] < 2} {
        return -code error "$what $name has [llength $values] points, not two or more"
    }
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$high <= $low} {
            return -code error "$what $name does not rise: $values"
        }
    }
    return $values
}

# A table as slews in ns, loads in pF and rows over slews of values over
# loads, whichever order its template gives the two variables.
proc bench::delay_table {library timing kind} {
    set tables [liberty::groups $timing $kind]
    if {[llength $tables] != 1} {
        return -code error "the arc has [llength $tables] $kind tables, not one"
    }
    set table [lindex $tables 0]
    set template [only_group $library lu_table_template [lindex $table 1 0] "the library"]
    set axes {}
    foreach index {1 2} {
        set source [expr {[liberty::has $table index_$index] ? $table : $template}]
        set values [axis_numbers $source index_$index $kind]
        set variable [liberty::attribute $template variable_$index]
        switch -- $variable {
            input_net_transition - input_transition_time { dict set axes slews $values }
            total_output_net_capacitance { dict set axes loads $values }
            default { return -code error "$kind is indexed by $variable, which the bench does not look up" }
        }
    }
    if {[dict size $axes] != 2} {
        return -code error "$kind is not indexed by input slew and load"
    }
    set rows [liberty::table $table]
    if {[liberty::attribute $template variable_1] eq "total_output_net_capacitance"} {
        set turned {}
        for {set column 0} {$column < [llength [lindex $rows 0]]} {incr column} {
            lappend turned [lmap row $rows {lindex $row $column}]
        }
        set rows $turned
    }
    if {[llength $rows] != [llength [dict get $axes slews]] || [llength [lindex $rows 0]] != [llength [dict get $axes loads]]} {
        return -code error "$kind holds [llength $rows] by [llength [lindex $rows 0]] values for [llength [dict get $axes slews]] slews and [llength [dict get $axes loads]] loads"
    }
    return [dict create slews [dict get $axes slews] loads [dict get $axes loads] rows $rows]
}

# The rise and fall delay tables of one arc of a positive unate cell, the
# library's rails by name and its temperature
proc bench::liberty_arcs {path cell input output} {
    set library [liberty::read $path]
    liberty_conventions $library
    set voltages [dict create]
    foreach item [lindex $library 2] {
        if {[lindex $item 0] eq "voltage_map"} {
            lassign [lindex $item 1] name volts
            if {![runs::number $volts]} {
                return -code error "voltage_map of $name is $volts, not a number"
            }
            dict set voltages $name $volts
        }
    }
    set temperature [liberty::attribute $library nom_temperature]

    set timings {}
    foreach timing [liberty::groups [only_group [only_group $library cell $cell "the library"] pin $output "cell $cell"] timing] {
        if {[liberty::attribute $timing related_pin] eq $input} {
            lappend timings $timing
        }
    }
    if {[llength $timings] != 1} {
        return -code error "pin $output of $cell has [llength $timings] timing groups from $input, not one"
    }
    set timing [lindex $timings 0]
    set sense [liberty::attribute $timing timing_sense]
    if {$sense ne "positive_unate"} {
        return -code error "the arc from $input to $output is $sense, where the bench reads a positive unate arc"
    }
    return [dict create voltages $voltages temperature $temperature \
        rise [delay_table $library $timing cell_rise] fall [delay_table $library $timing cell_fall]]
}

# INTERPOLATION
# As OpenSTA's Table2::findValue: on each axis the segment starts at the
# greatest point at or below the value, the top point taking the last
# segment, and the four corners are weighted bilinearly. OpenSTA would
# extrapolate from the end segment; the bench refuses a value outside.
proc bench::segment {axis value what} {
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        return -code error [format "%s of %.6g is outside the table's %.6g to %.6g" \
            $what $value [lindex $axis 0] [lindex $axis end]]
    }
    set index 0
    while {$index < [llength $axis] - 2 && $value >= [lindex $axis $index+1]} {
        incr index
    }
    return $index
}

proc bench::interpolate {table slew load} {
    dict with table {}
    set i [segment $slews $slew "input slew in ns"]
    set j [segment $loads $load "load in pF"]
    set dx1 [expr {($slew - [lindex $slews $i]) / ([lindex $slews $i+1] - [lindex $slews $i])}]
    set dx2 [expr {($load - [lindex $loads $j]) / ([lindex $loads $j+1] - [lindex $loads $j])}]
    set y00 [lindex $rows $i $j]
    set y01 [lindex $rows $i $j+1]
    set y10 [lindex $rows $i+1 $j]
    set y11 [lindex $rows $i+1 $j+1]
    return [expr {(1 - $dx1) * (1 - $dx2) * $y00 + $dx1 * (1 - $dx2) * $y10
        + $dx1 * $dx2 * $y11 + (1 - $dx1) * $dx2 * $y01}]
}

# RATIOS
proc bench::context_figures {results arcs} {
    variable context
    dict with context {}
    foreach {rail name} {vdd VDD vddh VDDH} {
        if {![dict exists $arcs voltages $name]} {
            return -code error "the library has no voltage_map for $name"
        }
        set $rail [dict get $results rail_$rail]
        set expected [dict get $arcs voltages $name]
        if {abs([set $rail] - $expected) > $rail_tolerance} {
            return -code error "$name reads [set $rail] V in the run, where the library has $expected V"
        }
    }

    set figures [dict create]
    set ratios {}
    foreach chain [context_chains] {
        dict with chain {}
        set high [dict get $results y_high_$label]
        set low [dict get $results y_low_$label]
        if {$high < (1 - $settled_share) * $vddh || $low > $settled_share * $vddh} {
            return -code error "Y of $label reads $high V before the falling edge and $low V at the end, not within [format %g [expr {100 * $settled_share}]]% of its rails"
        }
        foreach arc {rise fall} {
            set delay [expr {[dict get $results ${arc}_$label] * 1e9}]
            set slew [expr {[dict get $results slew_${arc}_$label] * 1e9}]
            if {$delay <= 0 || $slew <= 0} {
                return -code error "$label $arc has a delay of [format %.6g $delay] ns and a slew on A of [format %.6g $slew] ns, which must both be positive"
            }
            if {[catch {interpolate [dict get $arcs $arc] $slew [expr {$load_ff * 1e-3}]} table]} {
                return -code error "$label $arc: $table"
            }
            if {$table <= 0} {
                return -code error "$label $arc: the library's delay is $table ns"
            }
            dict set figures a_${arc}_slew_${label}_ns $slew
            dict set figures ${arc}_${label}_ns $delay
            dict set figures ${arc}_liberty_${label}_ns $table
            dict set figures ${arc}_ratio_$label [expr {$delay / $table}]
            lappend ratios [list ${arc}_$label [expr {$delay / $table}]]
        }
    }
    dict set figures least_ratio [lindex [least $ratios] 1]
    dict set figures greatest_ratio [lindex [greatest $ratios] 1]
    return $figures
}
