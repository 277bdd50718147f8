package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

set corner fs
set temp 125
set vdd 1.08
set vddh 3.0
set cell lsdn_x1

set root [file join $top build tests bench_swing_comparison-[pid]]
set folder ""

# Every test needs the extracted cells, the kit and ngspice, and fails without them.
proc prepare {} {
    if {$::folder ne ""} {
        return
    }
    require_simulation [file join $::top build extracted $::cell.spice]
    file delete -force $::root
    set ::folder [lindex [runs::prepare_workers $::root 1] 0]
    set ::env(PDK) ihp-sg13g2
}

# The bench's deck at the corner, with its transient line replaced when a
# replacement is given
proc readings {cell {transient ""}} {
    prepare
    set lines [split [runs::read_file [file join $::top benches ${cell}_swing.cir]] \n]
    set body [join [lrange $lines 1 end] \n]
    if {$transient ne "" && [regsub -line {^tran .*$} $body $transient body] != 1} {
        error "the swing deck of $cell has no single tran line"
    }
    set text [join [list "* $cell swing, $transient" \
        [runs::model_lines $::corner] \
        ".temp $::temp" \
        ".param vdd=$::vdd" \
        ".param vddh=$::vddh" \
        ".include [file join $::top build extracted $cell.spice]" \
        $body] \n]
    set name [expr {$transient eq "" ? "${cell}_bench" : "${cell}_reference"}]
    runs::write_file [file join $::folder $name.cir] $text
    set here [pwd]
    cd $::folder
    set status [catch {exec ngspice -b $name.cir 2>@1} log]
    cd $here
    runs::write_file [file join $::folder $name.log] $log
    if {$status} {
        error "deck $name.cir: ngspice failed: [string range $log end-300 end]"
    }
    set names rail
    foreach load {10 45 90} {
        lappend names y${load}_high y${load}_low
    }
    runs::parse_log $log $names $name.cir
}

# Highs that differ as printed, and lows more than 1 uV apart
proc moved {cell} {
    set bench [readings $cell]
    set reference [readings $cell "tran 10p 35n"]
    set moved {}
    dict for {name value} $reference {
        set found [dict get $bench $name]
        if {[string match *_low $name] ? abs($found - $value) > 1e-6 : $found != $value} {
            lappend moved $name $value $found
        }
    }
    return $moved
}

# COMPARISON
# lsdn_x1 at fs, 125 C and VDDH 3.0 V is where larger steps moved V_OH most.
test comparison-steps {lsdn_x1's levels with the deck's 20 ps steps as with 10 ps steps} -body {
    moved $cell
} -result {}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $root
}
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
