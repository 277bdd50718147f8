set here [file dirname [file normalize [info script]]]
source [file join $here template.tcl]
source [file join $here devices.tcl]

set cell lsup_x1
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build"}]

# SIZES
set pull_finger 2.0
set pull_fingers 3
set pull_length 0.45
set cross_width 0.3
set cross_length 0.7
set keeper_width 0.3
set keeper_length 1.0
set out_n_finger 0.44
set out_n_length 0.6
set out_p_width 1.0
set out_p_length 0.5
set sites 25

# FLOORPLAN
# The inverter sits 0.60 um in from the left side so that its pSD stays clear
# of the pSD that a kit neighbour carries up to 0.07 um past its side.
set inverter_x 0.60
set band_right [expr {$inverter_x + 0.81 + 0.33}]
set island_left [expr {$band_right + 1.80}]
set island_bottom 1.75
set island_top 5.81
set keeper_x [expr {($band_right + $island_left) / 2.0 - $keeper_width / 2.0}]
set keeper_centre [expr {$keeper_x + $keeper_width / 2.0}]
set n1_x [expr {$keeper_x - 0.35}]
set keeper_pad_x [expr {$keeper_x + $keeper_width + 0.35}]
set cross_x [expr {$island_left + 0.62}]
set cross_right [expr {$cross_x + [device::width 1 $cross_length]}]
set out_p_x [expr {$cross_right + 0.21}]
set output_x [expr {$out_p_x + 0.34 + $out_p_length + 0.19}]
set island_right [expr {$out_p_x + [device::width 1 $out_p_length] + 0.62}]
set out_n_x [expr {$output_x - 2 * 0.34 - 2 * $out_n_length - 0.38 + 0.15}]
set pull_x [expr {$island_right + 0.62}]
set n2_x [expr {$pull_x - 0.30}]
set strip_y 0.69
set lower_gate_y 2.24
set lower_net_y 1.75
set input_y 1.0
set upper_gate_y 5.84
set upper_net_y 6.53
set complement_y 7.0

set width [template::begin $cell $sites]
if {$pull_x + [device::width $pull_fingers $pull_length] + 0.86 > $width} {
    error "lsup_x1: pull-downs reach past the right margin, widen the cell"
}
template::band $band_right
template::island $island_left $island_bottom $island_right $island_top
template::bars

# INPUT INVERTER
set gate_left [expr {$inverter_x + 0.34}]
set source_x [expr {$inverter_x + 0.15}]
set drain_x [expr {$inverter_x + 0.66}]
device::mos lvn $inverter_x 0.50 0.74 0.13 1
device::mos lvp $inverter_x 2.10 1.12 0.13 1
template::rect poly $gate_left 1.24 [expr {$gate_left + 0.13}] 2.10
device::gate_contact [expr {$inverter_x + 0.15}] 1.62
template::rect poly [expr {$inverter_x + 0.30}] 1.47 $gate_left 1.77
template::rect m1 [expr {$source_x - 0.08}] 0.0 [expr {$source_x + 0.08}] 0.57
template::rect m1 [expr {$source_x - 0.08}] 3.15 [expr {$source_x + 0.08}] 3.78
template::rect m1 [expr {$drain_x - 0.08}] 0.52 [expr {$drain_x + 0.08}] 3.20
set a_x [expr {$inverter_x + 0.15}]

# A to the pull-down of N1
set pull_gate_x [expr {$pull_x + 0.34 + ($pull_fingers - 1) * ($pull_length + 0.38) + $pull_length / 2.0}]
template::via1 $a_x 1.62 0
template::rect m2 [expr {$a_x - 0.10}] [expr {$input_y - 0.10}] [expr {$a_x + 0.10}] 1.62
template::rect m2 [expr {$a_x - 0.10}] [expr {$input_y - 0.10}] [expr {$pull_gate_x + 0.10}] [expr {$input_y + 0.10}]

# A_B to the pull-down of N2
template::via1 $drain_x 3.0 0
template::rect m2 [expr {$drain_x - 0.10}] 3.0 [expr {$drain_x + 0.10}] [expr {$complement_y + 0.10}]
template::rect m2 [expr {$drain_x - 0.10}] [expr {$complement_y - 0.10}] [expr {$pull_gate_x + 0.10}] [expr {$complement_y + 0.10}]

# KEEPERS
proc keeper {x y width length} {
    template::rect hvndiff $x $y [expr {$x + $width}] [expr {$y + 2 * 0.34 + $length}]
    template::rect poly [expr {$x - 0.18}] [expr {$y + 0.34}] [expr {$x + $width + 0.20}] [expr {$y + 0.34 + $length}]
    foreach row [list [expr {$y + 0.15}] [expr {$y + 0.53 + $length}]] {
        template::rect hvndc [expr {$x + 0.07}] [expr {$row - 0.08}] [expr {$x + $width - 0.07}] [expr {$row + 0.08}]
        template::rect m1 [expr {$x + 0.02}] [expr {$row - 0.08}] [expr {$x + $width - 0.02}] [expr {$row + 0.08}]
    }
    return [list [expr {$y + 0.15}] [expr {$y + 0.53 + $length}]]
}

