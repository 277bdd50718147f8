package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
source [file join $top char char.tcl]
source [file join $top char liberty.tcl]

# CELLS
# lsdn_x1 and lsup_en_x1 as the plan draws them, for the rails alone
set lsup [dict get $char::cells lsup_x1]
set lsdn {
    ports {A Y VDD VDDH VSS}
    rails {VDD VDDH}
    inputs {A {rail VDDH}}
    outputs {Y {rail VDD function A sense positive_unate}}
    arcs {{A Y}}
    states {A 1 !A 0}
}
set lsup_en {
    ports {A EN Y VDD VDDH VSS}
    rails {VDD VDDH}
    inputs {A {rail VDD} EN {rail VDDH}}
    outputs {Y {rail VDDH function A&EN sense positive_unate}}
    arcs {{A Y} {EN Y}}
    states {A&EN 1 A&!EN 1 !A&EN 0 !A&!EN 0}
}

proc changed {description key value} {
    dict set description $key $value
    return $description
}

# RAILS
test rails-lsup {lsup_x1 has VDD and VDDH} -body {
    char::rails $lsup
} -result {VDD VDDH}

test rails-lsdn {an output on VDD and an input on VDDH} -body {
    char::rails $lsdn
} -result {VDD VDDH}

test rails-none {no rails} -body {
    char::rails [changed $lsup rails {}]
} -returnCodes error -result {no rails}

test rails-unknown {a rail that no deck supplies} -body {
    char::rails [changed $lsup rails {VDD VDDH VSS}]
} -returnCodes error -result {rail VSS is none of the supplies VDD VDDH}

test rails-no-port {a rail that is no port of the cell} -body {
    char::rails [changed [changed $lsup ports {A Y VDDH VSS}] rails {VDD VDDH}]
} -returnCodes error -result {rail VDD is no port}

test rails-twice {a rail listed twice} -body {
    char::rails [changed $lsup rails {VDD VDDH VDD}]
} -returnCodes error -result {rail VDD is listed twice}

test rails-port-left-out {a supply port left out of the rails} -body {
    char::rails [changed [changed $lsup rails {VDDH}] inputs {A {rail VDDH}}]
} -returnCodes error -result {supply port VDD is not among the rails}

test rails-pin-off {a pin on a rail the cell lacks} -body {
    char::rails [changed [changed $lsup ports {A Y VDDH VSS}] rails {VDDH}]
} -returnCodes error -result {pin A is on VDD, which is not among the rails}

# ARC POINTS PER RAIL
# Over a 10 ns window with the static power below, VDD gives 0.046 pJ of
# internal energy on the rising output and 0.095 pJ on the falling one, and
# VDDH 0.144 and 0.185 pJ, once the load's C V^2 is off the output rail.
# swap exchanges these readings between the rails.
proc results {load_rail load_voltage {swap 0}} {
    set results [dict create delay_rise 3e-10 delay_fall 9e-10 slew_rise 2e-10 slew_fall 4e-10 \
        charge_rise 2e-14 charge_fall -2e-14 output_high $load_voltage output_low 0.0]
    set rails [expr {$swap ? {vddh vdd} : {vdd vddh}}]
    foreach rail $rails readings {{5e-14 1e-13 4e-7 5e-7} {1.5e-13 2e-13 6e-7 1.5e-6}} {
        foreach name {energy_rise energy_fall static_high static_low} value $readings {
            dict set results ${name}_$rail $value
        }
    }
    set name energy_rise_[string tolower $load_rail]
    dict set results $name [expr {[dict get $results $name] + 0.045e-12 * $load_voltage ** 2}]
    return $results
}

proc rail_figures {point} {
    lmap path {{VDD rise_power} {VDD fall_power} {VDDH rise_power} {VDDH fall_power}} {
        format %.4g [dict get $point power {*}$path]
    }
}

test point-rails-up {lsup_x1: the load's C V^2 comes off VDDH's rising edge} -body {
    rail_figures [char::arc_point [results VDDH 3.3] 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD]
} -result {0.046 0.095 0.144 0.185}

