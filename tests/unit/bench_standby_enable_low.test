package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases benches standby_enable_low]
set script [file join $top benches standby_enable_low.tcl]
source $script
source [file join $here helpers.tcl]

# SCRATCH PROJECT
# The script reads lsup_x1's netlist from the project's root, so it runs here
# in a scratch root with a stand-in ngspice that prints a canned log.
set scratch [file join $top build bench_standby_enable_low-[pid]]
file delete -force $scratch
set root [file join $scratch root]
set kit [file join $scratch pdk ihp-sg13g2]
file mkdir [file join $root build extracted] [file join $kit libs.tech ngspice models] \
    [file join $kit libs.ref sg13g2_io spice] [file join $scratch bin]
runs::write_file [file join $kit libs.tech ngspice .spiceinit] "* scratch\n"
runs::write_file [file join $kit libs.ref sg13g2_io spice sg13g2_io.spi] "* scratch\n"
file copy [file join $top tests cases contention lsup_x1_extracted.spice] [file join $root build extracted lsup_x1.spice]
runs::write_file [file join $scratch header.spice] "* scratch header\n"
set netlist [file join $top tests cases contention lsup_en_x1_extracted.spice]

set fake [file join $scratch bin ngspice]
runs::write_file $fake {#!/bin/sh
if [ -n "$FAKE_OUTPUT" ]; then cat "$FAKE_OUTPUT"; fi
exit ${FAKE_STATUS:-0}
}
file attributes $fake -permissions 0755

proc output_file {name text} {
    set path [file join $::scratch $name]
    runs::write_file $path $text
    return $path
}

proc run_script {output args} {
    set settings [dict create \
        PATH [file join $::scratch bin]:$::env(PATH) \
        PDK_ROOT [file join $::scratch pdk] \
        SIGNOFF_HEADER [file join $::scratch header.spice] \
        SIGNOFF_NETLIST $::netlist \
        SIGNOFF_DIR [file join $::scratch run] \
        FAKE_OUTPUT $output FAKE_STATUS 0 CELL lsup_en_x1]
    set settings [dict merge $settings $args]
    set cell [dict get $settings CELL]
    set settings [dict remove $settings CELL]
    set here [pwd]
    cd $::root
    set result [run_child env {*}[lmap {name value} $settings {string cat $name = $value}] \
        [info nameofexecutable] $::script {*}$cell]
    cd $here
    return $result
}

# The real run's results, with some replaced
set real [runs::parse_log [runs::read_file [file join $cases tt.log]] [enable_low::names lsup_en_x1] tt.log]

proc results {args} {
    dict merge $::real $args
}

# Both readings of each named copy's current set to one value in A
proc steady {args} {
    set changes {}
    foreach {copy value} $args {
        lappend changes i_${copy}_1s $value i_${copy}_3s $value
    }
    return $changes
}

proc figure {name changes} {
    dict get [enable_low::figures lsup_en_x1 [results {*}$changes]] $name
}

proc ratio {changes} {
    format %.6g [figure ratio $changes]
}

# REAL RUN
test real-run {the real run at tt on the extracted cell gives every current and the ratio} -body {
    run_script [file join $cases tt.log]
} -result [list 0 [join {
    "en_a_high_pa = 0.304352"
    "en_a_low_pa = 0.304591"
    "lsup_x1_a_high_pa = 0.813939"
    "lsup_x1_a_low_pa = 0.981555"
    "en_greatest_pa = 0.304591"
    "lsup_x1_least_pa = 0.813939"
    "ratio = 0.374218"
} \n]]

# THE ROW'S LIMIT
# The limit is signoff's, so a ratio just past it is printed as it is
test limit-past {lsup_en_x1 at 1.0001 times lsup_x1's lesser state} -body {
    ratio [steady en_high 1.0001e-12 en_low 0.5e-12 high 1e-12 low 2e-12]
} -result 1.0001

