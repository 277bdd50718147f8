source [file join [file dirname [file normalize [info script]]] lib.tcl]

set options [dict create \
    -candidates [file join $contention::here candidates.tcl] -only "" \
    -points {ss -40 sf -40} -vddh 3.6 -bottom 0.3 -top 1.32 \
    -jobs 3 -build [file join $contention::top build]]
set options [runs::options $options $argv]
dict with options {}

# TASKS
set rows {}
set tasks {}
foreach candidate [source ${-candidates}] {
    set name [dict get $candidate name]
    if {${-only} ne "" && $name ni ${-only}} {
        continue
    }
    foreach {corner temp} ${-points} {
        set task [runs::Single new [dict create \
            deck [format %s_hold_%s_%s.cir $name $corner [string map {- m} $temp]] \
            text [contention::hold_deck $candidate $corner $temp ${-bottom} ${-top} ${-vddh}] \
            names {flip}]]
        lappend tasks $task
        lappend rows [list $name "$corner/$temp" $task]
    }
}
if {[llength $tasks] == 0} {
    puts stderr "no candidate selected"
    exit 2
}

# RUN
if {[catch {contention::run_in_folder hold ${-build} ${-jobs} $tasks [llength $tasks]} counts]} {
    puts stderr "hold check stopped: $counts"
    exit 1
}

# REPORT
set table {}
foreach row $rows {
    lassign $row name point task
    lappend table [list $name $point [format %.3f [dict get [$task results] flip]]]
}
puts "VDD (V) at which the state with Y low vanishes with A high, VDDH ${-vddh} V, DC sweep in 1 mV steps"
puts ""
puts [report::table {candidate corner flip} $table]
puts ""
puts [runs::run_summary $counts ${-jobs}]
