namespace eval liberty {}

# READING
# A group is {name arguments body}, where body is a list of groups and of
# attributes {name value}. Comments and line continuations are dropped.
proc liberty::read {path} {
    if {![file readable $path]} {
        error "no Liberty file $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {\A\s+} $rest space]} {
            incr position [string length $space]
            continue
        }
        if {[regexp {\A"((?:[^"\\]|\\.)*)"} $rest whole inner]} {
            lappend tokens [list string $inner]
        } elseif {[regexp {\A[(){}:;,]} $rest whole]} {
            lappend tokens [list mark $whole]
        } elseif {[regexp {\A[^\s(){}:;,"]+} $rest whole]} {
            lappend tokens [list word $whole]
        } else {
            error "unreadable text at character $position"
        }
        incr position [string length $whole]
    }
    return $tokens
}

proc liberty::parse {text where} {
    variable stream [tokens $text]
    variable at 0
    variable source $where
    set groups {}
    while {$at < [llength $stream]} {
        lappend groups [statement]
    }
    if {[llength $groups] != 1 || [llength [lindex $groups 0]] != 3} {
        error "$where: expected one library group"
    }
    return [lindex $groups 0]
}

proc liberty::peek {} {
    variable stream
    variable at
    return [lindex $stream $at]
}

proc liberty::take {{kind ""} {text ""}} {
    variable stream
    variable at
    variable source
    if {$at >= [llength $stream]} {
        error "$source: ends early"
    }
    set token [lindex $stream $at]
    if {($kind ne "" && [lindex $token 0] ne $kind) || ($text ne "" && [lindex $token 1] ne $text)} {
        error "$source: expected $kind $text, found [lindex $token 1] (token $at)"
    }
    incr at
    return [lindex $token 1]
}

proc liberty::statement {} {
    set name [take word]
    set next [peek]
    if {$next eq {mark :}} {
        take mark :
        set value [take]
        take mark {;}
        return [list $name $value]
    }
    take mark (
    set arguments {}
    while {[peek] ne {mark )}} {
        lappend arguments [take]
        if {[peek] eq {mark ,}} {
            take mark ,
        }
    }
    take mark )
    if {[peek] eq {mark \{}} {
        take mark \{
        set body {}
        while {[peek] ne {mark \}}} {
            lappend body [statement]
        }
        take mark \}
        return [list $name $arguments $body]
    }
    take mark {;}
    return [list $name $arguments]
}

# QUERIES

proc liberty::groups {group kind} {
    set found {}
    foreach item [lindex $group 2] {
        if {[llength $item] == 3 && [lindex $item 0] eq $kind} {
            lappend found $item
        }
    }
    return $found
}

proc liberty::attribute {group name} {
    foreach item [lindex $group 2] {
        if {[llength $item] == 2 && [lindex $item 0] eq $name} {
            return [lindex $item 1]
        }
    }
    error "[lindex $group 0] [lindex $group 1] has no $name"
}

proc liberty::has {group name} {
    foreach item [lindex $group 2] {
        if {[lindex $item 0] eq $name} {
            return 1
        }
    }
    return 0
}

proc liberty::numbers {text} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![runs::number $word]} {
            error "not a number in a table: $word"
        }
        lappend values [expr {double($word)}]
    }
    return $values
}

# Rows of a table group, each a list of numbers, all of one length
proc liberty::table {group} {
    foreach item [lindex $group 2] {
        if {[lindex $item 0] eq "values"} {
            set rows [lmap row [lindex $item 1] {numbers $row}]
            set width [llength [lindex $rows 0]]
            foreach row $rows {
                if {[llength $row] != $width} {
                    error "table [lindex $group 0] has rows of unequal length"
                }
            }
            return $rows
        }
    }
    error "table [lindex $group 0] has no values"
}

# RAILS

