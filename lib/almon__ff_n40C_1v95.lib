library ("almon__ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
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
    voltage_map("VPB", 1.9500000000);
    voltage_map("VPWR", 1.9500000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.9500000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("almon__shadowff_1") {
        leakage_power () {
            value : 0.0509542599;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0527909879;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0605239307;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0623606404;
            when : "!CLK&D&Q";
        }
        area : 68.8160000000;
        cell_leakage_power : 0.0566574548;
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
            capacitance : 0.0088353476;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0088354716;
            max_transition : 0.6507430000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0088352236;
            timing () {
                fall_constraint ("pulse_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.1740000000, 0.3559258333, 0.7219525000");
                }
                related_pin : "CLK";
                rise_constraint ("pulse_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.3828281250, 0.2910781250, 0.6050781250");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0050141234;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0050074487;
            max_transition : 0.6507430000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0050207981;
            timing () {
                fall_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.0701250000, 0.2061250000, 0.3621306112", \
                        "0.0231250000, 0.1581250000, 0.3151306112", \
                        "0.0055348255, 0.1405348255, 0.2965404368");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.1281250000, 0.2021250000, 0.2522457002", \
                        "0.0761250000, 0.1501250000, 0.1962457002", \
                        "0.0817699134, 0.1547699134, 0.2008906136");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.2995625000, 0.2825625000, 0.3005617986", \
                        "0.3685625000, 0.3555625000, 0.3815617986", \
                        "0.4059182881, 0.4069182881, 0.4539175866");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_template") {
                    index_1("0.0100000000, 0.2823110000, 0.6507430000");
                    index_2("0.0100000000, 0.2823110000, 0.6507430000");
                    values("0.3265625000, 0.3015625000, 0.3457379391", \
                        "0.3755625000, 0.3575625000, 0.4097379391", \
                        "0.3888586393, 0.3838586393, 0.4840340785");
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
                    values("0.2135737512, 0.2097898493, 0.2019252636, 0.1777139619, 0.1085764740", \
                        "0.2118588475, 0.2080772135, 0.2001788096, 0.1758734199, 0.1068131447", \
                        "0.2099340265, 0.2061428874, 0.1982661705, 0.1740041734, 0.1051804524", \
                        "0.2062186730, 0.2024148363, 0.1946551065, 0.1716478081, 0.1039517256", \
                        "0.2006441395, 0.1966096512, 0.1886658427, 0.1666398272, 0.1024502757");
                }
                related_pin : "CLK";
                rise_power ("power_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.2002995988, 0.2054039475, 0.2159041346, 0.2437698825, 0.2833228804", \
                        "0.1984317311, 0.2035445231, 0.2140493301, 0.2420017009, 0.2839794389", \
                        "0.1965739408, 0.2017087198, 0.2121870185, 0.2401755712, 0.2859367731", \
                        "0.1960049980, 0.2008932380, 0.2110626213, 0.2390933160, 0.2930726657", \
                        "0.1961813922, 0.2004968329, 0.2100376068, 0.2378446982, 0.3042628207");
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
                    values("0.2820331669, 0.2907831606, 0.3046190866, 0.3348628082, 0.4048303660", \
                        "0.2951117724, 0.3038578653, 0.3176925599, 0.3479559010, 0.4179346791", \
                        "0.3147571711, 0.3235134312, 0.3373539760, 0.3675851963, 0.4375419972", \
                        "0.3429065161, 0.3516587567, 0.3655859061, 0.3955943691, 0.4653473939", \
                        "0.3704237283, 0.3791391809, 0.3929642925, 0.4228914274, 0.4920577184");
                }
                cell_rise ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.3276270209, 0.3504146146, 0.3925270073, 0.4998435538, 0.7638023808", \
                        "0.3405560755, 0.3633224278, 0.4054597511, 0.5128602913, 0.7768688949", \
                        "0.3602130814, 0.3830298731, 0.4252100277, 0.5325702963, 0.7964220816", \
                        "0.3913234512, 0.4142223648, 0.4562039450, 0.5622108082, 0.8254095819", \
                        "0.4239222181, 0.4463816143, 0.4878569959, 0.5909348254, 0.8537015357");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.0303393009, 0.0366296841, 0.0482592224, 0.0790162239, 0.1630875802", \
                        "0.0303645470, 0.0366566797, 0.0482813006, 0.0790555414, 0.1630664230", \
                        "0.0303758757, 0.0366751929, 0.0483397228, 0.0790417014, 0.1630527596", \
                        "0.0301045782, 0.0365229457, 0.0480304176, 0.0786639617, 0.1629076575", \
                        "0.0295822720, 0.0360366671, 0.0477140848, 0.0779456041, 0.1625522938");
                }
                related_pin : "CLK";
                rise_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0034345000, 0.0090016000, 0.0235923000, 0.0618331000");
                    values("0.1071895635, 0.1359137310, 0.1954315574, 0.3407739851, 0.7193135758", \
                        "0.1071565429, 0.1360427823, 0.1954978685, 0.3407348235, 0.7192632951", \
                        "0.1071804282, 0.1363239916, 0.1955517568, 0.3410181534, 0.7190594768", \
                        "0.1074700134, 0.1373411588, 0.1955069468, 0.3413073777, 0.7188555472", \
                        "0.1092816977, 0.1402043943, 0.1951354713, 0.3419604922, 0.7199983952");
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
                    values("0.1783191056, 0.1768558247, 0.1729808199, 0.1628608712, 0.1366673296", \
                        "0.1764697531, 0.1749978517, 0.1711079867, 0.1610520312, 0.1348112610", \
                        "0.1750235062, 0.1735822850, 0.1696797838, 0.1596048738, 0.1331978276", \
                        "0.1736387040, 0.1721444900, 0.1683223145, 0.1582736100, 0.1312068678", \
                        "0.1707964797, 0.1693281037, 0.1655014458, 0.1552386564, 0.1277006381");
                }
                related_pin : "CLK";
                rise_power ("power_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.1965996847, 0.1982335245, 0.2019841148, 0.2049736362, 0.1819984117", \
                        "0.1946523568, 0.1962493893, 0.2001801140, 0.2043829341, 0.1826610933", \
                        "0.1927995727, 0.1944260722, 0.1984421944, 0.2042072151, 0.1846098647", \
                        "0.1913532961, 0.1929683976, 0.1970850091, 0.2049076465, 0.1901018678", \
                        "0.1891983984, 0.1908123807, 0.1949899798, 0.2053130600, 0.2082920501");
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
                    values("0.1946115800, 0.1990504345, 0.2093729441, 0.2331526032, 0.2848399788", \
                        "0.2068198016, 0.2112455388, 0.2215578029, 0.2453313990, 0.2990574738", \
                        "0.2274774190, 0.2318656852, 0.2421904845, 0.2659729115, 0.3215138445", \
                        "0.2703794356, 0.2747711798, 0.2851208528, 0.3090064130, 0.3657963617", \
                        "0.3215770277, 0.3261154962, 0.3366008180, 0.3606311469, 0.4163970455");
                }
                cell_rise ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.7440280208, 0.7651559196, 0.8199613039, 0.9617101714, 1.3310326378", \
                        "0.7434287430, 0.7646497253, 0.8194686896, 0.9611517245, 1.3305288273", \
                        "0.7489264087, 0.7700743374, 0.8249382066, 0.9668457019, 1.3364777780", \
                        "0.7847688223, 0.8058784323, 0.8606915734, 1.0023977927, 1.3712867555", \
                        "0.7787401899, 0.7998259823, 0.8546061116, 0.9963375352, 1.3655074356");
                }
                fall_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.0271037072, 0.0311220272, 0.0408344891, 0.0662672892, 0.1346242371", \
                        "0.0271096917, 0.0311362724, 0.0408601309, 0.0663010813, 0.1342210037", \
                        "0.0271552392, 0.0310266341, 0.0408869536, 0.0662626634, 0.1336380716", \
                        "0.0272584770, 0.0312307554, 0.0410887127, 0.0664066883, 0.1319941891", \
                        "0.0279654943, 0.0318903665, 0.0415759868, 0.0662566468, 0.1354379116");
                }
                related_pin : "CLK";
                rise_transition ("delay_template") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013104000, 0.0034345000, 0.0090016000, 0.0235923000");
                    values("0.1070639922, 0.1340294214, 0.2037514672, 0.3862873597, 0.8625631828", \
                        "0.1072350744, 0.1339846030, 0.2038346251, 0.3863402917, 0.8625369747", \
                        "0.1072605103, 0.1340336741, 0.2037264956, 0.3863080977, 0.8615271438", \
                        "0.1072487267, 0.1340803370, 0.2037475258, 0.3859510603, 0.8613289109", \
                        "0.1069608606, 0.1340724173, 0.2038862590, 0.3863658664, 0.8624794839");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