test limit-inside {lsup_en_x1 at 0.9999 times lsup_x1's lesser state} -body {
    ratio [steady en_high 0.9999e-12 en_low 0.5e-12 high 1e-12 low 2e-12]
} -result 0.9999

# LEAST OF LSUP_X1 AND GREATEST OF LSUP_EN_X1
test least-high-first {lsup_x1 draws less with A high} -body {
    list [ratio [steady en_high 0.5e-12 en_low 0.5e-12 high 1e-12 low 2e-12]] \
        [figure lsup_x1_least_pa [steady high 1e-12 low 2e-12]]
} -result {0.5 1.0}

test least-low-first {lsup_x1 draws less with A low} -body {
    list [ratio [steady en_high 0.5e-12 en_low 0.5e-12 high 2e-12 low 1e-12]] \
        [figure lsup_x1_least_pa [steady high 2e-12 low 1e-12]]
} -result {0.5 1.0}

test greatest-high-first {lsup_en_x1 draws more after A high} -body {
    list [ratio [steady en_high 0.6e-12 en_low 0.4e-12 high 1e-12 low 1e-12]] \
        [figure en_greatest_pa [steady en_high 0.6e-12 en_low 0.4e-12]]
} -result {0.6 0.6}

test greatest-low-first {lsup_en_x1 draws more after A low} -body {
    list [ratio [steady en_high 0.4e-12 en_low 0.6e-12 high 1e-12 low 1e-12]] \
        [figure en_greatest_pa [steady en_high 0.4e-12 en_low 0.6e-12]]
} -result {0.6 0.6}

test each-copy-printed {each copy's current is printed from its own readings} -body {
    set figures [enable_low::figures lsup_en_x1 [results {*}[steady en_high 1e-12 en_low 2e-12 high 3e-12 low 4e-12]]]
    lmap name {en_a_high_pa en_a_low_pa lsup_x1_a_high_pa lsup_x1_a_low_pa} {format %.6g [dict get $figures $name]}
} -result {1 2 3 4}

test negative-current {a current flowing back into VDDH gives no ratio} -body {
    enable_low::figures lsup_en_x1 [results {*}[steady low -1e-13]]
} -returnCodes error -result {VDDH current of copy low is -0.1 pA, so no ratio can be formed}

test zero-current {a reference current of zero gives no ratio} -body {
    enable_low::figures lsup_en_x1 [results {*}[steady high 0]]
} -returnCodes error -result {VDDH current of copy high is 0 pA, so no ratio can be formed}

# SETTLING
test settle-current-past {currents 10.01% apart have not settled} -body {
    enable_low::figures lsup_en_x1 [results i_en_low_1s 1.1001e-12 i_en_low_3s 1e-12]
} -returnCodes error -result {VDDH current of copy en_low has not settled: 1.1001, then 1}

test settle-current-inside {currents 9.99% apart have settled} -body {
    figure en_a_low_pa {i_en_low_1s 1.0999e-12 i_en_low_3s 1e-12}
} -result 1.0

test settle-latch-past {N2 of lsup_x1 with A high moving by 1.0001 mV} -body {
    enable_low::figures lsup_en_x1 [results n2_high_1s 3.3 n2_high_3s 3.2989999]
} -returnCodes error -result {n2 of copy high has not settled: 3.3, then 3.299}

test settle-latch-inside {N1 of lsup_en_x1 moving by 0.9999 mV} -body {
    format %.6g [figure ratio {n1_en_high_1s 3.3 n1_en_high_3s 3.2990001}]
} -result 0.374218

test settle-footer-past {F1 of lsup_en_x1 moving by 1.0001 mV} -body {
    enable_low::figures lsup_en_x1 [results f1_en_high_1s 0.1 f1_en_high_3s 0.0989999]
} -returnCodes error -result {f1 of copy en_high has not settled: 0.1, then 0.0989999}

