package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases benches clamp]
set script [file join $top benches clamp.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench-clamp-test-[pid]]
file delete -force $scratch
set runs 0
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

set base tt.log

proc share {log changes} {
    lassign [post $log $changes] status output
    if {$status != 0 || ![regexp -line {^clamp_share = (\S+)$} $output -> value]} {
        return "exit $status: $output"
    }
    return $value
}

# REAL RUN
test real-run {a run of the extracted cell at tt and 25 C gives Y with EN low, then with VDD off, as shares of VDDH} -body {
    post $base
} -result {0 {enable_low_share = 7.98664e-11
clamp_share = 7.26945e-11}}

# LIMIT
# The row's limit is signoff's, so a share just past it is printed as it is
test limit-past {Y at 0.01001 of a 3.3 V rail} -body {
    share $base {y_vdd_off 0.033033}
} -result 0.01001

test limit-inside {Y at 0.00999 of a 3.3 V rail} -body {
    share $base {y_vdd_off 0.032967}
} -result 0.00999

test limit-held-high {a cell whose clamp lost keeps Y at VDDH} -body {
    share $base {y_vdd_off 3.3}
} -result 1

test limit-negative {Y below ground counts by its size} -body {
    share $base {y_vdd_off -0.066}
} -result 0.02

test enable-low-apart {the share with EN low and VDD up is read on its own} -body {
    post $base {y_enable_low 0.33 y_vdd_off 0.0033}
} -result {0 {enable_low_share = 0.1
clamp_share = 0.001}}

# STARTING STATE
test start-past {Y just under 90% of VDDH before EN falls} -body {
    post $base {y_enable_high 2.96967}
} -result {1 {bench: Y with EN and A high reads 2.96967 V against a rail of 3.3 V, so it is not high}}

test start-inside {Y just over 90% of VDDH before EN falls} -body {
    lindex [post $base {y_enable_high 2.97033}] 0
} -result 0

test start-low {a cell that never raised Y is refused, although its Y reads low at the end} -body {
    post $base {y_enable_high 0.001}
} -result {1 {bench: Y with EN and A high reads 0.001 V against a rail of 3.3 V, so it is not high}}

test no-rail {VDDH at 0 V} -body {
    post $base {rail 0}
} -result {1 {bench: VDDH reads 0 V}}

# BROKEN RUN LOGS
test missing-log {no run log} -body {
    post ""
} -match glob -result {1 {bench: no run log at */run.log}}

test empty-log {an empty run log} -body {
    post empty.log
} -match glob -result {1 {bench: deck */run.log: missing result rail}}

test garbled-log {a reading with a unit glued on} -body {
    post $base {y_vdd_off 2.39892E-10V}
} -match glob -result {1 {bench: deck */run.log: unparsed result line * "RESULT y_vdd_off 2.39892E-10V"}}

test failed-meas {a measure that failed leaves an empty reading} -body {
    post $base {y_vdd_off ""}
} -match glob -result {1 {bench: deck */run.log: unparsed result line * "RESULT y_vdd_off "}}

test missing-reading {the reading after VDD falls missing} -body {
    set folder [file join $scratch missing]
    file mkdir $folder
    runs::write_file [file join $folder run.log] [regsub -line {^RESULT y_vdd_off .*$} [runs::read_file [file join $cases $base]] ""]
    run_child env SIGNOFF_DIR=$folder [info nameofexecutable] $script
} -match glob -result {1 {bench: deck */run.log: missing result y_vdd_off}}

test repeated {a reading given twice} -body {
    post $base {} "RESULT y_vdd_off 0.1\n"
} -match glob -result {1 {bench: deck */run.log: result y_vdd_off given twice}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
