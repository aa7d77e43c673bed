# Reads the second opinion's figures; usage from the test_second_*.sh beside it.
set handle [open [lindex $argv 0]]
foreach line [split [string trim [read $handle]] \n] { set figure([lindex $line 0]) [lindex $line 1] }
close $handle
set failures 0
proc within {name got want share floor} {
    set error [expr {abs($got - $want)}]
    set ok [expr {$error <= max($share * abs($want), $floor)}]
    puts [format "%s %s: ngspice %.4g, Liberty %.4g" [expr {$ok ? "ok  " : "FAIL"}] $name $got $want]
    if {!$ok} { incr ::failures }
}
proc holds {name condition} {
    set ok [uplevel 1 [list expr $condition]]
    puts "[expr {$ok ? "ok  " : "FAIL"}] $name"
    if {!$ok} { incr ::failures }
}
