package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases benches in_context]
set script [file join $top benches in_context.tcl]
set typical [file join $top lib irid_crossing_typ_1p20V_3p30V_25C.lib]
set flat [file join $cases flat.lib]
source [file join $top benches lib.tcl]
source [file join $here helpers.tcl]

# SCRATCH KIT
# The script reads the kit's standard cells under PDK_ROOT, so it runs on a
# scratch kit with stand-in buffers and a stand-in ngspice that prints a
# canned log.
set scratch [file join $top build bench_in_context-[pid]]
file delete -force $scratch
set kit [file join $scratch pdk ihp-sg13g2]
set stdcells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
file mkdir [file join $kit libs.tech ngspice models] [file join $kit libs.ref sg13g2_io spice] \
    [file dirname $stdcells] [file join $scratch bin]
runs::write_file [file join $kit libs.tech ngspice .spiceinit] "* scratch\n"
runs::write_file [file join $kit libs.ref sg13g2_io spice sg13g2_io.spi] "* scratch\n"
file copy [file join $cases stdcell.spice] $stdcells
runs::write_file [file join $scratch header.spice] "* scratch header\n"

set fake [file join $scratch bin ngspice]
runs::write_file $fake {#!/bin/sh
if [ -n "$FAKE_OUTPUT" ]; then cat "$FAKE_OUTPUT"; fi
exit ${FAKE_STATUS:-0}
}
file attributes $fake -permissions 0755

proc canned {name} {
    runs::read_file [file join $::cases $name]
}

proc output_file {name text} {
    set path [file join $::scratch $name]
    runs::write_file $path $text
    return $path
}

# Runs the script on canned ngspice output and a Liberty file, and returns
# its exit status and what it printed.
proc run_script {output liberty args} {
    set settings [dict create \
        PATH [file join $::scratch bin]:$::env(PATH) \
        PDK_ROOT [file join $::scratch pdk] \
        SIGNOFF_HEADER [file join $::scratch header.spice] \
        SIGNOFF_NETLIST [file join $::top tests cases contention lsup_x1_extracted.spice] \
        SIGNOFF_DIR [file join $::scratch run] \
        SIGNOFF_VDD 1.2 SIGNOFF_VDDH 3.3 SIGNOFF_TEMP 25 \
        FAKE_OUTPUT $output FAKE_STATUS 0]
    set settings [dict merge $settings $args]
    run_child env {*}[lmap {name value} $settings {string cat $name = $value}] \
        [info nameofexecutable] $::script lsup_x1 $liberty
}

# The real run's log with some RESULT values replaced
proc log_with {changes} {
    set text [canned tt.log]
    foreach {name value} $changes {
        if {[regsub -line "^RESULT $name \\S+\$" $text "RESULT $name $value" text] != 1} {
            error "no single RESULT $name in tt.log"
        }
    }
    return $text
}

# The real run's log with every rise delay at 0.2 ns and every fall delay at
# 1.0 ns, so that each ratio on flat.lib is 1 until changed
proc unity_log {{changes {}}} {
    set delays {}
    foreach chain [bench::context_chains] {
        dict set delays rise_[dict get $chain label] 2E-10
        dict set delays fall_[dict get $chain label] 1E-09
    }
    log_with [dict merge $delays $changes]
}

proc run_log {text liberty args} {
    run_script [output_file run.log $text] $liberty {*}$args
}

proc figures {result} {
    lassign $result status output
    if {$status != 0} {
        error "the script failed: $output"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "not a figure: $line"
        }
        dict set values $name $value
    }
    return $values
}

proc extremes {result} {
    set values [figures $result]
    list [dict get $values least_ratio] [dict get $values greatest_ratio]
}

# A row's bound as written in the limits file
proc row_limit {row key} {
    set text [runs::read_file [file join $::top signoff crossing.limits.toml]]
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name = \"$row\"\$" $block] && [regexp -line "^$key = (\\S+)\$" $block -> value]} {
            return $value
        }
    }
    error "row $row has no $key"
}

proc library_with {mapping} {
    set text [canned flat.lib]
    foreach {from to} $mapping {
        if {[string first $from $text] < 0} {
            error "flat.lib has no \"$from\""
        }
        set text [string map [list $from $to] $text]
    }
    output_file changed.lib $text
}

