namespace eval lsup {
    # Widths and lengths in um. Buffer, pull-down and output widths are per
    # finger, output devices per half of the cell.
    variable sizes {
        lsup_x1 {
            sites 26
            input_n_width 0.55 input_p_width 0.84
            buffer_n_finger 0.74 buffer_p_finger 1.12 buffer_fingers 2
            pull_finger 2.0 pull_fingers 3 pull_length 0.45
            load_width 0.3 load_length 0.6
            keeper_width 0.3 keeper_length 1.0
            output_p_width 1.0 output_p_length 0.5
            output_n_finger 0.44 output_n_fingers 2 output_n_length 0.6
        }
        lsup_en_x1 {
            sites 36
            input_n_width 0.55 input_p_width 0.84
            buffer_n_finger 0.74 buffer_p_finger 1.12 buffer_fingers 2
            pull_finger 2.0 pull_fingers 4 pull_length 0.45
            footer_finger 2.0 footer_fingers 3 footer_length 0.6
            clamp_width 1.0 clamp_length 0.5
            load_width 0.3 load_length 0.6
            keeper_width 0.3 keeper_length 1.0
            output_p_width 1.0 output_p_length 0.5
            output_n_finger 0.44 output_n_fingers 2 output_n_length 0.6
        }
    }

    # The input stage sits 0.60 um in from the left side so that its pSD stays
    # clear of the pSD that a kit neighbour carries up to 0.07 um past its side.
    variable inverter_x 0.60

    # Input stage rows in the lower half, as in a kit cell, and the widest
    # devices they hold
    variable stage_n_y 0.50
    variable stage_p_y 2.10
    variable stage_gate_y 1.62
    variable stage_n_most 0.74
    variable stage_p_most 1.12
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
    set sizes [size $cell]
    dict with sizes {}
    set thick $template::thick_well_enclosure

    set plan [dict create]
    set band_right [expr {[dict get [stage_plan $sizes] right] + $template::thin_well_enclosure}]
    set pull_x [expr {$band_right + $thick}]
    set pull_right [expr {$pull_x + [device::width $pull_fingers $pull_length]}]

    # Footers continue the pull-down's diffusion from its last column, so
    # pull_right becomes the right end of both
    if {[info exists footer_fingers] != [info exists clamp_width]} {
        error "lsup: footers and a clamp come together, because EN is wired from the footers' gates to the clamp's"
    }
    if {[info exists footer_fingers]} {
        if {$footer_finger != $pull_finger} {
            error "lsup: the footers share the pull-down's diffusion, so footer_finger $footer_finger um must equal pull_finger $pull_finger um"
        }
        if {$pull_fingers % 2} {
            error "lsup: a footed pull-down needs an even number of fingers, so that its first and last columns are both footer drains"
        }
        set footer_x [expr {$pull_right - 2 * [device::column_offset]}]
        set pull_right [expr {$footer_x + [device::width $footer_fingers $footer_length]}]
        dict set plan footer_x $footer_x
    }
    set island_left [expr {max($pull_right + $thick, $band_right + $template::well_space)}]
    set load_x [expr {$island_left + $thick}]

