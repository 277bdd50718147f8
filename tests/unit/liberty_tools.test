package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases char]
source [file join $top char runs.tcl]
source [file join $top char liberty_read.tcl]
source [file join $top benches lib.tcl]
source [file join $here helpers.tcl]

set built [file join $top build lib]
set typical [file join $built irid_crossing_typ_1p20V_3p30V_25C.lib]
set slow [file join $built irid_crossing_slow_1p08V_3p00V_125C.lib]
set scratch [file join $top build tests liberty-tools-[pid]]
file delete -force $scratch
file mkdir $scratch

# READERS
# Each fails on a missing file or tool, a non-zero exit and any output at all,
# so that every warning and error counts.
proc require_built {path} {
    if {![file readable $path]} {
        error "no Liberty file $path, which `make liberty` builds"
    }
}

proc quiet_run {tool path args} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on the path"
    }
    lassign [run_child $tool {*}$args] status output
    if {$status != 0 || [string trim $output] ne ""} {
        error "$tool on [file tail $path]: exit $status: [string trim $output]"
    }
    return clean
}

proc sta_read {path} {
    require_built $path
    set script [file join $::scratch read[incr ::reads].tcl]
    runs::write_file $script "read_liberty {$path}\nexit\n"
    quiet_run sta $path -no_init -no_splash -exit $script
}

proc yosys_read {path} {
    require_built $path
    quiet_run yosys $path -q -p "read_liberty -lib $path"
}

# A copy of the typical file with one change
proc damaged {name from to} {
    require_built $::typical
    set text [runs::read_file $::typical]
    set at [string first $from $text]
    if {$at < 0} {
        error "no $from in $::typical"
    }
    set path [file join $::scratch $name.lib]
    runs::write_file $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    return $path
}

test sta-typical {OpenSTA reads the typical file with no warning} -body {
    sta_read $typical
} -result clean

test sta-slow {OpenSTA reads the slow file with no warning} -body {
    sta_read $slow
} -result clean

test yosys-typical {Yosys reads the typical file with no warning} -body {
    yosys_read $typical
} -result clean

test yosys-slow {Yosys reads the slow file with no warning} -body {
    yosys_read $slow
} -result clean

test sta-warning {a group naming a pin the cell lacks makes OpenSTA warn} -body {
    sta_read [damaged foreign_rail "related_pg_pin : VDD;" "related_pg_pin : VDDX;"]
} -returnCodes error -match glob -result {sta on foreign_rail.lib: exit 0: Warning*port VDDX not found*}

test sta-syntax {a garbled table is an error for OpenSTA} -body {
    sta_read [damaged garbled_sta "values (" "values (("]
} -returnCodes error -match glob -result {sta on garbled_sta.lib: exit *: Error*syntax error*}

test yosys-syntax {a garbled table is an error for Yosys} -body {
    yosys_read [damaged garbled_yosys "values (" "values (("]
} -returnCodes error -match glob -result {yosys on garbled_yosys.lib: exit *: ERROR: Syntax error*}

test read-missing {a missing file fails} -body {
    sta_read [file join $scratch none.lib]
} -returnCodes error -result "no Liberty file [file join $scratch none.lib], which `make liberty` builds"

# REPORT_POWER
# OpenSTA interpolates each internal_power table at A's slew of the edge and
# the load on Y, takes the mean of rise and fall, and multiplies by the
# transition density of Y. Leakage is each when group weighted by its duty.
# Both are summed here over the rails by hand, from the tables as read.
set density 1e8
set duty 0.3

# One rail's table in the form of the in-context bench's lookup, which
# interpolates as OpenSTA does
proc table_of {cell rail kind} {
    foreach pin [liberty::groups $cell pin] {
        foreach group [liberty::groups $pin internal_power] {
            if {[liberty::has $group related_pg_pin] && [liberty::attribute $group related_pg_pin] eq $rail} {
                set table [lindex [liberty::groups $group $kind] 0]
                return [dict create \
                    slews [liberty::numbers [lindex [liberty::attribute $table index_1] 0]] \
                    loads [liberty::numbers [lindex [liberty::attribute $table index_2] 0]] \
                    rows [liberty::table $table]]
            }
        }
    }
    error "no $kind on $rail"
}