# REAL RUN
test real-run {the bench's own run at tt, on the committed typical Liberty} -body {
    run_script [file join $cases tt.log] $typical
} -result [list 0 [join {
    "a_rise_slew_buf_1_2p45ff_ns = 0.0190972"
    "rise_buf_1_2p45ff_ns = 0.321613"
    "rise_liberty_buf_1_2p45ff_ns = 0.314106"
    "rise_ratio_buf_1_2p45ff = 1.0239"
    "a_fall_slew_buf_1_2p45ff_ns = 0.0178893"
    "fall_buf_1_2p45ff_ns = 0.881882"
    "fall_liberty_buf_1_2p45ff_ns = 0.880804"
    "fall_ratio_buf_1_2p45ff = 1.00122"
    "a_rise_slew_buf_1_45ff_ns = 0.0190971"
    "rise_buf_1_45ff_ns = 0.522044"
    "rise_liberty_buf_1_45ff_ns = 0.515571"
    "rise_ratio_buf_1_45ff = 1.01256"
    "a_fall_slew_buf_1_45ff_ns = 0.0178893"
    "fall_buf_1_45ff_ns = 1.11775"
    "fall_liberty_buf_1_45ff_ns = 1.11994"
    "fall_ratio_buf_1_45ff = 0.998047"
    "a_rise_slew_buf_4_2p45ff_ns = 0.0171808"
    "rise_buf_4_2p45ff_ns = 0.319043"
    "rise_liberty_buf_4_2p45ff_ns = 0.31324"
    "rise_ratio_buf_4_2p45ff = 1.01852"
    "a_fall_slew_buf_4_2p45ff_ns = 0.015323"
    "fall_buf_4_2p45ff_ns = 0.879848"
    "fall_liberty_buf_4_2p45ff_ns = 0.879709"
    "fall_ratio_buf_4_2p45ff = 1.00016"
    "a_rise_slew_buf_4_45ff_ns = 0.0171808"
    "rise_buf_4_45ff_ns = 0.519475"
    "rise_liberty_buf_4_45ff_ns = 0.514705"
    "rise_ratio_buf_4_45ff = 1.00927"
    "a_fall_slew_buf_4_45ff_ns = 0.015323"
    "fall_buf_4_45ff_ns = 1.11572"
    "fall_liberty_buf_4_45ff_ns = 1.11884"
    "fall_ratio_buf_4_45ff = 0.997209"
    "least_ratio = 0.997209"
    "greatest_ratio = 1.0239"
} \n]]

test unity {every delay equal to flat.lib's gives ratios of 1} -body {
    extremes [run_log [unity_log] $flat]
} -result {1 1}

# THE ROWS' LIMITS
# The limits are signoff's, so a ratio just past each is printed as it is
test least-just-past {a rise of 0.18998 ns against 0.2 ns is 0.9499, under the least row's bound} -body {
    lassign [extremes [run_log [unity_log {rise_buf_4_45ff 1.8998E-10}] $flat]] least greatest
    list $least $greatest [expr {$least < [row_limit lsup_x1_in_context_least min]}]
} -result {0.9499 1 1}

test greatest-just-past {a fall of 1.0501 ns against 1.0 ns is 1.0501, over the greatest row's bound} -body {
    lassign [extremes [run_log [unity_log {fall_buf_1_2p45ff 1.0501E-09}] $flat]] least greatest
    list $least $greatest [expr {$greatest > [row_limit lsup_x1_in_context_greatest max]}]
} -result {1 1.0501 1}

# LEAST AND GREATEST
test least-last {the least ratio on the last arc of the run} -body {
    extremes [run_log [unity_log {rise_buf_1_2p45ff 1.94E-10 fall_buf_4_45ff 9.6E-10}] $flat]
} -result {0.96 1}

test least-first {the least ratio on the first arc of the run} -body {
    extremes [run_log [unity_log {rise_buf_1_2p45ff 1.92E-10 fall_buf_4_45ff 9.7E-10}] $flat]
} -result {0.96 1}

test greatest-last {the greatest ratio on the last arc of the run} -body {
    extremes [run_log [unity_log {rise_buf_1_2p45ff 2.06E-10 fall_buf_4_45ff 1.04E-09}] $flat]
} -result {1 1.04}

test greatest-first {the greatest ratio on the first arc of the run} -body {
    extremes [run_log [unity_log {rise_buf_1_2p45ff 2.08E-10 fall_buf_4_45ff 1.03E-09}] $flat]
} -result {1 1.04}

