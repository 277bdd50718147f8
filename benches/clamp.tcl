source [file join [file dirname [info script]] lib.tcl]

bench::main {
    set results [bench::results [bench::run_log] {rail y_enable_high y_enable_low y_vdd_off}]
    set rail [dict get $results rail]
    if {$rail <= 0} {
        error "VDDH reads $rail V"
    }

    # A cell that never held Y high would pass the reading below without a clamp.
    bench::held "Y with EN and A high" [dict get $results y_enable_high] $rail high

    bench::figure enable_low_share [expr {abs([dict get $results y_enable_low]) / $rail}]
    bench::figure clamp_share [expr {abs([dict get $results y_vdd_off]) / $rail}]
}
