namespace eval lsup {
    # Widths and lengths in um. Pull-down and output widths are per finger,
    # output devices per half of the cell.
    variable sizes {
        lsup_x1 {
            sites 25
            pull_finger 2.0 pull_fingers 3 pull_length 0.45
            load_width 0.3 load_length 0.6
            keeper_width 0.3 keeper_length 1.0
            output_p_width 1.0 output_p_length 0.5
            output_n_finger 0.44 output_n_fingers 2 output_n_length 0.6
        }
    }

    # The inverter sits 0.60 um in from the left side so that its pSD stays
    # clear of the pSD that a kit neighbour carries up to 0.07 um past its side.
    variable inverter_x 0.60
}

proc lsup::size {cell} {
    variable sizes
    if {![dict exists $sizes $cell]} {
        error "lsup: no sizes for $cell"
    }
    return [dict get $sizes $cell]
}

# MIRRORED DRAWING

# The upper half of the core is the lower half mirrored about the VDD rail.
proc lsup::y {side y} {
    if {$side eq "lower"} {
        return $y
    }
    expr {$template::height - $y}
}

proc lsup::rect {side layer x0 y0 x1 y1} {
    template::rect $layer $x0 [y $side $y0] $x1 [y $side $y1]
}

proc lsup::mos {side kind x y width length fingers {contacts {}}} {
    if {$side eq "lower"} {
        return [device::mos $kind $x $y $width $length $fingers $contacts]
    }
    set mirrored {}
    foreach span $contacts {
        lassign $span bottom top
        lappend mirrored [list [y upper $top] [y upper $bottom]]
    }
    device::mos $kind $x [expr {$template::height - $y - $width}] $width $length $fingers $mirrored
}

proc lsup::via1 {side x y {horizontal 1}} {
    template::via1 $x [y $side $y] $horizontal
}

proc lsup::via2 {side x y} {
    template::via2 $x [y $side $y]
}

proc lsup::gate_contact {side x y} {
    device::gate_contact $x [y $side $y]
}

# Poly contact without a pad, on a gate wide enough to enclose it
proc lsup::poly_contact {side x y} {
    set bottom [expr {[y $side $y] - 0.08}]
    template::rect pc [expr {$x - 0.08}] $bottom [expr {$x + 0.08}] [expr {$bottom + 0.16}]
}

# FLOORPLAN

# Columns and rows of the core in the lower half, from the sizes.
proc lsup::floorplan {cell width} {
    variable inverter_x
    set sizes [size $cell]
    dict with sizes {}
    set thick $template::thick_well_enclosure

    set plan [dict create]
    set band_right [expr {$inverter_x + [device::width 1 0.13] + $template::thin_well_enclosure}]
    set pull_x [expr {$band_right + $thick}]
    set pull_right [expr {$pull_x + [device::width $pull_fingers $pull_length]}]
    set island_left [expr {max($pull_right + $thick, $band_right + $template::well_space)}]
    set load_x [expr {$island_left + $thick}]
    set load_right [expr {$load_x + [device::width 1 $load_length]}]
    set keeper_right [expr {$load_x + [device::width 1 $keeper_length]}]
    set output_p_x [expr {$load_right + $template::diffusion_space}]
    set output_p_right [expr {$output_p_x + [device::width 1 $output_p_length]}]
    set island_right [expr {$output_p_right + $thick}]

    # Y's column is the output NMOS's middle column, put on a Metal2 track
    set middle [expr {[device::end_extension] + $output_n_length + [device::gate_to_column]}]
    set track $template::site_width
    set output_y_x [expr {ceil(($keeper_right + $template::diffusion_space + $middle) / $track - 1e-6) * $track}]
    set output_n_x [expr {$output_y_x - $middle}]
    set output_n_right [expr {$output_n_x + [device::width $output_n_fingers $output_n_length]}]

    # Ways the sizes can fail to fit the width
    set island_limit [expr {$width - $template::well_reach - $template::well_space}]
    if {$island_right > $island_limit + 1e-6} {
        error "lsup: the VDDH island reaches [format %.2f $island_right] um, past [format %.2f $island_limit] um from a right neighbour's well, widen the cell"
    }
    if {$output_n_right + [template::thick_margin] > $width + 1e-6} {
        error "lsup: the output NMOS reaches past the right margin, widen the cell"
    }
    if {$output_n_fingers != 2} {
        error "lsup: the output NMOS is drawn with two fingers and its drain in the middle"
    }

    set strip_bottom [template::thick_bottom]
    set strip_top [expr {$strip_bottom + max($output_n_finger, $keeper_width)}]
    set island_bottom [expr {max($template::band_bottom, $strip_top + $thick)}]
    set load_y [expr {$island_bottom + $thick}]
    set output_p_metal [expr {$load_y + $output_p_width - $template::contact_enclosure + 0.05}]
    if {$output_p_metal + $template::metal1_space > $template::vdd_y - $template::rail_half + 1e-6} {
        error "lsup: the output PMOS's Metal1 reaches the VDD rail, narrow its fingers"
    }
    foreach name {band_right pull_x pull_right island_left load_x load_right keeper_right
            output_p_x output_p_right island_right output_y_x output_n_x output_n_right
            strip_bottom island_bottom load_y} {
        dict set plan $name [set $name]
    }

    # Metal2 rows, each a clear Metal2 space from its neighbours
    dict set plan run_y [expr {$strip_bottom + 0.32}]
    dict set plan output_gate_y [expr {$strip_bottom + $output_n_finger + 0.39}]
    dict set plan cross_y [expr {$load_y - 0.32}]
    dict set plan left_crossing_x [expr {($pull_right + $island_left) / 2.0}]
    dict set plan output_gate_x [expr {$output_p_x + [device::end_extension] + $output_p_length / 2.0}]
    dict set plan right_crossing_x [expr {[dict get $plan output_gate_x] + 0.50}]
    return $plan
}

