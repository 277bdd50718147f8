namespace eval template {
    variable site_width 0.48
    variable height 7.56
    variable vdd_y 3.78
    variable rail_half 0.22
    variable rail_tie_half 0.15
    variable band_bottom 1.75
    variable band_top 5.81
    variable well_reach 0.24
    variable bar_low 2.94
    variable bar_high 4.62
    variable bar_half 0.10
    variable bar_inset 0.20
    variable bridge_end 3.15
    variable width 0.0
    variable grid 0.005

    # RULE VALUES
    variable contact 0.16 ;# Cnt.a
    variable contact_enclosure 0.07 ;# Cnt.c
    variable well_space 1.80 ;# NW.b1
    variable thin_well_enclosure 0.31 ;# NW.c
    variable thick_well_enclosure 0.62 ;# NW.c1, NW.d1, NW.e1
    variable tie_well_enclosure 0.24 ;# NW.e
    variable oxide_extension 0.27 ;# TGO.a
    variable oxide_clearance 0.27 ;# TGO.b
    variable oxide_space 0.86 ;# TGO.e
    variable diffusion_space 0.21 ;# Act.b
    variable metal1_space 0.18 ;# M1.b
    variable via 0.20
}

# GEOMETRY HELPERS

proc template::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc template::rect {layer x0 y0 x1 y1} {
    box [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

# Contact columns

proc template::contact_column {layer x y0 y1} {
    variable contact
    set half [expr {$contact / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Via1 and Via2 with their metal pads

proc template::via1 {x y {horizontal 1}} {
    variable via
    set along 0.15
    set metal1_across 0.15
    set metal2_across 0.10
    if {$horizontal} {
        rect m1 [expr {$x - $along}] [expr {$y - $metal1_across}] [expr {$x + $along}] [expr {$y + $metal1_across}]
        rect m2 [expr {$x - $along}] [expr {$y - $metal2_across}] [expr {$x + $along}] [expr {$y + $metal2_across}]
    } else {
        rect m1 [expr {$x - $metal1_across}] [expr {$y - $along}] [expr {$x + $metal1_across}] [expr {$y + $along}]
        rect m2 [expr {$x - $metal2_across}] [expr {$y - $along}] [expr {$x + $metal2_across}] [expr {$y + $along}]
    }
    set half [expr {$via / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc template::via2 {x y} {
    variable via
    set half [expr {$via / 2.0}]
    rect m2 [expr {$x - 0.145}] [expr {$y - $half}] [expr {$x + 0.145}] [expr {$y + $half}]
    rect m3 [expr {$x - 0.145}] [expr {$y - $half}] [expr {$x + 0.145}] [expr {$y + $half}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Poly bridge across the VDD rail

# Signals cross the VDD rail on poly, because a block's power grid may drop a
# via stack with pads on Metal2 and above anywhere on the rail. Each end has a
# contact and its Metal1, and a Via1 unless the caller joins that end on
# Metal1, all clear of the rail's Metal1 and of the band that the rail band
# check keeps free on Metal2.
proc template::bridge {x {width 0.30} {vias 1}} {
    variable bridge_end
    variable height
    set half [expr {$width / 2.0}]
    set low $bridge_end
    set high [expr {$height - $bridge_end}]
    rect poly [expr {$x - $half}] [expr {$low - 0.15}] [expr {$x + $half}] [expr {$high + 0.15}]
    foreach y [list $low $high] {
        rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        if {$vias} {
            via1 $x $y 0
        }
    }
    return [list $low $high]
}

# CELL FRAME

proc template::begin {cell sites} {
    variable site_width
    variable height
    variable width

    set width [expr {$sites * $site_width}]
    load $cell -silent
    edit
    select top cell
    erase

    box 0um 0um [snap $width]um [snap $height]um
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite DoubleSite
    property LEFsymmetry "X Y"

    rails
    substrate_ties
    return $width
}

# Least distance from thick-oxide diffusion to the cell's sides, and to the
# centre of a VSS rail, because the cell beyond may be this one mirrored. Magic
# closes the ThickGateOx marker with a grow and shrink that leaves 5 nm steps,
# so the diffusion keeps 0.01 um more than TGO.a.
proc template::thick_margin {} {
    variable oxide_extension
    variable oxide_space
    return [expr {$oxide_space / 2.0 + $oxide_extension + 0.01}]
}

# Lowest bottom of thick-oxide diffusion, clear of the rail's substrate tie too
proc template::thick_bottom {} {
    variable rail_tie_half
    variable oxide_extension
    variable oxide_clearance
    return [expr {max($rail_tie_half + $oxide_clearance + $oxide_extension + 0.01, [thick_margin])}]
}

# Rails and substrate ties

proc template::rails {} {
    variable width
    variable height
    variable rail_half
    variable vdd_y

    foreach y [list 0.0 $height $vdd_y] {
        rect m1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]
    }
}

# One contact a site, centred on it, as the kit's cells place them, so that
# abutted and flipped neighbours put their contacts on the same spots.
proc template::site_contacts {layer x0 x1 y} {
    variable site_width
    variable contact
    set half [expr {$contact / 2.0}]
    set centre [expr {$site_width / 2.0}]
    while {$centre < $x1} {
        if {$centre - $half >= $x0} {
            rect $layer [expr {$centre - $half}] [expr {$y - $half}] [expr {$centre + $half}] [expr {$y + $half}]
        }
        set centre [expr {$centre + $site_width}]
    }
}

proc template::substrate_ties {} {
    variable width
    variable height
    variable rail_tie_half
    variable contact_enclosure

    foreach y [list 0.0 $height] {
        rect psd 0 [expr {$y - $rail_tie_half}] $width [expr {$y + $rail_tie_half}]
        site_contacts psc $contact_enclosure [expr {$width - $contact_enclosure}] $y
    }
}

# 1.2 V NWELL BAND

# The band runs from the cell's left or right side to its inner edge. It
# reaches 0.24 um past that side, as a kit cell's well does, so it merges
# with a neighbour's and meets no notch rule, and its tie runs out to the side.
proc template::band {side inner} {
    variable width
    variable band_bottom
    variable band_top
    variable well_reach
    variable vdd_y
    variable rail_tie_half
    variable tie_well_enclosure
    variable contact_enclosure

    switch -- $side {
        left {
            set well [list [expr {-$well_reach}] $inner]
            set tie [list 0 [expr {$inner - $tie_well_enclosure}]]
        }
        right {
            set well [list $inner [expr {$width + $well_reach}]]
            set tie [list [expr {$inner + $tie_well_enclosure}] $width]
        }
        default {
            error "template: a band is on the left or right side, not $side"
        }
    }
    lassign $well well_left well_right
    lassign $tie tie_left tie_right
    rect nwell $well_left $band_bottom $well_right $band_top
    rect nsd $tie_left [expr {$vdd_y - $rail_tie_half}] $tie_right [expr {$vdd_y + $rail_tie_half}]
    site_contacts nsc [expr {$tie_left + $contact_enclosure}] [expr {$tie_right - $contact_enclosure}] $vdd_y
}

# 3.3 V NWELL ISLAND

proc template::island {x0 y0 x1 y1} {
    rect nwell $x0 $y0 $x1 $y1
}

# Tie inside the island, a contact column with its Metal1
proc template::island_tie {x0 y0 x1 y1} {
    variable contact_enclosure
    set centre [expr {($x0 + $x1) / 2.0}]
    rect hvnsd $x0 $y0 $x1 $y1
    contact_column hvnsc $centre [expr {$y0 + $contact_enclosure}] [expr {$y1 - $contact_enclosure}]
    rect m1 [expr {$centre - 0.08}] [expr {$y0 + 0.02}] [expr {$centre + 0.08}] [expr {$y1 - 0.02}]
}

# VDDH BARS

proc template::bars {{which {low high}}} {
    variable width
    variable bar_half
    variable bar_inset

    foreach y [bar_heights $which] {
        rect m3 $bar_inset [expr {$y - $bar_half}] [expr {$width - $bar_inset}] [expr {$y + $bar_half}]
    }
}

# A cell whose VDDH devices all sit in one half has one bar, because no metal
# may join the bars across the VDD rail
proc template::bar_heights {which} {
    variable bar_low
    variable bar_high
    set heights {}
    foreach name $which {
        switch -- $name {
            low {lappend heights $bar_low}
            high {lappend heights $bar_high}
            default {error "template: a VDDH bar is low or high, not $name"}
        }
    }
    if {[llength $heights] == 0} {
        error "template: a cell has at least one VDDH bar"
    }
    return $heights
}

# PINS

# The label's box is the pin that the abstract gets, so it must cover Metal1
# (or the bars' Metal3) alone, clear of any via.
proc template::pin {name layer x0 y0 x1 y1 class use} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make
    port class $class
    port use $use
}

proc template::supply_pins {{which {low high}}} {
    variable width
    variable height
    variable rail_half
    variable vdd_y
    variable bar_half
    variable bar_inset

    pin VDD m1 0 [expr {$vdd_y - $rail_half}] $width [expr {$vdd_y + $rail_half}] bidirectional power
    foreach y [bar_heights $which] {
        pin VDDH m3 $bar_inset [expr {$y - $bar_half}] [expr {$width - $bar_inset}] [expr {$y + $bar_half}] bidirectional power
    }
    foreach y [list 0.0 $height] {
        pin VSS m1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}] bidirectional ground
    }
}

# OUTPUT

proc template::finish {cell gds_folder lef_folder} {
    select top cell
    file mkdir $gds_folder $lef_folder
    gds write [file join $gds_folder $cell.gds]
    set lef [file join $lef_folder $cell.lef]
    lef write $lef -pinonly

    # Mark the abstract as generated
    set channel [open $lef r]
    set text [read $channel]
    close $channel

    # Magic writes NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and
    # OpenROAD warns on, so drop it
    regsub -line {^\s*NOWIREEXTENSIONATPIN.*\n} $text {} text
    set channel [open $lef w]
    puts $channel "# Generated by layout/$cell.tcl with Magic; copy it to lef/ with make views, never edit it."
    puts -nonewline $channel $text
    close $channel
}
