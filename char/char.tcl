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

    # TIME STEPS
    # ngspice lands on every corner of a PWL source and cuts its step after
    # each, so the input's source holds its level with a corner every
    # edge_step ns for edge_time ns after each ramp, then every settle_step ns
    # for settle_time_per_load ns per pF of load. That keeps the step fine
    # while the cell switches and lets it grow to largest_step where nothing
    # moves. Times are in ns and loads in pF.
    variable ramp_pieces 20
    variable edge_step 0.01
    variable edge_time 2.0
    variable settle_step 0.04
    variable settle_time_per_load 20.0
    variable largest_step 0.2

    # The reference decks keep one fine step throughout
    variable fine_step 0.001

    # An edge deck's figure may differ from a fine deck's by a share of the
    # fine figure, or by a floor in ns. A rail's internal energy is held to its
    # share of the larger of itself and a tenth of the point's energy over all
    # rails, because a rail that draws almost nothing is within the
    # integration's noise.
    variable time_share 0.005
    variable time_floor 0.001
    variable energy_share 0.005
    variable energy_floor_share 0.1
    variable capacitance_share 0.01

    # Share of the rail by which the output must have settled before the
    # next edge
    variable settled_share 0.001

    # Internal energy may fall below zero by integration noise only, taken as
    # a share of the load's C V^2 plus a floor in J
    variable energy_noise_share 0.001
    variable energy_noise_floor 1e-18

    # Every deck has a source V<rail> for each supply
    variable supplies {VDD VDDH}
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

# A cell's rails are the supplies among its ports. Every pin's rail must be
# one of them, and every supply port must be listed, so that no rail's power is
# left out of the Liberty file.
proc char::rails {description} {
    variable supplies
    set ports [dict get $description ports]
    set rails [dict get $description rails]
    if {[llength $rails] == 0} {
        error "no rails"
    }
    set seen {}
    foreach rail $rails {
        if {$rail ni $supplies} {
            error "rail $rail is none of the supplies $supplies"
        }
        if {$rail ni $ports} {
            error "rail $rail is no port"
        }
        if {$rail in $seen} {
            error "rail $rail is listed twice"
        }
        lappend seen $rail
    }
    foreach port $ports {
        if {$port in $supplies && $port ni $rails} {
            error "supply port $port is not among the rails"
        }
    }
    foreach kind {inputs outputs} {
        foreach {pin properties} [dict get $description $kind] {
            set rail [dict get $properties rail]
            if {$rail ni $rails} {
                error "pin $pin is on $rail, which is not among the rails"
            }
        }
    }
    return $rails
}

