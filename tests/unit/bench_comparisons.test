package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

set netlist [file join $top build extracted lsup_x1.spice]
set run [file join $top build bench_comparisons-[pid]]
set point {corner tt temp 25 vdd 1.2 vddh 3.3}


# DECKS
proc header {title netlist} {
    dict with ::point {}
    join [list $title \
        [runs::model_lines $corner] \
        ".temp $temp" \
        ".param vdd=$vdd vddh=$vddh" \
        ".include $netlist"] \n
}

# A bench deck as signoff runs it, its own title line replaced by the header
proc bench_deck {name netlist} {
    set text [runs::read_file [file join $::top benches lsup_x1_$name.cir]]
    set body [join [lrange [split $text \n] 1 end] \n]
    return "[header "lsup_x1 $name bench" $netlist]\n$body"
}

proc result_names {deck} {
    lmap {line name} [regexp -all -inline -line {^echo "RESULT (\S+) } $deck] {set name}
}

proc task {name text} {
    runs::Single new [dict create deck $name.cir text $text names [result_names $text]]
}

# A has sources of its own, as in the bench, because the 20 pA that the input's
# gates leak at tt and 25 C would otherwise be read as VDD current.
set quiescent_op {
* A HIGH
VDD_HIGH vdd_high 0 {vdd}
VDDH_HIGH vddh_high 0 {vddh}
VA_HIGH a_high 0 {vdd}
XHIGH a_high y_high vdd_high vddh_high 0 lsup_x1

* A LOW
VDD_LOW vdd_low 0 {vdd}
VDDH_LOW vddh_low 0 {vddh}
VA_LOW a_low 0 0
XLOW a_low y_low vdd_low vddh_low 0 lsup_x1

.control
op
let vdd_high_op = -i(VDD_HIGH)
let vddh_high_op = -i(VDDH_HIGH)
let vdd_low_op = -i(VDD_LOW)
let vddh_low_op = -i(VDDH_LOW)
let y_a_high_op = v(y_high)
let y_a_low_op = v(y_low)
echo "RESULT vdd_high_op $&vdd_high_op"
echo "RESULT vddh_high_op $&vddh_high_op"
echo "RESULT vdd_low_op $&vdd_low_op"
echo "RESULT vddh_low_op $&vddh_low_op"
echo "RESULT y_a_high_op $&y_a_high_op"
echo "RESULT y_a_low_op $&y_a_low_op"
quit
.endc
.end
}

set standby_op {
.option gmin=1e-15 abstol=1e-15

VDD vdd 0 0
VDDH_HIGH vddh_high 0 {vddh}
VDDH_LOW vddh_low 0 {vddh}
EA_HIGH a_high 0 vdd 0 1
XHIGH a_high y_high vdd vddh_high 0 lsup_x1
XLOW 0 y_low vdd vddh_low 0 lsup_x1
.nodeset @NODESET@

.control
op
let i_high_op = -i(VDDH_HIGH)
let i_low_op = -i(VDDH_LOW)
let n1_high_op = v(xhigh.n1)
let n2_high_op = v(xhigh.n2)
let n1_low_op = v(xlow.n1)
let n2_low_op = v(xlow.n2)
echo "RESULT i_high_op $&i_high_op"
echo "RESULT i_low_op $&i_low_op"
echo "RESULT n1_high_op $&n1_high_op"
echo "RESULT n2_high_op $&n2_high_op"
echo "RESULT n1_low_op $&n1_low_op"
echo "RESULT n2_low_op $&n2_low_op"
quit
.endc
.end
}

# The gates of the two 0.3 um loads swapped, which leaves both diode-connected
proc swapped {netlist} {
    set text [runs::read_file $netlist]
    set count 0
    foreach {gate drain} {n2 n1 n1 n2} {
        incr count [regsub -line "^(X\\S+ VDDH) $gate $drain (VDDH sg13_hv_pmos .* w=0\\.3u .*)\$" $text "\\1 $drain $drain \\2" text]
    }
    if {$count != 2} {
        error "found $count of the two 0.3 um loads in $netlist"
    }
    return $text
}

# RUNS
# The transients and the quiescent operating point run first, then the standby
# operating point seeded from the standby transient's end state.
proc simulate {} {
    variable ::results
    if {[info exists results]} {
        return $results
    }
    require_simulation $::netlist
    set folders [runs::prepare_workers $::run 2]
    set fault [file join $::run lsup_x1_pmos_gates_swapped.spice]
    runs::write_file $fault [swapped $::netlist]

    set tasks [dict create \
        quiescent [task quiescent [bench_deck quiescent $::netlist]] \
        quiescent_op [task quiescent_op "[header "lsup_x1 quiescent operating point" $::netlist]\n$::quiescent_op"] \
        quiescent_fault [task quiescent_fault [bench_deck quiescent $fault]] \
        standby [task standby [bench_deck standby $::netlist]]]
    runs::run_pool [dict values $tasks] $folders [dict size $tasks]
    dict for {name task} $tasks {
        dict set found $name [$task results]
    }

    set nodeset {}
    set standby [dict get $found standby]
    foreach {node name} {
        xhigh.n1 n1_high_10m xhigh.n2 n2_high_10m xhigh.a_b a_b_high_10m y_high y_high_10m
        xlow.n1 n1_low_10m xlow.n2 n2_low_10m xlow.a_b a_b_low_10m y_low y_low_10m
    } {
        lappend nodeset "v($node)=[dict get $standby $name]"
    }
    set text [runs::fill "[header "lsup_x1 standby operating point" $::netlist]\n$::standby_op" \
        [list @NODESET@ [join $nodeset " "]]]
    set task [task standby_op $text]
    runs::run_pool [list $task] $folders 1
    dict set found standby_op [$task results]
    set results $found
    return $results
}

# Runs a post script on a run's log and returns its figures
proc post {script name} {
    set folder [file join $::run post_$name]
    file mkdir $folder
    foreach worker {worker1 worker2} {
        set log [file join $::run $worker $name.log]
        if {[file exists $log]} {
            file copy -force $log [file join $folder run.log]
        }
    }
    set output [exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $::top benches $script]]
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# Two readings of one figure, which must agree within a share of the larger
proc compare {name first second share} {
    if {abs($first - $second) <= $share * max(abs($first), abs($second))} {
        return "$name agrees"
    }
    return "$name: $first against $second"
}

# QUIESCENT CURRENT
test quiescent-against-op {the transient's settled currents against a DC operating point with A held} -body {
    set results [simulate]
    set transient [dict get $results quiescent]
    set op [dict get $results quiescent_op]
    set verdicts {}
    foreach state {high low} {
        foreach supply {vdd vddh} {
            lappend verdicts [compare ${supply}_$state \
                [dict get $transient ${supply}_${state}_100u] [dict get $op ${supply}_${state}_op] 0.1]
        }
    }
    lappend verdicts [compare y_a_high [dict get $transient y_a_high] [dict get $op y_a_high_op] 0.01]
    set verdicts
} -result {{vdd_high agrees} {vddh_high agrees} {vdd_low agrees} {vddh_low agrees} {y_a_high agrees}}

test quiescent-figure {the post script's figure is the greatest magnitude of the operating point} -body {
    set op [dict get [simulate] quiescent_op]
    set greatest 0.0
    foreach name {vdd_high_op vddh_high_op vdd_low_op vddh_low_op} {
        set greatest [expr {max($greatest, abs([dict get $op $name]) * 1e6)}]
    }
    compare quiescent_ua [dict get [post quiescent.tcl quiescent] quiescent_ua] $greatest 0.1
} -result {quiescent_ua agrees}

test quiescent-fault {the row catches the loads' gates swapped, which draw tens of uA} -body {
    simulate
    set figure [dict get [post quiescent.tcl quiescent_fault] quiescent_ua]
    expr {$figure > 10.0 ? "above 10 uA" : "only $figure uA"}
} -result {above 10 uA}

# STANDBY LEAKAGE
test standby-against-op {the transient's settled VDDH currents against an operating point seeded with its end state} -body {
    set results [simulate]
    set transient [dict get $results standby]
    set op [dict get $results standby_op]
    set verdicts {}
    foreach state {high low} {
        lappend verdicts [compare i_$state [dict get $transient i_${state}_10m] [dict get $op i_${state}_op] 0.1]
    }
    set verdicts
} -result {{i_high agrees} {i_low agrees}}

test standby-op-state {the seeded operating point keeps the transient's latch nodes within 10 mV} -body {
    set results [simulate]
    set transient [dict get $results standby]
    set op [dict get $results standby_op]
    set moved {}
    foreach name {n1_high n2_high n1_low n2_low} {
        set difference [expr {abs([dict get $transient ${name}_10m] - [dict get $op ${name}_op])}]
        if {$difference > 0.01} {
            lappend moved "$name by $difference V"
        }
    }
    set moved
} -result {}

test standby-figures {the post script reports each state from its own copy} -body {
    set op [dict get [simulate] standby_op]
    set figures [post standby.tcl standby]
    list [compare a_high_pa [dict get $figures a_high_pa] [expr {[dict get $op i_high_op] * 1e12}] 0.1] \
        [compare a_low_pa [dict get $figures a_low_pa] [expr {[dict get $op i_low_op] * 1e12}] 0.1]
} -result {{a_high_pa agrees} {a_low_pa agrees}}

# MISSING INPUTS
test missing-netlist {a missing extracted netlist stops the comparison} -body {
    require_simulation [file join $run no_such_netlist.spice]
} -returnCodes error -match glob -result {no extracted netlist at */no_such_netlist.spice, which `make extracted` builds}

test missing-ngspice {ngspice missing from the path stops the comparison} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $run no_such_folder]
} -body {
    require_simulation $netlist
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -result {ngspice is not on the path}

test missing-loads {a netlist without the two loads cannot be faulted} -body {
    set text [string map {" w=0.3u l=0.6u" " w=0.31u l=0.6u"} [runs::read_file $netlist]]
    set copy [file join $run other_loads.spice]
    file mkdir $run
    runs::write_file $copy $text
    swapped $copy
} -returnCodes error -match glob -result {found 0 of the two 0.3 um loads in */other_loads.spice}

# Keep the run folder only when something failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $run
}
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