proc report_power_of_shifter {} {
    require_built $::typical
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    if {![file readable $kit]} {
        error "no kit Liberty file $kit"
    }
    set script [file join $::scratch power.tcl]
    runs::write_file $script [join [list \
        "read_liberty {$kit}" \
        "read_liberty {$::typical}" \
        "read_verilog {[file join $::cases power_chain.v]}" \
        "link_design power_chain" \
        "set_input_transition 0.1 \[get_ports in\]" \
        "set_load 0.01 \[get_ports out\]" \
        "set_power_activity -input_ports \[get_ports in\] -density [expr {$::density * 1e-9}] -duty $::duty" \
        "puts \"SLEW rise \[get_property \[get_pins shifter/A\] slew_max_rise\]\"" \
        "puts \"SLEW fall \[get_property \[get_pins shifter/A\] slew_max_fall\]\"" \
        "puts \"LOAD \[get_property \[get_lib_pins */sg13g2_buf_1/A\] capacitance\]\"" \
        "report_power -instances \[get_cells shifter\] -digits 8" \
        exit] \n]\n
    lassign [run_child sta -no_init -no_splash -exit $script] status output
    if {$status != 0 || [regexp -nocase {warning|error} $output]} {
        error "sta: exit $status: $output"
    }
    set found [dict create]
    foreach {pattern names} {
        {^SLEW rise (\S+)$} rise {^SLEW fall (\S+)$} fall {^LOAD (\S+)$} load
        {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+shifter$} {internal switching leakage total}
    } {
        set values [lrange [regexp -line -inline $pattern $output] 1 end]
        if {[llength $values] != [llength $names]} {
            error "no line for $names in: $output"
        }
        foreach name $names value $values {
            if {![runs::number $value]} {
                error "$name is no number: $value"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc hand_power {found rails} {
    set cells [lsearch -all -inline -index 1 [liberty::groups [liberty::read $::typical] cell] lsup_x1]
    if {[llength $cells] != 1} {
        error "the typical Liberty has [llength $cells] cells named lsup_x1"
    }
    set cell [lindex $cells 0]
    set energy 0.0
    foreach rail $rails {
        set rise [bench::interpolate [table_of $cell $rail rise_power] [dict get $found rise] [dict get $found load]]
        set fall [bench::interpolate [table_of $cell $rail fall_power] [dict get $found fall] [dict get $found load]]
        set energy [expr {$energy + ($rise + $fall) / 2.0}]
    }
    set leakage 0.0
    dict for {state per_rail} [dict get [liberty::rail_power $cell] leakage] {
        set weight [dict get [dict create A $::duty !A [expr {1.0 - $::duty}]] $state]
        foreach rail $rails {
            set leakage [expr {$leakage + $weight * [dict get $per_rail $rail]}]
        }
    }
    return [list [expr {$energy * 1e-12 * $::density}] [expr {$leakage * 1e-12}]]
}

proc agree {figure hand} {
    expr {abs($figure - $hand) <= 1e-4 * abs($hand) ? "agrees" : "$figure against $hand"}
}

test power-sum {report_power gives lsup_x1 the sum of its rails' groups} -body {
    set found [report_power_of_shifter]
    lassign [hand_power $found {VDD VDDH}] internal leakage
    list [agree [dict get $found internal] $internal] [agree [dict get $found leakage] $leakage]
} -result {agrees agrees}

test power-not-one-rail {report_power is not VDDH's groups alone} -body {
    set found [report_power_of_shifter]
    lassign [hand_power $found VDDH] internal leakage
    list [agree [dict get $found internal] $internal] [agree [dict get $found leakage] $leakage]
} -match glob -result {{* against *} {* against *}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
