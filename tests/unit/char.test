package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases char]
set driver [file join $top char characterise.tcl]
set writer [file join $top char verilog.tcl]
source [file join $top char char.tcl]
source [file join $top char liberty.tcl]
source [file join $top char liberty_read.tcl]
source $writer
source [file join $here helpers.tcl]

# SCRATCH KIT AND NGSPICE
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] char-test-[pid]]
file delete -force $scratch
set kit [file join $scratch pdk ihp-sg13g2]
file mkdir [file join $kit libs.tech ngspice models] [file join $kit libs.ref sg13g2_io spice] \
    [file join $scratch bin] [file join $scratch netlists]
runs::write_file [file join $kit libs.tech ngspice .spiceinit] "* scratch\n"
runs::write_file [file join $kit libs.ref sg13g2_io spice sg13g2_io.spi] "* scratch\n"
foreach cell {lsup_x1 lsdn_x1 lsup_en_x1} {
    runs::write_file [file join $scratch netlists $cell.spice] "* scratch\n"
}
set real_pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set env(PDK_ROOT) [file join $scratch pdk]

# Stands in for ngspice. An arc deck draws 0.2 pJ beyond the load's C V^2 on
# the rising output, 0.05 pJ of it from VDD, and 0.3 pJ on the falling one,
# 0.1 pJ of it from VDD. Its input takes 20 fC each way. A leakage deck reads
# 10 pW from VDD, 20 pW from VDDH and 5 pW from each input. The output's rail
# is read from the deck's slew threshold. FAKE_MODE damages the deck whose
# name holds FAKE_DECK.
set fake [file join $scratch bin ngspice]
runs::write_file $fake {#!/bin/sh
deck=$2
mode=none
case "$deck" in
    *"$FAKE_DECK"*) mode=$FAKE_MODE ;;
esac
[ "$mode" = crash ] && { echo "ERROR: fatal error in ngspice"; exit 1; }
if grep -q '^op$' "$deck"; then
    echo "RESULT power_vdd 1e-11"
    echo "RESULT power_vddh 2e-11"
    for name in $(awk '$1 == "let" && $2 ~ /^input_/ {print $2}' "$deck"); do
        [ "$mode" = missing ] && [ "$name" = input_a ] && continue
        echo "RESULT $name 5e-12"
    done
    exit 0
fi
vdd=$(awk '$1 == "VVDD" {print $4}' "$deck")
rail=$(awk '$3 == "slew_rise" {split($6, value, "="); print value[2] / 0.2}' "$deck")
load=$(awk '$1 == "CLOAD" {sub("p", "", $4); print $4 * 1e-12}' "$deck")
energy=$(awk -v c="$load" -v v="$rail" 'BEGIN {printf "%.9e", c * v * v + 1.5e-13}')
energy_vdd=5e-14
if [ "$rail" = "$vdd" ]; then
    energy_vdd=$(awk -v c="$load" -v v="$rail" 'BEGIN {printf "%.9e", c * v * v + 5e-14}')
    energy=1.5e-13
fi
high=$rail
[ "$mode" = unsettled ] && high=$(awk -v v="$rail" 'BEGIN {print v * 0.99}')
delay=3e-10
[ "$mode" = garbled ] && delay=3e-10ns
echo "RESULT delay_rise $delay"
echo "RESULT delay_fall 9e-10"
echo "RESULT slew_rise 2e-10"
echo "RESULT slew_fall 4e-10"
echo "RESULT energy_rise_vdd $energy_vdd"
echo "RESULT energy_fall_vdd 1e-13"
echo "RESULT static_high_vdd 0"
echo "RESULT static_low_vdd 0"
echo "RESULT energy_rise_vddh $energy"
echo "RESULT energy_fall_vddh 2e-13"
echo "RESULT static_high_vddh 0"
echo "RESULT static_low_vddh 0"
echo "RESULT charge_rise 2e-14"
[ "$mode" = missing ] || echo "RESULT charge_fall -2e-14"
echo "RESULT output_high $high"
echo "RESULT output_low 0"
}
file attributes $fake -permissions 0755
set env(PATH) [file join $scratch bin]:$env(PATH)

