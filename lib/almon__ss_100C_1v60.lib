library ("almon__ss_100C_1v60") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("pulse_template") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("almon__shadowff_1") {
        leakage_power () {
            value : 0.0664768000;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0681056000;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0654488000;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0651366400;
            when : "!CLK&D&Q";
        }
        area : 68.8160000000;
        cell_leakage_power : 0.0662919600;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        ff ("IERR_N","IERR") {
            clocked_on : "CLK";
            next_state : "1";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0085085745;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0085121840;
            max_transition : 0.6507430000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0085049649;
            timing () {
                fall_constraint ("pulse_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.4040000000, 0.5299258333, 0.8619525000");
                }
                related_pin : "CLK";
                rise_constraint ("pulse_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    values("1.0191328125, 0.9541328125, 0.7776078125");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0047516114;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0047129002;
            max_transition : 0.6507430000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0047903225;
            timing () {
                fall_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.2151250000, 0.3551250000, 0.5555425410", \
                        "0.0986250000, 0.2386250000, 0.4400425410", \
                        "-0.0164974537, 0.1225025463, 0.3199200872");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.3106250000, 0.4216250000, 0.5738060503", \
                        "0.2011250000, 0.3121250000, 0.4623060503", \
                        "0.1244734233, 0.2374734233, 0.3906544737");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.7645937500, 0.7485937500, 0.8039460310", \
                        "0.8665937500, 0.8515937500, 0.9059460310", \
                        "1.0115979584, 0.9945979584, 1.0509502395");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.8085937500, 0.7475937500, 0.7170618214", \
                        "0.9095937500, 0.8495937500, 0.8170618214", \
                        "1.0272449760, 0.9707449760, 0.9452130474");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.1442280883, 0.1413482299, 0.1355870390, 0.1195671977, 0.0754928507", \
                        "0.1436787854, 0.1408094449, 0.1350371667, 0.1190232252, 0.0749300100", \
                        "0.1429939822, 0.1401172468, 0.1343513433, 0.1183288952, 0.0742243354", \
                        "0.1419752392, 0.1390990725, 0.1333118405, 0.1172915537, 0.0731340641", \
                        "0.1402852917, 0.1373881119, 0.1316078211, 0.1155542295, 0.0718390021");
                }
                related_pin : "CLK";
                rise_power ("power_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.1392831274, 0.1424062136, 0.1491692122, 0.1680491839, 0.2070721096", \
                        "0.1386269990, 0.1417830788, 0.1485753097, 0.1674532077, 0.2068312979", \
                        "0.1377734063, 0.1409583060, 0.1477799159, 0.1666868919, 0.2066334103", \
                        "0.1363709183, 0.1395871712, 0.1464635040, 0.1654001490, 0.2065785326", \
                        "0.1354089058, 0.1385493674, 0.1453347405, 0.1642124998, 0.2079301590");
                }
            }
            max_capacitance : 0.0618331000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.6642410819, 0.6820590711, 0.7116310434, 0.7794408646, 0.9453763683", \
                        "0.6820775995, 0.6998650920, 0.7293880099, 0.7972703801, 0.9631712054", \
                        "0.7108726033, 0.7287075528, 0.7582772271, 0.8261039091, 0.9920989093", \
                        "0.7777823934, 0.7955219779, 0.8250842971, 0.8929606589, 1.0591018724", \
                        "0.9101578145, 0.9279675923, 0.9574918113, 1.0253226606, 1.1912858144");
                }
                cell_rise ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.7718552514, 0.8072507515, 0.8702696566, 1.0250804530, 1.4193456591", \
                        "0.7895805532, 0.8249541622, 0.8880771048, 1.0428806255, 1.4372112057", \
                        "0.8182553369, 0.8536782618, 0.9168063254, 1.0718322486, 1.4662007013", \
                        "0.8845960609, 0.9200053324, 0.9833566532, 1.1386361193, 1.5331546378", \
                        "1.0192973994, 1.0545451502, 1.1175645757, 1.2722993573, 1.6664195395");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.0607988520, 0.0762070140, 0.1050855405, 0.1826950495, 0.3955233953", \
                        "0.0608518924, 0.0763573991, 0.1050584851, 0.1827454348, 0.3956091420", \
                        "0.0608289360, 0.0762609643, 0.1052223703, 0.1827823733, 0.3955987923", \
                        "0.0609525701, 0.0765468990, 0.1052332360, 0.1829651676, 0.3958168676", \
                        "0.0607032661, 0.0761479898, 0.1053125585, 0.1827327632, 0.3954263794");
                }
                related_pin : "CLK";
                rise_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.1543286557, 0.1960960804, 0.2767208316, 0.5004234221, 1.0580311809", \
                        "0.1542230603, 0.1962841279, 0.2766841893, 0.5004710710, 1.0578608451", \
                        "0.1542261268, 0.1959938286, 0.2765881154, 0.5005657150, 1.0578386698", \
                        "0.1538016249, 0.1960693058, 0.2766603441, 0.5006714523, 1.0580685914", \
                        "0.1537257216, 0.1956678755, 0.2765215035, 0.5011210062, 1.0580589984");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        pin ("ERR") {
            direction : "output";
            function : "IERR";
            internal_power () {
                fall_power ("power_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.1220274947, 0.1209971793, 0.1184225179, 0.1115915025, 0.0946595508", \
                        "0.1214104773, 0.1204199907, 0.1178355258, 0.1110022902, 0.0941307885", \
                        "0.1206321550, 0.1196424889, 0.1170669036, 0.1102218404, 0.0933461833", \
                        "0.1194032745, 0.1184081055, 0.1158205966, 0.1089952127, 0.0918249461", \
                        "0.1188158515, 0.1178396749, 0.1152625661, 0.1084469176, 0.0904470946");
                }
                related_pin : "CLK";
                rise_power ("power_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.1359231766, 0.1367580056, 0.1378702950, 0.1338755762, 0.1160724922", \
                        "0.1353093582, 0.1361890212, 0.1374115662, 0.1336658843, 0.1159234044", \
                        "0.1345857197, 0.1354852901, 0.1368891136, 0.1335286199, 0.1158450069", \
                        "0.1333998141, 0.1343621757, 0.1361647131, 0.1338835180, 0.1164133902", \
                        "0.1321693185, 0.1332255832, 0.1356142164, 0.1361670269, 0.1196678609");
                }
            }
            max_capacitance : 0.0235923000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.5235889864, 0.5341475684, 0.5590910865, 0.6188117488, 0.7417558343", \
                        "0.5397639354, 0.5502257838, 0.5751332746, 0.6348936946, 0.7624324479", \
                        "0.5659226085, 0.5762555388, 0.6012471048, 0.6611018855, 0.7941367164", \
                        "0.6273973213, 0.6378816967, 0.6629109617, 0.7227913827, 0.8640783032", \
                        "0.7729287341, 0.7833875086, 0.8085792833, 0.8682727231, 1.0155107712");
                }
                cell_rise ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("1.9519913015, 1.9981413543, 2.1164137911, 2.4242746289, 3.2327756052", \
                        "1.9680875694, 2.0139611740, 2.1320298923, 2.4398520957, 3.2484323291", \
                        "1.9953925238, 2.0413943747, 2.1598364155, 2.4672132860, 3.2756687008", \
                        "2.0500533371, 2.0958858997, 2.2144061697, 2.5221473633, 3.3266947034", \
                        "2.1570125656, 2.2031302439, 2.3213391028, 2.6294543825, 3.4341054609");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.0698497958, 0.0801646074, 0.1062712977, 0.1762919007, 0.3660576299", \
                        "0.0696340156, 0.0802066643, 0.1063925836, 0.1762999648, 0.3656230701", \
                        "0.0697598537, 0.0802072220, 0.1064272189, 0.1764715914, 0.3647542647", \
                        "0.0696497331, 0.0798996232, 0.1064112117, 0.1763638955, 0.3634182401", \
                        "0.0696814842, 0.0798867210, 0.1066320359, 0.1765774813, 0.3603092272");
                }
                related_pin : "CLK";
                rise_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.2465624048, 0.3034416877, 0.4530740857, 0.8445857185, 1.8696062957", \
                        "0.2466824587, 0.3032107166, 0.4527437528, 0.8429154802, 1.8695579973", \
                        "0.2467156256, 0.3033237725, 0.4528389108, 0.8417516502, 1.8694652369", \
                        "0.2465503206, 0.3033774011, 0.4530451792, 0.8421282914, 1.8688470650", \
                        "0.2465563714, 0.3032275147, 0.4527937849, 0.8425734215, 1.8655162373");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
