/* Written by dodrift 0.1.0 (dodrift characterise) from its own ngspice runs of the kit's netlists at the ten_year_harsh corner. Generated file; edit the generator, not this file. */
library ("dodrift_sky130_fd_sc_hd__nor3_1__ten_year_harsh") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    default_cell_leakage_power : 0.0000000;
    default_fanout_load : 1.0000000;
    default_inout_pin_cap : 0.0000000;
    default_input_pin_cap : 0.0000000;
    default_max_transition : 1.5000000;
    default_output_pin_cap : 0.0000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000;
        process : 1.0000000;
        temperature : 25.0000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000;
    nom_voltage : 1.8000000;
    nom_temperature : 25.0000000;
    input_threshold_pct_rise : 50.0000000;
    input_threshold_pct_fall : 50.0000000;
    output_threshold_pct_rise : 50.0000000;
    output_threshold_pct_fall : 50.0000000;
    slew_lower_threshold_pct_rise : 20.0000000;
    slew_lower_threshold_pct_fall : 20.0000000;
    slew_upper_threshold_pct_rise : 80.0000000;
    slew_upper_threshold_pct_fall : 80.0000000;
    slew_derate_from_library : 1.0000000;
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("LOWLVPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPWRIN", 1.8000000000);
    lu_table_template ("del_7_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_8_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_10_8") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("del_11_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_11_9") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("del_11_10") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("del_12_11") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("del_13_11") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("del_14_13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666667", \
            "0.0000000000, 0.0192088333, 0.0384176667", \
            "0.0000000000, 0.0442774167, 0.0885548333", \
            "0.0000000000, 0.1020620833, 0.2041241667", \
            "0.0000000000, 0.2352590000, 0.4705180000", \
            "0.0000000000, 0.4166666667, 0.8333333333", \
            "0.0000000000, 0.5422856667, 1.0845713333", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    cell ("sky130_fd_sc_hd__nor3_1") {
        area : 5.0048000;
        cell_footprint : "sky130_fd_sc_hd__nor3";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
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
        pin ("A") {
            direction : input;
            capacitance : 0.0019676;
            rise_capacitance : 0.0019605;
            fall_capacitance : 0.0019747;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0019769;
            rise_capacitance : 0.0019709;
            fall_capacitance : 0.0019830;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("C") {
            direction : input;
            capacitance : 0.0020116;
            rise_capacitance : 0.0020124;
            fall_capacitance : 0.0020108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B&!C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            max_transition : 1.5000000;
            max_capacitance : 0.0367534;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1080667, 0.1267211, 0.1659275, 0.2486563, 0.4250819, 0.8052098, 1.6284419", \
                        "0.1124425, 0.1308112, 0.1698908, 0.2529924, 0.4302693, 0.8112376, 1.6349918", \
                        "0.1264556, 0.1444917, 0.1830383, 0.2657199, 0.4432589, 0.8251271, 1.6497333", \
                        "0.1585117, 0.1762884, 0.2144343, 0.2964628, 0.4734002, 0.8553143, 1.6811271", \
                        "0.2250853, 0.2440960, 0.2826599, 0.3642371, 0.5405164, 0.9216953, 1.7476461", \
                        "0.3485838, 0.3727879, 0.4202137, 0.5114109, 0.6895389, 1.0703499, 1.8952925", \
                        "0.5746256, 0.6117008, 0.6797885, 0.8001796, 1.0141363, 1.4101791, 2.2351337");
                }
                cell_fall ("del_12_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0138605, 0.0162894, 0.0212957, 0.0264835, 0.0314960, 0.0420248, 0.0522595, 0.0739549, 0.0953035, 0.1411259, 0.1866640", \
                        "0.0194960, 0.0216994, 0.0264455, 0.0315029, 0.0364319, 0.0468779, 0.0570805, 0.0787466, 0.1000848, 0.1459048, 0.1914406", \
                        "0.0293213, 0.0325016, 0.0382982, 0.0435827, 0.0482910, 0.0584314, 0.0685180, 0.0900786, 0.1113916, 0.1571971, 0.2027243", \
                        "0.0369111, 0.0409868, 0.0483798, 0.0551292, 0.0610617, 0.0721214, 0.0819752, 0.1033379, 0.1245875, 0.1703626, 0.2158678", \
                        "0.0425342, 0.0472876, 0.0560658, 0.0640786, 0.0710896, 0.0841535, 0.0953648, 0.1167770, 0.1379023, 0.1835654, 0.2290367", \
                        "0.0513156, 0.0574940, 0.0688302, 0.0792252, 0.0883516, 0.1053594, 0.1199231, 0.1465032, 0.1688771, 0.2142415, 0.2596061", \
                        "0.0566649, 0.0640138, 0.0775720, 0.0899719, 0.1008892, 0.1212075, 0.1385512, 0.1702622, 0.1969157, 0.2452056, 0.2904180", \
                        "0.0618610, 0.0714692, 0.0892955, 0.1056178, 0.1200339, 0.1468182, 0.1696827, 0.2113103, 0.2461018, 0.3087561, 0.3609567", \
                        "0.0611480, 0.0727187, 0.0942027, 0.1138765, 0.1312672, 0.1636003, 0.1911629, 0.2411622, 0.2829030, 0.3579169, 0.4199805", \
                        "0.0557492, 0.0693282, 0.0945838, 0.1178376, 0.1382228, 0.1762578, 0.2086286, 0.2672537, 0.3162475, 0.4035429, 0.4759298", \
                        "0.0470603, 0.0624644, 0.0911447, 0.1175452, 0.1407979, 0.1839834, 0.2207513, 0.2872853, 0.3427275, 0.4412629, 0.5228032", \
                        "0.0226452, 0.0414021, 0.0763215, 0.1085714, 0.1368464, 0.1894937, 0.2341535, 0.3148281, 0.3818431, 0.5009543, 0.5990499");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0735731, 0.0962626, 0.1456792, 0.2522002, 0.4832423, 0.9834402, 2.0701117", \
                        "0.0737118, 0.0964168, 0.1456921, 0.2523306, 0.4833604, 0.9837157, 2.0696464", \
                        "0.0736847, 0.0963569, 0.1456255, 0.2522907, 0.4830285, 0.9833718, 2.0679985", \
                        "0.0738284, 0.0964717, 0.1456450, 0.2522581, 0.4833168, 0.9835482, 2.0700138", \
                        "0.0811866, 0.1021037, 0.1486098, 0.2526572, 0.4831192, 0.9835641, 2.0697780", \
                        "0.1073516, 0.1295208, 0.1756465, 0.2714928, 0.4891669, 0.9837249, 2.0689062", \
                        "0.1724108, 0.1969474, 0.2475177, 0.3472821, 0.5514814, 1.0084505, 2.0693166");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0104838, 0.0134971, 0.0196363, 0.0320664, 0.0577798, 0.0851910, 0.1125170, 0.1718804, 0.2313276", \
                        "0.0113417, 0.0138368, 0.0193670, 0.0316858, 0.0575848, 0.0850805, 0.1124149, 0.1718931, 0.2312942", \
                        "0.0171039, 0.0194080, 0.0236307, 0.0334989, 0.0574070, 0.0848732, 0.1123831, 0.1718405, 0.2312697", \
                        "0.0225620, 0.0254911, 0.0308035, 0.0398441, 0.0605197, 0.0856549, 0.1123127, 0.1717620, 0.2312400", \
                        "0.0273541, 0.0307825, 0.0369574, 0.0475135, 0.0662922, 0.0892942, 0.1140978, 0.1716663, 0.2312581", \
                        "0.0368811, 0.0413151, 0.0493079, 0.0626862, 0.0842506, 0.1037846, 0.1251942, 0.1769960, 0.2324866", \
                        "0.0452428, 0.0506306, 0.0601272, 0.0759024, 0.1011466, 0.1227475, 0.1416723, 0.1882717, 0.2396603", \
                        "0.0623934, 0.0694078, 0.0820197, 0.1026499, 0.1350435, 0.1620470, 0.1850475, 0.2272074, 0.2705334", \
                        "0.0777505, 0.0863438, 0.1014400, 0.1261187, 0.1645466, 0.1966895, 0.2230041, 0.2720471, 0.3134235", \
                        "0.1094408, 0.1211873, 0.1415826, 0.1744898, 0.2245182, 0.2653226, 0.2996370, 0.3616144, 0.4128714", \
                        "0.1380907, 0.1527443, 0.1777922, 0.2176229, 0.2782013, 0.3266580, 0.3672751, 0.4391846, 0.4992153");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0964164, 0.1150577, 0.1542733, 0.2369481, 0.4133182, 0.7934948, 1.6167440", \
                        "0.0995669, 0.1179103, 0.1570044, 0.2401026, 0.4173456, 0.7983303, 1.6220910", \
                        "0.1119894, 0.1299990, 0.1685614, 0.2512197, 0.4287758, 0.8106635, 1.6351716", \
                        "0.1426647, 0.1604651, 0.1985855, 0.2806231, 0.4574966, 0.8394432, 1.6652403", \
                        "0.2068551, 0.2277549, 0.2681041, 0.3498468, 0.5261764, 0.9073167, 1.7332947", \
                        "0.3247078, 0.3542446, 0.4086072, 0.5061671, 0.6863549, 1.0674795, 1.8927134", \
                        "0.4355632, 0.4747360, 0.5451639, 0.6649513, 0.8689432, 1.2532185, 2.0784843", \
                        "0.5335529, 0.5809604, 0.6657107, 0.8072403, 1.0383238, 1.4388020, 2.2643695");
                }
                cell_fall ("del_13_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0149381, 0.0171726, 0.0217498, 0.0265045, 0.0311457, 0.0410416, 0.0508164, 0.0718588, 0.0928112, 0.1381515, 0.1834289", \
                        "0.0200654, 0.0222001, 0.0266945, 0.0314279, 0.0360720, 0.0459720, 0.0557474, 0.0768033, 0.0977536, 0.1430976, 0.1883760", \
                        "0.0290129, 0.0321140, 0.0377862, 0.0429587, 0.0475748, 0.0574104, 0.0671737, 0.0882316, 0.1091798, 0.1545254, 0.1998026", \
                        "0.0354002, 0.0394655, 0.0468880, 0.0536665, 0.0596140, 0.0707150, 0.0804688, 0.1014674, 0.1224054, 0.1677174, 0.2129912", \
                        "0.0398160, 0.0446915, 0.0535972, 0.0617433, 0.0688602, 0.0821041, 0.0934413, 0.1147633, 0.1356796, 0.1809847, 0.2262098", \
                        "0.0459906, 0.0524412, 0.0643289, 0.0750940, 0.0845071, 0.1019507, 0.1167938, 0.1438052, 0.1664753, 0.2116242, 0.2568258", \
                        "0.0489872, 0.0568136, 0.0711703, 0.0841998, 0.0955607, 0.1165869, 0.1344059, 0.1667169, 0.1937328, 0.2425256, 0.2875301", \
                        "0.0494267, 0.0598967, 0.0790883, 0.0965483, 0.1117032, 0.1397435, 0.1633738, 0.2060365, 0.2416330, 0.3050663, 0.3576681", \
                        "0.0445929, 0.0573096, 0.0807030, 0.1019059, 0.1203667, 0.1543307, 0.1829338, 0.2344490, 0.2771814, 0.3532484, 0.4160322", \
                        "0.0349100, 0.0500308, 0.0777040, 0.1028180, 0.1245597, 0.1647568, 0.1983925, 0.2589687, 0.3090629, 0.3978084, 0.4709105", \
                        "0.0222856, 0.0395374, 0.0712271, 0.0998699, 0.1246951, 0.1704112, 0.2087976, 0.2776060, 0.3343791, 0.4348553, 0.5172036", \
                        "0.0074030, 0.0266774, 0.0620451, 0.0940924, 0.1218315, 0.1727617, 0.2153524, 0.2918994, 0.3547928, 0.4660634, 0.5570903", \
                        "-0.0091514, 0.0120460, 0.0508686, 0.0859960, 0.1164721, 0.1722537, 0.2191104, 0.3025424, 0.3714538, 0.4928158, 0.5920558");
                }
                rise_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0735808, 0.0962657, 0.1456369, 0.2525159, 0.4830723, 0.9835255, 2.0700141", \
                        "0.0736457, 0.0963504, 0.1457761, 0.2522871, 0.4829928, 0.9833929, 2.0701414", \
                        "0.0736755, 0.0964275, 0.1456388, 0.2522996, 0.4832318, 0.9837364, 2.0691814", \
                        "0.0743394, 0.0966971, 0.1457092, 0.2522410, 0.4830620, 0.9835161, 2.0700907", \
                        "0.0892760, 0.1086939, 0.1528022, 0.2537931, 0.4831277, 0.9831238, 2.0693608", \
                        "0.1281640, 0.1501869, 0.1946036, 0.2829183, 0.4922310, 0.9835878, 2.0687709", \
                        "0.1731375, 0.1972384, 0.2445368, 0.3368069, 0.5276621, 0.9915078, 2.0691784", \
                        "0.2139662, 0.2413637, 0.2928984, 0.3894175, 0.5791575, 1.0154626, 2.0703201");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0095165, 0.0120803, 0.0175181, 0.0292186, 0.0417913, 0.0544380, 0.1093007, 0.1689001, 0.2285951", \
                        "0.0099458, 0.0122627, 0.0174609, 0.0291299, 0.0417833, 0.0544311, 0.1092941, 0.1691241, 0.2284126", \
                        "0.0149172, 0.0172725, 0.0215891, 0.0311807, 0.0426224, 0.0546251, 0.1092979, 0.1689062, 0.2285430", \
                        "0.0198511, 0.0228897, 0.0283845, 0.0377251, 0.0474670, 0.0580289, 0.1095086, 0.1688854, 0.2285062", \
                        "0.0243140, 0.0278737, 0.0343132, 0.0452785, 0.0547700, 0.0640837, 0.1115593, 0.1688963, 0.2285019", \
                        "0.0335508, 0.0381534, 0.0463912, 0.0602292, 0.0722396, 0.0824686, 0.1232416, 0.1743670, 0.2300292", \
                        "0.0417939, 0.0473184, 0.0572101, 0.0734801, 0.0874515, 0.0992561, 0.1401596, 0.1858326, 0.2374933", \
                        "0.0589507, 0.0663453, 0.0793440, 0.1004155, 0.1182935, 0.1330751, 0.1836105, 0.2258721, 0.2694019", \
                        "0.0745184, 0.0835245, 0.0991670, 0.1244240, 0.1455433, 0.1631510, 0.2221343, 0.2711363, 0.3124691", \
                        "0.1067207, 0.1191209, 0.1402794, 0.1736909, 0.2009790, 0.2238371, 0.2989418, 0.3604056, 0.4128770", \
                        "0.1358616, 0.1513049, 0.1775331, 0.2181176, 0.2510399, 0.2779290, 0.3665184, 0.4386889, 0.4994264");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_10_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0624955, 0.0815598, 0.1213290, 0.2045026, 0.2932238, 0.3812381, 0.7615612, 1.5848864", \
                        "0.0646737, 0.0832961, 0.1229143, 0.2066492, 0.2959286, 0.3844557, 0.7656626, 1.5896924", \
                        "0.0756017, 0.0936305, 0.1325130, 0.2157345, 0.3051313, 0.3939027, 0.7762873, 1.6013453", \
                        "0.1064428, 0.1230937, 0.1608995, 0.2431415, 0.3319694, 0.4205180, 0.8029598, 1.6291418", \
                        "0.1400798, 0.1590302, 0.1959281, 0.2773231, 0.3656423, 0.4539243, 0.8358878, 1.6624162", \
                        "0.1690478, 0.1912488, 0.2318002, 0.3123190, 0.4002887, 0.4882827, 0.8696452, 1.6958912", \
                        "0.2262666, 0.2550057, 0.3064465, 0.3945422, 0.4816528, 0.5691504, 0.9493309, 1.7744922", \
                        "0.2762242, 0.3101540, 0.3709854, 0.4730590, 0.5638608, 0.6507771, 1.0299453, 1.8543494", \
                        "0.3776505, 0.4211258, 0.4992031, 0.6299293, 0.7424722, 0.8391823, 1.2184111, 2.0404452", \
                        "0.4690676, 0.5199197, 0.6115968, 0.7657469, 0.8982795, 1.0108612, 1.4085832, 2.2279058");
                }
                cell_fall ("del_14_13") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0123189, 0.0143788, 0.0165477, 0.0186603, 0.0209288, 0.0231837, 0.0276669, 0.0373351, 0.0469816, 0.0678474, 0.0886676, 0.1340013, 0.1792432", \
                        "0.0168615, 0.0192619, 0.0214511, 0.0235785, 0.0258837, 0.0281349, 0.0326587, 0.0423632, 0.0520187, 0.0729219, 0.0937558, 0.1390471, 0.1843094", \
                        "0.0228855, 0.0267433, 0.0302667, 0.0334057, 0.0364303, 0.0391831, 0.0441604, 0.0538472, 0.0635228, 0.0844382, 0.1053326, 0.1506119, 0.1958762", \
                        "0.0266149, 0.0318070, 0.0365051, 0.0406907, 0.0446952, 0.0483475, 0.0548976, 0.0667517, 0.0768433, 0.0977015, 0.1185090, 0.1637491, 0.2091100", \
                        "0.0287493, 0.0350170, 0.0407226, 0.0458055, 0.0507325, 0.0550530, 0.0629958, 0.0772496, 0.0892023, 0.1110253, 0.1317591, 0.1771000, 0.2222150", \
                        "0.0304062, 0.0388616, 0.0466201, 0.0533045, 0.0598625, 0.0657919, 0.0762380, 0.0952629, 0.1109886, 0.1391332, 0.1624705, 0.2076715, 0.2527967", \
                        "0.0295283, 0.0397627, 0.0492496, 0.0574121, 0.0653623, 0.0725226, 0.0853270, 0.1083916, 0.1272195, 0.1610012, 0.1887837, 0.2386672, 0.2834738", \
                        "0.0265712, 0.0387731, 0.0499176, 0.0596572, 0.0690449, 0.0775030, 0.0926021, 0.1195851, 0.1418046, 0.1813196, 0.2137054, 0.2713981, 0.3192504", \
                        "0.0222603, 0.0361912, 0.0489137, 0.0599602, 0.0706759, 0.0804266, 0.0975465, 0.1282153, 0.1533462, 0.1982117, 0.2348254, 0.2996636, 0.3525236", \
                        "0.0107817, 0.0278746, 0.0434482, 0.0570844, 0.0699752, 0.0817590, 0.1027138, 0.1399189, 0.1707074, 0.2246870, 0.2686236, 0.3464143, 0.4106568", \
                        "-0.0057184, 0.0146849, 0.0332716, 0.0492667, 0.0648824, 0.0788230, 0.1035216, 0.1475244, 0.1836986, 0.2475544, 0.2988908, 0.3900158, 0.4642543", \
                        "-0.0244527, -0.0010656, 0.0201043, 0.0385970, 0.0564041, 0.0723334, 0.1004346, 0.1507064, 0.1919863, 0.2641061, 0.3229652, 0.4255200, 0.5095192", \
                        "-0.0450410, -0.0188507, 0.0048913, 0.0255430, 0.0453449, 0.0631935, 0.0949067, 0.1506427, 0.1965957, 0.2769406, 0.3427967, 0.4561253, 0.5486952", \
                        "-0.0668158, -0.0380494, -0.0119379, 0.0107226, 0.0324917, 0.0521637, 0.0867602, 0.1481447, 0.1983967, 0.2862280, 0.3577171, 0.4819317, 0.5830689");
                }
                rise_transition ("del_11_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0725315, 0.0958521, 0.1455671, 0.2525112, 0.4830607, 0.9835457, 2.0692890", \
                        "0.0718928, 0.0954886, 0.1454739, 0.2523108, 0.4833143, 0.9833754, 2.0692096", \
                        "0.0702956, 0.0945597, 0.1451820, 0.2523481, 0.4833318, 0.9835623, 2.0701374", \
                        "0.0702785, 0.0935136, 0.1444278, 0.2522529, 0.4831185, 0.9836159, 2.0692888", \
                        "0.0731748, 0.0947958, 0.1437380, 0.2521484, 0.4833422, 0.9833491, 2.0680756", \
                        "0.0851024, 0.1036753, 0.1474084, 0.2514272, 0.4832833, 0.9835272, 2.0693644", \
                        "0.0967217, 0.1165064, 0.1562852, 0.2536127, 0.4826652, 0.9834102, 2.0695855", \
                        "0.1196512, 0.1427181, 0.1857154, 0.2712734, 0.4850256, 0.9839880, 2.0694413", \
                        "0.1417455, 0.1669247, 0.2138933, 0.2993096, 0.4959937, 0.9836150, 2.0696650", \
                        "0.1859027, 0.2171186, 0.2730857, 0.3700667, 0.5493139, 0.9953080, 2.0694172", \
                        "0.2232343, 0.2599505, 0.3250429, 0.4347017, 0.6207454, 1.0311060, 2.0699306");
                }
                fall_transition ("del_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0066478, 0.0091146, 0.0144861, 0.0261424, 0.0388153, 0.0514414, 0.0788787, 0.1063733, 0.1657797, 0.2255481", \
                        "0.0082648, 0.0101653, 0.0148715, 0.0261633, 0.0387974, 0.0514647, 0.0788487, 0.1064227, 0.1658592, 0.2255629", \
                        "0.0134905, 0.0159756, 0.0204752, 0.0292483, 0.0402018, 0.0519547, 0.0789080, 0.1063176, 0.1660565, 0.2255033", \
                        "0.0185709, 0.0216804, 0.0272415, 0.0368157, 0.0459115, 0.0561261, 0.0804610, 0.1067204, 0.1659527, 0.2255341", \
                        "0.0231824, 0.0268295, 0.0333018, 0.0443379, 0.0539433, 0.0628422, 0.0849685, 0.1093553, 0.1660430, 0.2253352", \
                        "0.0328536, 0.0375029, 0.0457410, 0.0595341, 0.0715345, 0.0817794, 0.1010126, 0.1216694, 0.1721655, 0.2275885", \
                        "0.0416677, 0.0472907, 0.0570140, 0.0731141, 0.0871178, 0.0987911, 0.1206033, 0.1393582, 0.1844165, 0.2353611", \
                        "0.0601008, 0.0675016, 0.0801670, 0.1007643, 0.1182418, 0.1332543, 0.1603490, 0.1833675, 0.2258821, 0.2679327", \
                        "0.0768750, 0.0858195, 0.1010332, 0.1254810, 0.1460229, 0.1634625, 0.1952478, 0.2222628, 0.2701933, 0.3118850", \
                        "0.1118727, 0.1241092, 0.1442174, 0.1763252, 0.2029918, 0.2248372, 0.2657303, 0.2994337, 0.3607210, 0.4124669", \
                        "0.1439552, 0.1588075, 0.1836087, 0.2222521, 0.2539421, 0.2804729, 0.3277969, 0.3674839, 0.4393112, 0.4999460");
                }
            }
        }
    }
}
