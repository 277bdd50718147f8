source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char runs.tcl]

namespace eval enable_low {
    # Each cell with an enable beside the cell without one, whose extracted
    # netlist the deck includes, and the nodes read in each
    variable cells {
        lsup_en_x1 {
            ports {A EN Y VDD VDDH VSS} nodes {n1 n2 f1 f2}
            reference lsup_x1 reference_ports {A Y VDD VDDH VSS} reference_nodes {n1 n2}
        }
    }

    # Copies by their role: the enabled cell from each state of A, and the
    # reference cell in each of its held states
    variable copies {
        en_high {reference 0 a a_high}
        en_low {reference 0 a 0}
        high {reference 1 a a_high}
        low {reference 1 a 0}
    }

    # Currents have settled when the readings at 1 s and 3 s agree within 10%,
    # or within 10 fA, ten times the deck's abstol. Nodes have settled when
    # they agree within 1 mV.
    variable current_share 0.1
    variable current_floor_pa 0.01
    variable node_floor_v 0.001
}

# DECK
proc enable_low::deck {cell header netlist reference_netlist} {
    variable cells
    variable copies
    set entry [dict get $cells $cell]
    set reference [dict get $entry reference]
    set lines [list "$cell with EN low beside $reference in both held states, VDD at 0 V" \
        ".include $header" ".include $netlist" ".include $reference_netlist" "" \
        "* Default gmin and abstol are 1 pS and 1 pA, the size of the currents read here." \
        ".option gmin=1e-15 abstol=1e-15 method=gear" "" \
        "* SUPPLIES AND INPUTS" \
        "* EN falls at 30 ns and VDD from 100 ns to 200 ns, and A follows VDD." \
        "VDD vdd 0 pwl(0 {vdd} 100n {vdd} 200n 0)" \
        "VEN en 0 pwl(0 {vddh} 30n {vddh} 30.1n 0)" \
        "EA_HIGH a_high 0 vdd 0 1" "" "* CELLS"]
    dict for {name copy} $copies {
        set upper [string toupper $name]
        lappend lines "VDDH_$upper vddh_$name 0 {vddh}"
        if {[dict get $copy reference]} {
            lappend lines "X$upper [dict get $copy a] y_$name vdd vddh_$name 0 $reference"
        } else {
            lappend lines "X$upper [dict get $copy a] en y_$name vdd vddh_$name 0 $cell"
        }
    }

    # The node between a pull-down and its footer floats with EN low. In the
    # copy with A high it is left near VDD when VDD falls and takes some 500 ms
    # to settle on the extracted cell at tt, and the current with it, so the
    # run goes on to 3 s.
    lappend lines "" ".control" "tran 10n 3.001 0 1m" "meas tran rail find v(vddh_high) at=3"
    set echoes {}
    foreach name [names $cell] {
        lappend echoes "echo \"RESULT $name \$&$name\""
    }
    dict for {name copy} $copies {
        lappend lines "let i_$name = -i(VDDH_[string toupper $name])" \
            "meas tran i_${name}_1s find i_$name at=1" \
            "meas tran i_${name}_3s find i_$name at=3" \
            "meas tran y_${name}_enabled find v(y_$name) at=25n" \
            "meas tran y_${name}_up find v(y_$name) at=90n" \
            "meas tran y_${name}_3s find v(y_$name) at=3"
        foreach node [dict get $entry [expr {[dict get $copy reference] ? "reference_nodes" : "nodes"}]] {
            lappend lines \
                "meas tran ${node}_${name}_1s find v(x$name.$node) at=1" \
                "meas tran ${node}_${name}_3s find v(x$name.$node) at=3"
        }
    }
    return "[join [concat $lines $echoes {quit .endc .end}] \n]\n"
}

proc enable_low::names {cell} {
    variable cells
    variable copies
    set entry [dict get $cells $cell]
    set names rail
    dict for {name copy} $copies {
        lappend names i_${name}_1s i_${name}_3s y_${name}_enabled y_${name}_up y_${name}_3s
        foreach node [dict get $entry [expr {[dict get $copy reference] ? "reference_nodes" : "nodes"}]] {
            lappend names ${node}_${name}_1s ${node}_${name}_3s
        }
    }
    return $names
}

