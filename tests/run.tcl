set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory [file join $here unit] *.test]]
if {[llength $files] == 0} {
    puts stderr "no unit tests found in [file join $here unit]"
    exit 1
}

set passed 0
set failed 0
set skipped_total 0
set broken {}

foreach path $files {
    set name [file tail $path]
    set status 0
    if {[catch {exec [info nameofexecutable] $path 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    puts $output

    # Summary line of tcltest
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $output -> total file_passed skipped file_failed]} {
        lappend broken "$name gave no tcltest summary"
        continue
    }
    incr skipped_total $skipped
    if {$status != 0 && $file_failed == 0} {
        lappend broken "$name exited with $status"
    }
    incr passed $file_passed
    incr failed $file_failed
}

foreach problem $broken {
    puts stderr "unit tests: $problem"
}
incr failed [llength $broken]
puts "unit tests: $passed passed, $failed failed, $skipped_total skipped"
exit [expr {$failed > 0}]