proc characterise {corner mode deck {cells lsup_x1}} {
    set ::env(FAKE_MODE) $mode
    set ::env(FAKE_DECK) $deck
    set out [file join $::scratch lib-$mode]
    file delete -force $out
    lassign [run_child [info nameofexecutable] $::driver -corner $corner -jobs 2 -cells $cells \
        -netlists [file join $::scratch netlists] -lef [file join $::cases] \
        -build [file join $::scratch build] -out $out] status output
    return [list $status $output $out]
}

# Over a 10 ns window VDD gives 0.046 pJ of internal energy on the rising
# output and 0.095 pJ on the falling one, and VDDH 0.144 and 0.185 pJ.
proc good_results {} {
    return [dict create delay_rise 3e-10 delay_fall 9e-10 slew_rise 2e-10 slew_fall 4e-10 \
        energy_rise_vdd 5e-14 energy_fall_vdd 1e-13 static_high_vdd 4e-7 static_low_vdd 5e-7 \
        energy_rise_vddh [expr {0.045e-12 * 3.3 * 3.3 + 1.5e-13}] energy_fall_vddh 2e-13 \
        static_high_vddh 6e-7 static_low_vddh 1.5e-6 charge_rise 2e-14 charge_fall -2e-14 \
        output_high 3.3 output_low 0.0]
}

proc point {changes} {
    char::arc_point [dict merge [good_results] $changes] 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD
}

# STATES
test state-one {a held input} -body {
    char::state_levels !A A
} -result {A 0}

test state-two {two inputs in any order} -body {
    list [char::state_levels A&!EN {A EN}] [char::state_levels !EN&A {A EN}]
} -result {{A 1 EN 0} {EN 0 A 1}}

test state-unknown {a name that is no input} -body {
    char::state_levels B A
} -returnCodes error -result {state B names B, which is no input}

test state-open {an input left out} -body {
    char::state_levels A {A EN}
} -returnCodes error -result {state A leaves input EN open}

test state-twice {an input named twice} -body {
    char::state_levels A&!A A
} -returnCodes error -result {state A&!A names A twice}

# ARC POINTS
test point-units {library units, with the load's C V^2 taken from VDDH's rising edge} -body {
    set figures [point {}]
    concat [lmap name {cell_rise cell_fall rise_transition fall_transition rise_capacitance fall_capacitance} {
        format %.4g [dict get $figures $name]
    }] [lmap path {{VDD rise_power} {VDD fall_power} {VDDH rise_power} {VDDH fall_power}} {
        format %.4g [dict get $figures power {*}$path]
    }]
} -result {0.3 0.9 0.2 0.4 0.01667 0.01667 0.046 0.095 0.144 0.185}

test point-edges-apart {unequal rise and fall readings keep their edges, in both orders} -body {
    set one [point {delay_rise 2e-10 delay_fall 7e-10}]
    set two [point {delay_rise 7e-10 delay_fall 2e-10}]
    list [dict get $one cell_rise] [dict get $one cell_fall] [dict get $two cell_rise] [dict get $two cell_fall]
} -result {0.2 0.7 0.7 0.2}

test point-settled-just-inside {output 3 mV off a 3.3 V rail is settled} -body {
    dict get [point {output_high 3.297}] cell_rise
} -result 0.3

test point-settled-just-past {output 4 mV off a 3.3 V rail is not} -body {
    point {output_high 3.296}
} -returnCodes error -match glob -result {output not settled before the next edge: 3.296 V high*}

test point-low-unsettled {output 4 mV above ground before the rising edge} -body {
    point {output_low 0.004}
} -returnCodes error -match glob -result {output not settled*}

# The noise allowed at 45 fF and 3.3 V is 0.001 of 0.490 pJ plus 1 aJ, 0.491 fJ,
# here with nothing from VDD on the rising output
test point-energy-noise-inside {a rising edge 0.48 fJ short of the load's C V^2} -body {
    format %.3g [dict get [point [list energy_rise_vddh [expr {0.045e-12 * 3.3 * 3.3 - 4.8e-16}] static_high_vddh 0 \
        energy_rise_vdd 0 static_high_vdd 0]] power VDDH rise_power]
} -result -0.00048

