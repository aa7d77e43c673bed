* deck for the ngspice problem reader
.lib models.spice tt
* netlist /cells/a.spice
* cell a
.subckt a x y
r1 x y {1k+}
.ends
* end of netlist
.temp 25
r2 x 0 {2k+}
.end
