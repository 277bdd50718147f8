source [file join [file dirname [info script]] lib.tcl]

# Readings 1 us and 100 us into the transient, after the edge into each held
# state at 10 ns. Currents are in A, positive when drawn from the supply. They
# have settled when they agree within 10%, or within 1 nA, a thousandth of the
# limit. A reading of a few pA can move by more than 10% between the two times,
# as the VDD current does in a cell that draws tens of uA from VDDH.
bench::main {
    set states {high low}
    set supplies {vdd vddh}
    set names {rail y_a_high y_a_low}
    foreach state $states {
        foreach supply $supplies {
            lappend names ${supply}_${state}_1u ${supply}_${state}_100u
        }
    }
    set results [bench::results [bench::run_log] $names]
    set rail [dict get $results rail]
    if {$rail <= 0} {
        error "the output's rail reads $rail V"
    }


    # Settled currents
    set currents {}
    foreach state $states {
        foreach supply $supplies {
            set name ${supply}_a_${state}_ua
            set early [expr {[dict get $results ${supply}_${state}_1u] * 1e6}]
            set late [expr {[dict get $results ${supply}_${state}_100u] * 1e6}]
            lappend currents [list $name [bench::settled $name $early $late 0.1 1e-3]]
        }
    }

    # Worst magnitude
    set magnitudes {}
    foreach current $currents {
        bench::figure {*}$current
        lappend magnitudes [list [lindex $current 0] [expr {abs([lindex $current 1])}]]
    }
    bench::figure quiescent_ua [lindex [bench::greatest $magnitudes] 1]

    # Output level of each held state
    # A cell that cannot hold its state still has its current judged, so the
    # shares are printed with no limit rather than stopping the script.
    foreach state $states {
        bench::figure y_a_${state}_share [expr {[dict get $results y_a_$state] / $rail}]
    }
}
