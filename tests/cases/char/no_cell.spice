* a netlist without the cell
.subckt other_cell A Y VGND VPWR
.ends
