package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root layout well_spacing.py]
set maker [file join $root tests cases wells make_layouts.py]

if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
} else {
    set python python3
}

set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set work [file join $temporary well_spacing_test.[pid]]
file delete -force $work
file mkdir $work

# HELPERS
proc run {args} {
    set output [file join $::work stdout.txt]
    set errors [file join $::work stderr.txt]
    set status 0
    if {[catch {exec {*}$args > $output 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            error "could not run $args: $message"
        }
    }
    set result [dict create status $status]
    foreach {key path} [list stdout $output stderr $errors] {
        set channel [open $path]
        dict set result $key [string trim [read $channel]]
        close $channel
    }
    return $result
}

proc gds {case} {
    return [file join $::work $case.gds]
}

proc spacings {case args} {
    set result [run $::python $::script [gds $case] {*}$args]
    if {[dict get $result status] != 0} {
        error "$case exited with [dict get $result status]: [dict get $result stderr]"
    }
    set values [dict create]
    foreach line [split [dict get $result stdout] \n] {
        if {![regexp {^(well_spacing(?:_[a-z]+)?_um) = ([0-9]+\.[0-9]{4,})$} $line -> name value]} {
            error "$case printed an unparsed line: $line"
        }
        dict set values $name $value
    }
    return $values
}

proc failure {path args} {
    set result [run $::python $::script $path {*}$args]
    if {[dict get $result status] == 0} {
        error "$path measured although it must fail: [dict get $result stdout]"
    }
    if {[dict get $result stdout] ne ""} {
        error "$path printed readings although it failed: [dict get $result stdout]"
    }
    return [dict get $result stderr]
}

# LAYOUTS
set made [run $python $maker $work]
if {[dict get $made status] != 0} {
    puts stderr "well_spacing.test: the test layouts could not be made: [dict get $made stderr]"
    file delete -force $work
    exit 1
}

set channel [open [file join $work garbled.gds] w]
puts $channel "This is a text file, not a layout."
close $channel

# MEASUREMENTS
test own-at-limit {island exactly 1.80 um from the own band} -body {
    spacings own_180
} -result {well_spacing_um 1.8000 well_spacing_own_um 1.8000 well_spacing_left_um 2.7900 well_spacing_right_um 2.2700 well_spacing_rows_um 3.8100}

test own-under-limit {1.79 um from the own band is reported as 1.79, not rounded up} -body {
    spacings own_179
} -result {well_spacing_um 1.7900 well_spacing_own_um 1.7900 well_spacing_left_um 2.7800 well_spacing_right_um 2.2800 well_spacing_rows_um 3.8100}

test right-neighbour-reach {island 2.03 um from the right side, in a subcell, meets the neighbour's band at 1.79} -body {
    spacings right_reach
} -result {well_spacing_um 1.7900 well_spacing_own_um 2.2800 well_spacing_left_um 3.2700 well_spacing_right_um 1.7900 well_spacing_rows_um 3.8100}

test own-least-first {own band 1.82, right neighbour 1.85} -body {
    dict get [spacings own_least_first] well_spacing_um
} -result 1.8200

test own-least-last {own band 1.85, right neighbour 1.82} -body {
    dict get [spacings own_least_last] well_spacing_um
} -result 1.8200

test left-least {no own band, left neighbour 1.81, right neighbour 1.86} -body {
    spacings left_least
} -result {well_spacing_um 1.8100 well_spacing_left_um 1.8100 well_spacing_right_um 1.8600 well_spacing_rows_um 3.8100}

test right-least {no own band, left neighbour 1.86, right neighbour 1.81} -body {
    spacings right_least
} -result {well_spacing_um 1.8100 well_spacing_left_um 1.8600 well_spacing_right_um 1.8100 well_spacing_rows_um 3.8100}

test rows-least {island 0.04 um above the bottom edge meets the row below at 1.79} -body {
    spacings rows_least
} -result {well_spacing_um 1.7900 well_spacing_own_um 1.9000 well_spacing_left_um 2.8900 well_spacing_right_um 2.1700 well_spacing_rows_um 1.7900}

test diagonal-own {corners 1.30 um apart in x and y, 1.838477 um, truncated} -body {
    spacings diagonal_own
} -result {well_spacing_um 1.8384 well_spacing_own_um 1.8384 well_spacing_left_um 2.2900 well_spacing_right_um 2.7700 well_spacing_rows_um 3.3100}

test diagonal-right {island corner 1.50 and 1.00 um from the neighbour band's corner, 1.802776 um, at 0.5 nm grid} -body {
    spacings diagonal_right
} -result {well_spacing_um 1.8027 well_spacing_left_um 2.9355 well_spacing_right_um 1.8027 well_spacing_rows_um 2.1100}

test pmos-does-not-tie {p+ active on VDD inside the island leaves it tied to VDDH by its N+ tie} -body {
    spacings pmos_in_island
} -result {well_spacing_um 1.8000 well_spacing_own_um 1.8000 well_spacing_left_um 2.7900 well_spacing_right_um 2.2700 well_spacing_rows_um 3.8100}

test gate-does-not-tie {a gate contact over N+ active in the island leaves the gate net off the well} -body {
    dict get [spacings gate_on_tie] well_spacing_um
} -result 1.8000

test renamed-nets {supply names given on the command line} -body {
    dict get [spacings renamed_nets --low-net VCC --high-net VCCH] well_spacing_um
} -result 1.8000

# FAILURES
test no-tie {island with no tie fails} -body {
    failure [gds no_tie]
} -match glob -result {well_spacing: error: NWell piece at (3.030, 2.060) to (6.130, 5.500) um is tied to no labelled net}

test both-nets {island tied to VDD and VDDH fails} -body {
    failure [gds both_nets]
} -match glob -result {well_spacing: error: NWell piece at (3.030, 2.060) to (6.130, 5.500) um is tied to several labelled nets (VDD, VDDH)}

test default-names-on-renamed {wells on other nets fail without the names given} -body {
    failure [gds renamed_nets]
} -match glob -result {well_spacing: error: *tied to VCC, which is neither VDD nor VDDH*}

test missing-file {missing file fails} -body {
    failure [gds absent]
} -match glob -result {well_spacing: error: *absent.gds: no such file}

test garbled-file {text file named .gds fails} -body {
    failure [gds garbled]
} -match glob -result {well_spacing: error: *garbled.gds: not a GDS stream*}

test truncated-file {GDS cut short fails} -body {
    failure [gds truncated]
} -match glob -result {well_spacing: error: *truncated.gds: unreadable GDS*}

test missing-cell {named cell absent from the layout fails} -body {
    failure [gds own_180] --cell absent_cell
} -match glob -result {well_spacing: error: cell absent_cell not found in the layout}

test no-prbnd {cell without prBnd fails} -body {
    failure [gds no_prbnd]
} -match glob -result {well_spacing: error: cell no_prbnd has no prBnd shape on 189/4}

test no-high-well {cell without a 3.3 V well fails} -body {
    failure [gds no_high_well]
} -match glob -result {well_spacing: error: no NWell is tied to VDDH}

test netlist-ports {the netlist's subcircuit carries both supplies} -body {
    dict get [spacings own_180 --netlist [file join $::root tests cases wells own_180.spice]] well_spacing_um
} -result 1.8000

test netlist-missing-port {a subcircuit without VDDH fails} -body {
    failure [gds own_180] --netlist [file join $::root tests cases wells own_180_no_vddh.spice]
} -match glob -result {well_spacing: error: *subcircuit own_180 has no port VDDH}

test netlist-other-cell {a netlist of another cell fails} -body {
    failure [gds own_180] --netlist [file join $::root tests cases wells other_cell.spice]
} -match glob -result {well_spacing: error: *no subcircuit own_180}

test netlist-missing-file {a missing netlist fails} -body {
    failure [gds own_180] --netlist [file join $::work absent.spice]
} -match glob -result {well_spacing: error: *absent.spice: no such file}

test no-klayout-module {a Python without the klayout module fails clearly} -body {
    set result [run $python -I -S $script [gds own_180]]
    list [dict get $result status] [dict get $result stdout] [dict get $result stderr]
} -match glob -result {1 {} {well_spacing: error: the klayout module cannot be imported by *}}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed > 0}]
