source [file join [file dirname [file normalize [info script]]] runs.tcl]
source [file join [file dirname [file normalize [info script]]] liberty_read.tcl]

namespace eval verilog {
    # Table entry that each specify delay takes, as index_1 and index_2
    variable entry {2 2}
}

# FUNCTIONS
# Liberty's !, &, |, ^ and parentheses, with * and + as & and |
proc verilog::expression {function inputs} {
    set text [string map {* & + |} $function]
    set out ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\s+|.} $text] {
        if {[string is space $token]} {
            continue
        }
        if {[regexp {^[A-Za-z_]} $token]} {
            if {$token ni $inputs} {
                error "function \"$function\" names $token, which is no input"
            }
            append out $token
        } elseif {$token eq "!"} {
            append out "~"
        } elseif {$token in {& | ^}} {
            append out " $token "
        } elseif {$token in {( )}} {
            append out $token
        } else {
            error "function \"$function\" has $token, which this writer does not know"
        }
    }
    if {$out eq ""} {
        error "empty function"
    }
    return $out
}

# MODULES

proc verilog::delay {timing kind} {
    variable entry
    set groups [liberty::groups $timing $kind]
    if {[llength $groups] != 1} {
        error "timing of [liberty::attribute $timing related_pin] has [llength $groups] $kind tables"
    }
    lassign $entry row column
    set value [lindex [liberty::table [lindex $groups 0]] $row $column]
    if {$value eq ""} {
        error "$kind has no entry $row $column"
    }
    return [format %.4f $value]
}

proc verilog::module_text {cell source} {
    set name [lindex $cell 1 0]
    set inputs {}
    set outputs {}
    set supplies {}
    foreach pin [liberty::groups $cell pg_pin] {
        lappend supplies [lindex $pin 1 0]
    }
    foreach pin [liberty::groups $cell pin] {
        set direction [liberty::attribute $pin direction]
        switch -- $direction {
            input {lappend inputs [lindex $pin 1 0]}
            output {lappend outputs [lindex $pin 1 0]}
            default {error "$name pin [lindex $pin 1 0] is $direction, which this writer does not know"}
        }
    }
    if {[llength $supplies] == 0} {
        error "$name has no pg_pin"
    }

    set lines [list \
        "// $name, written by char/verilog.tcl from $source." \
        "`timescale 1ns/1ps" \
        "`celldefine" \
        "module $name ([join [concat $inputs $outputs] {, }]" \
        "`ifdef USE_POWER_PINS" \
        "    , [join $supplies {, }]" \
        "`endif" \
        ");" \
        ""]
    foreach input $inputs {
        lappend lines "    input $input;"
    }
    foreach output $outputs {
        lappend lines "    output $output;"
    }

    # POWER
    set grounds {}
    set powers {}
    foreach pin [liberty::groups $cell pg_pin] {
        if {[liberty::attribute $pin pg_type] eq "primary_ground"} {
            lappend grounds [lindex $pin 1 0]
        } else {
            lappend powers [lindex $pin 1 0]
        }
    }
    set terms [concat [lmap pin $powers {string cat "$pin === 1'b1"}] \
        [lmap pin $grounds {string cat "$pin === 1'b0"}]]

    # A level shifter's enable isolates its output, which then needs only the
    # output's own rails, so that it holds its level with the input side off.
    set enables {}
    foreach pin [liberty::groups $cell pin] {
        if {[liberty::has $pin level_shifter_enable_pin] && [liberty::attribute $pin level_shifter_enable_pin] eq "true"} {
            lappend enables [lindex $pin 1 0]
        }
    }
    if {[llength $enables] > 1} {
        error "$name has [llength $enables] level_shifter_enable_pin inputs, and this writer knows one"
    }
    set isolated {}
    foreach pin [liberty::groups $cell pin] {
        if {[llength $enables] && [liberty::attribute $pin direction] eq "output"} {
            set output [lindex $pin 1 0]
            set rails [list [liberty::attribute $pin related_power_pin] [liberty::attribute $pin related_ground_pin]]
            foreach rail $rails {
                if {$rail ni $supplies} {
                    error "$name pin $output is related to $rail, which is no pg_pin"
                }
            }
            dict set isolated $output [join [list "[lindex $rails 0] === 1'b1" "[lindex $rails 1] === 1'b0"] { && }]
        }
    }
    lappend lines "" \
        "`ifdef USE_POWER_PINS" \
        "    inout [join $supplies {, }];" \
        "    wire powered = [join $terms { && }];"
    dict for {output rails_up} $isolated {
        lappend lines "    wire ${output}_powered = $rails_up;"
    }
    lappend lines "`else" \
        "    wire powered = 1'b1;"
    dict for {output rails_up} $isolated {
        lappend lines "    wire ${output}_powered = 1'b1;"
    }
    lappend lines "`endif" ""

    # FUNCTION
    foreach pin [liberty::groups $cell pin] {
        if {[liberty::attribute $pin direction] ne "output"} {
            continue
        }
        set output [lindex $pin 1 0]
        set function [expression [liberty::attribute $pin function] $inputs]
        if {[dict exists $isolated $output]} {
            set enable [lindex $enables 0]
            set held [regsub -all "\\m$enable\\M" $function "1'b0"]
            lappend lines "    assign $output = !${output}_powered ? 1'bx" \
                "        : $enable === 1'b0 ? $held" \
                "        : powered ? $function : 1'bx;"
        } else {
            lappend lines "    assign $output = powered ? $function : 1'bx;"
        }
    }

    # TIMING
    lappend lines "" "    specify"
    foreach pin [liberty::groups $cell pin] {
        set output [lindex $pin 1 0]
        foreach timing [liberty::groups $pin timing] {
            set related [liberty::attribute $timing related_pin]
            set sense [liberty::attribute $timing timing_sense]
            switch -- $sense {
                positive_unate {set polarity "+"}
                negative_unate {set polarity "-"}
                default {error "$name $related to $output is $sense, which this writer does not know"}
            }
            lappend lines "        ($related ${polarity}=> $output) = ([delay $timing cell_rise], [delay $timing cell_fall]);"
        }
    }
    lappend lines "    endspecify" "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY FOLDER"
        exit 2
    }
    lassign $argv path folder
    if {[catch {
        set library [liberty::read $path]
        set cells [liberty::groups $library cell]
        if {[llength $cells] == 0} {
            error "$path holds no cell"
        }
        file mkdir $folder
        foreach cell $cells {
            set target [file join $folder [lindex $cell 1 0].v]
            runs::write_file $target [verilog::module_text $cell [file tail $path]]
            puts "wrote $target"
        }
    } message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
