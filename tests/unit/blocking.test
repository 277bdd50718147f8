package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases blocking]
set script [file join $top studies blocking table.tcl]
set note [file join $top doc studies blocking_truth_table.rst]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] blocking-test-[pid]]
file delete -force $scratch
set runs 0
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

# The canned log with some readings replaced, some removed and lines added,
# classified by the study's script
proc classify {{changes {}} {removed {}} {added ""}} {
    set text [runs::read_file [file join $::cases table.log]]
    foreach {name value} $changes {
        if {[regsub -line "^RESULT $name \\S+\$" $text "RESULT $name $value" text] != 1} {
            error "no single RESULT $name in table.log"
        }
    }
    foreach name $removed {
        if {[regsub -line "^RESULT $name \\S+\\n" $text "" text] != 1} {
            error "no single RESULT $name in table.log"
        }
    }
    set log [file join $::scratch run[incr ::runs].log]
    file mkdir $::scratch
    runs::write_file $log $text$added
    lassign [run_child [info nameofexecutable] $::script -log $log] status output
    list $status [string trim $output]
}

set table {========  =  ==  =====  =====
g drives  g  gb  A (V)  Y (V)
========  =  ==  =====  =====
NMOS      0  1   0.000  Z
NMOS      0  1   1.200  Z
NMOS      0  1   3.300  Z
NMOS      1  0   0.000  0.000
NMOS      1  0   1.200  1.200
NMOS      1  0   3.300  3.300
PMOS      0  1   0.000  0.000
PMOS      0  1   1.200  1.200
PMOS      0  1   3.300  3.300
PMOS      1  0   0.000  Z
PMOS      1  0   1.200  Z
PMOS      1  0   3.300  Z
========  =  ==  =====  =====}

# Rows of the table with one row's Y replaced
proc with_y {row y} {
    set lines [split $::table \n]
    set line [lindex $lines [expr {$row + 3}]]
    lset lines [expr {$row + 3}] [string trimright [string range $line 0 end-5]]\ \ $y
    join $lines \n
}

# CANNED RUN
test canned-run {the kept log of a real run gives the table} -body {
    classify
} -result [list 0 $table]

# DRIVEN OR HIGH IMPEDANCE
# Shares are of the canned log's VDDH of 3.3 V, so the threshold is 33 mV.
test driven-inside {copies 32.9 mV apart are driven, at their mean} -body {
    classify {down_g_on_nmos_g_high_a_core 1.2 up_g_on_nmos_g_high_a_core 1.2329}
} -result [list 0 [with_y 4 1.216]]

test driven-inside-reversed {the same with the copy pulled down reading higher} -body {
    classify {down_g_on_nmos_g_high_a_core 1.2329 up_g_on_nmos_g_high_a_core 1.2}
} -result [list 0 [with_y 4 1.216]]

test driven-just-past {copies 33.1 mV apart are neither driven nor high impedance} -body {
    classify {down_g_on_nmos_g_high_a_core 1.2 up_g_on_nmos_g_high_a_core 1.2331}
} -result {1 {blocking: case g_on_nmos_g_high_a_core: Y reads 1.2 V pulled to VSS and 1.2331 V pulled to VDDH, neither driven nor high impedance}}

test driven-just-past-reversed {the same with the copy pulled down reading higher} -body {
    classify {down_g_on_nmos_g_high_a_core 1.2331 up_g_on_nmos_g_high_a_core 1.2}
} -result {1 {blocking: case g_on_nmos_g_high_a_core: Y reads 1.2331 V pulled to VSS and 1.2 V pulled to VDDH, neither driven nor high impedance}}

test floating-inside {copies within 32.9 mV of their pulls' rails are high impedance} -body {
    classify {down_g_on_pmos_g_high_a_high 0.0329 up_g_on_pmos_g_high_a_high 3.2671}
} -result [list 0 $table]

test floating-low-just-past {the copy pulled to VSS 33.1 mV above it} -body {
    classify {down_g_on_pmos_g_high_a_high 0.0331}
} -result {1 {blocking: case g_on_pmos_g_high_a_high: Y reads 0.0331 V pulled to VSS and 3.3 V pulled to VDDH, neither driven nor high impedance}}

