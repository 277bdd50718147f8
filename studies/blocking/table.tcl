source [file join [file dirname [file normalize [info script]]] lib.tcl]

set options [runs::options [dict create -build [file join $blocking::top build] -log ""] $argv]
dict with options {}

if {[catch {
    # READINGS
    if {${-log} ne ""} {
        if {![file readable ${-log}]} {
            error "no run log at ${-log}"
        }
        set results [runs::parse_log [runs::read_file ${-log}] [blocking::names] ${-log}]
    } else {
        set root [file join [file normalize ${-build}] blocking table-[pid]]
        file delete -force $root
        puts "run folder $root"
        set task [runs::Single new [dict create deck blocking.cir text [blocking::deck] names [blocking::names]]]
        runs::run_pool [list $task] [runs::prepare_workers $root 1] 1
        set results [$task results]
    }

    # TABLE
    set report [blocking::report $results]
} message]} {
    puts stderr "blocking: $message"
    exit 1
}
puts $report