test point-energy-noise-past {a rising edge 0.50 fJ short of the load's C V^2} -body {
    point [list energy_rise_vddh [expr {0.045e-12 * 3.3 * 3.3 - 5.0e-16}] static_high_vddh 0 \
        energy_rise_vdd 0 static_high_vdd 0]
} -returnCodes error -match glob -result {internal_rise over the rails is -* J, below zero by more than *}

test point-delay-zero {a delay of zero} -body {
    point {delay_fall 0}
} -returnCodes error -result {delay_fall is 0 s, not positive}

test point-charge-sign {input charge of the wrong sign} -body {
    point {charge_fall 2e-14}
} -returnCodes error -result {charge_fall is 2e-14 C, of the wrong sign}

test point-missing {a reading missing} -body {
    char::arc_point [dict remove [good_results] slew_fall] 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD
} -returnCodes error -result {reading slew_fall missing}

test point-rail-missing {a rail's reading missing} -body {
    char::arc_point [dict remove [good_results] static_low_vdd] 0.045 10.0 {VDD 1.2 VDDH 3.3} VDDH VDD
} -returnCodes error -result {reading static_low_vdd missing}

test leakage-sum {A's gate leakage joins VDD, in pW} -body {
    set leakage [char::leakage_point {power_vdd 1e-11 power_vddh 2e-11 input_a 5e-12} \
        [dict get $char::cells lsup_x1]]
    dict map {rail value} $leakage {format %.4g $value}
} -result {VDD 15 VDDH 20}

test leakage-negative {a leakage below zero} -body {
    char::leakage_point {power_vdd -1e-11 power_vddh 2e-12 input_a 0} [dict get $char::cells lsup_x1]
} -returnCodes error -match glob -result {leakage power is * W, not positive}

test leakage-zero {a leakage of zero} -body {
    char::leakage_point {power_vdd 0 power_vddh 0 input_a 0} [dict get $char::cells lsup_x1]
} -returnCodes error -result {leakage power is 0 W, not positive}

test leakage-missing {a leakage reading missing} -body {
    char::leakage_point {power_vdd 1e-11 power_vddh 2e-11} [dict get $char::cells lsup_x1]
} -returnCodes error -result {reading input_a missing}

# TABLES
test table-orientation {rows follow transitions and columns follow loads} -body {
    set points [dict create]
    foreach transition $char::transitions {
        foreach load $char::loads {
            dict set points [list $transition $load] [dict create cell_rise [expr {$transition * 1000 + $load}]]
        }
    }
    set rows [char::table $points cell_rise]
    list [lindex $rows 0 4] [lindex $rows 4 0]
} -result {10.18 1500.001}

test table-hole {a missing point stops the table} -body {
    char::table [dict create {0.01 0.001} {cell_rise 1}] cell_rise
} -returnCodes error -result {no reading at transition 0.01 ns and load 0.01 pF}

test mean-empty {a mean of nothing} -body {
    char::mean {}
} -returnCodes error -result {mean of nothing}

# AREA
test area-lef {area from the LEF SIZE} -body {
    runs::lef_area [file join $cases lsup_x1.lef] lsup_x1
} -result 90.72

# DRIVER WITH THE STAND-IN
test driver-hand {the Liberty carries the stand-in's figures as worked by hand} -body {
    lassign [characterise tt none ""] status output out
    if {$status} {
        error $output
    }
    set library [liberty::read [file join $out irid_crossing_typ_1p20V_3p30V_25C.lib]]
    set cell [lindex [liberty::groups $library cell] 0]
    set pins [liberty::groups $cell pin]
    set a [lindex $pins 0]
    set y [lindex $pins 1]
    set timing [lindex [liberty::groups $y timing] 0]
    list [liberty::attribute $library nom_voltage] \
        [liberty::attribute $cell area] [liberty::attribute $cell cell_leakage_power] \
        [liberty::attribute $a capacitance] \
        [lindex [liberty::table [lindex [liberty::groups $timing cell_rise] 0]] 2 2] \
        [lindex [liberty::table [lindex [liberty::groups $timing cell_fall] 0]] 2 2]
} -result {1.2 90.72 35 0.0166667 0.3 0.9}