# INPUT INVERTER

# A enters on Metal1 left of the gate contact, and both A and A_B leave on Metal2.
proc lsup::inverter {} {
    variable inverter_x
    set column_offset [device::column_offset]
    set source_x [expr {$inverter_x + $column_offset}]
    set drain_x [expr {$inverter_x + [device::width 1 0.13] - $column_offset}]
    set gate_left [expr {$inverter_x + [device::end_extension]}]

    device::mos lvn $inverter_x 0.50 0.74 0.13 1
    device::mos lvp $inverter_x 2.10 1.12 0.13 1
    template::rect poly $gate_left 1.24 [expr {$gate_left + 0.13}] 2.10
    device::gate_contact $source_x 1.62
    template::rect poly [expr {$source_x + 0.15}] 1.47 $gate_left 1.77

    # Source to the rails, drains joined
    template::rect m1 [expr {$source_x - 0.08}] 0.0 [expr {$source_x + 0.08}] 0.57
    template::rect m1 [expr {$source_x - 0.08}] 3.15 [expr {$source_x + 0.08}] $template::vdd_y
    template::rect m1 [expr {$drain_x - 0.08}] 0.52 [expr {$drain_x + 0.08}] 3.20

    # A's Metal1, with its via kept right of the pin
    set a_via_x [expr {$source_x + 0.10}]
    template::rect m1 0.26 1.40 [expr {$a_via_x + 0.15}] 1.84
    template::via1 $a_via_x 1.62 0
    template::via1 $drain_x 3.0 0

    return [dict create a_via [list $a_via_x 1.62] a_b_via [list $drain_x 3.0] \
        a_pin [list 0.26 1.40 [expr {$a_via_x - 0.20}] 1.84]]
}

# LATCH HALVES

