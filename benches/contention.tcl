source [file join [file dirname [info script]] lib.tcl]

proc millivolts {name value} {
    if {$value != round($value)} {
        error "$name is $value, not a whole number of millivolts"
    }
    return [expr {int(round($value))}]
}

proc volts {millivolts} {
    format %.2f [expr {$millivolts / 1000.0}]
}

bench::main {
    set results [bench::results_with_series [bench::run_log] {low_mv high_mv step_mv tries} {tried_mv converted}]
    foreach name {low_mv high_mv step_mv tries} {
        set $name [millivolts $name [dict get $results $name]]
    }

    # RANGE
    if {$step_mv <= 0 || $low_mv >= $high_mv || ($high_mv - $low_mv) % $step_mv != 0} {
        error "range $low_mv to $high_mv mV does not hold a $step_mv mV grid"
    }

    # TRIES
    set tried [bench::series $results tried_mv]
    set outcomes [bench::series $results converted]
    if {$tries < 1 || [llength $tried] != $tries || [llength $outcomes] != $tries} {
        error "record holds [llength $tried] tried VDD and [llength $outcomes] outcomes, not $tries each"
    }
    set converting {}
    set failing {}
    set seen {}
    foreach value $tried outcome $outcomes {
        set point [millivolts "a tried VDD" $value]
        if {$point < $low_mv || $point > $high_mv || ($point - $low_mv) % $step_mv != 0} {
            error "tried VDD of $point mV is off the $step_mv mV grid from $low_mv to $high_mv mV"
        }
        if {$point in $seen} {
            error "VDD of $point mV is tried twice"
        }
        lappend seen $point
        if {$outcome == 1} {
            lappend converting [list $point $point]
        } elseif {$outcome == 0} {
            lappend failing [list $point $point]
        } else {
            error "outcome at $point mV is $outcome, not 0 or 1"
        }
    }

    # TOP OF THE RANGE
    if {$high_mv ni $seen} {
        error "the top of the range, [volts $high_mv] V, was not tried"
    }
    if {[list $high_mv $high_mv] in $failing} {
        error "the cell does not convert at the top of the range, [volts $high_mv] V"
    }

    # BRACKET
    set lowest [lindex [bench::least $converting] 1]
    if {$lowest == $low_mv} {
        error "the cell converts at the bottom of the range, [volts $low_mv] V, so the range is too narrow"
    }
    if {[llength $failing] == 0} {
        error "no tried VDD fails, so [volts $lowest] V is not bracketed"
    }
    set highest_failing [lindex [bench::greatest $failing] 1]
    if {$highest_failing > $lowest} {
        error "the cell fails at [volts $highest_failing] V above [volts $lowest] V, where it converts"
    }
    if {$lowest - $highest_failing != $step_mv} {
        error "the search stopped with [volts $highest_failing] V failing and [volts $lowest] V converting, more than $step_mv mV apart"
    }

    bench::figure lowest_vdd_v [expr {$lowest / 1000.0}]
}