test settle-footer-inside {F2 of lsup_en_x1 moving by 0.9999 mV} -body {
    format %.6g [figure ratio {f2_en_low_1s 0.1 f2_en_low_3s 0.0990001}]
} -result 0.374218

# HELD STATES
test held-reference-past {lsup_x1's Y with A high just under 90% of VDDH} -body {
    enable_low::figures lsup_en_x1 [results y_high_up 2.96967]
} -returnCodes error -result {Y of lsup_x1 with A high before the power-down reads 2.96967 V against a rail of 3.3 V, so it is not high}

test held-reference-low-past {lsup_x1's Y with A low just over 10% of VDDH} -body {
    enable_low::figures lsup_en_x1 [results y_low_up 0.33033]
} -returnCodes error -result {Y of lsup_x1 with A low before the power-down reads 0.33033 V against a rail of 3.3 V, so it is not low}

test held-enabled-past {lsup_en_x1's Y with EN and A high just under 90% of VDDH} -body {
    enable_low::figures lsup_en_x1 [results y_en_high_enabled 2.96967]
} -returnCodes error -result {Y of lsup_en_x1 with EN and A high reads 2.96967 V against a rail of 3.3 V, so it is not high}

test held-enable-low-up {lsup_en_x1's Y still high with EN low and VDD up} -body {
    enable_low::figures lsup_en_x1 [results y_en_high_up 3.3]
} -returnCodes error -result {Y of lsup_en_x1 with EN low after A high, with VDD up reads 3.3 V against a rail of 3.3 V, so it is not low}

test held-enable-low-end {lsup_en_x1's Y just over 10% of VDDH at 3 s} -body {
    enable_low::figures lsup_en_x1 [results y_en_low_3s 0.33033]
} -returnCodes error -result {Y of lsup_en_x1 with EN low after A low, at 3 s reads 0.33033 V against a rail of 3.3 V, so it is not low}

test held-enable-low-inside {lsup_en_x1's Y just under 10% of VDDH at 3 s} -body {
    format %.6g [figure ratio {y_en_low_3s 0.32967}]
} -result 0.374218

test no-rail {VDDH at 0 V} -body {
    enable_low::figures lsup_en_x1 [results rail 0]
} -returnCodes error -result {VDDH reads 0 V}

# DECK
test deck-copies {two lsup_en_x1 on one EN that falls before VDD, and two lsup_x1, each on a VDDH of its own} -body {
    set deck [enable_low::deck lsup_en_x1 header.spice cell.spice reference.spice]
    lsearch -all -inline -regexp [split $deck \n] {^(\.include|V|E|X)}
} -result [list \
    ".include header.spice" ".include cell.spice" ".include reference.spice" \
    "VDD vdd 0 pwl(0 {vdd} 100n {vdd} 200n 0)" "VEN en 0 pwl(0 {vddh} 30n {vddh} 30.1n 0)" "EA_HIGH a_high 0 vdd 0 1" \
    "VDDH_EN_HIGH vddh_en_high 0 {vddh}" "XEN_HIGH a_high en y_en_high vdd vddh_en_high 0 lsup_en_x1" \
    "VDDH_EN_LOW vddh_en_low 0 {vddh}" "XEN_LOW 0 en y_en_low vdd vddh_en_low 0 lsup_en_x1" \
    "VDDH_HIGH vddh_high 0 {vddh}" "XHIGH a_high y_high vdd vddh_high 0 lsup_x1" \
    "VDDH_LOW vddh_low 0 {vddh}" "XLOW 0 y_low vdd vddh_low 0 lsup_x1"]

