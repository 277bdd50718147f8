source [file join [file dirname [file normalize [info script]]] lib.tcl]

set options [dict create \
    -candidates [file join $contention::here candidates.tcl] -candidate drawn \
    -lengths "" -jobs 3 -build [file join $contention::top build] -limit 1e-9 \
    -points {tt 25 ff 125 sf 25 sf 125} -last 10e-3 -out ""]
set options [runs::options $options $argv]
dict with options {}

# VARIANTS
set base {}
foreach candidate [source ${-candidates}] {
    if {[dict get $candidate name] eq ${-candidate}} {
        set base $candidate
    }
}
if {$base eq "" || [dict get $base kind] ne "lsup"} {
    puts stderr "no lsup candidate named ${-candidate}"
    exit 2
}
set variants [list [dict merge $base {keeper 0}]]
if {[dict get $base keeper]} {
    lappend variants $base
}
foreach length ${-lengths} {
    lappend variants [contention::candidate ${-candidate} {*}[dict remove $base name] keeper 1 lk $length]
}

# TASKS
set tasks {}
set rows {}
foreach {corner temp} ${-points} {
    foreach variant $variants {
        set keeper [expr {[dict get $variant keeper] ? "[dict get $variant wk]/[dict get $variant lk]" : "none"}]
        foreach state {high low} {
            set deck [format %s_%s_%s_%s_%s.cir ${-candidate} [string map {/ x} $keeper] $state $corner [string map {- m} $temp]]
            set task [runs::Single new [dict create \
                deck $deck \
                text [contention::standby_deck $variant $state $corner $temp ${-last}] \
                names [contention::standby_names]]]
            lappend tasks $task
            lappend rows [list $corner $temp $keeper $state $task]
        }
    }
}

# RUN
if {[catch {contention::run_in_folder standby ${-build} ${-jobs} $tasks [llength $tasks]} counts]} {
    puts stderr "standby probe stopped: $counts"
    exit 1
}

# REPORT
proc volts {value} { format %.3f $value }
proc seconds {value} {
    foreach {scale unit} {1 s 1e-3 ms 1e-6 us} {
        if {$value >= $scale} {
            return [format %g%s [expr {$value / $scale}] $unit]
        }
    }
    error "reading time $value s is under 1 us"
}
proc amps {value} {
    set magnitude [expr {abs($value)}]
    foreach {scale unit} {1e-6 uA 1e-9 nA 1e-12 pA 1e-15 fA} {
        if {$magnitude >= $scale} {
            return [format "%.3g %s" [expr {$value / $scale}] $unit]
        }
    }
    return [format "%.2g A" $value]
}

set last [seconds ${-last}]
set header [list corner temp keeper A N1@1us N1@100us N1@1ms N1@$last N1@op I@1us I@100us I@1ms I@$last I@op Y@$last limit]
set table {}
foreach row $rows {
    lassign $row corner temp keeper state task
    set results [$task results]
    set settled [expr {max([dict get $results i_last], [dict get $results i_settled])}]
    set verdict "-"
    if {$corner eq "tt" && $temp == 25} {
        set verdict [expr {[contention::within_limit $settled ${-limit}] ? "met" : "missed"}]
    }
    set cells [list $corner $temp $keeper $state]
    foreach name {n1_1u n1_100u n1_1m n1_last n1_settled} {
        lappend cells [volts [dict get $results $name]]
    }
    foreach name {i_1u i_100u i_1m i_last i_settled} {
        lappend cells [amps [dict get $results $name]]
    }
    lappend cells [volts [dict get $results y_last]] $verdict
    lappend table $cells
}

puts "Standby of ${-candidate} after VDD falls to 0 V at 0.2 us, VDDH 3.3 V, limit [amps ${-limit}] at tt and 25 C"
puts "op: operating point with VDD at 0 V seeded with the held state"
puts ""
puts [report::table $header $table]
puts ""
if {${-out} ne ""} {
    runs::write_file ${-out} "[report::table $header $table]\n"
}
puts [runs::run_summary $counts ${-jobs}]