proc char::rail_voltages {corner rails} {
    set voltages [dict create]
    foreach rail $rails {
        dict set voltages $rail [rail_voltage $corner $rail]
    }
    return $voltages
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

proc char::largest_step {ramp steps} {
    variable ramp_pieces
    variable largest_step
    variable fine_step
    switch -- $steps {
        edge {return $largest_step}
        fine {return [expr {min($fine_step, $ramp / $ramp_pieces)}]}
    }
    error "steps must be edge or fine, not $steps"
}

# Steps that cover a time, with a share of a step's rounding let off
proc char::steps_in {time step} {
    return [expr {int(ceil($time / $step - 1e-6))}]
}

# The input's PWL corners as text, times in ns. The edge decks split each ramp
# into pieces no longer than the edge step and then hold the level with the
# corners of the time steps above. The fine decks draw each ramp straight.
proc char::input_corners {times level load steps} {
    variable ramp_pieces
    variable edge_step
    variable edge_time
    variable settle_step
    variable settle_time_per_load
    if {$steps ni {edge fine}} {
        error "steps must be edge or fine, not $steps"
    }
    dict with times {}
    set corners [list 0 0]
    if {$steps eq "fine"} {
        lappend corners $rise 0 [expr {$rise + $ramp}] $level $fall $level [expr {$fall + $ramp}] 0
    } else {
        set pieces [expr {max($ramp_pieces, int(ceil($ramp / $edge_step)))}]
        set settle_time [expr {$settle_time_per_load * $load}]
        foreach {start from to next} [list $rise 0 $level $fall $fall $level 0 $stop] {
            for {set piece 0} {$piece <= $pieces} {incr piece} {
                lappend corners [expr {$start + $ramp * $piece / $pieces}] \
                    [expr {$from + ($to - $from) * $piece / double($pieces)}]
            }
            set end [expr {$start + $ramp}]
            set held {}
            for {set count 1} {$count <= [steps_in $edge_time $edge_step]} {incr count} {
                lappend held [expr {$end + $count * $edge_step}]
            }
            set end [expr {$end + $edge_time}]
            for {set count 1} {$count <= [steps_in $settle_time $settle_step]} {incr count} {
                lappend held [expr {$end + $count * $settle_step}]
            }
            foreach time $held {
                if {$time >= $next} {
                    error "held corners reach the next edge at $next ns"
                }
                lappend corners $time $to
            }
        }
    }
    set lines {}
    set line {}
    foreach {time value} $corners {
        lappend line [format %.6fn $time] [format %.6g $value]
        if {[llength $line] == 16} {
            lappend lines [join $line]
            set line {}
        }
    }
    if {[llength $line] > 0} {
        lappend lines [join $line]
    }
    return [join $lines "\n+ "]
}

# The levels that hold an arc's other inputs, each 0 or 1. Every input but
# the arc's own must be held, so that no gate is left floating.
proc char::side_levels {description arc} {
    lassign $arc input output side
    set inputs [dict keys [dict get $description inputs]]
    if {$input ni $inputs} {
        error "arc $input to $output starts at $input, which is no input"
    }
    if {![dict exists $description outputs $output]} {
        error "arc $input to $output ends at $output, which is no output"
    }
    if {[llength $side] % 2} {
        error "arc $input to $output holds \"$side\", which is no list of inputs and levels"
    }
    foreach {name level} $side {
        if {$name ni $inputs || $name eq $input} {
            error "arc $input to $output holds $name, which is no other input"
        }
        if {$level ni {0 1}} {
            error "arc $input to $output holds $name at $level, not 0 or 1"
        }
    }
    foreach name $inputs {
        if {$name ne $input && ![dict exists $side $name]} {
            error "arc $input to $output leaves input $name open"
        }
    }
    return $side
}

proc char::arc_label {arc} {
    return [lindex $arc 0][lindex $arc 1]
}

proc char::rail_reading {reading rail} {
    return ${reading}_[string tolower $rail]
}

proc char::arc_names {rails} {
    set names {delay_rise delay_fall slew_rise slew_fall charge_rise charge_fall
        output_high output_low}
    foreach rail $rails {
        foreach reading {energy_rise energy_fall static_high static_low} {
            lappend names [rail_reading $reading $rail]
        }
    }
    return $names
}

# gmin and abstol are lowered for the static power, and reltol is tightened
# because at its default ngspice integrates a pure load's energy 0.4% short.
# The edge decks keep abstol at 1e-14, because at 1e-15 the held corners
# stopped one deck of lsdn_x1 with a time step too small.
proc char::arc_deck {cell arc corner_name transition load netlist {steps edge}} {
    variable cells
    variable corners
    variable delay_share
    variable slew_low
    variable slew_high
    set description [dict get $cells $cell]
    set rails [rails $description]
    set corner [dict get $corners $corner_name]
    lassign $arc input output
    set side [side_levels $description $arc]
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

    set lines [list \
        "$cell $input to $output, transition $transition ns, load $load pF, $corner_name" \
        [runs::model_lines [dict get $corner process]] \
        ".include $netlist" \
        ".temp [dict get $corner temp]" \
        ".option gmin=1e-15 abstol=[expr {$steps eq "fine" ? "1e-15" : "1e-14"}] reltol=1e-4" \
        [supply_lines $corner] \
        "V$input $in 0 pwl([input_corners $times $in_rail $load $steps])"]
    foreach {name level} $side {
        set level_rail [rail_voltage $corner [dict get $description inputs $name rail]]
        lappend lines "V$name [string tolower $name] 0 [expr {$level * $level_rail}]"
    }
    lappend lines \
        [instance $cell $description] \
        "CLOAD $out 0 ${load}p" \
        ".control" \
        "tran 1p ${stop}n 0 [format %.4g [largest_step $ramp $steps]]n" \
        "let drive = -i(V$input)" \
        "meas tran delay_rise trig v($in) val=$in_mid rise=1 targ v($out) val=$out_mid rise=1" \
        "meas tran delay_fall trig v($in) val=$in_mid fall=1 targ v($out) val=$out_mid fall=1" \
        "meas tran slew_rise trig v($out) val=$out_low rise=1 targ v($out) val=$out_high rise=1" \
        "meas tran slew_fall trig v($out) val=$out_high fall=1 targ v($out) val=$out_low fall=1" \
        "meas tran charge_rise integ drive from=${rise}n to=${fall}n" \
        "meas tran charge_fall integ drive from=${fall}n to=${stop}n" \
        "meas tran output_high find v($out) at=${fall}n" \
        "meas tran output_low find v($out) at=[expr {$stop - 0.01}]n"

    # PER RAIL
    foreach rail $rails {
        set node [string tolower $rail]
        lappend lines "let power_$node = -v($node) * i(V$rail)" \
            "meas tran [rail_reading energy_rise $rail] integ power_$node from=${rise}n to=${fall}n" \
            "meas tran [rail_reading energy_fall $rail] integ power_$node from=${fall}n to=${stop}n" \
            "meas tran [rail_reading static_high $rail] avg power_$node from=[expr {$fall - 1.0}]n to=${fall}n" \
            "meas tran [rail_reading static_low $rail] avg power_$node from=[expr {$stop - 1.0}]n to=${stop}n"
    }
    foreach name [arc_names $rails] {
        lappend lines "echo \"RESULT $name \$&$name\""
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

proc char::leakage_names {description} {
    set names {}
    foreach rail [rails $description] {
        lappend names power_[string tolower $rail]
    }
    foreach input [dict keys [dict get $description inputs]] {
        lappend names input_[string tolower $input]
    }
    return $names
}

# The state is set by the held input with VDD up, so the operating point is
# unique. gmin and abstol are lowered because their defaults are the size of
# the currents read. The inputs' sources count too, because gate leakage of
# the thin-oxide input devices flows through the cell from its driver.
proc char::leakage_deck {cell state corner_name netlist} {
    variable cells
    variable corners
    set description [dict get $cells $cell]
    set rails [rails $description]
    set corner [dict get $corners $corner_name]
    set lines [list \
        "$cell leakage with $state, $corner_name" \
        [runs::model_lines [dict get $corner process]] \
        ".include $netlist" \
        ".temp [dict get $corner temp]" \
        ".option gmin=1e-15 abstol=1e-15" \
        [supply_lines $corner]]
    set readings {}
    foreach {input level} [state_levels $state [dict keys [dict get $description inputs]]] {
        set rail [rail_voltage $corner [dict get $description inputs $input rail]]
        set node [string tolower $input]
        lappend lines "V$input $node 0 [expr {$level * $rail}]"
        lappend readings "let input_$node = -v($node) * i(V$input)"
    }
    lappend lines [instance $cell $description] \
        ".control" \
        "op"
    foreach rail $rails {
        set node [string tolower $rail]
        lappend lines "let power_$node = -v($node) * i(V$rail)"
    }
    lappend lines {*}$readings
    foreach name [leakage_names $description] {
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
# and pJ, with the internal energy per rail. voltages holds each of the cell's
# rails. The load's C V^2 is taken from the output rail's energy on the rising
# output, because that rail charges the load then. Static power of the state
# that follows each edge is taken off each rail over the edge's window.
proc char::arc_point {results load window voltages output_rail input_rail} {
    variable settled_share
    variable energy_noise_share
    variable energy_noise_floor
    set rails [dict keys $voltages]
    foreach name [arc_names $rails] {
        if {![dict exists $results $name]} {
            error "reading $name missing"
        }
    }
    foreach name {delay_rise delay_fall slew_rise slew_fall charge_rise charge_fall output_high output_low} {
        set $name [dict get $results $name]
    }
    set out_rail [dict get $voltages $output_rail]
    set in_rail [dict get $voltages $input_rail]
    if {abs($output_high - $out_rail) > $settled_share * $out_rail
        || abs($output_low) > $settled_share * $out_rail} {
        error "output not settled before the next edge: $output_high V high, $output_low V low"
    }
    foreach name {delay_rise delay_fall slew_rise slew_fall} {
        if {[set $name] <= 0} {
            error "$name is [set $name] s, not positive"
        }
    }

    # INTERNAL ENERGY PER RAIL
    # One rail's figure may be below zero, because wiring from nodes that rise
    # on the edge couples charge back into it. Only the sum over the rails is
    # held to the noise allowance.
    set seconds [expr {$window * 1e-9}]
    set load_energy [expr {$load * 1e-12 * $out_rail * $out_rail}]
    set power [dict create]
    set internal_rise 0.0
    set internal_fall 0.0
    foreach rail $rails {
        set reading [lmap name {energy_rise energy_fall static_high static_low} {
            dict get $results [rail_reading $name $rail]
        }]
        lassign $reading energy_rise energy_fall static_high static_low
        set rail_rise [expr {$energy_rise - $static_high * $seconds - ($rail eq $output_rail ? $load_energy : 0.0)}]
        set rail_fall [expr {$energy_fall - $static_low * $seconds}]
        set internal_rise [expr {$internal_rise + $rail_rise}]
        set internal_fall [expr {$internal_fall + $rail_fall}]
        dict set power $rail [dict create \
            rise_power [expr {$rail_rise * 1e12}] \
            fall_power [expr {$rail_fall * 1e12}]]
    }
    set noise [expr {$energy_noise_share * $load_energy + $energy_noise_floor}]
    foreach name {internal_rise internal_fall} {
        if {[set $name] < -$noise} {
            error "$name over the rails is [set $name] J, below zero by more than $noise J"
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
        power $power \
        rise_capacitance [expr {$charge_rise / $in_rail * 1e12}] \
        fall_capacitance [expr {-$charge_fall / $in_rail * 1e12}]]
}

# One table point of a cell's arc from its deck's readings
proc char::table_point {cell arc corner_name transition load results} {
    variable cells
    variable corners
    set description [dict get $cells $cell]
    set voltages [rail_voltages [dict get $corners $corner_name] [rails $description]]
    lassign $arc input output
    set window [dict get [edge_times $transition $load] window]
    return [arc_point $results $load $window $voltages \
        [dict get $description outputs $output rail] [dict get $description inputs $input rail]]
}

# Leakage per rail in pW. An input's gate leakage goes to the rail of its
# related power pin, because the driver that supplies it sits on that rail.
proc char::leakage_point {results description} {
    foreach name [leakage_names $description] {
        if {![dict exists $results $name]} {
            error "reading $name missing"
        }
    }
    set leakage [dict create]
    foreach rail [rails $description] {
        dict set leakage $rail [dict get $results power_[string tolower $rail]]
    }
    foreach {input pin} [dict get $description inputs] {
        set rail [dict get $pin rail]
        dict set leakage $rail [expr {[dict get $leakage $rail]
            + [dict get $results input_[string tolower $input]]}]
    }
    set total [tcl::mathop::+ {*}[dict values $leakage]]
    if {$total <= 0} {
        error "leakage power is $total W, not positive"
    }
    return [dict map {rail value} $leakage {expr {$value * 1e12}}]
}

# Rows run over transitions and columns over loads, as Liberty's index_1 and
# index_2. figure is a path into each point, such as cell_rise or
# power VDDH rise_power. Every point must be there.
proc char::table {points args} {
    variable transitions
    variable loads
    set rows {}
    foreach transition $transitions {
        set row {}
        foreach load $loads {
            set key [list $transition $load]
            if {![dict exists $points $key {*}$args]} {
                error "no reading at transition $transition ns and load $load pF"
            }
            lappend row [dict get $points $key {*}$args]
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

# STEP COMPARISON

# Each figure of an edge deck's point against the fine deck's, as its
# difference over the difference allowed. A score above 1 is out of bounds.
proc char::step_scores {reference candidate} {
    variable time_share
    variable time_floor
    variable energy_share
    variable energy_floor_share
    variable capacitance_share
    set scores [dict create]
    foreach figure {cell_rise cell_fall rise_transition fall_transition} {
        lassign [step_pair $reference $candidate $figure] fine edge
        set allowed [expr {max($time_share * abs($fine), $time_floor)}]
        dict set scores $figure [expr {abs($edge - $fine) / $allowed}]
    }
    foreach figure {rise_capacitance fall_capacitance} {
        lassign [step_pair $reference $candidate $figure] fine edge
        if {$fine <= 0} {
            error "fine $figure is $fine pF, not positive"
        }
        dict set scores $figure [expr {abs($edge - $fine) / ($capacitance_share * $fine)}]
    }
    if {![dict exists $reference power] || [dict size [dict get $reference power]] == 0} {
        error "fine point has no power"
    }
    set rails [dict keys [dict get $reference power]]
    foreach kind {rise_power fall_power} {
        set total 0.0
        foreach rail $rails {
            set total [expr {$total + abs([lindex [step_pair $reference $candidate power $rail $kind] 0])}]
        }
        foreach rail $rails {
            lassign [step_pair $reference $candidate power $rail $kind] fine edge
            set allowed [expr {$energy_share * max(abs($fine), $energy_floor_share * $total)}]
            if {$allowed <= 0} {
                error "fine $kind is zero on every rail"
            }
            dict set scores "$rail $kind" [expr {abs($edge - $fine) / $allowed}]
        }
    }
    return $scores
}

proc char::step_pair {reference candidate args} {
    set pair {}
    foreach {name point} [list fine $reference edge $candidate] {
        if {![dict exists $point {*}$args]} {
            error "$name point has no $args"
        }
        set value [dict get $point {*}$args]
        if {![runs::number $value]} {
            error "$name $args is \"$value\", not a number"
        }
        lappend pair $value
    }
    return $pair
}

# The greatest score and its figure, the first of equals
proc char::worst_score {scores} {
    if {[dict size $scores] == 0} {
        error "no scores"
    }
    set worst {}
    dict for {figure score} $scores {
        if {$worst eq "" || $score > [lindex $worst 1]} {
            set worst [list $figure $score]
        }
    }
    return $worst
}
