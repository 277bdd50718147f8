package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root layout ties.py]
set editor [file join $root tests cases layout edit_ties.py]

if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
} else {
    set python python3
}

set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set work [file join $temporary ties_test.[pid]]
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

# Report as a dict of tie to net, with the exit status and the error lines
proc ties {path args} {
    set result [run $::python $::script $path {*}$args]
    set found [dict create]
    foreach line [split [dict get $result stdout] \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^tie_([a-z_0-9]+) = ([A-Za-z0-9_,]+)$} $line -> name net]} {
            error "[file tail $path] printed an unparsed line: $line"
        }
        dict set found $name $net
    }
    set problems [lsearch -all -inline -not [split [dict get $result stderr] \n] {}]
    foreach problem $problems {
        if {![string match "ties: error: *" $problem]} {
            error "[file tail $path] printed an unparsed error: $problem"
        }
    }
    if {([dict get $result status] == 0) != ([llength $problems] == 0)} {
        error "[file tail $path] exited with [dict get $result status] and printed [llength $problems] errors"
    }
    return [list [dict get $result status] $found $problems]
}

# Ties of a copy of the built lsup_x1 edited by the helper, with the tie names of the errors
proc edited {case args} {
    set target [file join $::work $case.gds]
    set made [run $::python $::editor $::built $target {*}$args]
    if {[dict get $made status] != 0} {
        error "$case could not be made: [dict get $made stderr]"
    }
    lassign [ties $target --cell lsup_x1] status found problems
    set named {}
    foreach problem $problems {
        if {[regexp {^ties: error: ([a-z_0-9]+ (missing|on the wrong net)|cell \S+ has no \S+ label)} $problem -> what]} {
            lappend named $what
        } else {
            lappend named $problem
        }
    }
    return [list $status $found $named]
}

proc failure {path args} {
    lassign [ties $path {*}$args] status found problems
    if {$status == 0} {
        error "$path passed although it must fail"
    }
    if {[dict size $found] > 0} {
        error "$path printed ties although it could not be read: $found"
    }
    return $problems
}

# BUILT CELLS
set makefile [open [file join $root Makefile]]
set cells {}
regexp -line {^CELLS\s*:?=\s*(.*)$} [read $makefile] -> cells
close $makefile

test cells-listed {the Makefile lists the cells} -body {
    expr {[llength $cells] > 0}
} -result 1

foreach cell $cells {
    set path [file join $root build gds $cell.gds]
    if {![file exists $path]} {
        test built-$cell-gds "$cell has a built GDS" -body {
            error "$path is missing; run make layouts"
        }
        continue
    }

    if {[catch {ties $path --cell $cell} report]} {
        set report [list error {} [list $report]]
    }
    lassign $report status found problems
    test built-$cell-passes "$cell passes the tie check" -body {
        list $status $problems
    } -result {0 {}}

    foreach tie {bottom_rail top_rail band island} net {VSS VSS VDD VDDH} {
        test built-$cell-[string map {_ -} $tie] "$cell has its $tie tie on $net" -body {
            expr {[dict exists $found $tie] ? [dict get $found $tie] : "not reported"}
        } -result $net
    }
}

# EDITED COPIES
# Each case edits the built lsup_x1 at coordinates of its present layout, and the
# helper fails when a window holds nothing to edit, so a moved tie stops these cases
# instead of letting them pass unedited.
set built [file join $root build gds lsup_x1.gds]
if {![file exists $built]} {
    puts stderr "ties.test: $built is missing; run make layouts"
    cleanupTests
    file delete -force $work
    exit 1
}

set bottom_window {-0.5 -0.25 13.0 0.25}
set top_window {-0.5 7.31 13.0 7.81}
set band_window {-0.1 3.60 2.02 3.96}
set island_lower {7.80 2.95 8.22 3.42}
set island_upper {7.80 4.14 8.22 4.61}
set all_clean {bottom_rail VSS top_rail VSS band VDD island VDDH}

test unedited-copy {a copy written by the helper passes} -body {
    edited unedited
} -result [list 0 $all_clean {}]

test bottom-rail-missing {no bottom rail tie while the top one stays fails and names the bottom} -body {
    edited bottom_missing --cut Activ,pSD,Cont {*}$bottom_window
} -result {1 {bottom_rail none top_rail VSS band VDD island VDDH} {{bottom_rail missing}}}

test top-rail-missing {no top rail tie while the bottom one stays fails and names the top} -body {
    edited top_missing --cut Activ,pSD,Cont {*}$top_window
} -result {1 {bottom_rail VSS top_rail none band VDD island VDDH} {{top_rail missing}}}

test both-rails-missing {no rail tie at all fails and names both} -body {
    edited rails_missing --cut Activ,pSD,Cont {*}$bottom_window --cut Activ,pSD,Cont {*}$top_window
} -result {1 {bottom_rail none top_rail none band VDD island VDDH} {{bottom_rail missing} {top_rail missing}}}

test bottom-rail-uncontacted {bottom rail diffusion without its contacts is no tie} -body {
    edited bottom_uncontacted --cut Cont {*}$bottom_window
} -result {1 {bottom_rail none top_rail VSS band VDD island VDDH} {{bottom_rail missing}}}

test bottom-rail-one-contact {one contact left on the bottom rail still ties it} -body {
    edited bottom_one_contact --cut Cont 0.40 -0.25 13.0 0.25
} -result [list 0 $all_clean {}]

test band-missing {the band without its tie fails and names the band} -body {
    edited band_missing --cut Activ,Cont {*}$band_window
} -result {1 {bottom_rail VSS top_rail VSS band none island VDDH} {{band missing}}}

