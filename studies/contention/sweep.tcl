source [file join [file dirname [file normalize [info script]]] lib.tcl]

set options [dict create \
    -candidates [file join $contention::here candidates.tcl] -only "" \
    -corners {tt ss sf fs ff} -temps {-40 125} -vddh 3.6 \
    -lo 300 -hi 1320 -step 10 -window 20 -tstep 0.1 \
    -jobs 3 -build [file join $contention::top build] -out ""]
set options [runs::options $options $argv]
dict with options {}

# CANDIDATES
set candidates [source ${-candidates}]

if {${-only} ne ""} {
    set chosen {}
    foreach candidate $candidates {
        if {[dict get $candidate name] in ${-only}} {
            lappend chosen $candidate
        }
    }
    if {[llength $chosen] != [llength ${-only}]} {
        puts stderr "-only names a candidate that is not in the list"
        exit 2
    }
    set candidates $chosen
}

# TASKS
set searches {}
foreach candidate $candidates {
    foreach corner ${-corners} {
        foreach temp ${-temps} {
            lappend searches [contention::Search new $candidate $corner $temp ${-vddh} \
                ${-lo} ${-hi} ${-step} ${-window} ${-tstep}]
        }
    }
}
set delays {}
foreach candidate $candidates {
    set name [dict get $candidate name]
    lappend delays [runs::Single new [dict create \
        deck ${name}_delay_tt_25.cir \
        text [contention::delay_deck $candidate] \
        names [contention::delay_names]]]
}
set bound [expr {[llength $searches] * [contention::bisect_bound ${-lo} ${-hi} ${-step}] + [llength $delays]}]

# RUN
if {[catch {contention::run_in_folder sweep ${-build} ${-jobs} [concat $delays $searches] $bound} counts]} {
    puts stderr "contention sweep stopped: $counts"
    exit 1
}

# REPORT
set columns {}
foreach corner ${-corners} {
    foreach temp ${-temps} {
        lappend columns "$corner/$temp"
    }
}

set rows {}
foreach candidate $candidates delay $delays {
    set name [dict get $candidate name]
    set results [$delay results]
    if {[dict get $results high] < 0.9 * 3.3 || [dict get $results low] > 0.1 * 3.3} {
        puts stderr "delay deck ${name}_delay_tt_25.cir: Y did not reach both rails"
        exit 1
    }
    lappend rows [list $name {*}[contention::search_row $name $searches] \
        [format %.3f [expr {[dict get $results rise] * 1e9}]] \
        [format %.3f [expr {[dict get $results fall] * 1e9}]] \
        [format %.0f [expr {-[dict get $results charge] * 1e15}]]]
}

set header [list candidate {*}$columns worst "worst at" "rise ns" "fall ns" "Q fC"]
puts "Lowest VDD that converts (V) at VDDH ${-vddh} V, Y read ${-window} ns after each edge,"
puts "and delay and VDDH charge per cycle into 45 fF at tt, 1.2 V, 3.3 V, 25 C"
puts ""
puts [report::table $header $rows]
puts ""

if {${-out} ne ""} {
    set lines [list [join [list candidate {*}$columns worst worst_at rise_ns fall_ns charge_fc] ,]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    runs::write_file ${-out} "[join $lines \n]\n"
}

puts [runs::run_summary $counts ${-jobs}]
