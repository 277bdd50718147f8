package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable top [file dirname $here]
    variable corners [dict create]
    variable cells [dict create]
    variable transitions {}
    variable loads {}

    # Library thresholds, as shares of each pin's own rail
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # Idle time before the first edge in ns, and time after each edge in ns
    # and in ns per pF of load
    variable settle 5.0
    variable settle_per_load 100.0

    # Share of the rail by which the output must have settled before the
    # next edge
    variable settled_share 0.001

    # Internal energy may fall below zero by integration noise only, taken as
    # a share of the load's C V^2 plus a floor in J
    variable energy_noise_share 0.001
    variable energy_noise_floor 1e-18
}

source [file join $char::here cells.tcl]

# DECKS

proc char::rail_voltage {corner rail} {
    switch -- $rail {
        VDD {return [dict get $corner vdd]}
        VDDH {return [dict get $corner vddh]}
        VSS {return 0.0}
    }
    error "unknown rail $rail"
}

proc char::instance {cell description} {
    set nodes {}
    foreach port [dict get $description ports] {
        lappend nodes [expr {$port eq "VSS" ? 0 : [string tolower $port]}]
    }
    return "X1 $nodes $cell"
}

proc char::supply_lines {corner} {
    return [join [list \
        "VVDD vdd 0 [dict get $corner vdd]" \
        "VVDDH vddh 0 [dict get $corner vddh]"] \n]
}

# The input ramp is straight, so its whole swing takes the 20% to 80% time
# over the share between the slew thresholds.
proc char::ramp {transition} {
    variable slew_low
    variable slew_high
    return [expr {$transition / ($slew_high - $slew_low)}]
}

# One rising and one falling input edge, each followed by a window long
# enough for the output to settle.
proc char::edge_times {transition load} {
    variable settle
    variable settle_per_load
    set ramp [ramp $transition]
    set window [expr {$settle + $settle_per_load * $load + 2.0 * $ramp}]
    set rise $settle
    set fall [expr {$rise + $window}]
    set stop [expr {$fall + $window}]
    return [dict create ramp $ramp rise $rise fall $fall stop $stop window $window]
}

proc char::arc_names {} {
    return {delay_rise delay_fall slew_rise slew_fall energy_rise energy_fall
        static_high static_low charge_rise charge_fall output_high output_low}
}

