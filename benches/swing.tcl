source [file join [file dirname [info script]] lib.tcl]

bench::main {
    set loads {10 45 90}
    set names rail
    foreach load $loads {
        lappend names y${load}_high y${load}_low
    }
    set results [bench::results [bench::run_log] $names]
    set rail [dict get $results rail]
    if {$rail <= 0} {
        error "the output's rail reads $rail V"
    }

    # Worst share over the loads
    set highs {}
    set lows {}
    foreach load $loads {
        lappend highs [list $load [expr {[dict get $results y${load}_high] / $rail}]]
        lappend lows [list $load [expr {abs([dict get $results y${load}_low]) / $rail}]]
    }
    bench::figure voh_share [lindex [bench::least $highs] 1]
    bench::figure vol_share [lindex [bench::greatest $lows] 1]
}
