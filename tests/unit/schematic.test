package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root char runs.tcl]
set cell lsup_x1
set ports {A Y VDD VDDH VSS}
set devices_file [file join $root tests cases schematic ${cell}_devices.txt]
set timeout_seconds 60

# HELPERS
proc scratch_folder {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    for {set attempt 0} {$attempt < 20} {incr attempt} {
        set folder [file join $base schematic_test_[pid]_[expr {int(rand() * 1e9)}]]
        if {![file exists $folder]} {
            file mkdir $folder
            return $folder
        }
    }
    error "no free scratch folder under $base"
}

proc with_environment {changes script} {
    set saved {}
    foreach {name value} $changes {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq {}} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    catch {uplevel 1 $script} result options
    foreach {name value} $changes {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

# xschem may exit 1 without a netlist when HOME has no .xschem folder, so each run gets a fresh HOME that has one.
proc netlist {schematic folder {environment {}}} {
    foreach tool {timeout xschem} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not on PATH"
        }
    }
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    set output_folder [file join $folder netlist]
    set command [list timeout $::timeout_seconds xschem -n -s -q -x \
        --rcfile [file join $::root xschem xschemrc] \
        --tcl {set undo_type memory} -o $output_folder $schematic]
    set status [with_environment [list HOME $home {*}$environment] {
        catch {exec {*}$command 2>@1} output
    }]
    set file [file join $output_folder [file rootname [file tail $schematic]].spice]
    if {$status} {
        error "xschem failed on $schematic: $output"
    }
    if {![file isfile $file] || [file size $file] == 0} {
        error "xschem wrote no netlist for $schematic"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc read_devices {file} {
    set channel [open $file]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set header {instance device drain gate source bulk w_um l_um ng}
    if {[lindex $rows 0] ne $header} {
        error "$file: header is not {$header}"
    }
    set devices {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != [llength $header]} {
            error "$file: garbled row {$row}"
        }
        lassign $row instance device drain gate source bulk w l ng
        if {[dict exists $devices $instance]} {
            error "$file: $instance listed twice"
        }
        if {![string is double -strict $w] || ![string is double -strict $l] || ![string is integer -strict $ng]} {
            error "$file: garbled size in {$row}"
        }
        dict set devices $instance [dict create device $device \
            terminals [list $drain $gate $source $bulk] w [expr {$w * 1e-6}] l [expr {$l * 1e-6}] ng $ng]
    }
    if {[dict size $devices] == 0} {
        error "$file: no devices"
    }
    return $devices
}

proc spice_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq {}} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

proc microns {metres} {
    format %gu [expr {$metres * 1e6}]
}

proc same_value {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

proc logical_lines {text} {
    set lines {}
    foreach line [runs::logical_lines $text] {
        set line [string trim $line]
        if {$line ne {} && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return $lines
}

# CHECK
proc netlist_problems {text cell ports devices} {
    set problems {}
    set inside 0
    set found_subckt 0
    set found {}
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $cell && !$found_subckt} {
                set inside 1
                set found_subckt 1
                if {[lrange $words 2 end] ne $ports} {
                    lappend problems "ports [lrange $words 2 end], expected $ports"
                }
            } else {
                lappend problems "line outside $cell: $line"
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $keyword 0] ne "x"} {
            lappend problems "not a kit device call: $line"
            continue
        }
        set instance [string range [lindex $words 0] 1 end]
        if {[llength $words] < 6} {
            lappend problems "$instance: garbled line: $line"
            continue
        }
        set parameters {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> name value]} {
                lappend problems "$instance: garbled parameter $word"
                continue
            }
            dict set parameters [string tolower $name] $value
        }
        if {[dict exists $found $instance]} {
            lappend problems "$instance: written twice"
        }
        dict set found $instance [dict create terminals [lrange $words 1 4] \
            device [lindex $words 5] parameters $parameters]
    }
    if {!$found_subckt} {
        lappend problems "no .subckt $cell"
    } elseif {$inside} {
        lappend problems "no .ends for $cell"
    }

    foreach instance [dict keys $found] {
        if {![dict exists $devices $instance]} {
            lappend problems "$instance: unexpected device"
        }
    }
    dict for {instance expected} $devices {
        if {![dict exists $found $instance]} {
            lappend problems "$instance: missing"
            continue
        }
        set actual [dict get $found $instance]
        foreach key {device terminals} {
            if {[dict get $actual $key] ne [dict get $expected $key]} {
                lappend problems "$instance: $key [dict get $actual $key], expected [dict get $expected $key]"
            }
        }
        set parameters [dict get $actual parameters]
        foreach key {w l ng} {
            if {![dict exists $parameters $key]} {
                lappend problems "$instance: no $key"
                continue
            }
            set value [dict get $parameters $key]
            if {[catch {spice_value $value} number]} {
                lappend problems "$instance: garbled $key=$value"
            } elseif {![same_value $number [dict get $expected $key]]} {
                set wanted [dict get $expected $key]
                if {$key ne "ng"} {
                    set wanted [microns $wanted]
                }
                lappend problems "$instance: $key=$value, expected $wanted"
            }
        }
        if {[dict exists $parameters m] && [dict get $parameters m] ne "1"} {
            lappend problems "$instance: m=[dict get $parameters m], expected 1"
        }
    }
    return $problems
}

