package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

set netlist [file join $top build extracted lsup_x1.spice]
set bench_deck [file join $top benches lsup_x1_contention.cir]
set post_script [file join $top benches contention.tcl]
set corner ss
set temp -40
set vddh 3.6
set below 0.020

set root [file join $top build tests bench_contention_comparison-[pid]]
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

proc header {title vdd} {
    return [join [list "* $title" \
        [runs::model_lines $::corner] \
        ".temp $::temp" \
        ".param vdd=$vdd" \
        ".param vddh=$::vddh" \
        ".include $::netlist"] \n]
}

# SEARCH AS THE BENCH RUNS IT
proc reported {} {
    if {[info exists ::reported]} {
        return $::reported
    }
    prepare
    set lines [split [runs::read_file $::bench_deck] \n]
    set log [simulate search "[header search 1.08]\n[join [lrange $lines 1 end] \n]"]

    # Every RESULT name of the search is checked for errors, numbers and repeats.
    set names [regexp -all -inline -line {^RESULT\s+\S+} $log]
    runs::parse_log $log [lmap name $names {lindex $name 1}] search.cir

    set run [file join $::folder search]
    file mkdir $run
    runs::write_file [file join $run run.log] $log
    set ::env(SIGNOFF_DIR) $run
    set output [exec [info nameofexecutable] $::post_script 2>@1]
    if {![regexp {^lowest_vdd_v = ([0-9.]+)$} $output -> ::reported]} {
        error "post script printed '$output'"
    }
    return $::reported
}

# DIRECT TRANSIENT
# A is a plain PWL source here, not a copy of VDD, and Y is judged in Tcl, so
# neither the bench's input nor its judgement is reused.
proc direct {vdd} {
    prepare
    set level [format %.3f $vdd]
    set text [header "direct conversion at VDD $level V" $vdd]
    append text [string map [list @VDD@ $level @VDDH@ $::vddh] {
VDD vdd 0 @VDD@
VDDH vddh 0 @VDDH@
VA a 0 pwl(0 0 5n 0 5.02n @VDD@ 30n @VDD@ 30.02n 0 55n 0 55.02n @VDD@)
X0 a y0 vdd vddh 0 lsup_x1
X1 a y1 vdd vddh 0 lsup_x1
C0 y0 0 45f
C1 y1 0 45f
.ic v(x0.n1)=@VDDH@ v(x0.n2)=0 v(y0)=0 v(x1.n1)=0 v(x1.n2)=@VDDH@ v(y1)=@VDDH@
.control
tran 0.1n 76n
meas tran rail find v(vddh) at=1n
meas tran y0_1 find v(y0) at=25n
meas tran y0_2 find v(y0) at=50n
meas tran y0_3 find v(y0) at=75n
meas tran y1_1 find v(y1) at=25n
meas tran y1_2 find v(y1) at=50n
meas tran y1_3 find v(y1) at=75n
echo "RESULT rail $&rail"
echo "RESULT y0_1 $&y0_1"
echo "RESULT y0_2 $&y0_2"
echo "RESULT y0_3 $&y0_3"
echo "RESULT y1_1 $&y1_1"
echo "RESULT y1_2 $&y1_2"
echo "RESULT y1_3 $&y1_3"
quit
.endc
.end
}]
    set name [format direct_%04d [expr {round($vdd * 1000)}]]
    set names {rail y0_1 y0_2 y0_3 y1_1 y1_2 y1_3}
    return [runs::parse_log [simulate $name $text] $names $name.cir]
}

# Readings that miss, after edges 1 and 3 rising and edge 2 falling
proc missed {results} {
    set rail [dict get $results rail]
    if {abs($rail - $::vddh) > 1e-6} {
        error "VDDH reads $rail V"
    }
    set missed {}
    foreach copy {0 1} {
        foreach edge {1 2 3} {
            set y [dict get $results y${copy}_$edge]
            if {$edge == 2 ? $y > 0.1 * $rail : $y < 0.9 * $rail} {
                lappend missed y${copy}_$edge
            }
        }
    }
    return $missed
}

# COMPARISON
test comparison-search {the bench's search reports a VDD at ss, -40 C and VDDH 3.6 V} -body {
    set value [reported]
    expr {$value > 0.64 && $value <= 0.96}
} -result 1

test comparison-at {a transient of its own at the reported VDD converts} -body {
    missed [direct [reported]]
} -result {}

test comparison-below {a transient of its own 20 mV below the reported VDD does not convert} -body {
    expr {[llength [missed [direct [expr {[reported] - $below}]]]] > 0}
} -result 1

# The direct transient keeps 0.1 ns steps, where the bench's largest is 0.5 ns
test comparison-step-below {a transient of its own one grid step below the reported VDD does not convert} -body {
    expr {[llength [missed [direct [expr {[reported] - 0.010}]]]] > 0}
} -result 1

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $root
}
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