# Lower keeper, source at the bottom
lassign [keeper $keeper_x 1.40 $keeper_width $keeper_length] source_row drain_row
template::rect m1 [expr {$keeper_centre - 0.08}] 0.0 [expr {$keeper_centre + 0.08}] $source_row
device::gate_contact $keeper_pad_x $lower_gate_y
template::rect poly [expr {$keeper_x + $keeper_width}] [expr {$lower_gate_y - 0.15}] $keeper_pad_x [expr {$lower_gate_y + 0.15}]
template::rect m1 [expr {$n1_x - 0.11}] [expr {$drain_row - 0.08}] [expr {$keeper_x + $keeper_width - 0.02}] [expr {$drain_row + 0.08}]
template::via1 $n1_x $drain_row 0

# Upper keeper, source at the bottom and led round to the top rail
lassign [keeper $keeper_x 5.00 $keeper_width $keeper_length] source_row drain_row
set return_x [expr {$keeper_x - 0.57}]
template::rect m1 [expr {$return_x - 0.08}] [expr {$source_row - 0.08}] [expr {$keeper_x + 0.10}] [expr {$source_row + 0.08}]
template::rect m1 [expr {$return_x - 0.08}] [expr {$source_row - 0.08}] [expr {$return_x + 0.08}] 7.56
device::gate_contact $keeper_pad_x $upper_gate_y
template::rect poly [expr {$keeper_x + $keeper_width}] [expr {$upper_gate_y - 0.15}] $keeper_pad_x [expr {$upper_gate_y + 0.15}]
template::via1 $keeper_centre $drain_row 1

# N1 from the lower keeper to the upper gates
template::rect m2 [expr {$n1_x - 0.10}] $lower_net_y [expr {$n1_x + 0.10}] $upper_gate_y
template::via1 $keeper_pad_x $upper_gate_y 1

# CROSS-COUPLED PMOS
set cross_gate_x [expr {$cross_x + 0.34 + $cross_length / 2.0}]
set cross_left [expr {$cross_x + 0.15}]
set cross_right_column [expr {$cross_x + 0.34 + $cross_length + 0.19}]

# MP1, drain N1, gate N2, source VDDH
device::mos hvp $cross_x 2.60 $cross_width $cross_length 1
template::rect m1 [expr {$cross_left - 0.08}] 1.60 [expr {$cross_left + 0.08}] 2.88
template::via1 $cross_left $lower_net_y 0
template::rect poly [expr {$cross_x + 0.34}] 2.39 [expr {$cross_x + 0.34 + $cross_length}] 2.60
device::gate_contact $cross_gate_x $lower_gate_y
template::via1 $cross_gate_x $lower_gate_y 1

# MP2, source VDDH, gate N1, drain N2
device::mos hvp $cross_x 4.76 $cross_width $cross_length 1
template::rect poly [expr {$cross_x + 0.34}] 5.06 [expr {$cross_x + 0.34 + $cross_length}] $upper_gate_y
device::gate_contact $cross_gate_x $upper_gate_y
template::via1 $cross_gate_x $upper_gate_y 1
template::rect m2 [expr {$n1_x - 0.10}] [expr {$upper_gate_y - 0.10}] [expr {$cross_gate_x + 0.15}] [expr {$upper_gate_y + 0.10}]
template::rect m1 [expr {$cross_right_column - 0.08}] 4.78 [expr {$cross_right_column + 0.08}] [expr {$upper_net_y + 0.11}]
template::via1 $cross_right_column $upper_net_y 1

# OUTPUT INVERTER
set out_p_gate [expr {$out_p_x + 0.34 + $out_p_length / 2.0}]
device::mos hvp $out_p_x 2.37 $out_p_width $out_p_length 1 {{2.44 3.25}}
template::rect poly [expr {$out_p_x + 0.34}] 2.18 [expr {$out_p_x + 0.34 + $out_p_length}] 2.37
device::gate_contact $out_p_gate 2.03

# Two fingers with the source between them, so the drains are the outer columns
set out_n_left [expr {$out_n_x + 0.15}]
set out_n_source [expr {$out_n_x + 0.34 + $out_n_length + 0.19}]
device::mos hvn $out_n_x $strip_y $out_n_finger $out_n_length 2
set out_n_top [expr {$strip_y + $out_n_finger}]
template::rect m1 [expr {$out_n_left - 0.08}] 0.71 [expr {$out_n_left + 0.08}] 1.45
template::rect m1 [expr {$out_n_left - 0.08}] 1.29 [expr {$output_x + 0.08}] 1.45
template::rect m1 [expr {$out_n_source - 0.08}] 0.0 [expr {$out_n_source + 0.08}] 1.11
set out_n_pad [expr {$out_n_x + 0.34 + $out_n_length / 2.0}]
template::rect poly [expr {$out_n_x + 0.34}] [expr {$out_n_top + 0.07}] [expr {$out_n_x + 0.34 + 2 * $out_n_length + 0.38}] [expr {$out_n_top + 0.37}]
template::rect poly [expr {$out_n_pad - 0.15}] $out_n_top [expr {$out_n_pad + 0.15}] 1.98
device::gate_contact $out_n_pad 1.83
template::rect m1 [expr {$out_n_pad - 0.15}] 1.68 [expr {$out_p_gate + 0.15}] 1.98
template::via1 $out_n_pad 1.83 1
template::rect m1 [expr {$output_x - 0.08}] 0.71 [expr {$output_x + 0.08}] 3.30