# NETLIST
set scratch [scratch_folder]
set devices {}
set devices_error {}
if {[catch {read_devices $devices_file} devices]} {
    set devices_error $devices
    set devices {}
}
set good {}
set good_error {}
if {[catch {netlist [file join $root xschem $cell.sch] [file join $scratch good]} good]} {
    set good_error $good
    set good {}
}

proc good_netlist {} {
    if {$::devices_error ne {}} {
        error $::devices_error
    }
    if {$::good_error ne {}} {
        error $::good_error
    }
    return $::good
}

proc problems_in {text} {
    netlist_problems $text $::cell $::ports $::devices
}

proc changed {text pattern replacement} {
    set result [regsub -line $pattern $text $replacement]
    if {$result eq $text} {
        error "netlist holds no match for {$pattern}"
    }
    return $result
}

proc set_parameter {instance key value} {
    changed [good_netlist] "^(X$instance\\s.*\\s$key=)\\S+" "\\1$value"
}

proc expected {instance key} {
    dict get $::devices $instance $key
}

# TESTS
test schematic-1.1 {the schematic netlists to the expected subcircuit} -body {
    problems_in [good_netlist]
} -result {}

test schematic-1.2 {the subcircuit header carries the ports in order} -body {
    regexp -line -- "^\\.subckt $cell A Y VDD VDDH VSS\$" [good_netlist]
} -result 1

test schematic-1.3 {the expected table holds twelve devices} -body {
    if {$devices_error ne {}} {
        error $devices_error
    }
    lsort [dict keys $devices]
} -result {MK1 MK2 MN1 MN2 MNB MNI MNO MP1 MP2 MPB MPI MPO}

test schematic-2.1 {supply ports in another order fail} -body {
    problems_in [changed [good_netlist] "^(\\.subckt $cell A Y) VDD VDDH" {\1 VDDH VDD}]
} -result {{ports A Y VDDH VDD VSS, expected A Y VDD VDDH VSS}}

test schematic-2.2 {a pull-down just narrower fails} -body {
    set width [microns [expr {[expected MN1 w] * 0.99}]]
    set problems [problems_in [set_parameter MN1 w $width]]
    expr {$problems eq [list "MN1: w=$width, expected [microns [expected MN1 w]]"] ? "as expected" : $problems}
} -result {as expected}

test schematic-2.3 {a pull-down just wider fails} -body {
    set width [microns [expr {[expected MN1 w] * 1.01}]]
    set problems [problems_in [set_parameter MN1 w $width]]
    expr {$problems eq [list "MN1: w=$width, expected [microns [expected MN1 w]]"] ? "as expected" : $problems}
} -result {as expected}

test schematic-2.4 {a changed finger count fails} -body {
    set fingers [expr {[expected MN1 ng] + 1}]
    set problems [problems_in [set_parameter MN1 ng $fingers]]
    expr {$problems eq [list "MN1: ng=$fingers, expected [expected MN1 ng]"] ? "as expected" : $problems}
} -result {as expected}

test schematic-2.5 {a thin-oxide device in place of a thick one fails} -body {
    problems_in [changed [good_netlist] {^(XMP1(\s+\S+){4}\s+)sg13_hv_pmos} {\1sg13_lv_pmos}]
} -result {{MP1: device sg13_lv_pmos, expected sg13_hv_pmos}}

