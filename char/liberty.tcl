namespace eval char {
    variable input_ranges {VDD {1.08 1.32} VDDH {3.0 3.6}}
}

# WRITING

proc char::number {value} {
    if {![runs::number $value]} {
        error "not a number: $value"
    }
    return [format %.6g $value]
}

proc char::index_line {name values} {
    return "$name (\"[join [lmap value $values {number $value}] {, }]\");"
}

proc char::values_lines {rows indent} {
    set lines [list "${indent}values ( \\"]
    set last [expr {[llength $rows] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set row [lindex $rows $index]
        set text "${indent}  \"[join [lmap value $row {number $value}] {, }]\""
        if {$index < $last} {
            append text ", \\"
        } else {
            append text " \\"
        }
        lappend lines $text
    }
    lappend lines "${indent});"
    return $lines
}

proc char::table_group {kind template rows indent} {
    variable transitions
    variable loads
    set lines [list "${indent}$kind ($template) \{" \
        "${indent}  [index_line index_1 $transitions]" \
        "${indent}  [index_line index_2 $loads]"]
    lappend lines {*}[values_lines $rows "${indent}  "]
    lappend lines "${indent}\}"
    return $lines
}

proc char::range_line {name range} {
    lassign $range low high
    return "$name ([number $low], [number $high]);"
}

# data holds, for each cell, area, leakage (state to rail to pW), capacitance
# (input to rise and fall pF), tables (arc to figure to rows) and power (arc to
# rail to figure to rows).
proc char::liberty_text {corner_name data} {
    variable corners
    variable cells
    variable transitions
    variable loads
    variable input_ranges
    set corner [dict get $corners $corner_name]
    set library [dict get $corner library]
    set vdd [dict get $corner vdd]
    set vddh [dict get $corner vddh]
    set temp [dict get $corner temp]

    set lines [list \
        "/* Written by char/characterise.tcl from the extracted netlists. Do not edit. */" \
        "library ($library) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1, pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  input_threshold_pct_rise : 50;" \
        "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  default_max_transition : [number [lindex $transitions end]];" \
        "  nom_process : 1;" \
        "  nom_temperature : [number $temp];" \
        "  nom_voltage : [number $vdd];" \
        "  voltage_map (VDD, [number $vdd]);" \
        "  voltage_map (VDDH, [number $vddh]);" \
        "  voltage_map (VSS, 0);" \
        "  operating_conditions ($library) \{" \
        "    process : 1;" \
        "    temperature : [number $temp];" \
        "    voltage : [number $vdd];" \
        "  \}" \
        "  default_operating_conditions : $library;" \
        "  lu_table_template (delay_template_5x5) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    [index_line index_1 $transitions]" \
        "    [index_line index_2 $loads]" \
        "  \}" \
        "  power_lut_template (energy_template_5x5) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    [index_line index_1 $transitions]" \
        "    [index_line index_2 $loads]" \
        "  \}"]

    foreach cell [lsort [dict keys $data]] {
        set description [dict get $cells $cell]
        set rails [rails $description]
        set figures [dict get $data $cell]
        set leakage [dict get $figures leakage]
        set totals [lmap per_rail [dict values $leakage] {tcl::mathop::+ {*}[dict values $per_rail]}]
        lappend lines "  cell ($cell) \{" \
            "    area : [number [dict get $figures area]];" \
            "    cell_leakage_power : [number [mean $totals]];"
        if {[dict exists $description level_shifter]} {
            lappend lines "    is_level_shifter : true;" \
                "    level_shifter_type : [dict get $description level_shifter];"
        }
        foreach {state per_rail} $leakage {
            foreach rail $rails {
                lappend lines "    leakage_power () \{" \
                    "      when : \"$state\";" \
                    "      related_pg_pin : $rail;" \
                    "      value : [number [dict get $per_rail $rail]];" \
                    "    \}"
            }
        }
        foreach rail $rails {
            lappend lines "    pg_pin ($rail) \{" \
                "      pg_type : primary_power;" \
                "      voltage_name : $rail;"
            if {$rail eq "VDDH"} {
                lappend lines "      std_cell_main_rail : true;"
            }
            lappend lines "    \}"
        }
        lappend lines "    pg_pin (VSS) \{" \
            "      pg_type : primary_ground;" \
            "      voltage_name : VSS;" \
            "    \}"

        foreach {input pin} [dict get $description inputs] {
            set rail [dict get $pin rail]
            lassign [dict get $figures capacitance $input] rise fall
            lappend lines "    pin ($input) \{" \
                "      direction : input;" \
                "      related_power_pin : $rail;" \
                "      related_ground_pin : VSS;" \
                "      input_signal_level : $rail;" \
                "      capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
                "      rise_capacitance : [number $rise];" \
                "      fall_capacitance : [number $fall];" \
                "      max_transition : [number [lindex $transitions end]];"
            if {[dict exists $description level_shifter]} {
                if {[dict exists $pin enable] && [dict get $pin enable]} {
                    lappend lines "      level_shifter_enable_pin : true;"
                } else {
                    lappend lines "      level_shifter_data_pin : true;"
                }
                lappend lines "      [range_line input_voltage_range [dict get $input_ranges $rail]]"
            }
            lappend lines "    \}"
        }

        foreach {output pin} [dict get $description outputs] {
            set rail [dict get $pin rail]
            lappend lines "    pin ($output) \{" \
                "      direction : output;" \
                "      function : \"[dict get $pin function]\";" \
                "      related_power_pin : $rail;" \
                "      related_ground_pin : VSS;" \
                "      max_capacitance : [number [lindex $loads end]];"
            if {[dict exists $description level_shifter]} {
                lappend lines "      [range_line output_voltage_range [dict get $input_ranges $rail]]"
            }
            foreach arc [dict get $description arcs] {
                lassign $arc input arc_output
                if {$arc_output ne $output} {
                    continue
                }
                set tables [dict get $figures tables $arc]
                lappend lines "      timing () \{" \
                    "        related_pin : \"$input\";" \
                    "        timing_sense : [dict get $pin sense];" \
                    "        timing_type : combinational;"
                foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                    lappend lines {*}[table_group $kind delay_template_5x5 [dict get $tables $kind] "        "]
                }
                lappend lines "      \}"
                foreach rail $rails {
                    lappend lines "      internal_power () \{" \
                        "        related_pin : \"$input\";" \
                        "        related_pg_pin : $rail;"
                    foreach kind {rise_power fall_power} {
                        set rows [dict get $figures power $arc $rail $kind]
                        lappend lines {*}[table_group $kind energy_template_5x5 $rows "        "]
                    }
                    lappend lines "      \}"
                }
            }
            lappend lines "    \}"
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}
