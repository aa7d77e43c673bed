namespace eval liberty {}

proc liberty::finite {value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value] || abs($value) > 1e30} {
        error "liberty: '$value' is not a finite number"
    }
    return $value
}

proc liberty::number {value} {
    return [format %.10f [finite $value]]
}

proc liberty::row {values scale} {
    set out {}
    foreach value $values { lappend out [number [expr {[finite $value] * $scale}]] }
    return "\"[join $out {, }]\""
}

proc liberty::table {name template index1 index2 rows scale indent} {
    set pad [string repeat " " $indent]
    set text "$pad$name (\"$template\") {\n"
    append text "$pad    index_1([row $index1 1e9]);\n"
    if {[llength $index2]} {
        set unit [expr {[string match *constraint* $name] ? 1e9 : 1e12}]
        append text "$pad    index_2([row $index2 $unit]);\n"
        set lines {}
        foreach values $rows {
            if {[llength $values] != [llength $index2]} {
                error "liberty: $name has a row of [llength $values] values for [llength $index2] points"
            }
            lappend lines [row $values $scale]
        }
        if {[llength $rows] != [llength $index1]} {
            error "liberty: $name has [llength $rows] rows for [llength $index1] points"
        }
        append text "$pad    values([join $lines ", \\\n$pad        "]);\n"
    } else {
        if {[llength $rows] != [llength $index1]} {
            error "liberty: $name has [llength $rows] values for [llength $index1] points"
        }
        append text "$pad    values([row $rows $scale]);\n"
    }
    append text "$pad}\n"
    return $text
}