# VDDH from the sources and the island tie
set tie_x [expr {$cross_right + 0.30}]
set tie_centre [expr {$tie_x + 0.15}]
template::via1 $cross_right_column 2.75 0
template::via1 [expr {$out_p_x + 0.15}] 2.75 0
template::rect m2 [expr {$cross_right_column - 0.10}] 2.60 [expr {$tie_centre + 0.10}] 3.04
template::via2 [expr {($cross_right_column + $out_p_x + 0.15) / 2.0}] $template::bar_low
template::rect m2 [expr {$tie_centre - 0.10}] 2.60 [expr {$tie_centre + 0.10}] 5.10
template::island_tie $tie_x 4.66 [expr {$tie_x + 0.30}] 5.16
template::via1 $tie_centre 4.95 0
template::via2 $tie_centre $template::bar_high
template::via1 $cross_left 4.91 0
template::rect m2 [expr {$cross_left - 0.15}] 4.52 [expr {$cross_left + 0.15}] 5.06
template::via2 $cross_left $template::bar_high

# PULL-DOWNS
proc pull_down {x y finger length fingers pad_y} {
    set device [device::mos hvn $x $y $finger $length $fingers]
    set gates [dict get $device gates]
    set first [lindex $gates 0 0]
    set last [lindex $gates end 1]
    if {$pad_y > $y} {
        template::rect poly $first [expr {$y + $finger + 0.07}] $last [expr {$pad_y + 0.15}]
    } else {
        template::rect poly $first [expr {$pad_y - 0.15}] $last [expr {$y - 0.07}]
    }
    return $device
}

# MN1, drains N1, gate A
set pull_top [expr {$strip_y + $pull_finger}]
set pad_y [expr {$pull_top + 0.22}]
set mn1 [pull_down $pull_x $strip_y $pull_finger $pull_length $pull_fingers $pad_y]
device::gate_contact $pull_gate_x $pad_y
template::via1 $pull_gate_x $pad_y 0
template::rect m2 [expr {$pull_gate_x - 0.10}] [expr {$input_y - 0.10}] [expr {$pull_gate_x + 0.10}] $pad_y
# Drains are the even columns, so the gate pad on the last finger stays clear of them
set columns [dict get $mn1 columns]
set last_drain [lindex $columns [expr {2 * (([llength $columns] - 1) / 2)}]]
foreach {drain source} $columns {
    if {$source ne ""} {
        template::rect m1 [expr {$source - 0.08}] 0.0 [expr {$source + 0.08}] [expr {$strip_y + 0.10}]
    }
    template::via1 $drain $lower_net_y 0
}
template::rect m2 [expr {$n1_x - 0.10}] [expr {$lower_net_y - 0.10}] [expr {$last_drain + 0.10}] [expr {$lower_net_y + 0.10}]

# MN2, drains N2, gate A_B
set upper_pull_y 4.59
set pad_y [expr {$upper_pull_y - 0.22}]
set mn2 [pull_down $pull_x $upper_pull_y $pull_finger $pull_length $pull_fingers $pad_y]
device::gate_contact $pull_gate_x $pad_y
template::via1 $pull_gate_x $pad_y 0
template::rect m2 [expr {$pull_gate_x - 0.10}] $pad_y [expr {$pull_gate_x + 0.10}] [expr {$complement_y + 0.10}]
foreach {drain source} [dict get $mn2 columns] {
    if {$source ne ""} {
        template::rect m1 [expr {$source - 0.08}] [expr {$upper_pull_y + $pull_finger - 0.10}] [expr {$source + 0.08}] 7.56
    }
    template::via1 $drain $upper_net_y 0
}

# N2 across the cell and down to the lower gates
template::rect m2 $keeper_x [expr {$upper_net_y - 0.10}] [expr {$last_drain + 0.10}] [expr {$upper_net_y + 0.10}]
template::rect m2 [expr {$n2_x - 0.10}] [expr {$lower_gate_y - 0.10}] [expr {$n2_x + 0.10}] $upper_net_y
template::rect m2 [expr {$keeper_pad_x - 0.15}] [expr {$lower_gate_y - 0.10}] [expr {$n2_x + 0.10}] [expr {$lower_gate_y + 0.10}]
template::via1 $keeper_pad_x $lower_gate_y 1

# PINS
template::pin A m1 [expr {$a_x - 0.15}] 1.47 [expr {$a_x + 0.15}] 1.77 input signal
template::pin Y m1 [expr {$output_x - 0.08}] 0.71 [expr {$output_x + 0.08}] 3.30 output signal
template::supply_pins

template::finish $cell [file join $out gds] [file join $out lef]
quit -noprompt