test point-rails-down {lsdn_x1: the load's C V^2 comes off VDD's rising edge} -body {
    rail_figures [char::arc_point [results VDD 1.2] 0.045 10.0 {VDD 1.2 VDDH 3.3} VDD VDDH]
} -result {0.046 0.095 0.144 0.185}

test point-rails-swapped {readings exchanged between the rails exchange the figures} -body {
    rail_figures [char::arc_point [results VDDH 3.3 1] 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD]
} -result {0.144 0.185 0.046 0.095}

test point-rails-sum {the rails add up to the lumped figure} -body {
    set point [char::arc_point [results VDDH 3.3] 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD]
    list [format %.4g [expr {[dict get $point power VDD rise_power] + [dict get $point power VDDH rise_power]}]] \
        [format %.4g [expr {[dict get $point power VDD fall_power] + [dict get $point power VDDH fall_power]}]]
} -result {0.19 0.28}

# VDD carries no load here, so its noise allowance is the floor of 1 aJ.
test point-rail-noise-inside {VDD 0.9 aJ below zero on the rising output} -body {
    set results [dict merge [results VDDH 3.3] {energy_rise_vdd -0.9e-18 static_high_vdd 0}]
    format %.3g [dict get [char::arc_point $results 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD] power VDD rise_power]
} -result -9e-07

test point-rail-noise-past {VDD 1.1 aJ below zero on the rising output} -body {
    set results [dict merge [results VDDH 3.3] {energy_rise_vdd -1.1e-18 static_high_vdd 0}]
    char::arc_point $results 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD
} -returnCodes error -result {internal_rise on VDD is -1.1e-18 J, below zero by more than 1e-18 J}

test point-rail-noise-fall {VDD 1.1 aJ below zero on the falling output} -body {
    set results [dict merge [results VDDH 3.3] {energy_fall_vdd -1.1e-18 static_low_vdd 0}]
    char::arc_point $results 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD
} -returnCodes error -result {internal_fall on VDD is -1.1e-18 J, below zero by more than 1e-18 J}

# At 45 fF and 3.3 V the output rail may go 0.491 fJ below zero
test point-output-rail-fall-past {VDDH 0.50 fJ below zero on the falling output} -body {
    set results [dict merge [results VDDH 3.3] {energy_fall_vddh -5.0e-16 static_low_vddh 0}]
    char::arc_point $results 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD
} -returnCodes error -result {internal_fall on VDDH is -5e-16 J, below zero by more than 4.9105e-16 J}

test point-output-rail-fall-inside {VDDH 0.48 fJ below zero on the falling output} -body {
    set results [dict merge [results VDDH 3.3] {energy_fall_vddh -4.8e-16 static_low_vddh 0}]
    format %.3g [dict get [char::arc_point $results 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD] power VDDH fall_power]
} -result -0.00048

test point-rail-noise-off-load {the load's allowance stays on the output rail} -body {
    set results [dict merge [results VDDH 3.3] {energy_rise_vdd -2e-16 static_high_vdd 0}]
    char::arc_point $results 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD
} -returnCodes error -result {internal_rise on VDD is -2e-16 J, below zero by more than 1e-18 J}

# LEAKAGE PER RAIL
test leakage-lsdn {A's gate leakage joins VDDH when A is on VDDH} -body {
    dict map {rail value} [char::leakage_point {power_vdd 1e-11 power_vddh 2e-11 input_a 5e-12} $lsdn] {
        format %.4g $value
    }
} -result {VDD 10 VDDH 25}

test leakage-two-inputs {each input's gate leakage joins its own rail} -body {
    dict map {rail value} [char::leakage_point {power_vdd 1e-11 power_vddh 2e-11 input_a 5e-12 input_en 3e-12} $lsup_en] {
        format %.4g $value
    }
} -result {VDD 15 VDDH 23}

test leakage-names {a reading per rail and per input} -body {
    char::leakage_names $lsup_en
} -result {power_vdd power_vddh input_a input_en}

test leakage-input-missing {the second input's reading missing} -body {
    char::leakage_point {power_vdd 1e-11 power_vddh 2e-11 input_a 5e-12} $lsup_en
} -returnCodes error -result {reading input_en missing}

cleanupTests
