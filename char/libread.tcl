namespace eval libread {
    namespace export parse load children only entry index timing
}

# LIBERTY READER
# A group is a list of its kind, its arguments, its attributes (a dict of the
# last value of each) and its child groups, with complex attributes such as
# values() kept as attributes.
proc libread::parse {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set tokens [regexp -all -inline {"[^"]*"|[{};:()]|[^\s{};:()"]+} $text]
    set position 0
    set top [parse_body $tokens position]
    if {$position != [llength $tokens]} { error "liberty: unexpected '[lindex $tokens $position]'" }
    return $top
}

proc libread::load {path} {
    if {[catch {open $path} handle]} { error "liberty: no file $path" }
    set text [read $handle]
    close $handle
    return [parse $text]
}

proc libread::parse_body {tokens positionName} {
    upvar $positionName position
    set attributes [dict create]
    set groups {}
    while {$position < [llength $tokens]} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} break
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value {}
            while {[set token [lindex $tokens $position]] ne ";"} {
                if {$position >= [llength $tokens]} { error "liberty: '$name' has no ';'" }
                lappend value [string trim $token \"]
                incr position
            }
            incr position
            dict set attributes $name [join $value]
        } elseif {$next eq "("} {
            incr position
            set arguments {}
            while {[set token [lindex $tokens $position]] ne ")"} {
                if {$position >= [llength $tokens]} { error "liberty: '$name (' is not closed" }
                if {$token ne ","} { lappend arguments [string trim $token \"] }
                incr position
            }
            incr position
            set after [lindex $tokens $position]
            if {$after eq "\{"} {
                incr position
                lassign [parse_body $tokens position] childAttributes childGroups
                if {[lindex $tokens $position] ne "\}"} { error "liberty: group $name is not closed" }
                incr position
                lappend groups [list $name $arguments $childAttributes $childGroups]
            } else {
                if {$after eq ";"} { incr position }
                dict set attributes $name $arguments
            }
        } else {
            error "liberty: unexpected '$next' after '$name'"
        }
    }
    return [list $attributes $groups]
}

proc libread::children {group kind {argument ""}} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $kind && ($argument eq "" || [lindex $child 1 0] eq $argument)} {
            lappend found $child
        }
    }
    return $found
}

proc libread::only {group kind {argument ""}} {
    set found [children $group $kind $argument]
    if {[llength $found] != 1} { error "liberty: [llength $found] groups $kind $argument, expected one" }
    return [lindex $found 0]
}

# Entry (row, column) of a table, in the library's unit for its kind.
proc libread::entry {table row column} {
    set rows [dict get [lindex $table 2] values]
    set values [split [lindex $rows $row] ,]
    set value [string trim [lindex $values $column]]
    if {![string is double -strict $value]} { error "liberty: table [lindex $table 0] has no entry ($row, $column)" }
    return $value
}

# Entry of an index (index_1, index_2) of a table.
proc libread::index {table name position} {
    set attributes [lindex $table 2]
    if {![dict exists $attributes $name]} { error "liberty: table [lindex $table 0] has no $name" }
    set value [string trim [lindex [split [lindex [dict get $attributes $name] 0] ,] $position]]
    if {![string is double -strict $value]} { error "liberty: table [lindex $table 0] has no $name entry $position" }
    return $value
}

proc libread::timing {pin type} {
    foreach timing [children $pin timing] {
        if {[dict get [lindex $timing 2] timing_type] eq $type} { return $timing }
    }
    error "liberty: pin [lindex $pin 1 0] has no $type arc"
}
