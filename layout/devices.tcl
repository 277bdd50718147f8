namespace eval device {
    variable contact_to_gate 0.11 ;# Cnt.f
    variable poly_contact_to_diffusion 0.14 ;# Cnt.e
    variable endcap 0.18 ;# Gat.c
    variable poly_to_diffusion 0.07 ;# Gat.d
    variable layers {
        lvn {ndiff ndc}
        lvp {pdiff pdc}
        hvn {hvndiff hvndc}
        hvp {hvpdiff hvpdc}
    }
}

# DIFFUSION OFFSETS

# From the diffusion's end to the first gate
proc device::end_extension {} {
    variable contact_to_gate
    expr {$template::contact_enclosure + $template::contact + $contact_to_gate}
}

# Between two gates that share a contacted column
proc device::shared_extension {} {
    variable contact_to_gate
    expr {$template::contact + 2 * $contact_to_gate}
}

# From the diffusion's end to the centre of its contact column
proc device::column_offset {} {
    expr {$template::contact_enclosure + $template::contact / 2.0}
}

# From a gate's edge to the centre of the next contact column
proc device::gate_to_column {} {
    variable contact_to_gate
    expr {$contact_to_gate + $template::contact / 2.0}
}

proc device::width {fingers length} {
    expr {2 * [end_extension] + $fingers * $length + ($fingers - 1) * [shared_extension]}
}

# TRANSISTORS

# Transistor with vertical gates. The active area starts at (x, y), the
# width runs up the page, and diffusion columns alternate with gates.
# Returns a dict with the active box, the column centres and the gate spans.
proc device::mos {kind x y width length fingers {contacts {}}} {
    variable endcap
    variable layers

    lassign [dict get $layers $kind] diffusion contact
    set active_width [device::width $fingers $length]
    template::rect $diffusion $x $y [expr {$x + $active_width}] [expr {$y + $width}]

    # Gates
    set gates {}
    set gate_x [expr {$x + [end_extension]}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        template::rect poly $gate_x [expr {$y - $endcap}] [expr {$gate_x + $length}] [expr {$y + $width + $endcap}]
        lappend gates [list $gate_x [expr {$gate_x + $length}]]
        set gate_x [expr {$gate_x + $length + [shared_extension]}]
    }

    # Diffusion columns
    set columns [list [expr {$x + [column_offset]}]]
    foreach gate $gates {
        lappend columns [expr {[lindex $gate 1] + [gate_to_column]}]
    }
    set enclosure $template::contact_enclosure
    if {$contacts eq {}} {
        set contacts [list [list [expr {$y + $enclosure}] [expr {$y + $width - $enclosure}]]]
    }
    foreach column $columns {
        foreach span $contacts {
            lassign $span bottom top
            template::contact_column $contact $column $bottom $top
            template::rect m1 [expr {$column - 0.08}] [expr {$bottom - 0.05}] [expr {$column + 0.08}] [expr {$top + 0.05}]
        }
    }

    return [dict create \
        box [list $x $y [expr {$x + $active_width}] [expr {$y + $width}]] \
        columns $columns gates $gates]
}

# Transistor with horizontal gates, the one above turned on its side. The
# active area starts at (x, y), the width runs across the page, and contact
# rows alternate with gates up the page. Returns a dict with the active box,
# the row centres and the gate spans.
proc device::mos_across {kind x y width length fingers} {
    variable endcap
    variable layers

    lassign [dict get $layers $kind] diffusion contact
    set active_height [device::width $fingers $length]
    set right [expr {$x + $width}]
    template::rect $diffusion $x $y $right [expr {$y + $active_height}]

    # Gates
    set gates {}
    set gate_y [expr {$y + [end_extension]}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        template::rect poly [expr {$x - $endcap}] $gate_y [expr {$right + $endcap}] [expr {$gate_y + $length}]
        lappend gates [list $gate_y [expr {$gate_y + $length}]]
        set gate_y [expr {$gate_y + $length + [shared_extension]}]
    }

    # Diffusion rows
    set rows [list [expr {$y + [column_offset]}]]
    foreach gate $gates {
        lappend rows [expr {[lindex $gate 1] + [gate_to_column]}]
    }
    set enclosure $template::contact_enclosure
    set half [expr {$template::contact / 2.0}]
    foreach row $rows {
        template::rect $contact [expr {$x + $enclosure}] [expr {$row - $half}] [expr {$right - $enclosure}] [expr {$row + $half}]
        template::rect m1 [expr {$x + $enclosure - 0.05}] [expr {$row - $half}] [expr {$right - $enclosure + 0.05}] [expr {$row + $half}]
    }

    return [dict create \
        box [list $x $y $right [expr {$y + $active_height}]] \
        rows $rows gates $gates]
}

# Poly pad with one contact, and its Metal1
proc device::gate_contact {x y} {
    template::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    template::rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    template::rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