# One pull-down, its load and keeper, the island tie and the VDDH vias.
# The lower half holds MN1, MP1 and MK1 on N1, the upper half MN2, MP2 and MK2 on N2.
proc lsup::half {side plan sizes} {
    dict with sizes {}
    dict with plan {}

    # Pull-down, sources to the rail, drains to the run
    set pull [mos $side hvn $pull_x $strip_bottom $pull_finger $pull_length $pull_fingers]
    set pull_top [expr {$strip_bottom + $pull_finger}]
    set pad_y [expr {$pull_top + $device::poly_contact_to_diffusion + $template::contact / 2.0}]
    set gates [dict get $pull gates]
    rect $side poly [lindex $gates 0 0] [expr {$pull_top + $device::poly_to_diffusion}] [lindex $gates end 1] [expr {$pad_y + 0.15}]
    set pad_x [expr {([lindex $gates 0 0] + [lindex $gates 0 1]) / 2.0}]
    gate_contact $side $pad_x $pad_y
    set drains {}
    foreach {drain source} [dict get $pull columns] {
        if {$source ne ""} {
            rect $side m1 [expr {$source - 0.08}] 0.0 [expr {$source + 0.08}] [expr {$strip_bottom + 0.10}]
        }
        via1 $side $drain $run_y 0
        lappend drains $drain
    }

    # Load in the island and keeper below it share the gate
    set load [mos $side hvp $load_x $load_y $load_width $load_length 1]
    set keeper [mos $side hvn $load_x $strip_bottom $keeper_width $keeper_length 1]
    lassign [lindex [dict get $load gates] 0] gate_left gate_right
    lassign [dict get $load columns] node_x supply_x
    rect $side poly $gate_left [expr {$strip_bottom + $keeper_width + $device::endcap}] $gate_right [expr {$load_y - $device::endcap}]
    set cross_x [expr {($gate_left + $gate_right) / 2.0}]
    gate_contact $side $cross_x $cross_y
    via1 $side $cross_x $cross_y 1

    # Drains of load and keeper joined, keeper source to the rail
    set keeper_source [lindex [dict get $keeper columns] end]
    rect $side m1 [expr {$node_x - 0.08}] [expr {$strip_bottom + 0.05}] [expr {$node_x + 0.08}] [expr {$load_y + $load_width - 0.05}]
    via1 $side $node_x $run_y 0
    rect $side m1 [expr {$keeper_source - 0.08}] 0.0 [expr {$keeper_source + 0.08}] [expr {$strip_bottom + 0.10}]

    # Island tie above the load, on the load's source column
    set tie_bottom [expr {$load_y + $load_width + 0.29}]
    set tie_top [expr {$tie_bottom + 0.41}] ;# Act.d, 0.122 um2 on 0.30 um
    if {$side eq "lower"} {
        template::island_tie [expr {$supply_x - 0.15}] $tie_bottom [expr {$supply_x + 0.15}] $tie_top
    } else {
        template::island_tie [expr {$supply_x - 0.15}] [y upper $tie_top] [expr {$supply_x + 0.15}] [y upper $tie_bottom]
    }
    rect $side m1 [expr {$supply_x - 0.08}] [expr {$load_y + 0.05}] [expr {$supply_x + 0.08}] [expr {$tie_top - 0.02}]

    # Load and output sources to the VDDH bar
    set output_source [expr {$output_p_x + [device::column_offset]}]
    set spine_x [expr {($supply_x + $output_source) / 2.0}]
    foreach x [list $supply_x $output_source] {
        via1 $side $x 2.75 1
    }
    rect $side m2 [expr {$supply_x - 0.15}] 2.60 [expr {$output_source + 0.15}] 3.04
    via2 $side $spine_x $template::bar_low

    return [dict create drains $drains pad [list $pad_x $pad_y] cross [list $cross_x $cross_y] \
        node_x $node_x spine_x $spine_x]
}

# OUTPUT HALVES

# A PMOS in the island and a two-finger NMOS below it, both gated by N1,
# with Y on the NMOS's middle column.
proc lsup::output_half {side plan sizes} {
    dict with sizes {}
    dict with plan {}

    set pmos [mos $side hvp $output_p_x $load_y $output_p_width $output_p_length 1]
    set nmos [mos $side hvn $output_n_x $strip_bottom $output_n_finger $output_n_length 2]
    lassign [dict get $pmos columns] source drain
    lassign [dict get $nmos columns] first middle last
    set gate [lindex [dict get $pmos gates] 0]
    set last_gate [lindex [dict get $nmos gates] end]

    # Gates joined by a bar above the NMOS, with the contact on the PMOS's gate
    set bar_bottom [expr {$strip_bottom + $output_n_finger + $device::poly_to_diffusion}]
    rect $side poly [lindex $gate 0] $bar_bottom [lindex $last_gate 1] [expr {$bar_bottom + 0.30}]
    rect $side poly [lindex $gate 0] $bar_bottom [lindex $gate 1] [expr {$load_y - $device::endcap}]
    poly_contact $side $output_gate_x $output_gate_y
    via1 $side $output_gate_x $output_gate_y 0

    # Sources to the rail, drains to Y's column
    foreach column [list $first $last] {
        rect $side m1 [expr {$column - 0.08}] 0.0 [expr {$column + 0.08}] [expr {$strip_bottom + 0.10}]
    }
    rect $side m1 [expr {$middle - 0.13}] [expr {$strip_bottom + 0.02}] [expr {$middle + 0.13}] 3.30
    rect $side m1 [expr {$drain - 0.08}] 2.62 [expr {$middle + 0.13}] 2.78
    via1 $side $middle 3.15 0
    return [dict create pin [list [expr {$middle - 0.13}] 1.20 [expr {$middle + 0.13}] 2.95]]
}