# FIGURES
# Currents in pA from each copy, the enabled cell's greatest and the reference
# cell's least, and their ratio
proc enable_low::figures {cell results} {
    variable cells
    variable copies
    variable current_share
    variable current_floor_pa
    variable node_floor_v
    set entry [dict get $cells $cell]
    set reference [dict get $entry reference]
    set rail [dict get $results rail]
    if {$rail <= 0} {
        error "VDDH reads $rail V"
    }

    # Held states
    foreach state {high low} {
        bench::held "Y of $reference with A $state before the power-down" [dict get $results y_${state}_up] $rail $state
    }
    bench::held "Y of $cell with EN and A high" [dict get $results y_en_high_enabled] $rail high
    foreach state {high low} {
        foreach time {up 3s} words {"with VDD up" "at 3 s"} {
            bench::held "Y of $cell with EN low after A $state, $words" [dict get $results y_en_${state}_$time] $rail low
        }
    }

    # Settled nodes and currents
    set currents [dict create]
    dict for {name copy} $copies {
        foreach node [dict get $entry [expr {[dict get $copy reference] ? "reference_nodes" : "nodes"}]] {
            bench::settled "$node of copy $name" \
                [dict get $results ${node}_${name}_1s] [dict get $results ${node}_${name}_3s] 0 $node_floor_v
        }
        set early [expr {[dict get $results i_${name}_1s] * 1e12}]
        set late [expr {[dict get $results i_${name}_3s] * 1e12}]
        set current [bench::settled "VDDH current of copy $name" $early $late $current_share $current_floor_pa]
        if {$current <= 0} {
            error [format "VDDH current of copy %s is %.6g pA, so no ratio can be formed" $name $current]
        }
        dict set currents $name $current
    }

    set enabled [bench::greatest [list [list a_high [dict get $currents en_high]] [list a_low [dict get $currents en_low]]]]
    set held [bench::least [list [list a_high [dict get $currents high]] [list a_low [dict get $currents low]]]]
    return [list \
        en_a_high_pa [dict get $currents en_high] \
        en_a_low_pa [dict get $currents en_low] \
        ${reference}_a_high_pa [dict get $currents high] \
        ${reference}_a_low_pa [dict get $currents low] \
        en_greatest_pa [lindex $enabled 1] \
        ${reference}_least_pa [lindex $held 1] \
        ratio [expr {[lindex $enabled 1] / [lindex $held 1]}]]
}

# MAIN
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main {
        if {[llength $argv] != 1 || ![dict exists $enable_low::cells [lindex $argv 0]]} {
            error "usage: tclsh benches/standby_enable_low.tcl CELL, with CELL one of [dict keys $enable_low::cells]"
        }
        set cell [lindex $argv 0]
        set entry [dict get $enable_low::cells $cell]
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
            if {![info exists env($name)] || $env($name) eq ""} {
                error "$name is not set"
            }
        }

        # INPUTS
        set reference [dict get $entry reference]
        set header [file normalize $env(SIGNOFF_HEADER)]
        set netlist [file normalize $env(SIGNOFF_NETLIST)]
        set reference_netlist [file normalize [file join build extracted $reference.spice]]
        bench::read_text $header header
        runs::check_subcircuit $netlist $cell [dict get $entry ports] [dict get $entry nodes]
        runs::check_subcircuit $reference_netlist $reference [dict get $entry reference_ports] [dict get $entry reference_nodes]

        # RUN
        set task [runs::Single new [dict create \
            deck standby_enable_low.cir \
            text [enable_low::deck $cell $header $netlist $reference_netlist] \
            names [enable_low::names $cell]]]
        set folders [runs::prepare_workers [file join $env(SIGNOFF_DIR) standby_enable_low] 1]
        runs::run_pool [list $task] $folders 1

        # FIGURES
        foreach {name value} [enable_low::figures $cell [$task results]] {
            bench::figure $name $value
        }
    }
}
