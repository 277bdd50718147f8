package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
source [file join $top char char.tcl]
source [file join $top char liberty.tcl]
source [file join $top char liberty_read.tcl]

# CELLS
# Cells with the rails of lsdn_x1 and lsup_en_x1, for the rail rules alone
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

# A rail without the load may go below zero by coupled charge, as VDD does in
# lsup_x1 on the rising output. The sum over the rails may go 0.491 fJ below
# zero at 45 fF and 3.3 V. VDDH gives 0.144 pJ on the rising output here.
test point-rail-coupled {VDD 0.96 fJ below zero on the rising output, the sum above zero} -body {
    set results [dict merge [results VDDH 3.3] {energy_rise_vdd -0.96e-15 static_high_vdd 0}]
    format %.3g [dict get [char::arc_point $results 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD] power VDD rise_power]
} -result -0.00096

test point-sum-noise-inside {the rails' sum 0.48 fJ below zero on the rising output} -body {
    set results [dict merge [results VDDH 3.3] {energy_rise_vdd -0.14448e-12 static_high_vdd 0}]
    set point [char::arc_point $results 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD]
    format %.3g [expr {[dict get $point power VDD rise_power] + [dict get $point power VDDH rise_power]}]
} -result -0.00048

test point-sum-noise-past {the rails' sum 0.50 fJ below zero on the rising output} -body {
    set results [dict merge [results VDDH 3.3] {energy_rise_vdd -0.1445e-12 static_high_vdd 0}]
    char::arc_point $results 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD
} -returnCodes error -match glob -result {internal_rise over the rails is -4.99999* J, below zero by more than 4.9105e-16 J}

test point-sum-noise-fall {the rails' sum 0.50 fJ below zero on the falling output} -body {
    set results [dict merge [results VDDH 3.3] {energy_fall_vddh -0.0955e-12 static_low_vddh 0}]
    char::arc_point $results 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD
} -returnCodes error -match glob -result {internal_fall over the rails is -4.99999* J, below zero by more than 4.9105e-16 J}

test point-sum-noise-fall-inside {the rails' sum 0.48 fJ below zero on the falling output} -body {
    set results [dict merge [results VDDH 3.3] {energy_fall_vddh -0.09548e-12 static_low_vddh 0}]
    set point [char::arc_point $results 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD]
    format %.3g [expr {[dict get $point power VDD fall_power] + [dict get $point power VDDH fall_power]}]
} -result -0.00048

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

# LIBERTY GROUPS PER RAIL
# Each table entry is its rail's base plus 0.1 a row and 0.01 a column, so
# that every entry of every group differs.
proc rows {base} {
    set rows {}
    for {set row 0} {$row < 5} {incr row} {
        set values {}
        for {set column 0} {$column < 5} {incr column} {
            lappend values [expr {$base + 0.1 * $row + 0.01 * $column}]
        }
        lappend rows $values
    }
    return $rows
}

proc written {cell} {
    set arc {A Y}
    set data [dict create $cell [dict create area 90.72 \
        leakage {A {VDD 15 VDDH 2} !A {VDD 12 VDDH 3}} \
        capacitance {A {0.017 0.017}} \
        tables [dict create $arc [dict create cell_rise [rows 0.3] cell_fall [rows 0.9] \
            rise_transition [rows 0.2] fall_transition [rows 0.4]]] \
        power [dict create $arc [dict create \
            VDD [dict create rise_power [rows -0.001] fall_power [rows 0.02]] \
            VDDH [dict create rise_power [rows 0.2] fall_power [rows 0.3]]]]]]
    char::liberty_text tt $data
}

proc cell_of {text} {
    lindex [liberty::groups [liberty::parse $text test.lib] cell] 0
}

set hand {
    {internal Y A VDD rise_power 0 0} -0.001 {internal Y A VDD fall_power 4 4} 0.46
    {internal Y A VDDH rise_power 2 3} 0.43 {internal Y A VDDH fall_power 4 0} 0.7
    {leakage A VDD} 15 {leakage A VDDH} 2 {leakage !A VDD} 12 {leakage !A VDDH} 3
}

