source [file join [file dirname [file dirname [file normalize [info script]]]] char runs.tcl]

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
proc bench::comparison_deck {title includes sides} {
    variable comparison
    dict with comparison {}
    set lines [list $title]
    foreach path $includes {
        lappend lines ".include $path"
    }

    lappend lines "" "* INPUT"
    lappend lines [format "VA a 0 pwl(0 0 %gn 0 %gn {vdd} %gn {vdd} %gn 0)" \
        $rise_at [expr {$rise_at + $edge}] $fall_at [expr {$fall_at + $edge}]]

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
            "meas tran ${prefix}rise trig v(a) val=\$&half_vdd rise=1 targ v(y_$index) val=\$&half_vddh rise=1" \
            "meas tran ${prefix}fall trig v(a) val=\$&half_vdd fall=1 targ v(y_$index) val=\$&half_vddh fall=1" \
            "let ${prefix}power = -v(vdd_$index) * i(VVDD_$index) - v(vddh_$index) * i(VVDDH_$index)" \
            "meas tran ${prefix}energy integ ${prefix}power from=${from}n to=${to}n" \
            "meas tran ${prefix}power_high avg ${prefix}power from=${high_from}n to=${high_to}n" \
            "meas tran ${prefix}power_low avg ${prefix}power from=${low_from}n to=${low_to}n"
    }
    foreach name [comparison_names [lmap side $sides {dict get $side prefix}]] {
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
