library ("almon__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("almon__shadowff_1") {
        leakage_power () {
            value : 0.0185330178;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0187582968;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0212690448;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0213506712;
            when : "!CLK&D&Q";
        }
        area : 68.8160000000;
        cell_leakage_power : 0.0199777577;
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
            capacitance : 0.0086795079;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0086797770;
            max_transition : 0.6507430000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0086792388;
            timing () {
                fall_constraint ("pulse_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.2470000000, 0.4149258333, 0.7559525000");
                }
                related_pin : "CLK";
                rise_constraint ("pulse_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.6140703125, 0.5340703125, 0.6706953125");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0048951097;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0048828090;
            max_transition : 0.6507430000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0049074103;
            timing () {
                fall_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.1155000000, 0.2545000000, 0.4375645585", \
                        "0.0375000000, 0.1775000000, 0.3585645585", \
                        "-0.0190326300, 0.1189673700, 0.2980319286");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.1850000000, 0.2800000000, 0.3775333314", \
                        "0.1060000000, 0.2020000000, 0.2965333314", \
                        "0.0786143876, 0.1756143876, 0.2701477190");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.4499687500, 0.4339687500, 0.4663210310", \
                        "0.5399687500, 0.5229687500, 0.5593210310", \
                        "0.6317371692, 0.6157371692, 0.6630894502");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.4929687500, 0.4469687500, 0.4612315580", \
                        "0.5669687500, 0.5239687500, 0.5442315580", \
                        "0.6230894502, 0.5900894502, 0.6283522582");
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
                    values("0.1823422911, 0.1789346082, 0.1719969058, 0.1522879188, 0.0940067428", \
                        "0.1813295398, 0.1779140306, 0.1709667086, 0.1512337721, 0.0929180379", \
                        "0.1800753325, 0.1766527249, 0.1697099392, 0.1499199551, 0.0915792649", \
                        "0.1780290073, 0.1746068092, 0.1676252791, 0.1479547786, 0.0901582461", \
                        "0.1742353088, 0.1707469255, 0.1637452607, 0.1441275616, 0.0889993111");
                }
                related_pin : "CLK";
                rise_power ("power_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.1735663771, 0.1777467825, 0.1864385141, 0.2101749167, 0.2481718942", \
                        "0.1723911783, 0.1765364621, 0.1852876363, 0.2090794438, 0.2484145036", \
                        "0.1708742708, 0.1750469875, 0.1838336564, 0.2076939290, 0.2490126646", \
                        "0.1694409600, 0.1735580246, 0.1822596107, 0.2061253406, 0.2519189263", \
                        "0.1696885658, 0.1734384221, 0.1816724206, 0.2052515780, 0.2593918965");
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
                    values("0.4005371760, 0.4120156635, 0.4307021384, 0.4726152865, 0.5733006255", \
                        "0.4159129939, 0.4273956223, 0.4460565673, 0.4879879341, 0.5886044574", \
                        "0.4405719263, 0.4520489146, 0.4707400926, 0.5127005849, 0.6133438827", \
                        "0.4895183516, 0.5010069677, 0.5197383061, 0.5616470793, 0.6622264112", \
                        "0.5597840557, 0.5712786280, 0.5899680270, 0.6317791415, 0.7317819499");
                }
                cell_rise ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.4604330267, 0.4859022453, 0.5316805469, 0.6447310805, 0.9310013509", \
                        "0.4757309144, 0.5011520358, 0.5469802420, 0.6601040083, 0.9464397693", \
                        "0.5002245314, 0.5256097725, 0.5714837860, 0.6847907123, 0.9711460321", \
                        "0.5501651702, 0.5754942987, 0.6212545418, 0.7343510680, 1.0203454860", \
                        "0.6253843202, 0.6501671761, 0.6949562544, 0.8070745929, 1.0918495564");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.0386016054, 0.0478417229, 0.0647066800, 0.1105319185, 0.2357089959", \
                        "0.0386029521, 0.0478644140, 0.0647542680, 0.1103862189, 0.2356052309", \
                        "0.0386827594, 0.0478976108, 0.0647961014, 0.1105572890, 0.2356975597", \
                        "0.0385610432, 0.0477552118, 0.0647782315, 0.1105219991, 0.2355190939", \
                        "0.0379687880, 0.0472405051, 0.0646315394, 0.1098633822, 0.2348149533");
                }
                related_pin : "CLK";
                rise_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.1166043524, 0.1480630180, 0.2070030651, 0.3678433835, 0.7800223582", \
                        "0.1165629008, 0.1480407835, 0.2070590431, 0.3677168985, 0.7801808649", \
                        "0.1164769807, 0.1479513969, 0.2071412108, 0.3676980435, 0.7801121482", \
                        "0.1161471173, 0.1477648062, 0.2075291661, 0.3675205316, 0.7802648962", \
                        "0.1155588539, 0.1476842538, 0.2090624798, 0.3678984823, 0.7806965933");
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
                    values("0.1533860071, 0.1521689909, 0.1488594443, 0.1402507348, 0.1191351948", \
                        "0.1522905100, 0.1510188372, 0.1477434315, 0.1391408729, 0.1181320423", \
                        "0.1508685491, 0.1496189628, 0.1463370895, 0.1377185961, 0.1166104968", \
                        "0.1500786183, 0.1488253322, 0.1455424750, 0.1369645656, 0.1150663940", \
                        "0.1482035819, 0.1469840535, 0.1437182919, 0.1351364666, 0.1119080881");
                }
                related_pin : "CLK";
                rise_power ("power_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.1697370363, 0.1708966180, 0.1723797449, 0.1676590750, 0.1451782328", \
                        "0.1686271394, 0.1697977068, 0.1716697114, 0.1676850028, 0.1453184975", \
                        "0.1672430232, 0.1684918392, 0.1707718421, 0.1679730788, 0.1458719228", \
                        "0.1657224776, 0.1670372839, 0.1698752031, 0.1694743148, 0.1480738822", \
                        "0.1642727781, 0.1656470224, 0.1691260774, 0.1745345949, 0.1585113674");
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
                    values("0.2969292055, 0.3032334865, 0.3180850647, 0.3529202087, 0.4190091516", \
                        "0.3109929510, 0.3172716507, 0.3321735369, 0.3669657232, 0.4380670196", \
                        "0.3341162279, 0.3403940405, 0.3553010103, 0.3901141399, 0.4666591414", \
                        "0.3890934547, 0.3954174825, 0.4102023157, 0.4451069884, 0.5273625837", \
                        "0.4883176887, 0.4945627777, 0.5096479258, 0.5446039844, 0.6289316160");
                }
                cell_rise ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("1.1386194377, 1.1678974962, 1.2438148890, 1.4402143922, 1.9541807472", \
                        "1.1456422941, 1.1749600242, 1.2508893697, 1.4473915111, 1.9615623604", \
                        "1.1600571130, 1.1893389344, 1.2652768921, 1.4618456621, 1.9740232108", \
                        "1.2095098541, 1.2387908919, 1.3146648040, 1.5111398464, 2.0234340530", \
                        "1.2498466539, 1.2792532536, 1.3550499148, 1.5514829796, 2.0639143673");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.0400045319, 0.0458051440, 0.0605958599, 0.0989497988, 0.2046583319", \
                        "0.0400030047, 0.0458399137, 0.0604926496, 0.0989399852, 0.2038657743", \
                        "0.0399618392, 0.0457961522, 0.0605348540, 0.0989663896, 0.2029617868", \
                        "0.0399604545, 0.0458949364, 0.0604239761, 0.0989719560, 0.2013496768", \
                        "0.0404149498, 0.0461184602, 0.0608758520, 0.0993245846, 0.1980861146");
                }
                related_pin : "CLK";
                rise_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.1521644375, 0.1892230528, 0.2850398361, 0.5357966618, 1.1940171624", \
                        "0.1522227469, 0.1892256874, 0.2854957679, 0.5330928318, 1.1936885262", \
                        "0.1521936345, 0.1891493560, 0.2854837335, 0.5352048681, 1.1935163810", \
                        "0.1523885195, 0.1891202673, 0.2851519117, 0.5360872612, 1.1922781537", \
                        "0.1525416006, 0.1891249346, 0.2849331011, 0.5363937471, 1.1921620449");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
