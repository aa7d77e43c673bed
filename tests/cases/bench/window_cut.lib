library ("sample") {
    /* constraint tables in ns */
    cell ("almon__shadowff_1") {
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_template") {
                    index_1("0.0100000000, 0.2823110000");
                    values("0.6600000000, 0.6000000000");
                }
                fall_constraint ("pulse_template") {
                    index_1("0.0100000000, 0.2823110000");
                    values("0.7500000000, 0.8300000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1("