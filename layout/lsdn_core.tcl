namespace eval lsdn {
    # Widths and lengths in um
    variable sizes {
        lsdn_x1 {
            sites 17
            input_p_width 1.0 input_p_length 0.5
            input_n_width 1.0 input_n_length 0.6 pull_width 1.0 pull_length 0.6
            load_width 0.6 load_length 0.13
            output_p_width 1.12 output_n_width 0.74 output_length 0.13
        }
    }

    # A kit neighbour's pSD reaches 0.07 um past its side. Thin-oxide PMOS keep
    # their own pSD (pSD.c 0.18 at the sides, pSD.i 0.30 at the gates' ends)
    # a pSD.b space (0.31) clear of it.
    variable neighbour_implant 0.07
    variable implant_space 0.31
    variable implant_side 0.18
    variable implant_gate_end 0.30

    # Thick-oxide NMOS keep NW.d1 from a neighbour's band
    variable thick_to_well 0.62

    # Rows of the output inverter, those of a kit inverter in the upper half
    variable output_n_top 7.06
    variable output_p_top 5.46
    variable output_gate_y 5.94

    # The input PMOS sits above the VDD rail, its Metal1 well clear of it
    variable input_p_y 4.25
}

proc lsdn::size {cell} {
    variable sizes
    if {![dict exists $sizes $cell]} {
        error "lsdn: no sizes for $cell"
    }
    return [dict get $sizes $cell]
}

# FLOORPLAN

