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

file delete -force $root
cleanupTests