# Replaces the first match of a pattern at or after a marker
proc edit {text marker pattern replacement} {
    set start [string first $marker $text]
    if {$start < 0} {
        error "no $marker in the text"
    }
    set tail [string range $text $start end]
    if {![regsub $pattern $tail $replacement tail]} {
        error "no $pattern after $marker"
    }
    return [string range $text 0 [expr {$start - 1}]]$tail
}

set internal_vdd {      internal_power \(\) \{\n        related_pin : "A";\n        related_pg_pin : VDD;\n.*?\n      \}\n}

test groups-written {one group per rail, holding the hand figures} -body {
    set found [liberty::check_rail_power [cell_of [written lsup_x1]] $hand 1e-9]
    list [dict keys [dict get $found internal Y A]] [dict get $found leakage]
} -result {{VDD VDDH} {A {VDD 15.0 VDDH 2.0} !A {VDD 12.0 VDDH 3.0}}}

test groups-lsdn {lsdn_x1's groups are written on its own rails} -body {
    dict set char::cells lsdn_x1 $lsdn
    set text [written lsdn_x1]
    dict unset char::cells lsdn_x1
    set cell [cell_of $text]
    list [liberty::rails $cell] [dict keys [dict get [liberty::rail_power $cell] internal Y A]]
} -result {{VDD VDDH} {VDD VDDH}}

test groups-within {a figure off by just less than the tolerance} -body {
    dict size [liberty::check_rail_power [cell_of [written lsup_x1]] {{internal Y A VDDH rise_power 0 0} 0.2009} 0.001]
} -result 2

test groups-past {a figure off by just more than the tolerance} -body {
    liberty::check_rail_power [cell_of [written lsup_x1]] {{internal Y A VDDH rise_power 0 0} 0.2011} 0.001
} -returnCodes error -result {lsup_x1: internal Y A VDDH rise_power 0 0 is 0.2, expected 0.2011}

test groups-swapped-internal {the rails' internal_power groups exchanged} -body {
    set text [string map {"related_pg_pin : VDD;" "related_pg_pin : VDDH;" "related_pg_pin : VDDH;" "related_pg_pin : VDD;"} \
        [string range [written lsup_x1] [string first "pin (Y)" [written lsup_x1]] end]]
    set text [string range [written lsup_x1] 0 [expr {[string first "pin (Y)" [written lsup_x1]] - 1}]]$text
    liberty::check_rail_power [cell_of $text] $hand 1e-9
} -returnCodes error -result {lsup_x1: internal Y A VDD rise_power 0 0 is 0.2, expected -0.001}

test groups-swapped-leakage {the rails' leakage groups exchanged} -body {
    set text [string map {"related_pg_pin : VDD;" "related_pg_pin : VDDH;" "related_pg_pin : VDDH;" "related_pg_pin : VDD;"} \
        [string range [written lsup_x1] 0 [expr {[string first "pg_pin (VDD)" [written lsup_x1]] - 1}]]]
    append text [string range [written lsup_x1] [string first "pg_pin (VDD)" [written lsup_x1]] end]
    liberty::check_rail_power [cell_of $text] $hand 1e-9
} -returnCodes error -result {lsup_x1: leakage A VDD is 2.0, expected 15}

test groups-missing-internal {VDD's internal_power group left out} -body {
    liberty::rail_power [cell_of [edit [written lsup_x1] "pin (Y)" $internal_vdd ""]]
} -returnCodes error -result {lsup_x1: Y from A has no internal_power group on VDD}

test groups-missing-leakage {VDDH's leakage group of !A left out} -body {
    set pattern {    leakage_power \(\) \{\n      when : "!A";\n      related_pg_pin : VDDH;\n.*?\n    \}\n}
    liberty::rail_power [cell_of [edit [written lsup_x1] "cell (" $pattern ""]]
} -returnCodes error -result {lsup_x1: leakage when "!A" has no group on VDDH}

