namespace eval template {
    variable site_width 0.48
    variable height 7.56
    variable rail_half 0.22
    variable vdd_y 3.78
    variable band_bottom 1.75
    variable band_top 5.81
    variable well_reach 0.24
    variable bar_low 2.94
    variable bar_high 4.62
    variable bar_half 0.10
    variable bar_inset 0.20
    variable width 0.0
    variable contact 0.16
    variable grid 0.005
}

# GEOMETRY HELPERS

proc template::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc template::rect {layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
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
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc template::via2 {x y} {
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# CELL FRAME

proc template::begin {cell sites} {
    variable site_width
    variable height
    variable width
    variable grid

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

# Rails and substrate ties

proc template::rails {} {
    variable width
    variable height
    variable rail_half
    variable vdd_y

    foreach y [list 0.0 $height] {
        rect m1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]
    }
    rect m1 0 [expr {$vdd_y - $rail_half}] $width [expr {$vdd_y + $rail_half}]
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

    foreach y [list 0.0 $height] {
        rect psd 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        site_contacts psc 0.07 [expr {$width - 0.07}] $y
    }
}

# 1.2 V NWELL BAND

# The band starts 0.24 um outside the left side, as a kit cell's well does,
# so it merges with a left neighbour's and meets no notch rule.
proc template::band {right} {
    variable band_bottom
    variable band_top
    variable well_reach
    variable vdd_y

    rect nwell [expr {-$well_reach}] $band_bottom $right $band_top
    rect nsd 0 [expr {$vdd_y - 0.15}] [expr {$right - 0.24}] [expr {$vdd_y + 0.15}]
    site_contacts nsc 0.07 [expr {$right - 0.31}] $vdd_y
}

# 3.3 V NWELL ISLAND

proc template::island {x0 y0 x1 y1} {
    rect nwell $x0 $y0 $x1 $y1
}

# Ties inside the island, below and above the VDD rail
proc template::island_tie {x0 y0 x1 y1} {
    rect hvnsd $x0 $y0 $x1 $y1
    contact_column hvnsc [expr {($x0 + $x1) / 2.0}] [expr {$y0 + 0.07}] [expr {$y1 - 0.07}]
    rect m1 [expr {($x0 + $x1) / 2.0 - 0.08}] [expr {$y0 + 0.02}] [expr {($x0 + $x1) / 2.0 + 0.08}] [expr {$y1 - 0.02}]
}

# VDDH BARS

proc template::bars {} {
    variable width
    variable bar_low
    variable bar_high
    variable bar_half
    variable bar_inset

    foreach y [list $bar_low $bar_high] {
        rect m3 $bar_inset [expr {$y - $bar_half}] [expr {$width - $bar_inset}] [expr {$y + $bar_half}]
    }
}

# PINS

proc template::pin {name layer x0 y0 x1 y1 class use} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make
    port class $class
    port use $use
}

proc template::supply_pins {} {
    variable width
    variable height
    variable rail_half
    variable vdd_y
    variable bar_low
    variable bar_high
    variable bar_half
    variable bar_inset

    pin VDD m1 0 [expr {$vdd_y - $rail_half}] $width [expr {$vdd_y + $rail_half}] bidirectional power
    foreach y [list $bar_low $bar_high] {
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
    lef write $lef

    # Mark the abstract as generated
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    set channel [open $lef w]
    puts $channel "# Generated by layout/$cell.tcl with Magic; copy it to lef/ with make views, never edit it."
    puts -nonewline $channel $text
    close $channel
}
