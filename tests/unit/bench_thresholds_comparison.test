package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

set netlist [file join $top build extracted lsdn_x1.spice]
set bench_deck [file join $top benches lsdn_x1_thresholds.cir]
set post_script [file join $top benches thresholds.tcl]
set point {corner tt temp 25 vdd 1.2 vddh 3.3}
set step_mv 1

# The ramp and the sweep agreed within 1 mV at tt, and the tolerance is 5 mV. A
# factor of 2 moves a figure by about 0.7 V, and the two directions lie about
# 60 mV apart at each level, so a swap of the directions shows too. The second
# case checks that they do.
set tolerance 0.005

set root [file join $top build tests bench_thresholds_comparison-[pid]]
set folder ""

# Every test needs the extracted cell, the kit and ngspice, and fails without them.
proc prepare {} {
    if {$::folder ne ""} {
        return
    }
    require_simulation $::netlist
    file delete -force $::root
    set ::folder [lindex [runs::prepare_workers $::root 1] 0]
    set ::env(PDK) ihp-sg13g2
}

proc simulate {name text} {
    set deck [file join $::folder $name.cir]
    runs::write_file $deck $text
    set here [pwd]
    cd $::folder
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} log]
    cd $here
    runs::write_file [file join $::folder $name.log] $log
    if {$status} {
        error "deck $deck: ngspice failed: [string range $log end-300 end]"
    }
    return $log
}

proc header {title} {
    dict with ::point {}
    join [list "* $title" \
        [runs::model_lines $corner] \
        ".temp $temp" \
        ".param vdd=$vdd vddh=$vddh" \
        ".include $::netlist"] \n
}

# RAMP AS THE BENCH RUNS IT
proc reported {} {
    if {[info exists ::reported]} {
        return $::reported
    }
    prepare
    set lines [split [runs::read_file $::bench_deck] \n]
    set log [simulate ramp "[header ramp]\n[join [lrange $lines 1 end] \n]"]
    set run [file join $::folder ramp]
    file mkdir $run
    runs::write_file [file join $run run.log] $log
    set output [exec env SIGNOFF_DIR=$run [info nameofexecutable] $::post_script 2>@1]
    set ::reported {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+)_v = (\S+)$} $output] {
        dict set ::reported $name $value
    }
    if {[dict size $::reported] != 6} {
        error "post script printed '$output'"
    }
    return $::reported
}

# DC SWEEP
# Each direction is its own sweep, which starts from its own operating point
# and carries each step's solution to the next, so the latch keeps its branch.
# Y is read from wrdata files and its crossings found here in Tcl, so neither
# the bench's measures nor its script are reused.
proc sweep {} {
    if {[info exists ::sweep]} {
        return $::sweep
    }
    prepare
    dict with ::point {}
    set step [expr {$::step_mv / 1000.0}]
    set text "[header "dc sweep of A both ways"]\n"
    append text [string map [list @VDDH@ $vddh @STEP@ $step] {
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VA a 0 0
X1 a y vdd vddh 0 lsdn_x1
.control
dc VA 0 @VDDH@ @STEP@
wrdata up.txt v(y)
dc VA @VDDH@ 0 -@STEP@
wrdata down.txt v(y)
quit
.endc
.end
}]
    simulate sweep $text
    set ::sweep {}
    foreach direction {up down} {
        set points {}
        foreach line [split [string trim [runs::read_file [file join $::folder $direction.txt]]] \n] {
            lassign [regexp -all -inline {\S+} $line] a y
            if {![runs::number $a] || ![runs::number $y]} {
                error "$direction.txt: unread line '$line'"
            }
            lappend points [list $a $y]
        }
        if {[llength $points] < 1000} {
            error "$direction.txt holds [llength $points] points"
        }
        dict set ::sweep $direction $points
    }
    return $::sweep
}

# A where Y crosses level in the given sense, the first or last time in the
# order of the sweep, interpolated between the two steps around it
proc crossing {points level sense which} {
    set found {}
    foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
        lassign $before a0 y0
        lassign $after a1 y1
        if {$sense eq "up" ? ($y0 < $level && $y1 >= $level) : ($y0 > $level && $y1 <= $level)} {
            lappend found [expr {$a0 + ($a1 - $a0) * ($level - $y0) / ($y1 - $y0)}]
        }
    }
    if {[llength $found] == 0} {
        error "Y never crosses $level V $sense"
    }
    return [lindex $found [expr {$which eq "first" ? 0 : "end"}]]
}

proc swept {} {
    set sweep [sweep]
    set vdd [dict get $::point vdd]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set figures [dict create \
        zero_rising [crossing [dict get $sweep up] $low up first] \
        one_rising [crossing [dict get $sweep up] $high up last] \
        one_falling [crossing [dict get $sweep down] $high down first] \
        zero_falling [crossing [dict get $sweep down] $low down last]]
    dict set figures read_zero [expr {min([dict get $figures zero_rising], [dict get $figures zero_falling])}]
    dict set figures read_one [expr {max([dict get $figures one_rising], [dict get $figures one_falling])}]
    return $figures
}

# COMPARISON
test comparison-figures {the ramp's crossings and figures against the DC sweep's, within 5 mV} -body {
    set reported [reported]
    set swept [swept]
    set misses {}
    foreach name {zero_rising one_rising one_falling zero_falling read_zero read_one} {
        set difference [expr {[dict get $reported $name] - [dict get $swept $name]}]
        if {abs($difference) > $tolerance} {
            lappend misses [format "%s %.4f V on the ramp, %.4f V swept" $name [dict get $reported $name] [dict get $swept $name]]
        }
    }
    set misses
} -result {}

test comparison-directions {the DC sweep's two directions lie further apart than the tolerance at both levels} -body {
    set swept [swept]
    lmap level {zero one} {
        set apart [expr {abs([dict get $swept ${level}_rising] - [dict get $swept ${level}_falling])}]
        expr {$apart > 2 * $tolerance ? "$level apart" : [format "%s only %.4f V apart" $level $apart]}
    }
} -result {{zero apart} {one apart}}

test comparison-crossing {the crossing finder on a made-up sweep, first and last, up and down} -body {
    set points {{0.0 0.0} {1.0 0.2} {2.0 0.0} {3.0 0.4} {4.0 1.0}}
    list [crossing $points 0.1 up first] [crossing $points 0.1 up last] [crossing $points 0.1 down first] \
        [crossing [lreverse $points] 0.5 down first]
} -result {0.5 2.25 1.5 3.1666666666666665}

test comparison-no-crossing {a sweep where Y never crosses the level} -body {
    crossing {{0.0 0.0} {1.0 0.05}} 0.1 up first
} -returnCodes error -result {Y never crosses 0.1 V up}

# MISSING INPUTS
test missing-netlist {a missing extracted netlist stops the comparison} -body {
    require_simulation [file join $root no_such_netlist.spice]
} -returnCodes error -match glob -result {no extracted netlist at */no_such_netlist.spice, which `make extracted` builds}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $root
}
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
