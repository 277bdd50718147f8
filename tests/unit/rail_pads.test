package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root layout rail_pads.tcl]
set fixture [file join $root tests fixtures rail_pads.txt]
set cases [file join $root tests cases rail_pads]

set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set work [file join $temporary rail_pads_test.[pid]]
file delete -force $work
file mkdir $work

# HELPERS
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A test that runs the script fails without openroad.
proc require_openroad {} {
    foreach folder [split $::env(PATH) :] {
        if {$folder ne "" && [file executable [file join $folder openroad]]} {
            return
        }
    }
    error "openroad is not on the path"
}

proc rail_pads {out args} {
    require_openroad
    set output [file join $::work stdout.txt]
    set errors [file join $::work stderr.txt]
    set status 0
    if {[catch {exec env RAIL_PADS_OUT=$out {*}$args \
            openroad -no_init -no_splash -threads 1 -exit $::script > $output 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run openroad: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status [string trim [read_text $errors]] [file exists $out]]
}

set expected [expr {[file readable $fixture] ? [read_text $fixture] : "no fixture at $fixture"}]

# FIXTURE
test regenerated {the platform's PDN gives exactly the committed fixture} -body {
    set out [file join $work regenerated rail_pads.txt]
    lassign [rail_pads $out] status errors
    if {$status != 0} {
        error "rail_pads.tcl exited with $status: $errors"
    }
    read_text $out
} -result $expected

# FAILURES
test missing-pdn {a missing PDN script fails} -body {
    rail_pads [file join $work missing.txt] RAIL_PADS_PDN=[file join $work absent pdn.tcl]
} -match glob -result {1 {rail_pads: cannot read */absent/pdn.tcl} 0}

test no-stripes {followpins without TopMetal1 stripes leave every rail without a pad} -body {
    rail_pads [file join $work no_stripes.txt] RAIL_PADS_PDN=[file join $cases followpins_only.tcl]
} -match glob -result {1 {rail_pads: no Metal2 pad on the VSS rail at 0.000 um in any double row*rail_pads: no Metal5 pad on the VSS rail at 7.560 um in any double row} 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed > 0}]