# HEADER
# Units, thresholds and the ramp driver as in the kit's sky130_fd_sc_hd
# Liberty of the same corner.
proc liberty::header {corner name process vdd temp} {
    set v [number $vdd]
    set t [number $temp]
    return "library (\"almon__$corner\") \{
    define(def_sim_opt,library,string);
    technology(\"cmos\");
    delay_model : \"table_lookup\";
    time_unit : \"1ns\";
    voltage_unit : \"1V\";
    leakage_power_unit : \"1nW\";
    current_unit : \"1mA\";
    pulling_resistance_unit : \"1kohm\";
    capacitive_load_unit(1.0000000000, \"pf\");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : \"$corner\";
    operating_conditions (\"$corner\") {
        voltage : $v;
        process : 1.0000000000;
        temperature : $t;
        tree_type : \"balanced_tree\";
    }
    power_lut_template (\"power_template\") {
        variable_1 : \"input_transition_time\";
        variable_2 : \"total_output_net_capacitance\";
        index_1(\"1, 2, 3, 4, 5\");
        index_2(\"1, 2, 3, 4, 5\");
    }
    lu_table_template (\"delay_template\") {
        variable_1 : \"input_net_transition\";
        variable_2 : \"total_output_net_capacitance\";
        index_1(\"1, 2, 3, 4, 5\");
        index_2(\"1, 2, 3, 4, 5\");
    }
    lu_table_template (\"constraint_template\") {
        variable_1 : \"related_pin_transition\";
        variable_2 : \"constrained_pin_transition\";
        index_1(\"1, 2, 3\");
        index_2(\"1, 2, 3\");
    }
    lu_table_template (\"pulse_template\") {
        variable_1 : \"related_pin_transition\";
        index_1(\"1, 2, 3\");
    }
    lu_table_template (\"driver_waveform_template\") {
        variable_1 : \"input_net_transition\";
        variable_2 : \"normalized_voltage\";
        index_1(\"1, 2\");
        index_2(\"1, 2\");
    }
    normalized_driver_waveform (\"driver_waveform_template\") {
        index_1(\"0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000\");
        index_2(\"0.0000000000, 0.5000000000, 1.0000000000\");
        driver_waveform_name : \"ramp\";
        values(\"0.0000000000, 0.0083333333, 0.0166666670\", \\
            \"0.0000000000, 0.0192088180, 0.0384176350\", \\
            \"0.0000000000, 0.0442774400, 0.0885548810\", \\
            \"0.0000000000, 0.1020620700, 0.2041241500\", \\
            \"0.0000000000, 0.2352590100, 0.4705180100\", \\
            \"0.0000000000, 0.4166666700, 0.8333333300\", \\
            \"0.0000000000, 0.5422856800, 1.0845714000\", \\
            \"0.0000000000, 1.2500000000, 2.5000000000\");
    }
    voltage_map(\"VGND\", 0.0000000000);
    voltage_map(\"VNB\", 0.0000000000);
    voltage_map(\"VPB\", $v);
    voltage_map(\"VPWR\", $v);
    driver_model : \"ramp\";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : $t;
    nom_voltage : $v;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
"
}

proc liberty::library {corner process vdd temp cellTexts} {
    set text [header $corner almon $process $vdd $temp]
    foreach cellText $cellTexts { append text \n $cellText }
    append text "\}\n"
    return $text
}

# CELL GROUP
# ERR is the output of a second flop whose next state is 0, so that STA times
# it as a register output (review finding R1) and zero-delay simulation shows
# ERR low from the first edge.
proc liberty::when {state} {
    set terms {}
    foreach {pin level} $state { lappend terms [expr {$level ? $pin : "!$pin"}] }
    return [join $terms &]
}

proc liberty::cell {name area cell result vdd errForm} {
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set output [dict get $cell output]
    set error [dict get $cell error]
    set slews [dict get $cell slews]
    set clockSlews [dict get $cell clock_slews]
    set dataSlews [dict get $cell data_slews]

    set text "    cell (\"$name\") {\n"
    set watts {}
    foreach {state power} [dict get $result leakage] {
        append text "        leakage_power () {\n            value : [number [expr {$power * 1e9}]];\n"
        append text "            when : \"[when $state]\";\n        }\n"
        lappend watts $power
    }
    append text "        area : [number $area];\n"
    append text "        cell_leakage_power : [number [expr {[measure::mean $watts] * 1e9}]];\n"
    append text "        driver_waveform_fall : \"ramp\";\n        driver_waveform_rise : \"ramp\";\n"
    append text "        ff (\"IQ\",\"IQ_N\") {\n            clocked_on : \"$clock\";\n            next_state : \"$data\";\n        }\n"
    switch -- $errForm {
        ff {
            # State 0, which Liberty and the sign-off take at power-up, is ERR
            # high, as the cell is until the first edge clears it.
            append text "        ff (\"IERR_N\",\"IERR\") {\n            clocked_on : \"$clock\";\n            next_state : \"1\";\n        }\n"
            set errFunction IERR
        }
        ff_zero {
            append text "        ff (\"IERR\",\"IERR_N\") {\n            clocked_on : \"$clock\";\n            next_state : \"0\";\n        }\n"
            set errFunction IERR
        }
        statetable {
            append text "        statetable (\"$clock\", \"IERR\") {\n"
            append text "            table : \"R : - : L, \\\n                     ~R : - : N\";\n        }\n"
            set errFunction IERR
        }
        default { error "liberty: ERR form is ff, ff_zero or statetable, not '$errForm'" }
    }
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        append text "        pg_pin (\"$pin\") {\n            pg_type : \"$type\";\n"
        switch $pin {
            VGND { append text "            related_bias_pin : \"VNB\";\n" }
            VPWR { append text "            related_bias_pin : \"VPB\";\n" }
            default { append text "            physical_connection : \"device_layer\";\n" }
        }
        append text "            voltage_name : \"$pin\";\n        }\n"
    }

    # Inputs
    set capacitance [dict get $result capacitance]
    foreach pin [list $clock $data] {
        set rise [dict get $capacitance $pin rise]
        set fall [dict get $capacitance $pin fall]
        append text "        pin (\"$pin\") {\n"
        append text "            capacitance : [number [expr {0.5 * ($rise + $fall) * 1e12}]];\n"
        append text "            clock : \"[expr {$pin eq $clock ? "true" : "false"}]\";\n"
        append text "            direction : \"input\";\n"
        append text "            fall_capacitance : [number [expr {$fall * 1e12}]];\n"
        append text "            max_transition : [number [dict get $cell max_transition]];\n"
        append text "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        append text "            rise_capacitance : [number [expr {$rise * 1e12}]];\n"
        if {$pin eq $clock} {
            append text "            timing () {\n"
            append text [table fall_constraint pulse_template $clockSlews {} [dict get $result pulse low] 1e9 16]
            append text "                related_pin : \"$clock\";\n"
            append text [table rise_constraint pulse_template $clockSlews {} [dict get $result pulse high] 1e9 16]
            append text "                timing_type : \"min_pulse_width\";\n            }\n"
        } else {
            foreach kind {setup hold} {
                append text "            timing () {\n"
                append text [table fall_constraint constraint_template $clockSlews $dataSlews [dict get $result $kind fall] 1e9 16]
                append text "                related_pin : \"$clock\";\n"
                append text [table rise_constraint constraint_template $clockSlews $dataSlews [dict get $result $kind rise] 1e9 16]
                append text "                timing_type : \"${kind}_rising\";\n            }\n"
            }
        }
        append text "        }\n"
    }

    # Outputs
    foreach pin [list $output $error] key {output error} function [list IQ $errFunction] {
        set loads [dict get $cell loads $pin]
        foreach kind {delay transition energy} { foreach edge {rise fall} { set rows($kind,$edge) {} } }
        for {set i 0} {$i < [llength $slews]} {incr i} {
            foreach kind {delay transition energy} { foreach edge {rise fall} { set line($kind,$edge) {} } }
            for {set j 0} {$j < [llength $loads]} {incr j} {
                foreach edge {rise fall} {
                    lassign [dict get $result points $i $j $key $edge] delay transition
                    lappend line(delay,$edge) $delay
                    lappend line(transition,$edge) $transition
                    lappend line(energy,$edge) [dict get $result energy $i $j $key $edge]
                }
            }
            foreach kind {delay transition energy} { foreach edge {rise fall} { lappend rows($kind,$edge) $line($kind,$edge) } }
        }
        append text "        pin (\"$pin\") {\n            direction : \"output\";\n"
        if {$key eq "error" && $errForm eq "statetable"} {
            append text "            internal_node : \"$function\";\n            state_function : \"$function\";\n"
        } else {
            append text "            function : \"$function\";\n"
        }
        append text "            internal_power () {\n"
        append text [table fall_power power_template $slews $loads $rows(energy,fall) 1e12 16]
        append text "                related_pin : \"$clock\";\n"
        append text [table rise_power power_template $slews $loads $rows(energy,rise) 1e12 16]
        append text "            }\n"
        append text "            max_capacitance : [number [expr {[lindex $loads end] * 1e12}]];\n"
        append text "            power_down_function : \"(!VPWR + VGND)\";\n"
        append text "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        append text "            timing () {\n"
        append text [table cell_fall delay_template $slews $loads $rows(delay,fall) 1e9 16]
        append text [table cell_rise delay_template $slews $loads $rows(delay,rise) 1e9 16]
        append text [table fall_transition delay_template $slews $loads $rows(transition,fall) 1e9 16]
        append text "                related_pin : \"$clock\";\n"
        append text [table rise_transition delay_template $slews $loads $rows(transition,rise) 1e9 16]
        append text "                timing_sense : \"non_unate\";\n                timing_type : \"rising_edge\";\n            }\n"
        append text "        }\n"
    }
    append text "    }\n"
    return $text
}