test groups-no-leakage {no leakage group at all} -body {
    set text [written lsup_x1]
    while {[regsub {    leakage_power \(\) \{\n.*?\n    \}\n} $text "" text]} {}
    liberty::rail_power [cell_of $text]
} -returnCodes error -result {lsup_x1 has no leakage_power group}

test groups-foreign-rail {a group naming a rail the cell lacks} -body {
    liberty::rail_power [cell_of [edit [written lsup_x1] "pin (Y)" {related_pg_pin : VDD;} {related_pg_pin : VDDX;}]]
} -returnCodes error -result {lsup_x1: internal_power group names VDDX, which is no power pg_pin of the cell}

test groups-ground-rail {a group naming the ground pin} -body {
    liberty::rail_power [cell_of [edit [written lsup_x1] "cell (" {related_pg_pin : VDD;} {related_pg_pin : VSS;}]]
} -returnCodes error -result {lsup_x1: leakage_power group names VSS, which is no power pg_pin of the cell}

test groups-repeated-internal {VDDH named by both internal_power groups} -body {
    liberty::rail_power [cell_of [edit [written lsup_x1] "pin (Y)" {related_pg_pin : VDD;} {related_pg_pin : VDDH;}]]
} -returnCodes error -result {lsup_x1: Y from A has two internal_power groups on VDDH}

test groups-repeated-leakage {VDDH named by both leakage groups of A} -body {
    liberty::rail_power [cell_of [edit [written lsup_x1] "cell (" {related_pg_pin : VDD;} {related_pg_pin : VDDH;}]]
} -returnCodes error -result {lsup_x1: leakage when "A" has two groups on VDDH}

test groups-unrelated {an internal_power group without related_pg_pin} -body {
    liberty::rail_power [cell_of [edit [written lsup_x1] "pin (Y)" {        related_pg_pin : VDD;\n} ""]]
} -returnCodes error -result {lsup_x1: internal_power group without related_pg_pin}

test groups-no-table {an internal_power group without its fall_power table} -body {
    set pattern {(related_pg_pin : VDDH;\n.*?)        fall_power \(energy_template_5x5\) \{\n.*?\n        \}\n}
    liberty::rail_power [cell_of [edit [written lsup_x1] "pin (Y)" $pattern {\1}]]
} -returnCodes error -result {lsup_x1: Y from A on VDDH has 0 fall_power tables}

test groups-leakage-garbled {a leakage value that is no number} -body {
    liberty::rail_power [cell_of [edit [written lsup_x1] "cell (" {value : 15;} {value : 15pW;}]]
} -returnCodes error -result {lsup_x1: leakage when "A" on VDD is no number: 15pW}

test groups-no-power-pin {a cell with no power pg_pin} -body {
    set text [written lsup_x1]
    regsub -all {pg_type : primary_power;} $text {pg_type : nwell;} text
    liberty::rail_power [cell_of $text]
} -returnCodes error -result {lsup_x1 has no power pg_pin}

test groups-no-entry {an expected entry outside the table} -body {
    liberty::check_rail_power [cell_of [written lsup_x1]] {{internal Y A VDD rise_power 5 0} 0} 1e-9
} -returnCodes error -result {lsup_x1: rise_power of Y from A on VDD has no entry 5 0}

test groups-unknown-figure {an expected figure of no known kind} -body {
    liberty::check_rail_power [cell_of [written lsup_x1]] {{switching Y} 0} 1e-9
} -returnCodes error -result {unknown figure switching Y}

test groups-expected-rail-absent {an expected figure on a rail with no group} -body {
    liberty::check_rail_power [cell_of [written lsup_x1]] {{leakage A VDDX} 0} 1e-9
} -returnCodes error -result {lsup_x1: no leakage when "A" on VDDX}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