# The stand-in's output edges take 0.2 ns rising and 0.4 ns falling between
# 20% and 80% of VDDH at every point, and the library's thresholds are the
# same 20% and 80% with a derating of 1.
test driver-transitions {rise_transition and fall_transition carry the stand-in's own edges at every point} -body {
    lassign [characterise tt none ""] status output out
    if {$status} {
        error $output
    }
    set library [liberty::read [file join $out irid_crossing_typ_1p20V_3p30V_25C.lib]]
    set cell [lindex [liberty::groups $library cell] 0]
    set y [lindex [liberty::groups $cell pin] 1]
    set timing [lindex [liberty::groups $y timing] 0]
    lmap kind {rise_transition fall_transition} {
        set values [concat {*}[liberty::table [lindex [liberty::groups $timing $kind] 0]]]
        list [llength $values] [lsort -unique -real $values]
    }
} -result {{25 0.2} {25 0.4}}

# The stand-in's 0.2 and 0.3 pJ of internal energy and 35 pW of leakage, as
# the characteriser wrote them before it split them by rail, are held per rail
# and in sum. VDDH's rising figure is 0.15 pJ at 1, 45 and 180 fF once each
# load's C V^2 is off.
test driver-rails {the Liberty carries the stand-in's figures per rail, and they add up} -body {
    lassign [characterise tt none ""] status output out
    if {$status} {
        error $output
    }
    set library [liberty::read [file join $out irid_crossing_typ_1p20V_3p30V_25C.lib]]
    set cell [lindex [liberty::groups $library cell] 0]
    set expected {
        {internal Y A VDD rise_power 4 4} 0.05 {internal Y A VDD fall_power 0 0} 0.1
        {internal Y A VDDH rise_power 0 0} 0.15 {internal Y A VDDH rise_power 2 2} 0.15
        {internal Y A VDDH rise_power 4 4} 0.15 {internal Y A VDDH fall_power 0 0} 0.2
        {leakage A VDD} 15 {leakage A VDDH} 20 {leakage !A VDD} 15 {leakage !A VDDH} 20
    }
    set found [liberty::check_rail_power $cell $expected 1e-6]
    set rise [expr {[lindex [dict get $found internal Y A VDD rise_power] 4 4]
        + [lindex [dict get $found internal Y A VDDH rise_power] 4 4]}]
    set fall [expr {[lindex [dict get $found internal Y A VDD fall_power] 0 0]
        + [lindex [dict get $found internal Y A VDDH fall_power] 0 0]}]
    set leakage [tcl::mathop::+ {*}[dict values [dict get $found leakage A]]]
    list [format %.4g $rise] [format %.4g $fall] [format %.4g $leakage]
} -result {0.2 0.3 35}

test driver-count {the driver counts its runs} -body {
    lassign [characterise ss none ""] status output
    regexp -inline {runs \d+ of at most \d+} $output
} -result {{runs 27 of at most 27}}

test driver-crash {a crashed run stops the build and names its deck} -body {
    lassign [characterise tt crash t0.25_c0.045] status output out
    list $status [regexp {lsup_x1_AY_t0.25_c0.045.cir: ngspice exited with status 1} $output] [file exists $out]
} -result {1 1 0}

test driver-missing {a missing reading stops the build and names its deck} -body {
    lassign [characterise tt missing leakage_not_A] status output out
    list $status [regexp {lsup_x1_leakage_not_A.cir: missing result input_a} $output] [file exists $out]
} -result {1 1 0}

test driver-garbled {an unparsed line stops the build} -body {
    lassign [characterise tt garbled t1.5_c0.18] status output out
    list $status [regexp {t1.5_c0.18.cir: unparsed result line} $output] [file exists $out]
} -result {1 1 0}

test driver-unsettled {an output still moving stops the build and names the point} -body {
    lassign [characterise tt unsettled t0.08_c0.09] status output out
    list $status [regexp {transition 0.08 ns and load 0.09 pF: output not settled} $output] [file exists $out]
} -result {1 1 0}

test driver-corner {an unknown corner} -body {
    lassign [characterise ff none ""] status output
    list $status $output
} -result {2 {-corner must be one of tt ss}}

# SIDE INPUTS
set enable_cell [dict get $char::cells lsup_en_x1]

