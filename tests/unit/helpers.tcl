# SIMULATION INPUTS
# A test that simulates the extracted cell fails without it or without ngspice.
proc require_simulation {netlist} {
    if {![file readable $netlist]} {
        error "no extracted netlist at $netlist, which `make extracted` builds"
    }
    require_ngspice
    runs::kit_paths
}

proc require_ngspice {} {
    # The path is searched each time, because auto_execok keeps what it found.
    set found 0
    foreach folder [split $::env(PATH) :] {
        if {$folder ne "" && [file executable [file join $folder ngspice]]} {
            set found 1
        }
    }
    if {!$found} {
        error "ngspice is not on the path"
    }
}

# CHILD SCRIPTS
# Exit status and output of a command, with Tcl's note on a failed child removed
proc run_child {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Runs ::script as a post script on a log from ::cases, with some RESULT
# values replaced and lines added, in a folder of its own under ::scratch. An
# empty log name leaves no run log.
proc post {log {changes {}} {added ""}} {
    set folder [file join $::scratch run[incr ::runs]]
    file mkdir $folder
    if {$log ne ""} {
        set text [runs::read_file [file join $::cases $log]]
        foreach {name value} $changes {
            if {[regsub -line "^RESULT $name \\S+\$" $text "RESULT $name $value" text] != 1} {
                error "no single RESULT $name in $log"
            }
        }
        runs::write_file [file join $folder run.log] $text$added
    }
    lassign [run_child env SIGNOFF_DIR=$folder [info nameofexecutable] $::script] status output
    list $status [string trim $output]
}