test island-missing {the island without its two ties fails and names the island} -body {
    edited island_missing --cut Activ,Cont {*}$island_lower --cut Activ,Cont {*}$island_upper
} -result {1 {bottom_rail VSS top_rail VSS band VDD island none} {{island missing}}}

test island-one-tie {the island keeps its lower tie alone and passes} -body {
    edited island_one_tie --cut Activ,Cont {*}$island_upper
} -result [list 0 $all_clean {}]

test no-thick-oxide {without ThickGateOx the island counts as a second band on the wrong net and no island remains} -body {
    edited no_thick_oxide --cut ThickGateOx -1 -1 14 9
} -result {1 {bottom_rail VSS top_rail VSS band_1 VDD band_2 VDDH island none} {{band_2 on the wrong net} {island missing}}}

# WRONG NETS
test band-on-vddh {the band's tie on a net labelled VDDH fails} -body {
    edited band_on_vddh --relabel VDD VDDH
} -result {1 {bottom_rail VSS top_rail VSS band VDDH island VDDH} {{cell lsup_x1 has no VDD label} {band on the wrong net}}}

test vdd-joined-to-vddh {Metal2 from the lower VDDH strap with a Via1 onto the VDD rail puts the band and the lower island tie on both nets, while the upper island tie stays on VDDH} -body {
    edited vdd_joined_to_vddh --add Metal2 8.17 2.90 8.36 3.875 --add Via1 8.17 3.685 8.36 3.875
} -result {1 {bottom_rail VSS top_rail VSS band VDD,VDDH island VDD,VDDH,VDDH} {{band on the wrong net} {island on the wrong net}}}

test bottom-rail-off-vss {the bottom rail's tie on an unlabelled net fails while the top one is on VSS} -body {
    edited bottom_off_vss --relabel-at VSS - 0
} -result {1 {bottom_rail unlabelled top_rail VSS band VDD island VDDH} {{bottom_rail on the wrong net}}}

test top-rail-off-vss {the top rail's tie on an unlabelled net fails while the bottom one is on VSS} -body {
    edited top_off_vss --relabel-at VSS - 7.56
} -result {1 {bottom_rail VSS top_rail unlabelled band VDD island VDDH} {{top_rail on the wrong net}}}

test rail-on-vdd {a rail tie on a net labelled VDD fails} -body {
    edited rail_on_vdd --relabel-at VSS VDD 7.56
} -result {1 {bottom_rail VSS top_rail VDD band VDD island VDDH} {{top_rail on the wrong net}}}

# RAIL LIMITS
# Contacts 0.16 um tall under a rail 0.44 um wide leave 0.14 um of travel.
test bottom-rail-just-inside {the bottom tie 0.14 um up keeps its contacts within the rail} -body {
    edited bottom_inside --move Activ,pSD,Cont 0.14 {*}$bottom_window
} -result [list 0 $all_clean {}]

test bottom-rail-just-outside {the bottom tie 0.145 um up has its contacts past the rail} -body {
    edited bottom_outside --move Activ,pSD,Cont 0.145 {*}$bottom_window
} -result {1 {bottom_rail none top_rail VSS band VDD island VDDH} {{bottom_rail missing}}}

test top-rail-just-inside {the top tie 0.14 um down keeps its contacts within the rail} -body {
    edited top_inside --move Activ,pSD,Cont -0.14 {*}$top_window
} -result [list 0 $all_clean {}]

test top-rail-just-outside {the top tie 0.145 um down has its contacts past the rail} -body {
    edited top_outside --move Activ,pSD,Cont -0.145 {*}$top_window
} -result {1 {bottom_rail VSS top_rail none band VDD island VDDH} {{top_rail missing}}}

# LABELS AND INPUT
test vddh-label-absent {without the VDDH labels the island fails and the label is named} -body {
    edited vddh_absent --relabel VDDH -
} -result {1 {bottom_rail VSS top_rail VSS band VDD island unlabelled} {{cell lsup_x1 has no VDDH label} {island on the wrong net}}}

test vss-label-absent {without the VSS labels both rails fail} -body {
    edited vss_absent --relabel VSS -
} -result {1 {bottom_rail unlabelled top_rail unlabelled band VDD island VDDH} {{cell lsup_x1 has no VSS label} {bottom_rail on the wrong net} {top_rail on the wrong net}}}

test no-prbnd {a cell without prBnd fails} -body {
    set target [file join $work no_prbnd.gds]
    set made [run $python $editor $built $target --cut prBnd -1 -1 14 9]
    if {[dict get $made status] != 0} {
        error "no_prbnd could not be made: [dict get $made stderr]"
    }
    failure $target
} -result {{ties: error: cell lsup_x1 has no prBnd shape on 189/4}}

test missing-cell {a cell name absent from the GDS fails} -body {
    failure $built --cell lsup_x9
} -result {{ties: error: cell lsup_x9 not found in the layout}}

test missing-file {a missing GDS fails} -body {
    failure [file join $work absent.gds]
} -match glob -result {{ties: error: *absent.gds: no such file}}

test garbled-file {a text file named .gds fails} -body {
    set path [file join $work garbled.gds]
    set channel [open $path w]
    puts $channel "This is a text file, not a layout."
    close $channel
    failure $path
} -match glob -result {{ties: error: *garbled.gds: not a GDS stream*}}

test truncated-file {a GDS cut short fails} -body {
    set path [file join $work truncated.gds]
    set source [open $built rb]
    set data [read $source]
    close $source
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    failure $path
} -match glob -result {{ties: error: *truncated.gds: unreadable GDS*}}

test no-klayout-module {a Python without the klayout module fails clearly} -body {
    set result [run $python -I -S $script $built]
    list [dict get $result status] [dict get $result stdout] [dict get $result stderr]
} -match glob -result {1 {} {ties: error: the klayout module cannot be imported by *}}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed > 0}]
