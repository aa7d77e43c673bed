# Inverter whose pull-up sits in the pfet_01v8_hvt bin that the generator refuses.

proc cell_drives_hvtbin {} {
    return {1}
}

proc cell_ports_hvtbin {} {
    return {A input VGND supply VNB supply VPB supply VPWR supply Y output}
}

proc cell_hvtbin {drive} {
    if {$drive ne "1"} {
        error "hvtbin drive $drive is not described"
    }
    return [list \
        {c Y Y} \
        [list g {Xyn A 0.42 0.15} {Xyp A 0.42 0.5} pin A] \
        {c VGND VPWR}]
}