test side-held {an arc holds every other input} -body {
    char::side_levels $enable_cell {A Y {EN 1}}
} -result {EN 1}

test side-open {an arc that leaves an input open} -body {
    char::side_levels $enable_cell {A Y}
} -returnCodes error -result {arc A to Y leaves input EN open}

test side-self {an arc that holds its own input} -body {
    char::side_levels $enable_cell {A Y {EN 1 A 0}}
} -returnCodes error -result {arc A to Y holds A, which is no other input}

test side-level {a held level that is no logic level} -body {
    char::side_levels $enable_cell {EN Y {A 0.5}}
} -returnCodes error -result {arc EN to Y holds A at 0.5, not 0 or 1}

test side-garbled {a held list with no level} -body {
    char::side_levels $enable_cell {EN Y {A}}
} -returnCodes error -result {arc EN to Y holds "A", which is no list of inputs and levels}

test side-no-output {an arc to a pin that is no output} -body {
    char::side_levels $enable_cell {A Z {EN 1}}
} -returnCodes error -result {arc A to Z ends at Z, which is no output}

# Each held input sits at its own rail, EN at VDDH and A at VDD, and the
# ramped one reaches its own rail.
test side-deck {each arc's deck holds the other input at its own rail} -body {
    lmap arc {{A Y {EN 1}} {EN Y {A 1}}} {
        set deck [char::arc_deck lsup_en_x1 $arc ss 0.08 0.01 cell.spice]
        set lines [runs::logical_lines $deck]
        set ramped [lindex [lsearch -all -inline -regexp $lines "^V[lindex $arc 0] "] 0]
        regexp {pwl\((.*)\)} $ramped -> corners
        set levels [lmap {time level} $corners {set level}]
        list [lrange $ramped 0 2] [tcl::mathfunc::max {*}$levels] \
            [lsearch -all -inline -regexp $lines "^V[lindex $arc 2 0] "]
    }
} -result {{{VA a 0} 1.08 {{VEN en 0 3.0}}} {{VEN en 0} 3 {{VA a 0 1.08}}}}

test driver-enable {lsup_en_x1's Liberty has its enable pin, both arcs and four leakage states} -body {
    lassign [characterise tt none "" lsup_en_x1] status output out
    if {$status} {
        error $output
    }
    set library [liberty::read [file join $out irid_crossing_typ_1p20V_3p30V_25C.lib]]
    set cell [lindex [liberty::groups $library cell] 0]
    set found {}
    foreach pin [liberty::groups $cell pin] {
        set entry [list [lindex $pin 1 0]]
        foreach name {related_power_pin input_signal_level level_shifter_data_pin level_shifter_enable_pin function} {
            lappend entry [expr {[liberty::has $pin $name] ? [liberty::attribute $pin $name] : "-"}]
        }
        lappend entry [lmap timing [liberty::groups $pin timing] {liberty::attribute $timing related_pin}]
        lappend found $entry
    }
    list [liberty::attribute $cell level_shifter_type] [llength [liberty::groups $cell leakage_power]] $found
} -result {LH 8 {{A VDD VDD true - - {}} {EN VDDH VDDH - true - {}} {Y VDDH - - - {A & EN} {A EN}}}}

test driver-level-down {lsdn_x1's Liberty takes A from VDDH and drives Y on VDD} -body {
    lassign [characterise tt none "" lsdn_x1] status output out
    if {$status} {
        error $output
    }
    set library [liberty::read [file join $out irid_crossing_typ_1p20V_3p30V_25C.lib]]
    set cell [lindex [liberty::groups $library cell] 0]
    lassign [liberty::groups $cell pin] a y
    list [liberty::attribute $cell level_shifter_type] \
        [liberty::attribute $a related_power_pin] [liberty::attribute $a input_signal_level] \
        [liberty::attribute $a input_voltage_range] \
        [liberty::attribute $y related_power_pin] [liberty::attribute $y output_voltage_range]
} -result {HL VDDH VDDH {3 3.6} VDD {1.08 1.32}}

# LIBERTY READER
test reader-garbled {an unclosed group} -body {
    liberty::parse "library (x) \{ cell (y) \{ area : 1;" garbled.lib
} -returnCodes error -result {garbled.lib: ends early}

