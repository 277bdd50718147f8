set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top char runs.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tests/replay_spec.tcl SPEC_FOLDER SCRATCH \[BENCH ...\]"
    exit 2
}
lassign $argv spec scratch
set only [lrange $argv 2 end]

# ngspice finds the start-up file that signoff wrote beside the spec folder
set start [file join [file dirname [file normalize $spec]] spice]
if {![file readable [file join $start .spiceinit]]} {
    puts stderr "no .spiceinit in $start"
    exit 1
}
set env(SPICE_USERINIT_DIR) $start
set env(PDK) ihp-sg13g2

# Signoff exports a command bench's corner, and the header it wrote holds the
# same settings, so they are read back from there.
proc corner_settings {folder} {
    set header [runs::read_file [file join $folder header.spice]]
    set settings [dict create SIGNOFF_CORNER [lindex [split [file tail $folder] _] 0]]
    foreach {pattern name} {
        {\.lib \S+cornerMOSlv\.lib mos_(\S+)} SIGNOFF_PROCESS
        {\.temp (\S+)} SIGNOFF_TEMP
        {\.param vdd=(\S+)} SIGNOFF_VDD
        {\.param vddh=(\S+)} SIGNOFF_VDDH
        {\.option seed=(\S+)} SIGNOFF_SEED
    } {
        if {![regexp -line $pattern $header -> value]} {
            error "[file join $folder header.spice] gives no $name"
        }
        dict set settings $name $value
    }
    return $settings
}

# The replay must print what the recorded run printed
proc readings {path} {
    if {![file readable $path]} {
        return {}
    }
    regexp -all -inline -line {^(?:RESULT \S+ \S+|\S+ = \S+)$} [runs::read_file $path]
}

proc transients {folder} {
    set count 0
    foreach path [exec find $folder -name *.log] {
        incr count [regexp -all -line {^No\. of Data Rows : } [runs::read_file $path]]
    }
    return $count
}

# REPLAY
set benches [lsort [glob -nocomplain -types d -directory $spec *]]
if {[llength $benches] == 0} {
    puts stderr "no benches in $spec"
    exit 1
}
set failed 0
puts [format "%-34s %5s %12s %12s %10s" bench runs transients s_per_run s_total]
foreach bench $benches {
    set name [file tail $bench]
    if {[llength $only] > 0 && $name ni $only} {
        continue
    }
    set times {}
    set counts {}
    foreach point [lsort [glob -nocomplain -types d -directory $bench *]] {
        set copy [file join $scratch $name [file tail $point]]
        file delete -force $copy
        file mkdir [file dirname $copy]
        file copy $point $copy
        if {[file exists [file join $point run.sp]]} {
            set command [list sh -c "cd [list $copy] && exec ngspice -b run.sp > run.log 2>&1"]
        } elseif {[file exists [file join $point command.log.cmd]]} {
            if {![regexp {bash -e -o pipefail -c '(.*)'$} [string trim [runs::read_file [file join $point command.log.cmd]]] -> line]} {
                error "[file join $point command.log.cmd] holds no command"
            }
            set environment [list SIGNOFF_DIR=$copy SIGNOFF_HEADER=[file join $copy header.spice] SIGNOFF_NETLIST=[file join $copy cells.spice]]
            dict for {key value} [corner_settings $copy] {
                lappend environment $key=$value
            }
            set command [list env {*}$environment bash -e -o pipefail -c "cd [list $top] && $line > [list [file join $copy command.log]] 2>&1"]
        } else {
            continue
        }

        set log [file join $copy [expr {[file exists [file join $point run.sp]] ? "run.log" : "command.log"}]]
        set recorded [readings $log]
        set start [clock milliseconds]
        if {[catch {exec {*}$command} message]} {
            puts stderr "$name [file tail $point]: $message"
            incr failed
        } elseif {[readings $log] ne $recorded} {
            puts stderr "$name [file tail $point]: the replay printed other readings than the record"
            incr failed
        }
        lappend times [expr {([clock milliseconds] - $start) / 1000.0}]
        lappend counts [transients $copy]
    }
    if {[llength $times] == 0} {
        continue
    }
    set total [tcl::mathop::+ {*}$times]
    set counts [lsort -integer $counts]
    set range [expr {[lindex $counts 0] == [lindex $counts end] ? [lindex $counts 0] : "[lindex $counts 0]-[lindex $counts end]"}]
    puts [format "%-34s %5d %12s %12.2f %10.1f" $name [llength $times] $range [expr {$total / [llength $times]}] $total]
    flush stdout
}
exit [expr {$failed > 0}]
