source [file join [file dirname [info script]] lib.tcl]

# Readings 1 ms and 10 ms into the transient, VDD having fallen to 0 V by
# 200 ns. The current drawn from each copy's VDDH is in A, positive when drawn.
# Currents have settled when they agree within 10%, or within 10 fA, ten times
# the deck's abstol. The latch nodes have settled when they agree within 1 mV.
bench::main {
    set states {high low}
    set names {rail y_high_up y_low_up}
    foreach state $states {
        foreach reading {i n1 n2} {
            lappend names ${reading}_${state}_1m ${reading}_${state}_10m
        }
        lappend names a_b_${state}_10m y_${state}_10m
    }
    set results [bench::results [bench::run_log] $names]
    set rail [dict get $results rail]
    if {$rail <= 0} {
        error "the output's rail reads $rail V"
    }

    # Held states before the power-down
    foreach state $states {
        bench::held "Y with A $state before the power-down" [dict get $results y_${state}_up] $rail $state
    }

    # Settled nodes and currents
    set currents {}
    foreach state $states {
        foreach node {n1 n2} {
            bench::settled "$node with A $state" \
                [dict get $results ${node}_${state}_1m] [dict get $results ${node}_${state}_10m] 0 1e-3
        }
        set early [expr {[dict get $results i_${state}_1m] * 1e12}]
        set late [expr {[dict get $results i_${state}_10m] * 1e12}]
        dict set currents $state [bench::settled "VDDH current with A $state" $early $late 0.1 0.01]
    }

    # Each state on its own
    foreach state $states {
        bench::figure a_${state}_pa [dict get $currents $state]
    }
}