    # The clamp stands left of the load in the lower half and shares its N1 column
    if {[info exists clamp_width]} {
        set clamp_x $load_x
        set load_x [expr {$clamp_x + [device::end_extension] + $clamp_length + [device::gate_to_column] - [device::column_offset]}]
        dict set plan clamp_x $clamp_x
    }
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
    if {[info exists clamp_width] && $load_y + $clamp_width - 0.02 + $template::metal1_space > $template::vdd_y - $template::rail_half + 1e-6} {
        error "lsup: the clamp's Metal1 reaches the VDD rail, narrow it"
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
    dict set plan output_gate_x [expr {$output_p_x + [device::end_extension] + $output_p_length / 2.0}]

    # Bridges across the VDD rail: A_B's poly right of the input stage, N1's
    # between the pull-downs and the island, N2's right of Y's
    dict set plan a_b_poly_x [expr {[dict get [stage_plan $sizes] right] + 0.30}]
    dict set plan left_crossing_x [expr {($pull_right + $island_left) / 2.0}]
    dict set plan right_crossing_x [expr {$output_y_x + 0.48}]

    # Each leg's footer node on its own Metal2 row, and EN on a Metal1 bar
    # above the footers' gate pads. N1's bridge stands right of EN's poly,
    # clear of the clamp's source.
    if {[info exists footer_fingers]} {
        dict set plan footer_node_y [expr {$strip_bottom + 0.84}]
        dict set plan enable_y [expr {$strip_bottom + $pull_finger + 0.39}]
        dict set plan left_crossing_x [expr {$clamp_x - 0.35}]
    }
    return $plan
}

# INPUT STAGE

# The input inverter sits in the lower half and the buffer above it in the
# upper half. Both rows hold at most the widths of a kit inverter.
proc lsup::stage_plan {sizes} {
    variable inverter_x
    variable stage_n_most
    variable stage_p_most
    dict with sizes {}
    foreach {name value limit} [list input_n_width $input_n_width $stage_n_most buffer_n_finger $buffer_n_finger $stage_n_most \
            input_p_width $input_p_width $stage_p_most buffer_p_finger $buffer_p_finger $stage_p_most] {
        if {$value > $limit + 1e-6} {
            error "lsup: $name $value um is over the $limit um that the input stage's rows hold"
        }
    }
    set right [expr {$inverter_x + max([device::width 1 0.13], [device::width $buffer_fingers 0.13])}]
    return [dict create right $right]
}

# One thin-oxide inverter: NMOS on the lower row, PMOS on the upper, gates
# joined across the gap to a contact on the first or last source column.
proc lsup::stage_inverter {side n_width p_width fingers pad_column} {
    variable inverter_x
    variable stage_n_y
    variable stage_p_y
    variable stage_gate_y
    set nmos [mos $side lvn $inverter_x $stage_n_y $n_width 0.13 $fingers]
    mos $side lvp $inverter_x $stage_p_y $p_width 0.13 $fingers
    set n_top [expr {$stage_n_y + $n_width}]
    set p_top [expr {$stage_p_y + $p_width}]
    set columns [dict get $nmos columns]
    set gates [dict get $nmos gates]

    # Gates across the gap, joined by a bar to the contact
    foreach gate $gates {
        rect $side poly [lindex $gate 0] $n_top [lindex $gate 1] $stage_p_y
    }
    set pad_x [lindex $columns $pad_column]
    gate_contact $side $pad_x $stage_gate_y
    set bar_left [expr {min($pad_x, [lindex $gates 0 0])}]
    set bar_right [expr {max($pad_x, [lindex $gates end 1])}]
    rect $side poly $bar_left [expr {$stage_gate_y - 0.15}] $bar_right [expr {$stage_gate_y + 0.15}]

    # Sources to the rails, drains joined
    foreach {source drain} $columns {
        rect $side m1 [expr {$source - 0.08}] 0.0 [expr {$source + 0.08}] [expr {$stage_n_y + 0.07}]
        rect $side m1 [expr {$source - 0.08}] [expr {$p_top - 0.07}] [expr {$source + 0.08}] $template::vdd_y
        if {$drain ne ""} {
            rect $side m1 [expr {$drain - 0.08}] [expr {$stage_n_y + 0.02}] [expr {$drain + 0.08}] [expr {$p_top - 0.02}]
        }
    }
    return [dict create columns $columns pad [list $pad_x $stage_gate_y] p_top $p_top]
}

# The input inverter sits in the upper half, beside MN2 that its output A_B
# drives, and the buffer in the lower half, beside MN1 that A_BUF drives, so
# only A_B crosses the VDD rail, on poly to the buffer's gates. Returns the A
# pin's box, A_B's drain column, the buffer's gate bar and A_BUF's column.
proc lsup::stage {sizes} {
    dict with sizes {}
    set input [stage_inverter upper $input_n_width $input_p_width 1 0]
    set buffer [stage_inverter lower $buffer_n_finger $buffer_p_finger $buffer_fingers end]

    # A's Metal1 out to the side from the gate contact
    lassign [dict get $input pad] a_x a_y
    set a_y [y upper $a_y]
    set a_pin [list 0.26 [expr {$a_y - 0.22}] [expr {$a_x - 0.10}] [expr {$a_y + 0.22}]]
    template::rect m1 0.26 [expr {$a_y - 0.22}] [expr {$a_x + 0.15}] [expr {$a_y + 0.22}]

    set a_b_x [lindex [dict get $input columns] 1]
    set a_buf_x [lindex [dict get $buffer columns] 1]
    return [dict create a_pin $a_pin a_b $a_b_x buffer_pad [dict get $buffer pad] a_buf $a_buf_x]
}

# LATCH HALVES

# Gates joined by a poly bar above a diffusion whose top is at top, with a
# contact on the gate at index. Returns the contact's centre.
proc lsup::gate_bar {side gates top index} {
    set pad_y [expr {$top + $device::poly_contact_to_diffusion + $template::contact / 2.0}]
    rect $side poly [lindex $gates 0 0] [expr {$top + $device::poly_to_diffusion}] [lindex $gates end 1] [expr {$pad_y + 0.15}]
    lassign [lindex $gates $index] left right
    set pad_x [expr {($left + $right) / 2.0}]
    gate_contact $side $pad_x $pad_y
    return [list $pad_x $pad_y]
}

# One pull-down with its footers where the cell has them, its load and keeper,
# the island tie and the VDDH vias. The lower half holds MN1, MP1 and MK1 on N1,
# the upper half MN2, MP2 and MK2 on N2.
proc lsup::half {side plan sizes} {
    dict with sizes {}
    dict with plan {}

    # Pull-down, sources to the rail, drains to the run
    set pull [mos $side hvn $pull_x $strip_bottom $pull_finger $pull_length $pull_fingers]
    lassign [gate_bar $side [dict get $pull gates] [expr {$strip_bottom + $pull_finger}] 0] pad_x pad_y
    set drains {}
    set footer {}
    if {[info exists footer_x]} {
        # Sources to the footer row, drains to the run
        foreach {source drain} [dict get $pull columns] {
            via1 $side $source $footer_node_y 1
            if {$drain ne ""} {
                via1 $side $drain $run_y 0
                lappend drains $drain
            }
        }
        set footer [footer $side $plan $sizes [lindex [dict get $pull columns] 0]]
    } else {
        foreach {drain source} [dict get $pull columns] {
            if {$source ne ""} {
                rect $side m1 [expr {$source - 0.08}] 0.0 [expr {$source + 0.08}] [expr {$strip_bottom + 0.10}]
            }
            via1 $side $drain $run_y 0
            lappend drains $drain
        }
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
    set bar_via_x [expr {($supply_x + $output_source) / 2.0}]
    foreach x [list $supply_x $output_source] {
        via1 $side $x 2.75 1
    }
    rect $side m2 [expr {$supply_x - 0.15}] 2.60 [expr {$output_source + 0.15}] 3.04
    via2 $side $bar_via_x $template::bar_low

    return [dict create drains $drains pad [list $pad_x $pad_y] cross [list $cross_x $cross_y] \
        node_x $node_x footer $footer]
}

# FOOTERS

# The footers take over from the pull-down's last column, so their columns run
# F, VSS, F, VSS. F joins the pull-down's sources on the leg's row, and EN
# reaches the gates through a pad on the last one.
proc lsup::footer {side plan sizes first_node} {
    dict with sizes {}
    dict with plan {}

    set footer [mos $side hvn $footer_x $strip_bottom $footer_finger $footer_length $footer_fingers]
    set gates [dict get $footer gates]
    gate_bar $side $gates [expr {$strip_bottom + $footer_finger}] end

    # Drains to the row, sources to the rail
    foreach {drain source} [dict get $footer columns] {
        via1 $side $drain $footer_node_y 1
        set last_drain $drain
        if {$source ne ""} {
            rect $side m1 [expr {$source - 0.08}] 0.0 [expr {$source + 0.08}] [expr {$strip_bottom + 0.10}]
        }
    }
    rect $side m2 [expr {$first_node - 0.15}] [expr {$footer_node_y - 0.10}] [expr {$last_drain + 0.15}] [expr {$footer_node_y + 0.10}]
    return [dict create gates $gates]
}

# CLAMP

# A PMOS from VDDH to N1, left of MP1 in the lower half, with its gate
# reaching down to the cross row for EN. Above the load's width its diffusion
# stops 0.07 um short of the load's gate (Gat.d), so the shared N1 column
# keeps its contact within the load's width and the clamp's drain reaches it
# through the diffusion. Returns the gate's left edge.
proc lsup::clamp {plan sizes} {
    dict with sizes {}
    dict with plan {}
    set top [expr {$load_y + $clamp_width}]
    set gate_left [expr {$clamp_x + [device::end_extension]}]
    set gate_right [expr {$gate_left + $clamp_length}]
    set drain_right [expr {$load_x + [device::end_extension] - $device::poly_to_diffusion}]

    template::rect hvpdiff $clamp_x $load_y $drain_right $top
    template::rect poly $gate_left [expr {$cross_y - 0.15}] $gate_right [expr {$top + $device::endcap}]

    # Source to the VDDH strap
    set source_x [expr {$clamp_x + [device::column_offset]}]
    set enclosure $template::contact_enclosure
    template::contact_column hvpdc $source_x [expr {$load_y + $enclosure}] [expr {$top - $enclosure}]
    template::rect m1 [expr {$source_x - 0.08}] [expr {$load_y + $enclosure - 0.05}] [expr {$source_x + 0.08}] [expr {$top - $enclosure + 0.05}]
    template::via1 $source_x 2.75 1
    set supply_x [expr {$load_x + [device::width 1 $load_length] - [device::column_offset]}]
    template::rect m2 [expr {$source_x - 0.15}] 2.60 $supply_x 3.04
    return $gate_left
}

# ENABLE

# EN is poly from the lower footers' gate bar: up across the rail to the
# upper footers' bar at the last finger, and down past the pull-downs' end
# along the cross row to the clamp's gate. Its pin is a Metal1 bar on the
# lower footers' gate pad. Returns the box of the pin.
proc lsup::enable {plan sizes gates clamp_gate} {
    dict with sizes {}
    dict with plan {}
    lassign [lindex $gates end] last_left last_right
    set bar_top [expr {$strip_bottom + $footer_finger + $device::poly_contact_to_diffusion + $template::contact / 2.0 + 0.15}]
    set drop_left [expr {$pull_right + 0.09}]
    set drop_right [expr {$drop_left + 0.20}]

    template::rect poly $last_left $bar_top $last_right [y upper $bar_top]
    template::rect poly $last_right [expr {$bar_top - 0.30}] $drop_right $bar_top
    template::rect poly $drop_left [expr {$cross_y - 0.15}] $drop_right $bar_top
    template::rect poly $drop_left [expr {$cross_y - 0.15}] $clamp_gate [expr {$cross_y + 0.15}]

    set pin [list [lindex $gates 0 0] [expr {$enable_y - 0.20}] $pull_right [expr {$enable_y + 0.20}]]
    template::rect m1 {*}$pin
    return $pin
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
    return [dict create pin [list [expr {$middle - 0.13}] 1.20 [expr {$middle + 0.13}] 2.95]]
}

# WHOLE CORE

# Draws the level-up core into the open cell and returns its plan, with the
# box of the A pin and N1's ends at the output gates.
proc lsup::core {cell width} {
    set sizes [size $cell]
    set plan [floorplan $cell $width]
    dict with plan {}

    template::band left $band_right
    template::island $island_left $island_bottom $island_right [y upper $island_bottom]
    template::bars
    set stage [stage $sizes]
    set lower [half lower $plan $sizes]
    half upper $plan $sizes
    if {[dict exists $plan clamp_x]} {
        dict set plan en_pin [enable $plan $sizes [dict get $lower footer gates] [clamp $plan $sizes]]
    }

    # A_BUF from the buffer's drain over to MN1's gate pad
    lassign [dict get $lower pad] pad_x pad_y
    set a_buf_x [dict get $stage a_buf]
    set a_buf_y [expr {$pad_y - 0.63}]
    template::via1 $a_buf_x $a_buf_y 0
    template::rect m2 [expr {$a_buf_x - 0.10}] [expr {$a_buf_y - 0.10}] [expr {$pad_x + 0.10}] [expr {$a_buf_y + 0.10}]
    template::rect m2 [expr {$pad_x - 0.10}] [expr {$a_buf_y - 0.10}] [expr {$pad_x + 0.10}] $pad_y
    template::via1 $pad_x $pad_y 0

    # A_B on poly from MN2's gate bar, left and down across the rail to the
    # buffer's gate bar, and on Metal1 from the input's drain to a contact on
    # that poly
    set a_b_x [dict get $stage a_b]
    set upper_pad_y [y upper $pad_y]
    lassign [dict get $stage buffer_pad] buffer_pad_x buffer_pad_y
    set poly_left [expr {$a_b_poly_x - 0.10}]
    set poly_right [expr {$a_b_poly_x + 0.10}]
    template::rect poly $buffer_pad_x [expr {$buffer_pad_y - 0.15}] $poly_right [expr {$buffer_pad_y + 0.15}]
    template::rect poly $poly_left [expr {$buffer_pad_y - 0.15}] $poly_right [expr {$upper_pad_y + 0.15}]
    template::rect poly $poly_left [expr {$upper_pad_y - 0.15}] $pad_x [expr {$upper_pad_y + 0.15}]
    set contact_x [expr {$poly_left + 0.18}]
    device::gate_contact $contact_x $upper_pad_y
    template::rect m1 [expr {$a_b_x - 0.08}] [expr {$upper_pad_y - 0.15}] $contact_x [expr {$upper_pad_y + 0.15}]

    # N1 runs along the lower drains, over the left bridge and along the upper gates
    lassign [template::bridge $left_crossing_x] bridge_low bridge_high
    set run_left [expr {[lindex [dict get $lower drains] 0] - 0.10}]
    template::rect m2 $run_left [expr {$run_y - 0.10}] [expr {$output_gate_x + 0.10}] [expr {$run_y + 0.10}]
    set upper_cross_y [y upper $cross_y]
    template::rect m2 [expr {$left_crossing_x - 0.10}] [expr {$run_y - 0.10}] [expr {$left_crossing_x + 0.10}] $bridge_low
    template::rect m2 [expr {$left_crossing_x - 0.10}] $bridge_high [expr {$left_crossing_x + 0.10}] [expr {$upper_cross_y + 0.10}]
    template::rect m2 [expr {$left_crossing_x - 0.10}] [expr {$upper_cross_y - 0.10}] [expr {$output_gate_x + 0.10}] [expr {$upper_cross_y + 0.10}]

    # N2 runs along the upper drains, over the right bridge and to the lower gates
    template::bridge $right_crossing_x
    set upper_run_y [y upper $run_y]
    template::rect m2 $run_left [expr {$upper_run_y - 0.10}] [expr {$right_crossing_x + 0.10}] [expr {$upper_run_y + 0.10}]
    template::rect m2 [expr {$right_crossing_x - 0.10}] $bridge_high [expr {$right_crossing_x + 0.10}] $upper_run_y
    template::rect m2 [expr {$right_crossing_x - 0.10}] [expr {$cross_y - 0.10}] [expr {$right_crossing_x + 0.10}] $bridge_low
    set cross_x [lindex [dict get $lower cross] 0]
    template::rect m2 $cross_x [expr {$cross_y - 0.10}] [expr {$right_crossing_x + 0.10}] [expr {$cross_y + 0.10}]

    dict set plan a_pin [dict get $stage a_pin]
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
    template::bridge $output_y_x 0.30 0
    return $pin
}
