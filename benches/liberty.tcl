# Small Liberty reader for the benches. A group is a dict with keys type, args,
# attributes (name -> list of values) and groups (list of groups).

namespace eval liberty {}

proc liberty::tokens {text} {
    set tokens {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set c [string index $text $i]
        if {[string is space $c] || $c eq "\\"} { incr i; continue }
        if {[string range $text $i [expr {$i + 1}]] eq "/*"} {
            set end [string first "*/" $text [expr {$i + 2}]]
            if {$end < 0} { error "liberty: unterminated comment" }
            set i [expr {$end + 2}]
            continue
        }
        if {$c eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} { error "liberty: unterminated string" }
            lappend tokens [list string [string range $text [expr {$i + 1}] [expr {$end - 1}]]]
            set i [expr {$end + 1}]
            continue
        }
        if {[string first $c "(){}:;,"] >= 0} {
            lappend tokens [list $c $c]
            incr i
            continue
        }
        if {[regexp -start $i -indices -- {[\s(){}:;,"\\]} $text stop]} {
            set end [expr {[lindex $stop 0] - 1}]
        } else {
            set end [expr {$length - 1}]
        }
        if {$end < $i} { error "liberty: cannot read at character $i" }
        lappend tokens [list word [string range $text $i $end]]
        set i [expr {$end + 1}]
    }
    return $tokens
}

proc liberty::parse {text} {
    variable stream [tokens $text]
    variable at 0
    set top [statement]
    if {[dict get $top kind] ne "group"} { error "liberty: the file is not a group" }
    if {$at != [llength $stream]} { error "liberty: text after the library group" }
    return [dict get $top group]
}

proc liberty::peek {} {
    variable stream
    variable at
    if {$at >= [llength $stream]} { error "liberty: unexpected end of file" }
    return [lindex $stream $at]
}

proc liberty::take {kind} {
    variable at
    set token [peek]
    if {[lindex $token 0] ne $kind} { error "liberty: expected $kind, found [lindex $token 1]" }
    incr at
    return [lindex $token 1]
}

# One statement: a group, a complex attribute or a simple attribute.
proc liberty::statement {} {
    variable at
    set name [take word]
    set token [peek]
    if {[lindex $token 0] eq ":"} {
        take {:}
        set value {}
        while {[lindex [peek] 0] ni {; \}}} { lappend value [lindex [peek] 1]; incr at }
        if {[lindex [peek] 0] eq ";"} { take {;} }
        if {[llength $value] == 0} { error "liberty: attribute $name has no value" }
        return [dict create kind attribute name $name values [list [join $value " "]]]
    }
    take (
    set args {}
    while {[lindex [peek] 0] ne ")"} {
        set token [peek]
        if {[lindex $token 0] eq ","} { incr at; continue }
        lappend args [lindex $token 1]
        incr at
    }
    take )
    if {[lindex [peek] 0] eq "\{"} {
        take "\{"
        set group [dict create type $name args $args attributes {} groups {}]
        while {[lindex [peek] 0] ne "\}"} {
            set inner [statement]
            if {[dict get $inner kind] eq "group"} {
                dict lappend group groups [dict get $inner group]
            } else {
                dict set group attributes [dict get $inner name] [dict get $inner values]
            }
        }
        take "\}"
        return [dict create kind group group $group]
    }
    if {[lindex [peek] 0] eq ";"} { take {;} }
    return [dict create kind attribute name $name values $args]
}

proc liberty::groups {group type {name ""}} {
    set found {}
    foreach inner [dict get $group groups] {
        if {[dict get $inner type] ne $type} continue
        if {$name ne "" && [lindex [dict get $inner args] 0] ne $name} continue
        lappend found $inner
    }
    return $found
}

proc liberty::attribute {group name} {
    set attributes [dict get $group attributes]
    if {![dict exists $attributes $name]} { error "liberty: [dict get $group type] has no $name" }
    return [lindex [dict get $attributes $name] 0]
}

# Numbers of a values() or index_N() attribute, row by row.
proc liberty::numbers {group name} {
    set attributes [dict get $group attributes]
    if {![dict exists $attributes $name]} { error "liberty: [dict get $group type] has no $name" }
    set rows {}
    foreach row [dict get $attributes $name] {
        set numbers {}
        foreach item [split $row ,] {
            set item [string trim $item]
            if {![string is double -strict $item]} { error "liberty: $name holds $item" }
            lappend numbers $item
        }
        lappend rows $numbers
    }
    return $rows
}

# The timing group of PIN against RELATED of one timing type.
proc liberty::timing {cell pin related type} {
    set pins [groups $cell pin $pin]
    if {[llength $pins] != 1} { error "liberty: no single pin $pin" }
    set found {}
    foreach timing [groups [lindex $pins 0] timing] {
        if {[attribute $timing timing_type] ne $type} continue
        if {[attribute $timing related_pin] ne $related} continue
        lappend found $timing
    }
    if {[llength $found] != 1} { error "liberty: $pin has [llength $found] $type groups on $related" }
    return [lindex $found 0]
}

proc liberty::read_cell {path cellName} {
    if {![file readable $path]} { error "liberty: no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set library [parse $text]
    set cells [groups $library cell $cellName]
    if {[llength $cells] != 1} { error "liberty: $path has no cell $cellName" }
    return [lindex $cells 0]
}
