package require Tcl 8.6

# Several scripts source this file, and a class is made only once
if {[namespace exists ::runs]} {
    return
}

namespace eval runs {
    variable max_workers 8
    variable io_netlist libs.ref/sg13g2_io/spice/sg13g2_io.spi
    variable models libs.tech/ngspice/models
    variable pool
}

# COMMAND LINE

proc runs::options {defaults arguments} {
    set options $defaults
    if {[llength $arguments] % 2} {
        puts stderr "options come in pairs: $arguments"
        exit 2
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            puts stderr "unknown option $option, known: [dict keys $options]"
            exit 2
        }
        dict set options $option $value
    }
    return $options
}

# FILES AND TEMPLATES

proc runs::fill {template mapping} {
    set text [string map $mapping $template]
    if {[regexp {@[A-Z0-9_]+@} $text left]} {
        error "template placeholder $left left unfilled"
    }
    return $text
}

proc runs::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc runs::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# KIT

proc runs::kit_paths {} {
    variable io_netlist
    variable models
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set paths [dict create \
        models [file join $kit $models] \
        io [file join $kit $io_netlist] \
        spiceinit [file join $kit libs.tech/ngspice/.spiceinit]]
    foreach key {models io spiceinit} {
        if {![file exists [dict get $paths $key]]} {
            error "kit file [dict get $paths $key] not found"
        }
    }
    return $paths
}

# LEF

proc runs::lef_size {path macro} {
    if {![file isfile $path]} {
        return -code error "no LEF at $path"
    }
    set text [read_file $path]
    set sizes {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $macro} {
            incr found
            set inside 1
        } elseif {$inside && [lindex $words 0] eq "END" && [lindex $words 1] eq $macro} {
            set inside 0
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> width height]
                || ![positive $width] || ![positive $height]} {
                return -code error "garbled SIZE line of MACRO $macro in $path: [string trim $line]"
            }
            lappend sizes [list [expr {double($width)}] [expr {double($height)}]]
        }
    }
    if {$found == 0} {
        return -code error "no MACRO $macro in $path"
    }
    if {$found > 1} {
        return -code error "MACRO $macro is in $path $found times"
    }
    if {$inside} {
        return -code error "MACRO $macro in $path has no END $macro"
    }
    if {[llength $sizes] != 1} {
        return -code error "MACRO $macro in $path has [llength $sizes] SIZE lines, not one"
    }
    return [lindex $sizes 0]
}

proc runs::positive {text} {
    expr {[regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] && $text > 0 && $text < 1e30}
}

proc runs::lef_area {path macro} {
    lassign [lef_size $path $macro] width height
    return [expr {$width * $height}]
}

# The thin- and thick-oxide MOS models of one process corner
proc runs::model_lines {process} {
    set models [dict get [kit_paths] models]
    return [join [list \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process"] \n]
}

# NETLISTS

# Lines of a SPICE file with continuations joined, each with the number of the
# line it starts on
proc runs::numbered_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] $rest"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

proc runs::logical_lines {text} {
    lmap pair [numbered_lines $text] {lindex $pair 1}
}

# Names compare without case, as in SPICE. The body's words are returned too,
# because ngspice only warns about an .ic on a node that does not exist.
proc runs::subcircuit {path cell} {
    if {![file isfile $path]} {
        return -code error "no netlist at $path"
    }
    set definitions {}
    set inside 0
    set words {}
    foreach line [logical_lines [read_file $path]] {
        set line_words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $line_words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $line_words 1] $cell]} {
            set ports {}
            foreach word [lrange $line_words 2 end] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    break
                }
                lappend ports $word
            }
            lappend definitions $ports
            set inside 1
        } elseif {$inside && $keyword eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend words {*}[string tolower $line_words]
        }
    }
    if {[llength $definitions] == 0} {
        return -code error "netlist $path holds no .subckt $cell"
    }
    if {[llength $definitions] > 1} {
        return -code error "netlist $path defines .subckt $cell [llength $definitions] times"
    }
    return [dict create ports [lindex $definitions 0] words $words]
}

proc runs::check_subcircuit {path cell ports nodes} {
    set found [subcircuit $path $cell]
    if {[string tolower [dict get $found ports]] ne [string tolower $ports]} {
        return -code error "netlist $path: .subckt $cell has ports \"[dict get $found ports]\", expected \"$ports\""
    }
    foreach node $nodes {
        if {[string tolower $node] ni [dict get $found words]} {
            return -code error "netlist $path: .subckt $cell has no node $node"
        }
    }
    return
}

# NGSPICE OUTPUT

# Plain decimal only, because string is double also takes nan, inf and hex.
proc runs::number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs(double($text)) < 1e30}
}

# Any error text, a RESULT line that does not read as a name and a number,
# a duplicate and a missing name each stop the caller.
proc runs::parse_log {text names deck} {
    set results [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*error\y|simulation\(s\) aborted|timestep too small|singular matrix} $line]} {
            error "deck $deck: ngspice reported \"[string trim $line]\" (line $number)"
        }
        if {![string match RESULT* $line]} {
            continue
        }
        if {![regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> name value] || ![number $value]} {
            error "deck $deck: unparsed result line $number \"$line\""
        }
        if {$name ni $names} {
            error "deck $deck: unexpected result $name"
        }
        if {[dict exists $results $name]} {
            error "deck $deck: result $name given twice"
        }
        dict set results $name $value
    }
    foreach name $names {
        if {![dict exists $results $name]} {
            error "deck $deck: missing result $name"
        }
    }
    return $results
}