# The cell's rails are its power pg_pins.
proc liberty::rails {cell} {
    set rails {}
    foreach pin [groups $cell pg_pin] {
        if {[string match *_power [attribute $pin pg_type]]} {
            lappend rails [lindex $pin 1 0]
        }
    }
    if {[llength $rails] == 0} {
        error "[lindex $cell 1 0] has no power pg_pin"
    }
    return $rails
}

proc liberty::related_rail {name group rails} {
    if {![has $group related_pg_pin]} {
        error "$name: [lindex $group 0] group without related_pg_pin"
    }
    set rail [attribute $group related_pg_pin]
    if {$rail ni $rails} {
        error "$name: [lindex $group 0] group names $rail, which is no power pg_pin of the cell"
    }
    return $rail
}

# Power groups of a cell per rail, as a dict: internal, then output, related
# pin, rail and rise_power or fall_power to rows, and leakage, then state and
# rail to value. Every arc and every leakage state must have one group on each
# of the cell's rails.
proc liberty::rail_power {cell} {
    set name [lindex $cell 1 0]
    set rails [rails $cell]
    set found [dict create internal {} leakage {}]

    # LEAKAGE
    foreach group [groups $cell leakage_power] {
        set rail [related_rail $name $group $rails]
        set state [expr {[has $group when] ? [attribute $group when] : ""}]
        if {[dict exists $found leakage $state $rail]} {
            error "$name: leakage when \"$state\" has two groups on $rail"
        }
        set value [attribute $group value]
        if {![runs::number $value]} {
            error "$name: leakage when \"$state\" on $rail is no number: $value"
        }
        dict set found leakage $state $rail [expr {double($value)}]
    }
    if {[dict size [dict get $found leakage]] == 0} {
        error "$name has no leakage_power group"
    }
    dict for {state per_rail} [dict get $found leakage] {
        foreach rail $rails {
            if {![dict exists $per_rail $rail]} {
                error "$name: leakage when \"$state\" has no group on $rail"
            }
        }
    }

    # INTERNAL POWER
    foreach pin [groups $cell pin] {
        set output [lindex $pin 1 0]
        foreach group [groups $pin internal_power] {
            set rail [related_rail $name $group $rails]
            set related [attribute $group related_pin]
            if {[dict exists $found internal $output $related $rail]} {
                error "$name: $output from $related has two internal_power groups on $rail"
            }
            foreach kind {rise_power fall_power} {
                set tables [groups $group $kind]
                if {[llength $tables] != 1} {
                    error "$name: $output from $related on $rail has [llength $tables] $kind tables"
                }
                dict set found internal $output $related $rail $kind [table [lindex $tables 0]]
            }
        }
        foreach timing [groups $pin timing] {
            set related [attribute $timing related_pin]
            foreach rail $rails {
                if {![dict exists $found internal $output $related $rail]} {
                    error "$name: $output from $related has no internal_power group on $rail"
                }
            }
        }
    }
    return $found
}

# Holds a cell's power groups to expected figures. expected is a list of paths
# and values: {internal Y A VDDH rise_power 4 4} names row 4, column 4 of a
# table, and {leakage A VDD} a leakage group.
proc liberty::check_rail_power {cell expected tolerance} {
    set name [lindex $cell 1 0]
    set found [rail_power $cell]
    foreach {path value} $expected {
        switch -- [lindex $path 0] {
            internal {
                lassign [lrange $path 1 end] output related rail table row column
                if {![dict exists $found internal $output $related $rail $table]} {
                    error "$name: no $table of $output from $related on $rail"
                }
                set figure [lindex [dict get $found internal $output $related $rail $table] $row $column]
                if {$figure eq ""} {
                    error "$name: $table of $output from $related on $rail has no entry $row $column"
                }
            }
            leakage {
                lassign [lrange $path 1 end] state rail
                if {![dict exists $found leakage $state $rail]} {
                    error "$name: no leakage when \"$state\" on $rail"
                }
                set figure [dict get $found leakage $state $rail]
            }
            default {
                error "unknown figure $path"
            }
        }
        if {abs($figure - $value) > $tolerance} {
            error "$name: $path is $figure, expected $value"
        }
    }
    return $found
}
