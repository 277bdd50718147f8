package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
source [file join $top benches standby_enable_low.tcl]
source [file join $here helpers.tcl]

set netlist [file join $top build extracted lsup_en_x1.spice]
set reference [file join $top build extracted lsup_x1.spice]
set run [file join $top build bench_enable_comparisons-[pid]]
set point {corner tt temp 25 vdd 1.2 vddh 3.3}

# DECKS
proc header {title} {
    dict with ::point {}
    join [list $title \
        [runs::model_lines $corner] \
        ".temp $temp" \
        ".param vdd=$vdd vddh=$vddh"] \n
}

# A bench deck as signoff runs it, its own title line replaced by the header
proc bench_deck {name netlist} {
    set text [runs::read_file [file join $::top benches lsup_en_x1_$name.cir]]
    set body [join [lrange [split $text \n] 1 end] \n]
    return "[header "lsup_en_x1 $name bench"]\n.include $netlist\n$body"
}

proc result_names {deck} {
    lmap {line name} [regexp -all -inline -line {^echo "RESULT (\S+) } $deck] {set name}
}

proc task {name text} {
    runs::Single new [dict create deck $name.cir text $text names [result_names $text]]
}

# The clamp's operating point with VDD, A and EN at 0 V, seeded with the state
# that the clamp must overturn
set clamp_op {
VDD vdd 0 0
VDDH vddh 0 {vddh}
XCLAMP 0 0 y vdd vddh 0 lsup_en_x1
.nodeset v(xclamp.n1)=0 v(xclamp.n2)={vddh} v(y)={vddh}

.control
op
let y_op = v(y)
let n1_op = v(xclamp.n1)
echo "RESULT y_op $&y_op"
echo "RESULT n1_op $&n1_op"
quit
.endc
.end
}

# EN low with VDD up and A held, seeded with Y low
set quiescent_op {
VDD_HIGH vdd_high 0 {vdd}
VDDH_HIGH vddh_high 0 {vddh}
VA_HIGH a_high 0 {vdd}
XHIGH a_high 0 y_high vdd_high vddh_high 0 lsup_en_x1
VDD_LOW vdd_low 0 {vdd}
VDDH_LOW vddh_low 0 {vddh}
VA_LOW a_low 0 0
XLOW a_low 0 y_low vdd_low vddh_low 0 lsup_en_x1
.nodeset v(xhigh.n1)={vddh} v(xhigh.n2)=0 v(y_high)=0 v(xlow.n1)={vddh} v(xlow.n2)=0 v(y_low)=0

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

# The enable-low standby deck's copies at VDD 0 V, seeded with the end state
# of its transient
proc standby_op {nodeset} {
    set lines [list [header "lsup_en_x1 enable-low standby operating point"] \
        ".include $::netlist" ".include $::reference" \
        ".option gmin=1e-15 abstol=1e-15" \
        "VDD vdd 0 0" "VEN en 0 0"]
    foreach {name a cell} {en_high 0 lsup_en_x1 en_low 0 lsup_en_x1 high 0 lsup_x1 low 0 lsup_x1} {
        set upper [string toupper $name]
        lappend lines "VDDH_$upper vddh_$name 0 {vddh}"
        if {$cell eq "lsup_x1"} {
            lappend lines "X$upper $a y_$name vdd vddh_$name 0 $cell"
        } else {
            lappend lines "X$upper $a en y_$name vdd vddh_$name 0 $cell"
        }
    }
    lappend lines ".nodeset $nodeset" "" ".control" "op"
    foreach name {en_high en_low high low} {
        lappend lines "let i_${name}_op = -i(VDDH_[string toupper $name])" "echo \"RESULT i_${name}_op \$&i_${name}_op\""
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

# The clamp removed, as the planted fault removes it: the sg13_hv_pmos from
# VDDH to N1 whose gate is EN
proc unclamped {netlist} {
    set kept {}
    set removed 0
    foreach line [runs::logical_lines [runs::read_file $netlist]] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lsearch -exact $words sg13_hv_pmos] >= 0 && [lindex $words 2] eq "en"
                && [lsort [lrange $words 1 3 ]] eq [lsort {n1 en vddh}]} {
            incr removed
            continue
        }
        lappend kept $line
    }
    if {$removed == 0} {
        error "found no clamp in $netlist"
    }
    return "[join $kept \n]\n"
}

# RUNS
proc simulate {} {
    variable ::results
    if {[info exists results]} {
        return $results
    }
    require_simulation $::netlist
    require_simulation $::reference
    set folders [runs::prepare_workers $::run 2]
    set fault [file join $::run lsup_en_x1_clamp_floating.spice]
    runs::write_file $fault [unclamped $::netlist]

    set standby [enable_low::deck lsup_en_x1 [file join $::run header.spice] $::netlist $::reference]
    runs::write_file [file join $::run header.spice] "[header "* header"]\n"
    set tasks [dict create \
        clamp [task clamp [bench_deck clamp $::netlist]] \
        clamp_op [task clamp_op "[header "lsup_en_x1 clamp operating point"]\n.include $::netlist\n$::clamp_op"] \
        clamp_fault [task clamp_fault [bench_deck clamp $fault]] \
        quiescent [task quiescent [bench_deck quiescent_enable_low $::netlist]] \
        quiescent_op [task quiescent_op "[header "lsup_en_x1 quiescent operating point"]\n.include $::netlist\n$::quiescent_op"] \
        standby [runs::Single new [dict create deck standby.cir text $standby names [enable_low::names lsup_en_x1]]]]
    runs::run_pool [dict values $tasks] $folders [dict size $tasks]
    dict for {name task} $tasks {
        dict set found $name [$task results]
    }

    # Seeded with the standby transient's state at 3 s
    set transient [dict get $found standby]
    set nodeset {}
    foreach {copy nodes} {en_high {n1 n2 f1 f2} en_low {n1 n2 f1 f2} high {n1 n2} low {n1 n2}} {
        foreach node $nodes {
            lappend nodeset "v(x$copy.$node)=[dict get $transient ${node}_${copy}_3s]"
        }
        lappend nodeset "v(y_$copy)=[dict get $transient y_${copy}_3s]"
    }
    set task [task standby_op [standby_op [join $nodeset " "]]]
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

proc compare {name first second share {floor 0}} {
    set difference [expr {abs($first - $second)}]
    if {$difference <= $share * max(abs($first), abs($second)) || $difference <= $floor} {
        return "$name agrees"
    }
    return "$name: $first against $second"
}

# CLAMP
# By hand, with EN low the clamp holds N1 at VDDH, so the output NMOS is on and
# Y sits at VSS but for the output PMOS's leakage through it, microvolts.
test clamp-hand {the clamp reading is under a thousandth of VDDH, as the clamp holding N1 at VDDH gives} -body {
    simulate
    set share [dict get [post clamp.tcl clamp] clamp_share]
    expr {$share < 1e-3 ? "under 0.001" : "$share"}
} -result {under 0.001}

test clamp-against-op {Y 1 us after VDD falls against the operating point with VDD off, seeded with Y high} -body {
    set results [simulate]
    set op [dict get $results clamp_op]
    list [expr {abs([dict get $results clamp y_vdd_off] - [dict get $op y_op]) < 1e-3 ? "Y agrees within 1 mV" : "Y: [dict get $results clamp y_vdd_off] against [dict get $op y_op]"}] \
        [expr {[dict get $op n1_op] > 0.99 * 3.3 ? "N1 at VDDH" : "N1 at [dict get $op n1_op]"}]
} -result {{Y agrees within 1 mV} {N1 at VDDH}}

test clamp-fault {the row catches the clamp removed, whose Y stays high} -body {
    simulate
    set share [dict get [post clamp.tcl clamp_fault] clamp_share]
    expr {$share > 0.9 ? "above 0.9" : "only $share"}
} -result {above 0.9}

# QUIESCENT CURRENT WITH EN LOW
# At 100 us the VDDH current still carries a few pA that charge the node
# between MN1 and its footer, which creeps up for some 10 ms. So the currents
# agree within 10% or within 1 nA, the post script's own settling floor and a
# thousandth of the limit, and Y must agree within 1 mV, which a deck with EN
# left high would miss by VDDH with A high.
test quiescent-against-op {the transient's currents and Y with EN low against an operating point} -body {
    set results [simulate]
    set transient [dict get $results quiescent]
    set op [dict get $results quiescent_op]
    set verdicts {}
    foreach state {high low} {
        foreach supply {vdd vddh} {
            lappend verdicts [compare ${supply}_$state \
                [dict get $transient ${supply}_${state}_100u] [dict get $op ${supply}_${state}_op] 0.1 1e-9]
        }
        lappend verdicts [compare y_a_$state [dict get $transient y_a_$state] [dict get $op y_a_${state}_op] 0 1e-3]
    }
    set verdicts
} -result {{vdd_high agrees} {vddh_high agrees} {y_a_high agrees} {vdd_low agrees} {vddh_low agrees} {y_a_low agrees}}

# STANDBY WITH EN LOW
test standby-against-op {each copy's current at 3 s against an operating point seeded with its state} -body {
    set results [simulate]
    set transient [dict get $results standby]
    set op [dict get $results standby_op]
    lmap name {en_high en_low high low} {
        compare i_$name [dict get $transient i_${name}_3s] [dict get $op i_${name}_op] 0.1
    }
} -result {{i_en_high agrees} {i_en_low agrees} {i_high agrees} {i_low agrees}}

test standby-ratio {the script's ratio against the ratio of the operating point's currents} -body {
    set results [simulate]
    set op [dict get $results standby_op]
    set figures [enable_low::figures lsup_en_x1 [dict get $results standby]]
    set expected [expr {max([dict get $op i_en_high_op], [dict get $op i_en_low_op])
        / min([dict get $op i_high_op], [dict get $op i_low_op])}]
    compare ratio [dict get $figures ratio] $expected 0.1
} -result {ratio agrees}

# MISSING INPUTS
test missing-clamp {a netlist without the clamp cannot be faulted} -body {
    file mkdir $run
    set copy [file join $run no_clamp.spice]
    runs::write_file $copy [unclamped $netlist]
    unclamped $copy
} -returnCodes error -match glob -result {found no clamp in */no_clamp.spice}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $run
}
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
