package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases benches standby]
set script [file join $top benches standby.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench-standby-test-[pid]]
file delete -force $scratch
set runs 0
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

# Both readings of a state's current set to one value
proc steady {args} {
    set changes {}
    foreach {state value} $args {
        lappend changes i_${state}_1m $value i_${state}_10m $value
    }
    return $changes
}

set base tt.log

# READINGS
test real-run-tt {a run at tt and 25 C gives each state on its own} -body {
    post $base
} -result {0 {a_high_pa = 0.813959
a_low_pa = 0.981538}}

test real-run-sf {a run at sf and 25 C} -body {
    post sf.log
} -result {0 {a_high_pa = 0.449951
a_low_pa = 1.05818}}

test past-limit {a reading just past 1 nA is printed as it is, for the row to fail} -body {
    post $base [steady high 1.0001e-9]
} -result {0 {a_high_pa = 1000.1
a_low_pa = 0.981538}}

test inside-limit {a reading just inside 1 nA} -body {
    post $base [steady low 0.9999e-9]
} -result {0 {a_high_pa = 0.813959
a_low_pa = 999.9}}

test negative {a current flowing back into VDDH keeps its sign, for the row to refuse it} -body {
    post $base [steady low -5e-13]
} -result {0 {a_high_pa = 0.813959
a_low_pa = -0.5}}

# EACH STATE FROM ITS OWN COPY
test states-high-greater {A high draws more} -body {
    post $base [steady high 3e-13 low 2e-13]
} -result {0 {a_high_pa = 0.3
a_low_pa = 0.2}}

test states-low-greater {A low draws more} -body {
    post $base [steady high 2e-13 low 3e-13]
} -result {0 {a_high_pa = 0.2
a_low_pa = 0.3}}

# SETTLING
test settle-share-past {currents 10.01% apart have not settled} -body {
    post $base {i_low_1m 1.1001e-12 i_low_10m 1e-12}
} -result {1 {bench: VDDH current with A low has not settled: 1.1001, then 1}}

test settle-share-inside {currents 9.99% apart have settled} -body {
    post $base {i_low_1m 1.0999e-12 i_low_10m 1e-12}
} -result {0 {a_high_pa = 0.813959
a_low_pa = 1}}

test settle-floor-past {currents near zero 10.001 fA apart have not settled} -body {
    post $base {i_high_1m 1.1001e-14 i_high_10m 1e-15}
} -result {1 {bench: VDDH current with A high has not settled: 0.011001, then 0.001}}

test settle-floor-inside {currents near zero 9.999 fA apart have settled} -body {
    post $base {i_high_1m 1.0999e-14 i_high_10m 1e-15}
} -result {0 {a_high_pa = 0.001
a_low_pa = 0.981538}}

test settle-node-past {N1 of the A high copy moving by 1.0001 mV} -body {
    post $base {n1_high_1m 0 n1_high_10m 1.0001e-3}
} -result {1 {bench: n1 with A high has not settled: 0, then 0.0010001}}

test settle-node-inside {N1 of the A high copy moving by 0.9999 mV} -body {
    post $base {n1_high_1m 0 n1_high_10m 0.9999e-3}
} -result {0 {a_high_pa = 0.813959
a_low_pa = 0.981538}}

test settle-node-low-copy {N2 of the A low copy still rising} -body {
    post $base {n2_low_1m 0.5 n2_low_10m 0.52}
} -result {1 {bench: n2 with A low has not settled: 0.5, then 0.52}}

# HELD STATES BEFORE THE POWER-DOWN
test held-high-past {Y with A high just under 90% of VDDH} -body {
    post $base {y_high_up 2.96967}
} -result {1 {bench: Y with A high before the power-down reads 2.96967 V against a rail of 3.3 V, so it is not high}}

test held-high-inside {Y with A high just over 90% of VDDH} -body {
    lindex [post $base {y_high_up 2.97033}] 0
} -result 0

test held-low-past {Y with A low just over 10% of VDDH} -body {
    post $base {y_low_up 0.33033}
} -result {1 {bench: Y with A low before the power-down reads 0.33033 V against a rail of 3.3 V, so it is not low}}

test held-low-inside {Y with A low just under 10% of VDDH} -body {
    lindex [post $base {y_low_up 0.32967}] 0
} -result 0

test no-rail {VDDH at 0 V} -body {
    post $base {rail 0}
} -result {1 {bench: the output's rail reads 0 V}}

# BROKEN RUN LOGS
test missing-log {no run log} -body {
    post ""
} -match glob -result {1 {bench: no run log at */run.log}}

test empty-log {an empty run log} -body {
    post empty.log
} -match glob -result {1 {bench: deck */run.log: missing result rail}}

test garbled-log {a reading that is not a number} -body {
    post garbled.log
} -match glob -result {1 {bench: deck */run.log: unparsed result line * "RESULT i_low_10m 9.81538E-1.3"}}

test failed-meas {a run whose 10 ms readings failed} -body {
    post failed_meas.log
} -match glob -result {1 {bench: deck */run.log: unparsed result line * "RESULT rail *"}}

test repeated {a reading given twice} -body {
    post $base {} "RESULT i_high_10m 8.1e-13\n"
} -match glob -result {1 {bench: deck */run.log: result i_high_10m given twice}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