# gmin and abstol are lowered for the static power, and reltol is tightened
# because at its default ngspice integrates a pure load's energy 0.4% short.
proc char::arc_deck {cell arc corner_name transition load netlist} {
    variable cells
    variable corners
    variable delay_share
    variable slew_low
    variable slew_high
    set description [dict get $cells $cell]
    set corner [dict get $corners $corner_name]
    lassign $arc input output
    set in_rail [rail_voltage $corner [dict get $description inputs $input rail]]
    set out_rail [rail_voltage $corner [dict get $description outputs $output rail]]
    set times [edge_times $transition $load]
    dict with times {}
    set in [string tolower $input]
    set out [string tolower $output]
    set in_mid [expr {$delay_share * $in_rail}]
    set out_mid [expr {$delay_share * $out_rail}]
    set out_low [expr {$slew_low * $out_rail}]
    set out_high [expr {$slew_high * $out_rail}]
    set rise_end [expr {$rise + $ramp}]
    set fall_end [expr {$fall + $ramp}]

    set lines [list \
        "$cell $input to $output, transition $transition ns, load $load pF, $corner_name" \
        [runs::model_lines [dict get $corner process]] \
        ".include $netlist" \
        ".temp [dict get $corner temp]" \
        ".option gmin=1e-15 abstol=1e-15 reltol=1e-4" \
        [supply_lines $corner] \
        "V$input $in 0 pwl(0 0 ${rise}n 0 ${rise_end}n $in_rail ${fall}n $in_rail ${fall_end}n 0)" \
        [instance $cell $description] \
        "CLOAD $out 0 ${load}p" \
        ".control" \
        "tran 1p ${stop}n 0 [format %.4g [expr {min(0.01, $ramp / 20.0)}]]n" \
        "let power = -(v(vdd) * i(VVDD) + v(vddh) * i(VVDDH))" \
        "let drive = -i(V$input)" \
        "meas tran delay_rise trig v($in) val=$in_mid rise=1 targ v($out) val=$out_mid rise=1" \
        "meas tran delay_fall trig v($in) val=$in_mid fall=1 targ v($out) val=$out_mid fall=1" \
        "meas tran slew_rise trig v($out) val=$out_low rise=1 targ v($out) val=$out_high rise=1" \
        "meas tran slew_fall trig v($out) val=$out_high fall=1 targ v($out) val=$out_low fall=1" \
        "meas tran energy_rise integ power from=${rise}n to=${fall}n" \
        "meas tran energy_fall integ power from=${fall}n to=${stop}n" \
        "meas tran static_high avg power from=[expr {$fall - 1.0}]n to=${fall}n" \
        "meas tran static_low avg power from=[expr {$stop - 1.0}]n to=${stop}n" \
        "meas tran charge_rise integ drive from=${rise}n to=${fall}n" \
        "meas tran charge_fall integ drive from=${fall}n to=${stop}n" \
        "meas tran output_high find v($out) at=${fall}n" \
        "meas tran output_low find v($out) at=[expr {$stop - 0.01}]n"]
    foreach name [arc_names] {
        lappend lines "echo \"RESULT $name \$&$name\""
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

proc char::leakage_names {} {
    return {power_vdd power_vddh power_inputs}
}

# The state is set by the held input with VDD up, so the operating point is
# unique. gmin and abstol are lowered because their defaults are the size of
# the currents read. The inputs' sources count too, because gate leakage of
# the thin-oxide input devices flows through the cell from its driver.
proc char::leakage_deck {cell state corner_name netlist} {
    variable cells
    variable corners
    set description [dict get $cells $cell]
    set corner [dict get $corners $corner_name]
    set lines [list \
        "$cell leakage with $state, $corner_name" \
        [runs::model_lines [dict get $corner process]] \
        ".include $netlist" \
        ".temp [dict get $corner temp]" \
        ".option gmin=1e-15 abstol=1e-15" \
        [supply_lines $corner]]
    set input_terms {}
    foreach {input level} [state_levels $state [dict keys [dict get $description inputs]]] {
        set rail [rail_voltage $corner [dict get $description inputs $input rail]]
        set node [string tolower $input]
        lappend lines "V$input $node 0 [expr {$level * $rail}]"
        lappend input_terms "v($node) * i(V$input)"
    }
    lappend lines [instance $cell $description] \
        ".control" \
        "op" \
        "let power_vdd = -v(vdd) * i(VVDD)" \
        "let power_vddh = -v(vddh) * i(VVDDH)" \
        "let power_inputs = -([join $input_terms { + }])"
    foreach name [leakage_names] {
        lappend lines "echo \"RESULT $name \$&$name\""
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# A state is a Liberty when expression over the inputs, such as "A" or "!A&B".
proc char::state_levels {state inputs} {
    set levels [dict create]
    foreach term [split $state &] {
        set level 1
        if {[string index $term 0] eq "!"} {
            set level 0
            set term [string range $term 1 end]
        }
        if {$term ni $inputs} {
            error "state $state names $term, which is no input"
        }
        if {[dict exists $levels $term]} {
            error "state $state names $term twice"
        }
        dict set levels $term $level
    }
    foreach input $inputs {
        if {![dict exists $levels $input]} {
            error "state $state leaves input $input open"
        }
    }
    return $levels
}

# MEASUREMENTS

# Turns one run's readings into the arc's figures in library units: ns, pF
# and pJ. The load's C V^2 is taken from the rising output's energy, because
# the supply charges the load then. Static power of the state that follows
# each edge is taken off over the edge's window.
proc char::arc_point {results load out_rail in_rail window} {
    variable settled_share
    variable energy_noise_share
    variable energy_noise_floor
    foreach name [arc_names] {
        if {![dict exists $results $name]} {
            error "reading $name missing"
        }
    }
    dict with results {}
    if {abs($output_high - $out_rail) > $settled_share * $out_rail
        || abs($output_low) > $settled_share * $out_rail} {
        error "output not settled before the next edge: $output_high V high, $output_low V low"
    }
    foreach name {delay_rise delay_fall slew_rise slew_fall} {
        if {[set $name] <= 0} {
            error "$name is [set $name] s, not positive"
        }
    }
    set seconds [expr {$window * 1e-9}]
    set load_energy [expr {$load * 1e-12 * $out_rail * $out_rail}]
    set internal_rise [expr {$energy_rise - $static_high * $seconds - $load_energy}]
    set internal_fall [expr {$energy_fall - $static_low * $seconds}]
    set noise [expr {$energy_noise_share * $load_energy + $energy_noise_floor}]
    foreach name {internal_rise internal_fall} {
        if {[set $name] < -$noise} {
            error "$name is [set $name] J, below zero by more than $noise J"
        }
    }
    foreach name {charge_rise charge_fall} {
        if {[set $name] * ($name eq "charge_rise" ? 1 : -1) <= 0} {
            error "$name is [set $name] C, of the wrong sign"
        }
    }
    return [dict create \
        cell_rise [expr {$delay_rise * 1e9}] \
        cell_fall [expr {$delay_fall * 1e9}] \
        rise_transition [expr {$slew_rise * 1e9}] \
        fall_transition [expr {$slew_fall * 1e9}] \
        rise_power [expr {$internal_rise * 1e12}] \
        fall_power [expr {$internal_fall * 1e12}] \
        rise_capacitance [expr {$charge_rise / $in_rail * 1e12}] \
        fall_capacitance [expr {-$charge_fall / $in_rail * 1e12}]]
}

proc char::leakage_point {results} {
    foreach name [leakage_names] {
        if {![dict exists $results $name]} {
            error "reading $name missing"
        }
    }
    set total [expr {[dict get $results power_vdd] + [dict get $results power_vddh]
        + [dict get $results power_inputs]}]
    if {$total <= 0} {
        error "leakage power is $total W, not positive"
    }
    return [expr {$total * 1e12}]
}

# Rows run over transitions and columns over loads, as Liberty's index_1 and
# index_2. Every point must be there.
proc char::table {points figure} {
    variable transitions
    variable loads
    set rows {}
    foreach transition $transitions {
        set row {}
        foreach load $loads {
            set key [list $transition $load]
            if {![dict exists $points $key]} {
                error "no reading at transition $transition ns and load $load pF"
            }
            lappend row [dict get $points $key $figure]
        }
        lappend rows $row
    }
    return $rows
}

proc char::mean {values} {
    if {[llength $values] == 0} {
        error "mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