# RUN POOL

# Each task is an object with methods next (a dict of deck, text and names,
# or empty when finished) and record (the parsed results).
proc runs::prepare_workers {root count} {
    variable max_workers
    if {$count < 1 || $count > $max_workers} {
        error "worker count $count is outside 1 to $max_workers"
    }
    set paths [kit_paths]
    set init [read_file [dict get $paths spiceinit]]
    append init "\nset num_threads=1\n"
    set folders {}
    for {set index 1} {$index <= $count} {incr index} {
        set folder [file join $root worker$index]
        file delete -force $folder
        file mkdir $folder
        write_file [file join $folder .spiceinit] $init
        lappend folders $folder
    }
    return $folders
}

proc runs::run_pool {tasks folders bound} {
    variable pool
    array unset pool
    set pool(queue) $tasks
    set pool(free) $folders
    set pool(busy) {}
    set pool(runs) 0
    set pool(bound) $bound
    set pool(seconds) 0.0
    set pool(error) ""
    set pool(done) 0
    set ::env(PDK) ihp-sg13g2
    set start [clock milliseconds]

    dispatch
    if {!$pool(done)} {
        vwait [namespace current]::pool(done)
    }
    if {$pool(error) ne ""} {
        error $pool(error)
    }
    return [dict create runs $pool(runs) bound $bound \
        wall [expr {([clock milliseconds] - $start) / 1000.0}] \
        busy $pool(seconds)]
}

proc runs::dispatch {} {
    variable pool
    while {$pool(error) eq "" && [llength $pool(free)] > 0 && [llength $pool(queue)] > 0} {
        set task [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        set job [$task next]
        if {[dict size $job] == 0} {
            continue
        }
        if {$pool(runs) >= $pool(bound)} {
            set pool(error) "run count would pass its bound of $pool(bound)"
            break
        }
        set folder [lindex $pool(free) 0]
        set pool(free) [lrange $pool(free) 1 end]
        launch $task $folder $job
    }
    if {[llength $pool(busy)] == 0 && ($pool(error) ne "" || [llength $pool(queue)] == 0)} {
        set pool(done) 1
    }
}

proc runs::launch {task folder job} {
    variable pool
    set deck [file join $folder [dict get $job deck]]
    write_file $deck [dict get $job text]
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b [file tail $deck] 2>@1] r} channel]
    cd $here
    if {$failed} {
        set pool(error) "deck $deck: ngspice did not start: $channel"
        lappend pool(free) $folder
        return
    }
    incr pool(runs)
    fconfigure $channel -blocking 0
    lappend pool(busy) $channel
    set pool(job,$channel) [list $task $folder $deck [dict get $job names] [clock milliseconds] ""]
    fileevent $channel readable [list [namespace current]::guarded $channel]
}

# An error inside an event handler would leave vwait waiting for ever.
proc runs::guarded {channel} {
    variable pool
    if {[catch {collect $channel} message]} {
        set pool(error) "run pool: $message"
        set pool(done) 1
    }
}

proc runs::collect {channel} {
    variable pool
    lassign $pool(job,$channel) task folder deck names started text
    append text [read $channel]
    if {![eof $channel]} {
        lset pool(job,$channel) 5 $text
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set pool(seconds) [expr {$pool(seconds) + ([clock milliseconds] - $started) / 1000.0}]
    unset pool(job,$channel)
    set pool(busy) [lsearch -all -inline -not -exact $pool(busy) $channel]
    lappend pool(free) $folder
    write_file [file rootname $deck].log $text

    if {$pool(error) eq ""} {
        set code [expr {$status ? [dict get $options -errorcode] : ""}]
        if {$status && [lindex $code 0] eq "CHILDSTATUS"} {
            set pool(error) "deck $deck: ngspice exited with status [lindex $code 2]"
        } elseif {$status} {
            set pool(error) "deck $deck: ngspice failed: $message"
        } elseif {[catch {parse_log $text $names $deck} results]} {
            set pool(error) $results
        } elseif {[catch {$task record $results} message]} {
            set pool(error) "deck $deck: $message"
        } else {
            set pool(queue) [linsert $pool(queue) 0 $task]
        }
    }
    dispatch
}

proc runs::run_summary {counts jobs} {
    dict with counts {
        return [format "runs %d of at most %d on %d workers, %.1f s wall, %.2f s per run" \
            $runs $bound $jobs $wall [expr {$busy / $runs}]]
    }
}

oo::class create runs::Single {
    variable job results

    constructor {job_} {
        set job $job_
        set results {}
    }

    method next {} {
        if {[dict size $results] > 0} {
            return {}
        }
        return $job
    }

    method record {results_} {
        set results $results_
    }

    method results {} {
        if {[dict size $results] == 0} {
            error "[dict get $job deck] has no results"
        }
        return $results
    }
}
