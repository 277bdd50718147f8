package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases benches thresholds]
set script [file join $top benches thresholds.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench-thresholds-test-[pid]]
file delete -force $scratch
set runs 0
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

# One printed figure, or the exit status and output where there is none
proc figure {name log changes} {
    lassign [post $log $changes] status output
    if {$status != 0 || ![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "exit $status: $output"
    }
    return $value
}

set base ss_125_3v0.log

# REAL RUN
test real-run {a run at ss, 125 C and VDDH 3.0 V gives each crossing and both figures} -body {
    post $base
} -result {0 {zero_rising_v = 1.34164
one_rising_v = 1.34228
one_falling_v = 1.2801
zero_falling_v = 1.2789
read_zero_v = 1.2789
read_one_v = 1.34228}}

# LIMITS
# The rows' limits are signoff's, so a figure just past each is printed as it is.
test zero-just-past {Y reads 0 only up to 0.7999 V on the way down} -body {
    figure read_zero_v $base {zero_falling 0.7999 one_falling 0.8}
} -result 0.7999

test one-just-past {Y reads 1 only from 2.0001 V on the way up} -body {
    figure read_one_v $base {one_rising 2.0001}
} -result 2.0001

# LEAST AND GREATEST OF THE TWO DIRECTIONS
test zero-rising-lower {the rising ramp gives the lower 0 reading} -body {
    figure read_zero_v $base {zero_rising 1.25 zero_falling 1.27}
} -result 1.25

test zero-falling-lower {the falling ramp gives the lower 0 reading} -body {
    figure read_zero_v $base {zero_rising 1.27 zero_falling 1.25}
} -result 1.25

test one-rising-higher {the rising ramp gives the higher 1 reading} -body {
    figure read_one_v $base {one_rising 1.39 one_falling 1.37}
} -result 1.39

test one-falling-higher {the falling ramp gives the higher 1 reading} -body {
    figure read_one_v $base {one_rising 1.37 one_falling 1.39}
} -result 1.39

# Y AT THE ENDS OF THE RAMP
test never-switches {a cell whose Y stays at 0 over the whole ramp, as ngspice logs it} -body {
    post never_switches.log
} -match glob -result {1 {bench: deck */run.log: ngspice reported "Error: measure  zero_rising  find(AT) : out of interval" (line *)}}

test top-low {Y below 90% of VDD at the top of the ramp} -body {
    post $base {y_top 0.97}
} -result {1 {bench: Y with A at 3 V at the top of the ramp reads 0.97 V against a rail of 1.08 V, so it is not high}}

test start-high {Y above 10% of VDD before the ramp} -body {
    post $base {y_start 0.109}
} -result {1 {bench: Y with A at 0 V before the ramp reads 0.109 V against a rail of 1.08 V, so it is not low}}

test end-high {Y stuck high after the ramp} -body {
    post $base {y_end 1.08}
} -result {1 {bench: Y with A back at 0 V after the ramp reads 1.08 V against a rail of 1.08 V, so it is not low}}

# GARBLED READINGS
test crossing-below-ramp {a crossing below 0 V} -body {
    post $base {zero_rising -0.01}
} -result {1 {bench: A reads -0.01 V at zero_rising, outside the ramp from 0 to 3 V}}

test crossing-above-ramp {a crossing above the top of the ramp} -body {
    post $base {one_falling 3.01}
} -result {1 {bench: A reads 3.01 V at one_falling, outside the ramp from 0 to 3 V}}

test crossings-crossed {Y reading 0 above where it reads 1 on the way up} -body {
    post $base {zero_rising 1.35}
} -result {1 {bench: Y rising reads 0 up to 1.35 V and 1 from 1.34228 V, which cannot both hold}}

test no-rail {VDD at 0 V} -body {
    post $base {rail 0}
} -result {1 {bench: VDD reads 0 V}}

test no-ramp {A at 0 V at the top of its ramp} -body {
    post $base {top 0}
} -result {1 {bench: A reads 0 V at the top of its ramp}}

# BROKEN RUN LOGS
test missing-log {no run log} -body {
    post ""
} -match glob -result {1 {bench: no run log at */run.log}}

test missing-reading {a crossing left out of the run log} -body {
    set text [string map {"RESULT one_falling 1.2801\n" ""} [runs::read_file [file join $cases $base]]]
    set folder [file join $scratch missing]
    file mkdir $folder
    runs::write_file [file join $folder run.log] $text
    run_child env SIGNOFF_DIR=$folder [info nameofexecutable] $script
} -match glob -result {1 {bench: deck */run.log: missing result one_falling}}

test garbled-log {a reading with a unit glued on} -body {
    post $base {zero_falling 1.2789V}
} -match glob -result {1 {bench: deck */run.log: unparsed result line * "RESULT zero_falling 1.2789V"}}

test repeated {a reading given twice} -body {
    post $base {} "RESULT top 3\n"
} -match glob -result {1 {bench: deck */run.log: result top given twice}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