# TABLE RANGE
test slew-below {a slew on A of 5 ps, under the table's 10 ps} -body {
    run_log [log_with {slew_rise_buf_4_2p45ff 5E-12}] $typical
} -result {1 {bench: buf_4_2p45ff rise: input slew in ns of 0.005 is outside the table's 0.01 to 1.5}}

test slew-above {a slew on A of 1.6 ns, over the table's 1.5 ns} -body {
    run_log [log_with {slew_fall_buf_1_45ff 1.6E-09}] $typical
} -result {1 {bench: buf_1_45ff fall: input slew in ns of 1.6 is outside the table's 0.01 to 1.5}}

test slew-at-edge {a slew on A of exactly 10 ps is inside and reads the table's first row} -body {
    dict get [figures [run_log [log_with {slew_rise_buf_4_45ff 1E-11}] $typical]] rise_liberty_buf_4_45ff_ns
} -result 0.511463

test load-below {a library whose loads start at 5 fF, over the 2.45 fF load} -body {
    run_log [canned tt.log] [library_with {{0.001, 0.01, 0.045} {0.005, 0.01, 0.045}}]
} -result {1 {bench: buf_1_2p45ff rise: load in pF of 0.00245 is outside the table's 0.005 to 0.18}}

test load-above {a library whose loads end at 40 fF, under the 45 fF load} -body {
    run_log [canned tt.log] [library_with {{"0.001, 0.01, 0.045, 0.09, 0.18"} {"0.001, 0.01, 0.02, 0.03, 0.04"}}]
} -result {1 {bench: buf_1_45ff rise: load in pF of 0.045 is outside the table's 0.001 to 0.04}}

# BROKEN RUNS
test log-empty {ngspice printing nothing} -body {
    run_log "" $typical
} -match glob -result {1 {bench: deck */in_context.cir: missing result rail_vdd}}

test log-missing-reading {one reading missing} -body {
    run_log [string map {"RESULT fall_buf_4_2p45ff 8.79848E-10\n" ""} [canned tt.log]] $typical
} -match glob -result {1 {bench: deck */in_context.cir: missing result fall_buf_4_2p45ff}}

test log-truncated {ngspice stopped before the last readings} -body {
    set text [canned tt.log]
    run_log [string range $text 0 [string first "RESULT rise_buf_4_45ff" $text]-1] $typical
} -match glob -result {1 {bench: deck */in_context.cir: missing result rise_buf_4_45ff}}

test log-garbled {a reading with its unit glued on} -body {
    run_log [log_with {rise_buf_1_45ff 5.22044E-10s}] $typical
} -match glob -result {1 {bench: deck */in_context.cir: unparsed result line * "RESULT rise_buf_1_45ff 5.22044E-10s"}}

test log-failed-measure {a failed measure, as ngspice prints it} -body {
    set text [string map {"RESULT slew_fall_buf_1_45ff 1.78893E-11" "Error: measure  slew_fall_buf_1_45ff  trig(TRIG) : out of interval\nRESULT slew_fall_buf_1_45ff "} [canned tt.log]]
    run_log $text $typical
} -match glob -result {1 {bench: deck */in_context.cir: ngspice reported "Error: measure  slew_fall_buf_1_45ff  trig(TRIG) : out of interval" (line *)}}

test log-timestep {ngspice giving up on a time step} -body {
    run_log "[canned tt.log]doAnalyses: TRAN:  Timestep too small; time = 2.2e-08\n" $typical
} -match glob -result {1 {bench: deck */in_context.cir: ngspice reported "doAnalyses: TRAN:  Timestep too small; time = 2.2e-08" (line *)}}

test log-exit-status {ngspice exiting non-zero with every reading printed} -body {
    run_script [file join $cases tt.log] $typical FAKE_STATUS 1
} -match glob -result {1 {bench: deck */in_context.cir: ngspice exited with status 1}}

test rail-off {VDDH reading 3.2 V in the run, against the library's 3.3 V} -body {
    run_log [log_with {rail_vddh 3.2}] $typical
} -result {1 {bench: VDDH reads 3.2 V in the run, where the library has 3.3 V}}

test not-settled-high {Y of buf_1 into 45 fF at 3.2 V before the falling edge} -body {
    run_log [log_with {y_high_buf_1_45ff 3.2}] $typical
} -result {1 {bench: Y of buf_1_45ff reads 3.2 V before the falling edge and 2.39265E-10 V at the end, not within 1% of its rails}}

test not-settled-low {Y of buf_4 into 2.45 fF at 0.05 V at the end} -body {
    run_log [log_with {y_low_buf_4_2p45ff 0.05}] $typical
} -result {1 {bench: Y of buf_4_2p45ff reads 3.3 V before the falling edge and 0.05 V at the end, not within 1% of its rails}}

test negative-delay {Y crossing before A} -body {
    run_log [log_with {fall_buf_4_45ff -1E-12}] $typical
} -result {1 {bench: buf_4_45ff fall has a delay of -0.001 ns and a slew on A of 0.015323 ns, which must both be positive}}

# LIBERTY
test liberty-missing {no Liberty file} -body {
    run_script [file join $cases tt.log] [file join $cases absent.lib]
} -match glob -result {1 {bench: no Liberty file */absent.lib}}

test liberty-garbled {a table entry that is no number} -body {
    run_log [canned tt.log] [library_with {{"0.2, 0.2, 0.2} {"0.2, 0.2x, 0.2}}]
} -result {1 {bench: not a number in a table: 0.2x}}

test liberty-other-vddh {a run at VDDH 3.0 V on the typical library} -body {
    run_script [file join $cases tt.log] $typical SIGNOFF_VDDH 3.0
} -match glob -result {1 {bench: */irid_crossing_typ_1p20V_3p30V_25C.lib is not for this corner: its VDDH is 3.3 V, and SIGNOFF_VDDH is 3.0}}

test liberty-other-temperature {a run at 125 C on the typical library} -body {
    run_script [file join $cases tt.log] $typical SIGNOFF_TEMP 125
} -match glob -result {1 {bench: */irid_crossing_typ_1p20V_3p30V_25C.lib is not for this corner: its nom_temperature is 25, and SIGNOFF_TEMP is 125}}

test liberty-thresholds {a library whose slews run from 10% to 90%} -body {
    run_log [canned tt.log] [library_with {"slew_lower_threshold_pct_rise : 20" "slew_lower_threshold_pct_rise : 10"}]
} -result {1 {bench: the library's slew_lower_threshold_pct_rise is 10, where the bench measures by 20}}

test liberty-time-unit {a library in ps} -body {
    run_log [canned tt.log] [library_with {{time_unit : "1ns"} {time_unit : "1ps"}}]
} -result {1 {bench: the library's time_unit is 1ps, where the bench measures by 1ns}}

test liberty-no-cell {a library without lsup_x1} -body {
    run_log [canned tt.log] [library_with {"cell (lsup_x1)" "cell (lsup_x2)"}]
} -result {1 {bench: the library has 0 cell groups named lsup_x1, not one}}

test liberty-sense {an arc that is negative unate} -body {
    run_log [canned tt.log] [library_with {positive_unate negative_unate}]
} -result {1 {bench: the arc from A to Y is negative_unate, where the bench reads a positive unate arc}}

test liberty-no-fall {an arc without cell_fall} -body {
    run_log [canned tt.log] [library_with {cell_fall cell_other}]
} -result {1 {bench: the arc has 0 cell_fall tables, not one}}

test liberty-load-first {a template with load as its first variable reads the same table} -body {
    set text {library (t) {
        lu_table_template (load_first) {
            variable_1 : total_output_net_capacitance;
            variable_2 : input_net_transition;
            index_1 ("0.01, 0.05");
            index_2 ("0.1, 0.3, 0.7");
        }
        timing () {
            cell_rise (load_first) {
                values ("0.20, 0.26, 0.40", "0.30, 0.38, 0.52");
            }
        }
    }}
    set library [liberty::parse $text test]
    bench::delay_table $library [lindex [liberty::groups $library timing] 0] cell_rise
} -result {slews {0.1 0.3 0.7} loads {0.01 0.05} rows {{0.2 0.3} {0.26 0.38} {0.4 0.52}}}

# NETLISTS
test netlist-missing {the cell's netlist missing} -body {
    run_script [file join $cases tt.log] $typical SIGNOFF_NETLIST [file join $cases absent.spice]
} -match glob -result {1 {bench: no netlist at */absent.spice}}

test driver-missing {the kit's netlist without sg13g2_buf_4} -body {
    set kept [file join $scratch stdcell.spice]
    file rename $stdcells $kept
    runs::write_file $stdcells [string map {sg13g2_buf_4 sg13g2_buf_8} [runs::read_file $kept]]
    run_script [file join $cases tt.log] $typical
} -cleanup {
    file delete $stdcells
    file rename $kept $stdcells
} -match glob -result {1 {bench: netlist */sg13g2_stdcell.spice holds no .subckt sg13g2_buf_4}}

test usage {a cell the script does not know} -body {
    lassign [run_child [info nameofexecutable] $script lsup_x9 $typical] status printed
    list $status [string match "bench: usage: *lsup_x1*" $printed]
} -result {1 1}

# DECK
test deck-chains {each buffer on VDD drives A of its own cell, whose Y drives its own load} -body {
    set deck [bench::context_deck title {header.spice cells.spice} lsup_x1 {n1 n2}]
    lsearch -all -inline -regexp [split $deck \n] {^(V|X|C)}
} -result [list \
    "VVDD vdd 0 {vdd}" "VVDDH vddh 0 {vddh}" "VIN in 0 pwl(0 0 2n 0 2.167n {vdd} 12n {vdd} 12.167n 0)" \
    "XD_buf_1_2p45ff a_buf_1_2p45ff in vdd 0 sg13g2_buf_1" "X_buf_1_2p45ff a_buf_1_2p45ff y_buf_1_2p45ff vdd vddh 0 lsup_x1" "C_buf_1_2p45ff y_buf_1_2p45ff 0 2.45f" \
    "XD_buf_1_45ff a_buf_1_45ff in vdd 0 sg13g2_buf_1" "X_buf_1_45ff a_buf_1_45ff y_buf_1_45ff vdd vddh 0 lsup_x1" "C_buf_1_45ff y_buf_1_45ff 0 45f" \
    "XD_buf_4_2p45ff a_buf_4_2p45ff in vdd 0 sg13g2_buf_4" "X_buf_4_2p45ff a_buf_4_2p45ff y_buf_4_2p45ff vdd vddh 0 lsup_x1" "C_buf_4_2p45ff y_buf_4_2p45ff 0 2.45f" \
    "XD_buf_4_45ff a_buf_4_45ff in vdd 0 sg13g2_buf_4" "X_buf_4_45ff a_buf_4_45ff y_buf_4_45ff vdd vddh 0 lsup_x1" "C_buf_4_45ff y_buf_4_45ff 0 45f"]

test deck-measures {delays from 50% of A to 50% of Y, slews from 20% to 80% of A} -body {
    set deck [bench::context_deck title {} lsup_x1 {n1 n2}]
    lsearch -all -inline -regexp [split $deck \n] {^(let|meas tran \w+_buf_4_45ff)}
} -result {{let half_vdd = rail_vdd * 0.5} {let half_vddh = rail_vddh * 0.5} {let low_vdd = rail_vdd * 0.2} {let high_vdd = rail_vdd * 0.8} {meas tran rise_buf_4_45ff trig v(a_buf_4_45ff) val=$&half_vdd rise=1 targ v(y_buf_4_45ff) val=$&half_vddh rise=1} {meas tran fall_buf_4_45ff trig v(a_buf_4_45ff) val=$&half_vdd fall=1 targ v(y_buf_4_45ff) val=$&half_vddh fall=1} {meas tran slew_rise_buf_4_45ff trig v(a_buf_4_45ff) val=$&low_vdd rise=1 targ v(a_buf_4_45ff) val=$&high_vdd rise=1} {meas tran slew_fall_buf_4_45ff trig v(a_buf_4_45ff) val=$&high_vdd fall=1 targ v(a_buf_4_45ff) val=$&low_vdd fall=1} {meas tran y_high_buf_4_45ff find v(y_buf_4_45ff) at=11.5n} {meas tran y_low_buf_4_45ff find v(y_buf_4_45ff) at=21.5n}}

# LSUP_EN_X1 WITH EN TIED HIGH
# flat_enable.lib gives the arc from A the delays of flat.lib and the arc from
# EN 0.4 and 0.8 ns, so a ratio of 1 shows that the arc from A was read.
set flat_enable [file join $cases flat_enable.lib]

proc run_enable {text liberty args} {
    set settings [dict create \
        PATH [file join $::scratch bin]:$::env(PATH) \
        PDK_ROOT [file join $::scratch pdk] \
        SIGNOFF_HEADER [file join $::scratch header.spice] \
        SIGNOFF_NETLIST [file join $::top tests cases contention lsup_en_x1_extracted.spice] \
        SIGNOFF_DIR [file join $::scratch enable] \
        SIGNOFF_VDD 1.2 SIGNOFF_VDDH 3.3 SIGNOFF_TEMP 25 \
        FAKE_OUTPUT [output_file enable.log $text] FAKE_STATUS 0]
    set settings [dict merge $settings $args]
    run_child env {*}[lmap {name value} $settings {string cat $name = $value}] \
        [info nameofexecutable] $::script lsup_en_x1 $liberty
}

test enable-arc-from-a {lsup_en_x1's ratios come from its arc from A, not from EN} -body {
    extremes [run_enable [unity_log] $flat_enable]
} -result {1 1}

test enable-arc-order {the arc from A read the same when it comes first} -body {
    set text [runs::read_file $flat_enable]
    set first [string first "      timing () \{\n        related_pin : \"EN\"" $text]
    set second [string first "      timing () \{\n        related_pin : \"A\"" $text]
    set end [string first "\n    \}\n  \}\n\}" $text]
    set swapped [string range $text 0 $first-1][string range $text $second $end][string range $text $first $second-1][string range $text $end+1 end]
    extremes [run_enable [unity_log] [output_file swapped_enable.lib $swapped]]
} -result {1 1}

test enable-deck {each copy of lsup_en_x1 has EN on VDDH} -body {
    lassign [run_enable [unity_log] $flat_enable] status
    set deck [runs::read_file [file join $scratch enable in_context worker1 in_context.cir]]
    list $status [lsearch -all -inline -regexp [split $deck \n] {^X_}]
} -result {0 {{X_buf_1_2p45ff a_buf_1_2p45ff vddh y_buf_1_2p45ff vdd vddh 0 lsup_en_x1} {X_buf_1_45ff a_buf_1_45ff vddh y_buf_1_45ff vdd vddh 0 lsup_en_x1} {X_buf_4_2p45ff a_buf_4_2p45ff vddh y_buf_4_2p45ff vdd vddh 0 lsup_en_x1} {X_buf_4_45ff a_buf_4_45ff vddh y_buf_4_45ff vdd vddh 0 lsup_en_x1}}}

test enable-least-past {a rise of 0.18998 ns against the arc from A is 0.9499, under the least row's bound} -body {
    lassign [extremes [run_enable [unity_log {rise_buf_1_45ff 1.8998E-10}] $flat_enable]] least greatest
    list $least $greatest [expr {$least < [row_limit lsup_en_x1_in_context_least min]}]
} -result {0.9499 1 1}

test enable-greatest-past {a fall of 1.0501 ns against the arc from A is 1.0501, over the greatest row's bound} -body {
    lassign [extremes [run_enable [unity_log {fall_buf_4_2p45ff 1.0501E-09}] $flat_enable]] least greatest
    list $least $greatest [expr {$greatest > [row_limit lsup_en_x1_in_context_greatest max]}]
} -result {1 1.0501 1}

test enable-two-arcs {two arcs from A to Y} -body {
    set text [runs::read_file $flat_enable]
    run_enable [unity_log] [output_file two_arcs.lib [string map {{related_pin : "EN"} {related_pin : "A"}} $text]]
} -result {1 {bench: pin Y of lsup_en_x1 has 2 timing groups from A, not one}}

test enable-no-cell {a library without lsup_en_x1} -body {
    run_enable [unity_log] $flat
} -result {1 {bench: the library has 0 cell groups named lsup_en_x1, not one}}

test enable-netlist-ports {lsup_en_x1's netlist in lsup_x1's port order} -body {
    set path [output_file enable_ports.spice [string map {".subckt lsup_en_x1 A EN Y" ".subckt lsup_en_x1 A Y EN"} \
        [runs::read_file [file join $top tests cases contention lsup_en_x1_extracted.spice]]]]
    run_enable [unity_log] $flat_enable SIGNOFF_NETLIST $path
} -match glob -result {1 {bench: netlist */enable_ports.spice: .subckt lsup_en_x1 has ports "A Y EN VDD VDDH VSS", expected "A EN Y VDD VDDH VSS"}}

test enable-roles-default {without roles the deck keeps lsup_x1's port order} -body {
    expr {[bench::context_deck title {} lsup_x1 {n1 n2}] eq [bench::context_deck title {} lsup_x1 {n1 n2} {a y vdd vddh vss}]}
} -result 1

# INTERPOLATION BY HAND
# Slews 0.1, 0.3 and 0.7 ns, loads 0.01, 0.05 and 0.09 pF:
#          0.01  0.05  0.09
#   0.1    0.20  0.30  0.42
#   0.3    0.26  0.38  0.50
#   0.7    0.40  0.52  0.66
set hand {slews {0.1 0.3 0.7} loads {0.01 0.05 0.09} rows {{0.20 0.30 0.42} {0.26 0.38 0.50} {0.40 0.52 0.66}}}

# At 0.4 ns and 0.02 pF the segments are 0.3 to 0.7 ns and 0.01 to 0.05 pF,
# so dx1 = (0.4 - 0.3) / 0.4 = 0.25 and dx2 = (0.02 - 0.01) / 0.04 = 0.25.
# 0.75 * 0.75 * 0.26 + 0.25 * 0.75 * 0.40 + 0.25 * 0.25 * 0.52 + 0.75 * 0.25 * 0.38
# = 0.14625 + 0.075 + 0.0325 + 0.07125 = 0.325
test interpolate-hand {bilinear between the four corners around the point} -body {
    format %.6f [bench::interpolate $hand 0.4 0.02]
} -result 0.325000

# On an inner grid point the segment starts there, so dx1 = dx2 = 0.
test interpolate-inner-point {a point on the grid gives its own entry} -body {
    format %.6f [bench::interpolate $hand 0.3 0.05]
} -result 0.380000

# On the top corner the last segments are taken, with dx1 = dx2 = 1.
test interpolate-top-corner {the top corner takes the last segments} -body {
    format %.6f [bench::interpolate $hand 0.7 0.09]
} -result 0.660000

test interpolate-outside {a load past the top is refused, not extrapolated} -body {
    bench::interpolate $hand 0.4 0.1
} -returnCodes error -result {load in pF of 0.1 is outside the table's 0.01 to 0.09}

# OPENSTA
# OpenSTA's report_dcalc on the committed typical Liberty, at the real run's
# slews and loads and at points inside and on the edge of the grid
test opensta-agrees {the lookup equals OpenSTA's at every point, within its six printed digits} -body {
    set points {
        {0.056899 0.00245} {0.0568687 0.045} {0.0269433 0.00245} {0.0269341 0.045}
        {0.0447281 0.00245} {0.0212308 0.045} {0.4 0.12} {1.5 0.18} {0.02 0.001}
    }
    set lines [list "read_liberty $typical" "read_verilog [file join $cases one_cell.v]" "link_design one_cell"]
    foreach point $points {
        lassign $point slew load
        lappend lines "set_input_transition $slew \[get_ports a\]" "set_load $load \[get_ports y\]" \
            "report_dcalc -from \[get_pins u/A\] -to \[get_pins u/Y\] -digits 6"
    }
    set path [output_file opensta.tcl [join $lines \n]\n]
    lassign [run_child sta -no_init -exit $path] status output
    if {$status != 0} {
        error "sta failed: $output"
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^A (\^|v) -> Y (\^|v)$} $line -> edge]} {
            set arc [expr {$edge eq "^" ? "rise" : "fall"}]
        } elseif {[regexp {^Delay = (\S+)$} $line -> delay]} {
            lappend found $arc $delay
        }
    }
    if {[llength $found] != 2 * 2 * [llength $points]} {
        error "sta printed [expr {[llength $found] / 2}] delays for [llength $points] points: $output"
    }
    set arcs [bench::liberty_arcs $typical lsup_x1 A Y]
    set worst 0.0
    set index 0
    foreach point $points {
        lassign $point slew load
        foreach arc {rise fall} {
            lassign [lrange $found [expr {2 * $index}] [expr {2 * $index + 1}]] printed delay
            if {$printed ne $arc} {
                error "sta printed its arcs in another order"
            }
            set worst [expr {max($worst, abs([bench::interpolate [dict get $arcs $arc] $slew $load] - $delay))}]
            incr index
        }
    }
    expr {$worst <= 1e-6}
} -result 1

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