test reader-table-rows {a table with rows of unequal length} -body {
    set group [lindex [liberty::parse {library (x) { t (y) { values ("1, 2", "3"); } }} rows.lib] 2 0]
    liberty::table $group
} -returnCodes error -result {table t has rows of unequal length}

test reader-table-number {a table entry that is no number} -body {
    set group [lindex [liberty::parse {library (x) { t (y) { values ("1, 2x"); } }} number.lib] 2 0]
    liberty::table $group
} -returnCodes error -result {not a number in a table: 2x}

# VERILOG
test function-and {Liberty operators become Verilog} -body {
    verilog::expression {!A & (B | C) ^ D * E + F} {A B C D E F}
} -result {~A & (B | C) ^ D & E | F}

test function-unknown-pin {a function naming no input} -body {
    verilog::expression {A & B} {A}
} -returnCodes error -result {function "A & B" names B, which is no input}

test function-unknown-operator {an operator the writer does not know} -body {
    verilog::expression {A'} {A}
} -returnCodes error -result {function "A'" has ', which this writer does not know}

test verilog-delays {specify takes the centre of cell_rise and cell_fall, each its own} -body {
    set library [liberty::read [file join $cases unequal.lib]]
    set text [verilog::module_text [lindex [liberty::groups $library cell] 0] unequal.lib]
    regexp -inline {\(A \+=> Y\) = \([^)]*\);} $text
} -result {{(A +=> Y) = (0.3300, 0.9900);}}

test verilog-power {supplies stand behind USE_POWER_PINS} -body {
    set library [liberty::read [file join $cases unequal.lib]]
    set text [verilog::module_text [lindex [liberty::groups $library cell] 0] unequal.lib]
    list [regexp {`ifdef USE_POWER_PINS\n    , VDD, VDDH, VSS\n`endif} $text] \
        [regexp {wire powered = VDD === 1'b1 && VDDH === 1'b1 && VSS === 1'b0;} $text]
} -result {1 1}

test verilog-enable-text {an enable pin isolates the output, which then needs only its own rails} -body {
    set library [liberty::read [file join $cases enable.lib]]
    set text [verilog::module_text [lindex [liberty::groups $library cell] 0] enable.lib]
    list [regexp {wire Y_powered = VDDH === 1'b1 && VSS === 1'b0;} $text] \
        [regexp {assign Y = !Y_powered \? 1'bx\n        : EN === 1'b0 \? A & 1'b0\n        : powered \? A & EN : 1'bx;} $text]
} -result {1 1}

# The model with EN low must hold Y at 0 with VDD off and A unknown, and give
# X once EN rises with VDD still off or once VDDH is off.
test verilog-enable-simulated {the written model isolates in simulation} -body {
    set library [liberty::read [file join $cases enable.lib]]
    set model [file join $scratch lsup_en_x1.v]
    runs::write_file $model [verilog::module_text [lindex [liberty::groups $library cell] 0] enable.lib]
    set binary [file join $scratch enable_bench.vvp]
    exec iverilog -DUSE_POWER_PINS -o $binary [file join $cases enable_bench.v] $model
    lmap line [split [string trim [exec vvp -n $binary]] \n] {
        expr {[string match "*\$finish*" $line] || [string match "VCD*" $line] ? [continue] : $line}
    }
} -result {{enabled_high 1} {enabled_low 0} {disabled 0} {disabled_core_off 0} {enabled_core_off x} {disabled_vddh_off x}}

test verilog-two-enables {a cell with two enable pins} -body {
    set text [runs::read_file [file join $cases enable.lib]]
    set text [string map {"level_shifter_data_pin : true;" "level_shifter_enable_pin : true;"} $text]
    set library [liberty::parse $text two.lib]
    verilog::module_text [lindex [liberty::groups $library cell] 0] two.lib
} -returnCodes error -result {lsup_en_x1 has 2 level_shifter_enable_pin inputs, and this writer knows one}

test verilog-no-file {a missing Liberty file} -body {
    run_child [info nameofexecutable] $writer [file join $scratch none.lib] [file join $scratch v]
} -result [list 1 "verilog: no Liberty file [file join $scratch none.lib]"]

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