test deck-names {every name the deck echoes is one the script reads, and no other} -body {
    set deck [enable_low::deck lsup_en_x1 header.spice cell.spice reference.spice]
    set echoed [lmap {line name} [regexp -all -inline -line {^echo "RESULT (\S+) } $deck] {set name}]
    list [llength $echoed] [expr {[lsort $echoed] eq [lsort [enable_low::names lsup_en_x1]]}]
} -result {45 1}

# SCRIPT
test script-empty {ngspice printing nothing} -body {
    run_script [output_file empty.log ""]
} -match glob -result {1 {bench: deck */standby_enable_low.cir: missing result rail}}

test script-missing {one reading missing} -body {
    run_script [output_file missing.log [regsub -line {^RESULT i_low_3s .*\n} [runs::read_file [file join $cases tt.log]] ""]]
} -match glob -result {1 {bench: deck */standby_enable_low.cir: missing result i_low_3s}}

test script-garbled {a reading that is not a number} -body {
    run_script [output_file garbled.log [regsub -line {^RESULT i_en_high_3s .*$} [runs::read_file [file join $cases tt.log]] "RESULT i_en_high_3s 5.6E-1.3"]]
} -match glob -result {1 {bench: deck */standby_enable_low.cir: unparsed result line * "RESULT i_en_high_3s 5.6E-1.3"}}

test script-failed-measure {a failed measure, as ngspice prints it} -body {
    set text [regsub -line {^RESULT f1_en_low_3s .*$} [runs::read_file [file join $cases tt.log]] \
        "Error: measure  f1_en_low_3s  : out of interval\nRESULT f1_en_low_3s "]
    run_script [output_file failed.log $text]
} -match glob -result {1 {bench: deck */standby_enable_low.cir: ngspice reported "Error: measure  f1_en_low_3s  : out of interval" (line *)}}

test script-exit-status {ngspice exiting non-zero with every reading printed} -body {
    run_script [file join $cases tt.log] FAKE_STATUS 1
} -match glob -result {1 {bench: deck */standby_enable_low.cir: ngspice exited with status 1}}

test script-no-reference {lsup_x1's extracted netlist not built} -body {
    file rename [file join $root build extracted lsup_x1.spice] [file join $scratch lsup_x1.spice]
    run_script [file join $cases tt.log]
} -cleanup {
    file rename [file join $scratch lsup_x1.spice] [file join $root build extracted lsup_x1.spice]
} -match glob -result {1 {bench: no netlist at */build/extracted/lsup_x1.spice}}

test script-no-netlist {the cell's netlist missing} -body {
    run_script [file join $cases tt.log] SIGNOFF_NETLIST [file join $scratch absent.spice]
} -match glob -result {1 {bench: no netlist at */absent.spice}}

test script-ports {a netlist whose ports are in another order} -body {
    set path [output_file ports.spice [string map {".subckt lsup_en_x1 A EN Y" ".subckt lsup_en_x1 EN A Y"} [runs::read_file $netlist]]]
    run_script [file join $cases tt.log] SIGNOFF_NETLIST $path
} -match glob -result {1 {bench: netlist */ports.spice: .subckt lsup_en_x1 has ports "EN A Y VDD VDDH VSS", expected "A EN Y VDD VDDH VSS"}}

test script-footer-node {a netlist without the footer node that the deck reads} -body {
    set path [output_file renamed.spice [regsub -all -nocase {\mf2\M} [runs::read_file $netlist] f9]]
    run_script [file join $cases tt.log] SIGNOFF_NETLIST $path
} -match glob -result {1 {bench: netlist */renamed.spice: .subckt lsup_en_x1 has no node f2}}

test script-no-header {SIGNOFF_HEADER is not set} -body {
    run_script [file join $cases tt.log] SIGNOFF_HEADER ""
} -result {1 {bench: SIGNOFF_HEADER is not set}}

test script-unknown-cell {a cell the script does not know} -body {
    lassign [run_script [file join $cases tt.log] CELL lsup_x1] status printed
    list $status $printed
} -result {1 {bench: usage: tclsh benches/standby_enable_low.tcl CELL, with CELL one of lsup_en_x1}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