# The island with the input PMOS is on the left, 2.04 um from the side, and the
# 1.2 V band on the right, NW.b1 beyond it. The thick-oxide NMOS lie in one row
# below the island, the cross-coupled loads across the lower half of the band
# and the output inverter in its upper half.
proc lsdn::floorplan {cell width} {
    variable implant_space
    variable neighbour_implant
    variable implant_side
    variable implant_gate_end
    variable thick_to_well
    variable output_n_top
    variable output_p_top
    variable input_p_y
    set sizes [size $cell]
    dict with sizes {}
    set thick $template::thick_well_enclosure
    set thin $template::thin_well_enclosure
    set track $template::site_width

    # Columns
    set island_left [expr {$template::well_reach + $template::well_space}]
    set input_p_x [expr {$island_left + $thick}]
    set input_p_right [expr {$input_p_x + [device::width 1 $input_p_length]}]
    set island_right [expr {$input_p_right + $thick}]
    set band_left [expr {$island_right + $template::well_space}]
    set room_left [expr {$band_left + $thin}]
    set implant_limit [expr {$width - $neighbour_implant - $implant_space}]
    set room_right [expr {$implant_limit - $implant_side}]

    # Y's column is the output inverter's left column, put on a Metal2 track
    set y_x [expr {ceil(($room_left + [device::column_offset]) / $track - 1e-6) * $track}]
    set output_x [expr {$y_x - [device::column_offset]}]
    set output_right [expr {$output_x + [device::width 1 $output_length]}]
    set output_source_x [expr {$output_right - [device::column_offset]}]

    # The loads are centred in the band's room, with their gate pads either side
    set load_x [expr {($room_left + $room_right - $load_width) / 2.0}]
    set load_right [expr {$load_x + $load_width}]

    # Thick-oxide NMOS: the input inverter's, then the pull-downs sharing VSS
    set input_n_x [expr {max([template::thick_margin], $template::well_reach + $thick_to_well)}]
    set input_n_right [expr {$input_n_x + [device::width 1 $input_n_length]}]
    set pull_x [expr {$input_n_right + $template::diffusion_space}]
    set pull_right [expr {$pull_x + [device::width 2 $pull_length]}]

    # Rows
    set pull_bottom [template::thick_bottom]
    set pull_top [expr {$pull_bottom + $pull_width}]
    set load_y [expr {$template::band_bottom + $thin}]
    set load_top [expr {$load_y + [device::width 2 $load_length]}]
    set input_p_top [expr {$input_p_y + $input_p_width}]
    set tie_bottom [expr {$input_p_top + 0.47}]
    set tie_top [expr {$tie_bottom + 0.41}] ;# Act.d, 0.122 um2 on 0.30 um
    set island_bottom [expr {$input_p_y - $thick}]
    set island_top [expr {$tie_top + $thick}]
    set output_p_y [expr {$output_p_top - $output_p_width}]
    set output_n_y [expr {$output_n_top - $output_n_width}]

    # Ways the sizes can fail to fit the width
    if {abs($input_n_width - $pull_width) > 1e-6} {
        error "lsdn: MNI and the pull-downs are drawn in one row under one poly bar, so their widths must be equal"
    }
    if {$output_right > $room_right + 1e-6} {
        error "lsdn: the output inverter reaches [format %.2f $output_right] um, past [format %.2f $room_right] um where its pSD meets a neighbour's, widen the cell"
    }
    if {$load_right + $implant_gate_end > $implant_limit + 1e-6} {
        error "lsdn: the loads' pSD reaches past [format %.2f $implant_limit] um, widen the cell"
    }
    if {$pull_right + $thick > $band_left + 1e-6} {
        error "lsdn: the pull-downs reach within NW.d1 of the band, widen the cell"
    }

    # Ways the sizes can fail to fit the height
    if {$pull_top + $thick > $island_bottom + 1e-6} {
        error "lsdn: the pull-downs reach within NW.d1 of the island, narrow them"
    }
    if {$load_top - [device::column_offset] + 0.145 + $template::metal1_space > $template::vdd_y - $template::rail_half + 1e-6} {
        error "lsdn: the loads' Metal1 reaches the VDD rail, shorten them"
    }
    if {$output_p_y < $template::vdd_y + $template::rail_tie_half + $template::diffusion_space - 1e-6} {
        error "lsdn: the output PMOS reaches the band's tie, narrow it"
    }
    if {$output_n_y < $template::band_top + $thin - 1e-6} {
        error "lsdn: the output NMOS reaches within NW.d of the band, narrow it"
    }
    if {$island_top > $template::height - $template::rail_tie_half - $template::tie_well_enclosure + 1e-6} {
        error "lsdn: the island reaches within NW.f of the top rail's tie, narrow the input PMOS"
    }

    set plan [dict create]
    foreach name {island_left input_p_x input_p_right island_right band_left room_left room_right
            y_x output_x output_source_x load_x load_right input_n_x input_n_right pull_x pull_right
            pull_bottom pull_top load_y load_top tie_bottom tie_top
            island_bottom island_top output_p_y output_n_y} {
        dict set plan $name [set $name]
    }

    # Metal2 rows of N1 and N2 below the island, and N1's bridge across the
    # VDD rail in the gap between the wells, where the rail has no tie
    dict set plan n2_run_y [expr {$pull_bottom + 0.19}]
    dict set plan n1_run_y [expr {$pull_top - 0.26}]
    dict set plan n1_bridge_x [expr {($island_right + $band_left) / 2.0}]
    return $plan
}

# INPUT INVERTER AND PULL-DOWNS

# MNI on its own, then MN1 and MN2 on one active sharing VSS, in a row below
# the island. A's poly joins MNI's and MN1's gates.
# Returns A's pad, the drain columns and MN2's gate pad.
proc lsdn::pull_downs {plan sizes} {
    dict with sizes {}
    dict with plan {}

    set input [device::mos hvn $input_n_x $pull_bottom $input_n_width $input_n_length 1]
    set pulls [device::mos hvn $pull_x $pull_bottom $pull_width $pull_length 2]
    lassign [dict get $input columns] input_source input_drain
    lassign [dict get $pulls columns] n1_x pull_source n2_x
    lassign [dict get $pulls gates] n1_gate n2_gate

    # Sources to the rail
    foreach x [list $input_source $pull_source] {
        template::rect m1 [expr {$x - 0.08}] 0.0 [expr {$x + 0.08}] [expr {$pull_bottom + 0.10}]
    }

    # A's poly along the top of the row, from a pad left of MNI to MN1's gate
    set pad_y [expr {$pull_top + $device::poly_contact_to_diffusion + $template::contact / 2.0}]
    set a_pad_x [expr {$input_n_x - 0.26}]
    set bar_bottom [expr {$pull_top + $device::poly_to_diffusion}]
    template::rect poly [expr {$a_pad_x - 0.15}] $bar_bottom [lindex $n1_gate 1] [expr {$pad_y + 0.15}]
    device::gate_contact $a_pad_x $pad_y

    # MN2's gate pad above its gate
    set n2_pad_x [expr {([lindex $n2_gate 0] + [lindex $n2_gate 1]) / 2.0}]
    template::rect poly [lindex $n2_gate 0] $bar_bottom [lindex $n2_gate 1] [expr {$pad_y + 0.15}]
    device::gate_contact $n2_pad_x $pad_y

    return [dict create a_pad [list $a_pad_x $pad_y] \
        input_drain $input_drain n1_x $n1_x n2_x $n2_x n2_pad [list $n2_pad_x $pad_y]]
}

