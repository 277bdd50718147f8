package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases benches quiescent]
set script [file join $top benches quiescent.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench-quiescent-test-[pid]]
file delete -force $scratch
set runs 0
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

# Both readings of a current set to one value
proc steady {args} {
    set changes {}
    foreach {name value} $args {
        lappend changes ${name}_1u $value ${name}_100u $value
    }
    return $changes
}

proc worst {log changes} {
    lassign [post $log $changes] status output
    if {$status != 0 || ![regexp -line {^quiescent_ua = (\S+)$} $output -> value]} {
        return "exit $status: $output"
    }
    return $value
}

set base tt_125_3v6.log

# READINGS
test real-run {a run at tt, 125 C and 3.6 V gives the four readings and the worst} -body {
    post $base
} -result {0 {vdd_a_high_ua = 0.0028936
vddh_a_high_ua = 0.000312062
vdd_a_low_ua = 0.00111602
vddh_a_low_ua = 0.000373707
quiescent_ua = 0.0028936
y_a_high_share = 1
y_a_low_share = 3.6995e-08}}

test past-limit {a reading just past 1 uA is printed as it is, for the row to fail} -body {
    worst $base [steady vddh_low 1.0001e-6]
} -result 1.0001

test inside-limit {a reading just inside 1 uA} -body {
    worst $base [steady vddh_low 0.9999e-6]
} -result 0.9999

# WORST OF FOUR
test states-high-first {the greater of the two states, A high greater} -body {
    worst $base [steady vdd_high 3e-7 vdd_low 2e-7]
} -result 0.3

test states-low-first {the greater of the two states, A low greater} -body {
    worst $base [steady vdd_high 2e-7 vdd_low 3e-7]
} -result 0.3

test supplies-vdd-first {the greater of the two supplies, VDD greater} -body {
    worst $base [steady vddh_high 2e-7 vdd_high 3e-7]
} -result 0.3

test supplies-vddh-first {the greater of the two supplies, VDDH greater} -body {
    worst $base [steady vddh_high 3e-7 vdd_high 2e-7]
} -result 0.3

test magnitude {a current flowing back into a supply counts by its magnitude} -body {
    worst $base [steady vddh_low -4e-7 vdd_high 3e-7]
} -result 0.4

# SETTLING
test settle-share-past {readings 10.01% apart have not settled} -body {
    post $base {vdd_low_1u 1.1001e-7 vdd_low_100u 1e-7}
} -result {1 {bench: vdd_a_low_ua has not settled: 0.11001, then 0.1}}

test settle-share-inside {readings 9.99% apart have settled} -body {
    worst $base {vdd_low_1u 1.0999e-7 vdd_low_100u 1e-7}
} -result 0.1

test settle-floor-past {readings near zero 1.0001 nA apart have not settled} -body {
    post $base {vddh_high_1u 1.0011e-9 vddh_high_100u 1e-12}
} -result {1 {bench: vddh_a_high_ua has not settled: 0.0010011, then 1e-06}}

test settle-floor-inside {readings near zero 0.9999 nA apart have settled} -body {
    worst $base {vddh_high_1u 1.0009e-9 vddh_high_100u 1e-12}
} -result 0.0028936

# HELD STATES
test held-lost {a cell whose Y does not follow A still has its current judged} -body {
    worst $base {y_a_high 0.36 y_a_low 3.24}
} -result 0.0028936

test held-shares {the output level of each state is printed as a share of VDDH} -body {
    lassign [post $base {y_a_high 3.24 y_a_low 0.036}] status printed
    list $status [regexp -all -inline -line {^y_a_\S+_share = \S+$} $printed]
} -result {0 {{y_a_high_share = 0.9} {y_a_low_share = 0.01}}}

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

test garbled-log {a reading with a unit glued on} -body {
    post garbled.log
} -match glob -result {1 {bench: deck */run.log: unparsed result line 57 "RESULT vddh_low_100u 3.73707E-10A"}}

test failed-meas {a run whose late readings failed} -body {
    post failed_meas.log
} -match glob -result {1 {bench: deck */run.log: unparsed result line * "RESULT vdd_high_100u *"}}

test repeated {a reading given twice} -body {
    post $base {} "RESULT rail 3.6\n"
} -match glob -result {1 {bench: deck */run.log: result rail given twice}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
