package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

set tool [file join $top tests replay_spec.tcl]
set scratch [file join $top build tests replay_spec-[pid]]
file delete -force $scratch

# Stands in for ngspice. It prints the reading FAKE_READING and one transient's
# row count, and exits with FAKE_STATUS.
set bin [file join $scratch bin]
file mkdir $bin
runs::write_file [file join $bin ngspice] {#!/bin/sh
echo "No. of Data Rows : 100"
echo "$FAKE_READING"
exit "${FAKE_STATUS:-0}"
}
file attributes [file join $bin ngspice] -permissions 0755
set env(PATH) $bin:$env(PATH)

# A spec folder with one bench of two recorded runs, each of which read x = 1
proc spec_folder {name {spiceinit 1}} {
    set base [file join $::scratch $name]
    file delete -force $base
    foreach point {tt ss} {
        set folder [file join $base spec swing_cell $point]
        file mkdir $folder
        runs::write_file [file join $folder run.sp] "* deck\n"
        runs::write_file [file join $folder run.log] "No. of Data Rows : 100\nx = 1\n"
    }
    file mkdir [file join $base spice]
    if {$spiceinit} {
        runs::write_file [file join $base spice .spiceinit] "* start-up\n"
    }
    return [file join $base spec]
}

proc replay {spec reading {status 0}} {
    set ::env(FAKE_READING) $reading
    set ::env(FAKE_STATUS) $status
    run_child [info nameofexecutable] $::tool $spec [file join $::scratch copies]
}

test replay-same {runs that print what they printed before are counted} -body {
    lassign [replay [spec_folder same] "x = 1"] status output
    list $status [lrange [lindex [split $output \n] 1] 0 2]
} -result {0 {swing_cell 2 1}}

test replay-other {a run that prints another reading fails the replay} -body {
    lassign [replay [spec_folder other] "x = 2"] status output
    list $status [regexp {swing_cell ss: the replay printed other readings than the record} $output]
} -result {1 1}

test replay-crash {a run whose ngspice fails fails the replay} -body {
    lassign [replay [spec_folder crash] "x = 1" 1] status output
    list $status [regexp {swing_cell ss: } $output]
} -result {1 1}

test replay-no-spiceinit {a spec folder without signoff's start-up file stops the replay} -body {
    lassign [replay [spec_folder bare 0] "x = 1"] status output
    list $status [string match "no .spiceinit in *" $output]
} -result {1 1}

test replay-no-benches {an empty spec folder stops the replay} -body {
    set spec [spec_folder empty]
    file delete -force [file join $spec swing_cell]
    replay $spec "x = 1"
} -match glob -result {1 {no benches in *}}

test replay-usage {a call without its folders stops the replay} -body {
    run_child [info nameofexecutable] $tool
} -result {2 {usage: tclsh tests/replay_spec.tcl SPEC_FOLDER SCRATCH [BENCH ...]}}

test replay-garbled-command {a command bench's record without its command stops the replay} -body {
    set spec [spec_folder command]
    set folder [file join $spec swing_cell tt]
    file delete [file join $folder run.sp]
    runs::write_file [file join $folder command.log.cmd] "cd /somewhere\n"
    lassign [replay $spec "x = 1"] status output
    list [expr {$status != 0}] [regexp {command.log.cmd holds no command} $output]
} -result {1 1}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