# The input PMOS, the island's tie above it on the source column and the
# source's way to the upper VDDH bar. Its gate reaches down across the rail
# to A's poly bar. Returns the drain column.
proc lsdn::input_pmos {plan sizes} {
    variable input_p_y
    dict with sizes {}
    dict with plan {}

    template::island $island_left $island_bottom $island_right $island_top
    set pmos [device::mos hvp $input_p_x $input_p_y $input_p_width $input_p_length 1]
    lassign [dict get $pmos columns] source drain
    lassign [lindex [dict get $pmos gates] 0] gate_left gate_right
    set top [expr {$input_p_y + $input_p_width}]
    template::rect poly $gate_left [expr {$pull_top + $device::poly_to_diffusion}] [expr {$gate_left + 0.30}] $input_p_y

    # Tie, joined to the source by Metal1
    template::island_tie [expr {$source - 0.15}] $tie_bottom [expr {$source + 0.15}] $tie_top
    template::rect m1 [expr {$source - 0.08}] [expr {$top - 0.05}] [expr {$source + 0.08}] [expr {$tie_bottom + 0.05}]

    # Source down to the upper bar
    set via_y [expr {$top - 0.25}]
    template::via1 $source $via_y 0
    template::rect m2 [expr {$source - 0.10}] $template::bar_high [expr {$source + 0.10}] $via_y
    template::via2 $source $template::bar_high

    return [dict create drain $drain]
}

# LOADS

# MP1 and MP2 on one active with horizontal gates, sharing the VDD row in
# the middle. N1 is the bottom row and MP2's gate, whose pad is on the left;
# N2 is the top row and MP1's gate, whose pad is on the right.
# Returns the Metal2 ends of N1 and N2.
proc lsdn::loads {plan sizes} {
    dict with sizes {}
    dict with plan {}

    set pair [device::mos_across lvp $load_x $load_y $load_width $load_length 2]
    lassign [dict get $pair rows] n1_y vdd_row_y n2_y
    lassign [dict get $pair gates] mp1_gate mp2_gate
    set centre [expr {$load_x + $load_width / 2.0}]

    # MP2's gate pad on the left, joined to the N1 row by Metal1
    set n1_pad_x [expr {$load_x - 0.32}]
    set n1_pad_y [expr {([lindex $mp2_gate 0] + [lindex $mp2_gate 1]) / 2.0}]
    template::rect poly [expr {$n1_pad_x + 0.15}] [lindex $mp2_gate 0] $load_x [lindex $mp2_gate 1]
    device::gate_contact $n1_pad_x $n1_pad_y
    template::rect m1 [expr {$n1_pad_x - 0.15}] [expr {$n1_y - 0.08}] [expr {$n1_pad_x + 0.15}] $n1_pad_y
    template::rect m1 [expr {$n1_pad_x - 0.15}] [expr {$n1_y - 0.08}] $centre [expr {$n1_y + 0.08}]
    template::via1 $n1_pad_x $n1_pad_y 0

    # MP1's gate pad on the right and below its gate, clear of the VDD row
    set n2_pad_x [expr {$load_right + 0.31}]
    set n2_pad_y [expr {$vdd_row_y - 0.42}]
    set contact_half [expr {$template::contact / 2.0}]
    template::rect poly $load_right [lindex $mp1_gate 0] [expr {$n2_pad_x - 0.15}] [lindex $mp1_gate 1]
    template::rect poly [expr {$n2_pad_x - 0.15}] [expr {$n2_pad_y - $contact_half - 0.07}] [expr {$n2_pad_x + 0.15}] [lindex $mp1_gate 1]
    template::rect pc [expr {$n2_pad_x - $contact_half}] [expr {$n2_pad_y - $contact_half}] [expr {$n2_pad_x + $contact_half}] [expr {$n2_pad_y + $contact_half}]
    narrow_via1 $n2_pad_x $n2_pad_y 1
    template::rect m1 [expr {$n2_pad_x - 0.145}] [expr {$n2_pad_y - 0.23}] [expr {$n2_pad_x + 0.145}] [expr {$n2_pad_y + 0.105}] ;# M1.d

    # VDD row right and up to the rail
    set riser_left [expr {$load_right + 0.165}]
    set riser_right [expr {$riser_left + 0.27}]
    template::rect m1 [expr {$load_x + 0.02}] [expr {$vdd_row_y - 0.08}] $riser_right [expr {$vdd_row_y + 0.08}]
    template::rect m1 $riser_left [expr {$vdd_row_y - 0.08}] $riser_right $template::vdd_y

    # N2's via on its contact, long across the page so that its Metal2 stays
    # clear of the rail band, down the Metal2 to the pad's via
    narrow_via1 $centre $n2_y 1
    template::rect m1 [expr {$load_x + 0.02}] [expr {$n2_y - 0.21}] [expr {$load_right - 0.02}] [expr {$n2_y + 0.145}] ;# M1.d
    template::rect m2 [expr {$centre - 0.10}] [expr {$n2_pad_y - 0.10}] [expr {$centre + 0.10}] [expr {$n2_y + 0.10}]
    template::rect m2 [expr {$centre - 0.10}] [expr {$n2_pad_y - 0.10}] [expr {$n2_pad_x + 0.145}] [expr {$n2_pad_y + 0.10}]

    return [dict create n1 [list $n1_pad_x $n1_pad_y] n2 [list $centre $n2_pad_y]]
}

