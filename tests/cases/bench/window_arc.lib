library ("arc") {
    /* constraint tables and the first arcs of Q and ERR, in ns and pF */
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
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_template") {
                    index_1("0.0100000000, 0.2823110000");
                    index_2("0.0005000000, 0.0060000000");
                    values("0.3900000000, 0.4500000000", \
                        "0.4700000000, 0.5300000000");
                }
            }
        }
        pin ("ERR") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_template") {
                    index_1("0.0100000000, 0.2823110000");
                    index_2("0.0007000000, 0.0030000000");
                    values("1.1000000000, 1.2000000000", \
                        "1.3000000000, 1.4000000000");
                }
            }
        }
    }
}
