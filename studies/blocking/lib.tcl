package require Tcl 8.6

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] char runs.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] report.tcl]

namespace eval blocking {
    variable here [file dirname [file normalize [info script]]]
    variable top [file dirname [file dirname $here]]

    # Readings of one case agree, or sit at their pull's rail, within this share of VDDH
    variable share 0.01
    variable pull 100Meg

    variable wirings {g_on_nmos NMOS g_on_pmos PMOS}
    variable controls {low 0 high 1}
    variable inputs {low core high}
}

# CASES
proc blocking::cases {} {
    variable wirings
    variable controls
    variable inputs
    set cases {}
    foreach {wiring device} $wirings {
        foreach {control level} $controls {
            foreach input $inputs {
                lappend cases [list ${wiring}_g_${control}_a_$input $wiring $control $input]
            }
        }
    }
    return $cases
}

proc blocking::names {} {
    set names {rail_vdd rail_vddh}
    foreach case [cases] {
        set name [lindex $case 0]
        lappend names down_$name up_$name gb_$name
    }
    return $names
}

# DECK
# Each case is two copies of the circuit, one with Y pulled weakly to VSS and
# one to VDDH, sharing the levels of g and A.
proc blocking::deck {} {
    variable here
    variable pull
    set instances {}
    set readings {}
    foreach case [cases] {
        lassign $case name wiring control input
        foreach {side rail} {down 0 up vddh} {
            lappend instances \
                "X_${name}_$side g_$control a_$input y_${name}_$side vddh 0 $wiring" \
                "R_${name}_$side y_${name}_$side $rail $pull"
            lappend readings "let ${side}_$name = v(y_${name}_$side)"
        }
        lappend readings "let gb_$name = v(x_${name}_down.gb)"
    }
    foreach name [lrange [names] 2 end] {
        lappend readings "echo \"RESULT $name \$&$name\""
    }
    runs::fill [runs::read_file [file join $here blocking.cir]] [list \
        @MODELS@ [dict get [runs::kit_paths] models] \
        @CASES@ [join $instances \n] \
        @READINGS@ [join $readings \n]]
}

# CLASSIFYING
# Y is driven when both copies agree, and high impedance when each copy sits
# at its own pull's rail. Anything else stops the table.
proc blocking::output {down up rail} {
    variable share
    if {abs($up - $down) <= $share * $rail} {
        return [format %.3f [expr {($down + $up) / 2.0}]]
    }
    if {$down <= $share * $rail && $up >= (1.0 - $share) * $rail} {
        return Z
    }
    error [format "Y reads %.6g V pulled to VSS and %.6g V pulled to VDDH, neither driven nor high impedance" $down $up]
}

proc blocking::logic {value rail} {
    variable share
    if {$value <= $share * $rail} {
        return 0
    }
    if {$value >= (1.0 - $share) * $rail} {
        return 1
    }
    error [format "reads %.6g V, neither 0 nor 1 on a rail of %.6g V" $value $rail]
}

# TABLE
proc blocking::rows {results} {
    variable wirings
    variable controls
    foreach rail {rail_vdd rail_vddh} {
        if {[dict get $results $rail] <= 0} {
            error "$rail reads [dict get $results $rail] V"
        }
    }
    set levels [dict create low 0.0 core [dict get $results rail_vdd] high [dict get $results rail_vddh]]
    set rail [dict get $results rail_vddh]

    set rows {}
    foreach case [cases] {
        lassign $case name wiring control input
        if {[catch {output [dict get $results down_$name] [dict get $results up_$name] $rail} y]} {
            error "case $name: $y"
        }
        if {[catch {logic [dict get $results gb_$name] $rail} gb]} {
            error "case $name: gb $gb"
        }
        lappend rows [list [dict get $wirings $wiring] [dict get $controls $control] $gb \
            [format %.3f [dict get $levels $input]] $y]
    }
    return $rows
}

proc blocking::report {results} {
    report::table {{g drives} g gb {A (V)} {Y (V)}} [rows $results]
}
