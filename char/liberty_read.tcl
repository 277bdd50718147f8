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