test schematic-2.6 {cross-coupled PMOS gates swapped fail} -body {
    set text [changed [good_netlist] {^XMP1 N1 N2 } {XMP1 N1 N1 }]
    problems_in [changed $text {^XMP2 N2 N1 } {XMP2 N2 N2 }]
} -result {{MP1: terminals N1 N1 VDDH VDDH, expected N1 N2 VDDH VDDH} {MP2: terminals N2 N2 VDDH VDDH, expected N2 N1 VDDH VDDH}}

test schematic-2.7 {a multiplier fails} -body {
    problems_in [set_parameter MNO m 2]
} -result {{MNO: m=2, expected 1}}

test schematic-2.8 {a missing device fails} -body {
    problems_in [changed [good_netlist] {^XMK2\s.*$} {}]
} -result {{MK2: missing}}

test schematic-2.9 {an extra device fails} -body {
    problems_in [changed [good_netlist] {^\.ends} "XMK3 N2 N1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1\n.ends"]
} -result {{MK3: unexpected device}}

test schematic-2.10 {a model include, a stimulus and an .end fail} -body {
    problems_in ".lib cornerMOShv.lib mos_tt\n[good_netlist]\nVA A 0 1.2\n.end\n"
} -result {{line outside lsup_x1: .lib cornerMOShv.lib mos_tt} {line outside lsup_x1: VA A 0 1.2} {line outside lsup_x1: .end}}

test schematic-2.11 {a truncated device line fails} -body {
    problems_in [changed [good_netlist] {^XMNI\s.*$} {XMNI A_B A}]
} -result {{MNI: garbled line: XMNI A_B A} {MNI: missing}}

test schematic-2.12 {a garbled size fails} -body {
    problems_in [set_parameter MNI w 1..2u]
} -result {{MNI: garbled w=1..2u}}

test schematic-2.13 {an empty netlist fails} -body {
    if {$devices_error ne {}} {
        error $devices_error
    }
    problems_in {}
} -result {{no .subckt lsup_x1} {MNI: missing} {MPI: missing} {MNB: missing} {MPB: missing} {MN1: missing} {MN2: missing} {MP1: missing} {MP2: missing} {MK1: missing} {MK2: missing} {MNO: missing} {MPO: missing}}

test schematic-3.1 {a missing schematic makes netlisting fail} -body {
    set folder [file join $scratch missing]
    list [catch {netlist [file join $folder $cell.sch] $folder} message] \
        [file exists [file join $folder netlist $cell.spice]]
} -result {1 0}

test schematic-3.2 {a kit that cannot be found makes netlisting fail} -body {
    set folder [file join $scratch no_kit]
    list [catch {netlist [file join $root xschem $cell.sch] $folder [list PDK_ROOT [file join $scratch no_kit_here]]}] \
        [file exists [file join $folder netlist $cell.spice]]
} -result {1 0}

test schematic-3.3 {a garbled device table fails} -body {
    set file [file join $scratch garbled_devices.txt]
    set channel [open $file w]
    puts $channel "instance device drain gate source bulk w_um l_um ng\nMN1 sg13_hv_nmos N1 A VSS VSS 4.0 0.45"
    close $channel
    catch {read_devices $file}
} -result 1

test schematic-3.4 {a missing device table fails} -body {
    catch {read_devices [file join $scratch no_such_table.txt]}
} -result 1

# LEVEL UP WITH ENABLE
set enable_cell lsup_en_x1
set enable_ports {A EN Y VDD VDDH VSS}
set enable_devices {}
set enable_error {}
if {[catch {read_devices [file join $root tests cases schematic ${enable_cell}_devices.txt]} enable_devices]} {
    set enable_error $enable_devices
    set enable_devices {}
}
set enable_good {}
if {$enable_error eq {} && [catch {netlist [file join $root xschem $enable_cell.sch] [file join $scratch enable]} enable_good]} {
    set enable_error $enable_good
    set enable_good {}
}

proc enable_netlist {} {
    if {$::enable_error ne {}} {
        error $::enable_error
    }
    return $::enable_good
}

proc enable_problems {text} {
    netlist_problems $text $::enable_cell $::enable_ports $::enable_devices
}

proc enable_changed {pattern replacement} {
    changed [enable_netlist] $pattern $replacement
}

