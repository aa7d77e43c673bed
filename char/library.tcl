# Usage: tclsh char/library.tcl CORNER OUTPUT CELL_GROUP ...

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here liberty.tcl]
source [file join $here corners.tcl]

lassign $argv cornerName output
set parts [lrange $argv 2 end]
if {![dict exists $corners $cornerName] || $output eq "" || ![llength $parts]} {
    puts stderr "usage: tclsh char/library.tcl CORNER OUTPUT CELL_GROUP ..."
    exit 2
}
set corner [dict get $corners $cornerName]

set groups {}
foreach part $parts {
    if {![file readable $part]} {
        puts stderr "library: no cell group $part"
        exit 1
    }
    set handle [open $part]
    set text [read $handle]
    close $handle
    if {![regexp {^    cell \("[^"]+"\) \{\n.*\n    \}\n$} $text]} {
        puts stderr "library: $part is not one whole cell group"
        exit 1
    }
    lappend groups $text
}

set handle [open $output.part w]
puts -nonewline $handle [liberty::library $cornerName [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] $groups]
close $handle
file rename -force $output.part $output