# Via1 whose Metal1 keeps only the enclosures of V1.c and V1.c1 (0.21 by
# 0.29 um), long across the page when horizontal and up it otherwise
proc lsdn::narrow_via1 {x y horizontal} {
    set via_half [expr {$template::via / 2.0}]
    if {$horizontal} {
        template::rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        template::rect m2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    } else {
        template::rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
        template::rect m2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    }
    template::rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# OUTPUT INVERTER

# MPO in the upper half of the band and MNO above it, gates joined across the
# gap to a contact on the source column. Y is the left column.
# Returns the box of the Y pin.
proc lsdn::output {plan sizes} {
    variable output_gate_y
    dict with sizes {}
    dict with plan {}

    set pmos [device::mos lvp $output_x $output_p_y $output_p_width $output_length 1]
    set nmos [device::mos lvn $output_x $output_n_y $output_n_width $output_length 1]
    lassign [lindex [dict get $pmos gates] 0] gate_left gate_right
    set p_top [expr {$output_p_y + $output_p_width}]

    # Gates across the gap, joined by a bar to the contact
    template::rect poly $gate_left $p_top $gate_right $output_n_y
    template::rect poly $gate_left [expr {$output_gate_y - 0.15}] $output_source_x [expr {$output_gate_y + 0.15}]
    device::gate_contact $output_source_x $output_gate_y
    template::via1 $output_source_x $output_gate_y 0

    # Sources to the rails, drains joined into the Y pin
    template::rect m1 [expr {$output_source_x - 0.08}] $template::vdd_y [expr {$output_source_x + 0.08}] [expr {$output_p_y + 0.07}]
    template::rect m1 [expr {$output_source_x - 0.08}] [expr {$output_n_y + $output_n_width - 0.07}] [expr {$output_source_x + 0.08}] $template::height
    set pin [list [expr {$y_x - 0.13}] [expr {$output_p_y + 0.02}] [expr {$y_x + 0.13}] [expr {$output_n_y + $output_n_width - 0.02}]]
    template::rect m1 {*}$pin
    return $pin
}

# WHOLE CELL

# Draws the level-down cell into the open cell and returns the boxes of its
# A and Y pins.
proc lsdn::core {cell width} {
    variable output_gate_y
    set sizes [size $cell]
    set plan [floorplan $cell $width]
    dict with plan {}

    template::band right $band_left
    template::bars high
    set pulls [pull_downs $plan $sizes]
    set input [input_pmos $plan $sizes]
    set loads [loads $plan $sizes]
    set y_pin [output $plan $sizes]

    # A: the pin on the poly pad left of MNI, whose bar carries A to MN1's
    # gate and to MPI's gate reaching down from the island
    lassign [dict get $pulls a_pad] a_pad_x a_pad_y
    set a_pin [list 0.26 [expr {$a_pad_y - 0.22}] [expr {$a_pad_x + 0.15}] [expr {$a_pad_y + 0.22}]]
    template::rect m1 {*}$a_pin

    # A_B: MNI's drain up to a Metal1 run over to MN2's gate pad and to a
    # bridge right of MPI, then Metal1 to MPI's drain
    set a_b_x [dict get $pulls input_drain]
    lassign [dict get $pulls n2_pad] n2_pad_x n2_pad_y
    set a_b_y [expr {$n2_pad_y + 0.57}]
    # The bridge's pad starts 0.13 um right of MPI's active, which keeps
    # Gat.d from the active and 0.20 um (M1.b 0.18) from MPI's drain Metal1.
    set bridge_x [expr {$input_p_right + 0.13 + 0.15}]
    lassign [template::bridge $bridge_x 0.30 0] bridge_low bridge_high
    template::rect m1 [expr {$a_b_x - 0.08}] [expr {$pull_top - 0.05}] [expr {$a_b_x + 0.08}] [expr {$a_b_y + 0.10}]
    template::rect m1 [expr {$a_b_x - 0.08}] [expr {$a_b_y - 0.10}] [expr {$bridge_x + 0.15}] [expr {$a_b_y + 0.10}]
    template::rect m1 [expr {$n2_pad_x - 0.15}] $n2_pad_y [expr {$n2_pad_x + 0.15}] $a_b_y
    template::rect m1 [expr {$bridge_x - 0.15}] [expr {$a_b_y - 0.10}] [expr {$bridge_x + 0.15}] $bridge_low
    set input_drain [dict get $input drain]
    template::rect m1 [expr {$input_drain - 0.08}] [expr {$bridge_high - 0.15}] [expr {$bridge_x + 0.15}] [expr {$bridge_high + 0.15}]

    # N2: up MN2's drain to its Metal2 run and along to the loads
    set n2_x [dict get $pulls n2_x]
    lassign [dict get $loads n2] n2_end_x n2_end_y
    template::via1 $n2_x $n2_run_y 0
    template::rect m2 [expr {$n2_x - 0.10}] [expr {$n2_run_y - 0.10}] [expr {$n2_end_x + 0.10}] [expr {$n2_run_y + 0.10}]
    template::rect m2 [expr {$n2_end_x - 0.10}] [expr {$n2_run_y - 0.10}] [expr {$n2_end_x + 0.10}] $n2_end_y

    # N1: along its run to the loads, and over a bridge in the gap between the
    # wells, then up and over to the output gates
    set n1_x [dict get $pulls n1_x]
    lassign [dict get $loads n1] n1_end_x n1_end_y
    template::via1 $n1_x $n1_run_y 0
    template::rect m2 [expr {$n1_x - 0.10}] [expr {$n1_run_y - 0.10}] [expr {$n1_end_x + 0.10}] [expr {$n1_run_y + 0.10}]
    template::rect m2 [expr {$n1_end_x - 0.10}] [expr {$n1_run_y - 0.10}] [expr {$n1_end_x + 0.10}] $n1_end_y
    template::bridge $n1_bridge_x
    template::rect m2 [expr {$n1_bridge_x - 0.10}] [expr {$n1_run_y - 0.10}] [expr {$n1_bridge_x + 0.10}] $bridge_low
    template::rect m2 [expr {$n1_bridge_x - 0.10}] $bridge_high [expr {$n1_bridge_x + 0.10}] [expr {$output_gate_y + 0.10}]
    template::rect m2 [expr {$n1_bridge_x - 0.10}] [expr {$output_gate_y - 0.10}] [expr {$output_source_x + 0.10}] [expr {$output_gate_y + 0.10}]

    return [dict create a_pin $a_pin y_pin $y_pin]
}
