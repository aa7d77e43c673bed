library ("pulse_slews") {
    /* constraint tables in ns; the high phase table ends at another CLK slew */
    cell ("almon__shadowff_1") {
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_template") {
                    index_1("0.0100000000, 0.3000000000");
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
                    index_1("0.0100000000, 0.2823110000");
                    index_2("0.0100000000, 0.2823110000");
                    values("0.0600000000, 0.1300000000", \
                        "0.0300000000, 0.1000000000");
                }
                fall_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000");
                    index_2("0.0100000000, 0.2823110000");
                    values("0.1600000000, 0.2800000000", \
                        "0.1000000000, 0.2200000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000");
                    index_2("0.0100000000, 0.2823110000");
                    values("0.6400000000, 0.5400000000", \
                        "0.6800000000, 0.6000000000");
                }
                fall_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000");
                    index_2("0.0100000000, 0.2823110000");
                    values("0.4000000000, 0.2600000000", \
                        "0.4300000000, 0.3200000000");
                }
            }
        }
    }
}