test enable-1.1 {lsup_en_x1's schematic netlists to the expected subcircuit} -body {
    enable_problems [enable_netlist]
} -result {}

test enable-1.2 {lsup_en_x1's header carries the ports in order} -body {
    regexp -line -- "^\\.subckt $enable_cell A EN Y VDD VDDH VSS\$" [enable_netlist]
} -result 1

test enable-1.3 {lsup_en_x1's table holds fifteen devices} -body {
    enable_netlist
    lsort [dict keys $enable_devices]
} -result {MC MF1 MF2 MK1 MK2 MN1 MN2 MNB MNI MNO MP1 MP2 MPB MPI MPO}

test enable-2.1 {a missing clamp fails} -body {
    enable_problems [enable_changed {^XMC\s.*$} {}]
} -result {{MC: missing}}

test enable-2.2 {a clamp on N2 fails} -body {
    enable_problems [enable_changed {^XMC N1 } {XMC N2 }]
} -result {{MC: terminals N2 EN VDDH VDDH, expected N1 EN VDDH VDDH}}

test enable-2.3 {a pull-down with its source on VSS, beside its footer instead of above it, fails} -body {
    enable_problems [enable_changed {^XMN1 N1 A_BUF F1 } {XMN1 N1 A_BUF VSS }]
} -result {{MN1: terminals N1 A_BUF VSS VSS, expected N1 A_BUF F1 VSS}}

test enable-2.4 {a footer gated by A_BUF fails} -body {
    enable_problems [enable_changed {^XMF1 F1 EN } {XMF1 F1 A_BUF }]
} -result {{MF1: terminals F1 A_BUF VSS VSS, expected F1 EN VSS VSS}}

test enable-2.5 {lsup_x1's pull-down width fails} -body {
    enable_problems [enable_changed {^(XMN2 .* w=)8u l=0\.45u ng=4} {\16u l=0.45u ng=3}]
} -result {{MN2: w=6u, expected 8u} {MN2: ng=3, expected 4}}

test enable-2.6 {a footer at the pull-down's length fails} -body {
    enable_problems [enable_changed {^(XMF2 .* l=)0\.6u} {\10.45u}]
} -result {{MF2: l=0.45u, expected 0.6u}}

test enable-2.7 {A and EN swapped in the port list fail} -body {
    enable_problems [enable_changed "^(\\.subckt $enable_cell) A EN " {\1 EN A }]
} -result {{ports EN A Y VDD VDDH VSS, expected A EN Y VDD VDDH VSS}}

# STUDY NETLIST AGAINST THE DEVICE TABLE
# schematic-1.1 ties the device table to the schematic's netlist, so a study
# netlist that meets the table has the schematic's devices.
source [file join $root studies contention lib.tcl]
set study [file join $root studies contention lsup_study.spice]
foreach candidate [source [file join $root studies contention candidates.tcl]] {
    set candidates([dict get $candidate name]) $candidate
}

proc study_copy {name pattern replacement} {
    set text [runs::read_file $::study]
    set copy [regsub -line $pattern $text $replacement]
    if {$copy eq $text} {
        error "study netlist holds no match for {$pattern}"
    }
    set path [file join $::scratch $name.spice]
    runs::write_file $path $copy
    return $path
}

proc study_problems {text} {
    good_netlist
    netlist_problems $text lsup_study $::ports $::devices
}

proc as_run {path {candidate drawn}} {
    study_problems [contention::study_subcircuit $::candidates($candidate) $path]
}

proc by_default {path} {
    study_problems [contention::resolved_netlist [runs::read_file $path] lsup_study]
}

test study-1.1 {the drawn candidate as the study runs it has the schematic's devices} -body {
    as_run $study
} -result {}

test study-1.2 {the study netlist's defaults are the schematic's devices} -body {
    by_default $study
} -result {}

test study-1.3 {the study's subcircuit does not take the cell's name} -body {
    set text [runs::read_file $study]
    list [regexp -line {^\.subckt lsup_study A Y VDD VDDH VSS } $text] [regexp -nocase lsup_x1 $text]
} -result {1 0}

test study-1.4 {a first-estimate candidate differs where its sizes do} -body {
    as_run $study n6_p07
} -result {{MN1: ng=6, expected 3} {MN2: ng=6, expected 3} {MP1: l=0.7u, expected 0.6u} {MP2: l=0.7u, expected 0.6u} {MK1: missing} {MK2: missing} {MNO: w=1.0u, expected 1.76u} {MNO: ng=1, expected 4}}

