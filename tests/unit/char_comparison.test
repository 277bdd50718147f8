package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases char]
source [file join $top char char.tcl]

set root [file join $top build tests char-comparison-[pid]]
file delete -force $root
file mkdir $root

proc run_task {deck text names} {
    set task [runs::Single new [dict create deck $deck text $text names $names]]
    set folders [runs::prepare_workers [file join $::root [incr ::count]] 1]
    runs::run_pool [list $task] $folders 1
    return [$task results]
}

proc run_arc {netlist transition load} {
    run_task arc.cir [char::arc_deck lsup_x1 {A Y} tt $transition $load $netlist] \
        [char::arc_names {VDD VDDH}]
}

proc arc_point {results transition load} {
    set window [dict get [char::edge_times $transition $load] window]
    char::arc_point $results $load $window {VDD 1.2 VDDH 3.3} VDDH VDD
}

proc run_leakage {netlist state} {
    set description [dict get $char::cells lsup_x1]
    set results [run_task leakage.cir [char::leakage_deck lsup_x1 $state tt $netlist] \
        [char::leakage_names $description]]
    char::leakage_point $results $description
}

# Each figure against its hand figure, within 0.5% and 0.05 fJ or pW. At the
# characteriser's time step the stand-in's internal nodes come out up to 0.3%
# short of their hand figures, and at a 1 ps step within 0.01%.
proc near {figures hands} {
    lmap figure $figures hand $hands {
        expr {abs($figure - $hand) <= 0.005 * abs($hand) + 0.05 ? "ok" : "$figure against $hand"}
    }
}

# ENERGY OF A PURE LOAD
# Ideal switches charge 45 fF from VDDH, so the supply gives C V^2 = 0.490 pJ
# on the rising output and nothing on the falling one, VDD gives nothing, and
# the input takes 2 fF times VDD each way.
test energy-pure-load {supply energy of a pure load is C V^2 from VDDH, all of it on the rising edge} -body {
    set results [run_arc [file join $cases ideal_buffer.spice] 0.08 0.045]
    set point [arc_point $results 0.08 0.045]
    list [format %.3f [expr {[dict get $results energy_rise_vddh] * 1e12}]] \
        [expr {abs([dict get $results energy_rise_vdd]) < 1e-18}] \
        [expr {abs([dict get $results energy_fall_vdd]) < 1e-18}] \
        [expr {abs([dict get $point power VDDH rise_power]) < 0.005}] \
        [expr {abs([dict get $point power VDDH fall_power]) < 0.005}] \
        [format %.4f [dict get $point rise_capacitance]] \
        [format %.4f [dict get $point fall_capacitance]]
} -result {0.490 1 1 1 1 0.0020 0.0020}

# ENERGY FROM BOTH RAILS
# On the rising output VDDH charges CM = 10 fF beside the load, 108.9 fJ, and
# VDD gives nothing. On the falling output VDD charges CN = 5 fF, 7.2 fJ, and
# VDDH gives nothing. The lumped figures are 108.9 and 7.2 fJ.
test energy-two-rails {internal energy per rail as worked by hand} -body {
    set point [arc_point [run_arc [file join $cases two_rail_buffer.spice] 0.08 0.045] 0.08 0.045]
    set figures [lmap path {{VDD rise_power} {VDD fall_power} {VDDH rise_power} {VDDH fall_power}} {
        expr {[dict get $point power {*}$path] * 1e3}
    }]
    lassign $figures vdd_rise vdd_fall vddh_rise vddh_fall
    near [concat $figures [expr {$vdd_rise + $vddh_rise}] [expr {$vdd_fall + $vddh_fall}]] \
        {0 7.2 108.9 0 108.9 7.2}
} -result {ok ok ok ok ok ok}

# With A high RVDD draws 12 pW from VDD and RIN 6 pW from A, which joins VDD,
# and BLEAK draws 10.9 pW from VDDH. With A low only RVDD's 12 pW is left.
test leakage-two-rails {leakage per rail as worked by hand} -body {
    set netlist [file join $cases two_rail_buffer.spice]
    near [concat [dict values [run_leakage $netlist A]] [dict values [run_leakage $netlist !A]]] \
        {18 10.89 12 0}
} -result {ok ok ok ok}

# A capacitor from A to VDD takes C VDD^2 = 0.72 fJ back into VDD on the rising
# output and as much out on the falling one. The characteriser writes VDD's
# rising figure below zero as it is, and the rails still add up to the lumped
# 108.9 - 0.72 and 7.2 + 0.72 fJ.
test energy-input-coupled {a capacitor from A to VDD turns VDD's rising figure negative} -body {
    set netlist [file join $root coupled.spice]
    set text [runs::read_file [file join $cases two_rail_buffer.spice]]
    runs::write_file $netlist [string map {"CIN A VSS 2f" "CIN A VSS 2f\nCAV A VDD 0.5f"} $text]
    set point [arc_point [run_arc $netlist 0.08 0.045] 0.08 0.045]
    set figures [lmap path {{VDD rise_power} {VDD fall_power} {VDDH rise_power} {VDDH fall_power}} {
        expr {[dict get $point power {*}$path] * 1e3}
    }]
    lassign $figures vdd_rise vdd_fall vddh_rise vddh_fall
    near [list $vdd_rise $vdd_fall [expr {$vdd_rise + $vddh_rise}] [expr {$vdd_fall + $vddh_fall}]] \
        {-0.72 7.92 108.18 7.92}
} -result {ok ok ok ok}

file delete -force $root
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