# WHOLE CORE

# Draws the level-up core into the open cell and returns its plan, with the
# box of the A pin and N1's ends at the output gates.
proc lsup::core {cell width} {
    set sizes [size $cell]
    set plan [floorplan $cell $width]
    dict with plan {}

    template::band $band_right
    template::island $island_left $island_bottom $island_right [y upper $island_bottom]
    template::bars
    set inverter [inverter]
    set lower [half lower $plan $sizes]
    half upper $plan $sizes

    # A to MN1, A_B across the rail to MN2
    lassign [dict get $inverter a_via] a_x a_y
    lassign [dict get $lower pad] pad_x pad_y
    template::rect m2 [expr {$a_x - 0.10}] [expr {$a_y - 0.10}] [expr {$pad_x + 0.10}] [expr {$a_y + 0.10}]
    template::rect m2 [expr {$pad_x - 0.10}] [expr {$a_y - 0.10}] [expr {$pad_x + 0.10}] $pad_y
    template::via1 $pad_x $pad_y 0
    lassign [dict get $inverter a_b_via] a_b_x a_b_y
    set upper_pad_y [y upper $pad_y]
    template::rect m2 [expr {$a_b_x - 0.10}] $a_b_y [expr {$a_b_x + 0.10}] [expr {$upper_pad_y + 0.10}]
    template::rect m2 [expr {$a_b_x - 0.10}] [expr {$upper_pad_y - 0.10}] [expr {$pad_x + 0.10}] [expr {$upper_pad_y + 0.10}]
    template::via1 $pad_x $upper_pad_y 0

    # N1 runs along the lower drains, up the left crossing and along the upper gates
    set run_left [expr {[lindex [dict get $lower drains] 0] - 0.10}]
    template::rect m2 $run_left [expr {$run_y - 0.10}] [expr {$output_gate_x + 0.10}] [expr {$run_y + 0.10}]
    set upper_cross_y [y upper $cross_y]
    template::rect m2 [expr {$left_crossing_x - 0.10}] [expr {$run_y - 0.10}] [expr {$left_crossing_x + 0.10}] [expr {$upper_cross_y + 0.10}]
    template::rect m2 [expr {$left_crossing_x - 0.10}] [expr {$upper_cross_y - 0.10}] [expr {$output_gate_x + 0.10}] [expr {$upper_cross_y + 0.10}]

    # N2 runs along the upper drains, down the right crossing and to the lower gates
    set upper_run_y [y upper $run_y]
    template::rect m2 $run_left [expr {$upper_run_y - 0.10}] [expr {$right_crossing_x + 0.10}] [expr {$upper_run_y + 0.10}]
    template::rect m2 [expr {$right_crossing_x - 0.10}] [expr {$cross_y - 0.10}] [expr {$right_crossing_x + 0.10}] $upper_run_y
    set cross_x [lindex [dict get $lower cross] 0]
    template::rect m2 $cross_x [expr {$cross_y - 0.10}] [expr {$right_crossing_x + 0.10}] [expr {$cross_y + 0.10}]

    # VDDH bars joined across the rail
    set spine_x [dict get $lower spine_x]
    template::rect m2 [expr {$spine_x - 0.10}] 2.60 [expr {$spine_x + 0.10}] [y upper 2.60]

    dict set plan a_pin [dict get $inverter a_pin]
    dict set plan n1_ends [list [list $output_gate_x $run_y] [list $output_gate_x $upper_cross_y]]
    return $plan
}

# Draws the output inverter on N1's ends and returns the box of the Y pin.
proc lsup::output {cell plan} {
    set sizes [size $cell]
    dict with plan {}
    set pin [dict get [output_half lower $plan $sizes] pin]
    output_half upper $plan $sizes

    # N1 up to the lower gates and down to the upper ones
    lassign $n1_ends lower upper
    template::rect m2 [expr {$output_gate_x - 0.10}] [lindex $lower 1] [expr {$output_gate_x + 0.10}] $output_gate_y
    template::rect m2 [expr {$output_gate_x - 0.10}] [y upper $output_gate_y] [expr {$output_gate_x + 0.10}] [lindex $upper 1]

    # Y's halves joined across the rail
    template::rect m2 [expr {$output_y_x - 0.10}] 3.15 [expr {$output_y_x + 0.10}] [y upper 3.15]
    return $pin
}