test floating-high-just-past {the copy pulled to VDDH 33.1 mV below it} -body {
    classify {up_g_on_pmos_g_high_a_high 3.2669}
} -result {1 {blocking: case g_on_pmos_g_high_a_high: Y reads 0.000101675 V pulled to VSS and 3.2669 V pulled to VDDH, neither driven nor high impedance}}

test pulls-swapped {copies at the opposite rails of their pulls are refused} -body {
    classify {down_g_on_nmos_g_low_a_low 3.29998 up_g_on_nmos_g_low_a_low 7.9956E-05}
} -result {1 {blocking: case g_on_nmos_g_low_a_low: Y reads 3.29998 V pulled to VSS and 7.9956e-05 V pulled to VDDH, neither driven nor high impedance}}

test share-of-rail {the threshold follows VDDH as read, 30 mV at 3.0 V} -body {
    classify {rail_vddh 3.0 down_g_on_nmos_g_high_a_core 1.2 up_g_on_nmos_g_high_a_core 1.231}
} -result {1 {blocking: case g_on_nmos_g_high_a_core: Y reads 1.2 V pulled to VSS and 1.231 V pulled to VDDH, neither driven nor high impedance}}

# INVERTER
test gb-low-just-past {gb 33.1 mV above VSS is no 0} -body {
    classify {gb_g_on_pmos_g_high_a_low 0.0331}
} -result {1 {blocking: case g_on_pmos_g_high_a_low: gb reads 0.0331 V, neither 0 nor 1 on a rail of 3.3 V}}

test gb-high-just-past {gb 33.1 mV below VDDH is no 1} -body {
    classify {gb_g_on_nmos_g_low_a_core 3.2669}
} -result {1 {blocking: case g_on_nmos_g_low_a_core: gb reads 3.2669 V, neither 0 nor 1 on a rail of 3.3 V}}

test gb-inside {gb within 32.9 mV of either rail reads as a level} -body {
    classify {gb_g_on_pmos_g_high_a_low 0.0329 gb_g_on_nmos_g_low_a_core 3.2671}
} -result [list 0 $table]

# BROKEN RUN LOGS
test missing-reading {a reading left out of the log} -body {
    classify {} {up_g_on_pmos_g_low_a_core}
} -match glob -result {1 {blocking: deck */run*.log: missing result up_g_on_pmos_g_low_a_core}}

test garbled-reading {a reading with a unit glued on} -body {
    classify {down_g_on_nmos_g_high_a_high 3.29996V}
} -match glob -result {1 {blocking: deck */run*.log: unparsed result line * "RESULT down_g_on_nmos_g_high_a_high 3.29996V"}}

test empty-reading {a failed let leaves an empty reading} -body {
    classify {gb_g_on_nmos_g_high_a_low {}}
} -match glob -result {1 {blocking: deck */run*.log: unparsed result line * "RESULT gb_g_on_nmos_g_high_a_low "}}

test ngspice-error {an error line in the log} -body {
    classify {} {} "Error: no such vector y_g_on_nmos_g_low_a_low_down\n"
} -match glob -result {1 {blocking: deck */run*.log: ngspice reported "Error: no such vector *"*}}

test no-rail {VDDH at 0 V} -body {
    classify {rail_vddh 0}
} -result {1 {blocking: rail_vddh reads 0 V}}

test missing-log {no run log} -body {
    run_child [info nameofexecutable] $script -log [file join $scratch no_such.log]
} -match glob -result {1 {blocking: no run log at */no_such.log}}

# REAL RUN
test real-run {the deck run by ngspice gives the table of the study note} -body {
    lassign [run_child [info nameofexecutable] $script -build $scratch] status output
    if {$status != 0} {
        error $output
    }
    set printed [join [lrange [split [string trim $output] \n] 1 end] \n]
    list [expr {$printed eq $table}] [expr {[string first $printed\n [runs::read_file $note]] >= 0}]
} -result {1 1}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