test study-2.1 {a copy with one width changed fails} -body {
    as_run [study_copy width {^(XMNI .* w=)0\.55u} {\10.56u}]
} -result {{MNI: w=0.56u, expected 0.55u}}

test study-2.2 {a drawn candidate with a width 1 nm off fails} -body {
    study_problems [contention::study_subcircuit [contention::candidate drawn wyn 1.761]]
} -result {{MNO: w=1.761u, expected 1.76u}}

test study-2.3 {a changed default length fails on both devices that take it} -body {
    by_default [study_copy length {l_keep=1u} {l_keep=1.1u}]
} -result {{MK1: l=1.1u, expected 1u} {MK2: l=1.1u, expected 1u}}

test study-2.4 {a load with drain and gate swapped fails} -body {
    as_run [study_copy swapped {^XMP1 N1 N2 } {XMP1 N2 N1 }]
} -result {{MP1: terminals N2 N1 VDDH VDDH, expected N1 N2 VDDH VDDH}}

test study-2.5 {a thin-oxide keeper fails} -body {
    as_run [study_copy model {^(XMK1 .*) sg13_hv_nmos} {\1 sg13_lv_nmos}]
} -result {{MK1: device sg13_lv_nmos, expected sg13_hv_nmos}}

test study-2.6 {a changed finger count fails} -body {
    by_default [study_copy fingers {ng_outp=2} {ng_outp=1}]
} -result {{MPO: ng=1, expected 2}}

test study-2.7 {keepers switched off by default fail} -body {
    by_default [study_copy keepers {keeper=1} {keeper=0}]
} -result {{MK1: missing} {MK2: missing}}

test study-2.8 {an extra device fails} -body {
    as_run [study_copy extra {^(\.ends.*)$} "XMX Y Y VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1\n\\1"]
} -result {{MX: unexpected device}}

test study-2.9 {ports in another order fail} -body {
    as_run [study_copy ports {lsup_study A Y VDD VDDH} {lsup_study A Y VDDH VDD}]
} -result {{ports A Y VDDH VDD VSS, expected A Y VDD VDDH VSS}}

test study-2.10 {a multiplier fails} -body {
    as_run [study_copy multiplier {^(XMNO .*)$} {\1 m=2}]
} -result {{MNO: m=2, expected 1}}

test study-3.1 {a garbled size fails} -body {
    by_default [study_copy garbled {w_down=6u} {w_down=6uu}]
} -result {{MN1: garbled w=6uu} {MN2: garbled w=6uu}}

test study-3.2 {a netlist without .ends fails} -body {
    as_run [study_copy no_ends {^\.ends.*$} {}]
} -returnCodes error -result {.subckt lsup_study has no .ends}

test study-3.3 {a device on an unknown parameter fails} -body {
    as_run [study_copy unknown {w=\{w_outn\}} {w={w_output}}]
} -returnCodes error -result {.subckt lsup_study: w takes unknown parameter w_output}

test study-3.4 {a missing study netlist fails} -body {
    as_run [file join $scratch no_such_study.spice]
} -returnCodes error -match glob -result {netlist */no_such_study.spice not found}

test study-3.5 {an instance setting a parameter the netlist lacks fails} -body {
    as_run [study_copy no_keeper_length {l_keep=1u } {}]
} -returnCodes error -result {instance sets l_keep, which .subckt lsup_study does not take}

test study-3.6 {a line of another kind fails} -body {
    as_run [study_copy resistor {^(\.ends.*)$} "R1 N1 VSS 1k\n\\1"]
} -result {{not a kit device call: R1 N1 VSS 1k}}

test study-3.7 {an empty netlist fails} -body {
    as_run [study_copy empty {(?s).*} {}]
} -returnCodes error -result {netlist holds no .subckt lsup_study}

test study-3.8 {nested .if blocks fail} -body {
    as_run [study_copy nested {^(\.if .*)$} "\\1\n\\1"]
} -returnCodes error -result {.subckt lsup_study nests .if blocks: .if (keeper == 1)}

# RESULT
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
::tcltest::cleanupTests
exit [expr {$failed > 0}]
