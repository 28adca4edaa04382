/* Written by dodrift 0.1.0 (dodrift characterise) from its own ngspice runs of the kit's netlists at the fresh corner. Generated file; edit the generator, not this file. */
library ("dodrift_sky130_fd_sc_hd__nor3_1__fresh") {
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
            capacitance : 0.0020261;
            rise_capacitance : 0.0020191;
            fall_capacitance : 0.0020331;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0020286;
            rise_capacitance : 0.0020227;
            fall_capacitance : 0.0020346;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("C") {
            direction : input;
            capacitance : 0.0020543;
            rise_capacitance : 0.0020554;
            fall_capacitance : 0.0020532;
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
            max_capacitance : 0.0454742;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0890056, 0.1037980, 0.1348510, 0.2002950, 0.3397870, 0.6403950, 1.2913100", \
                        "0.0932118, 0.1077760, 0.1387370, 0.2044920, 0.3446700, 0.6459350, 1.2972000", \
                        "0.1052380, 0.1195280, 0.1500510, 0.2154790, 0.3558620, 0.6578440, 1.3096900", \
                        "0.1311580, 0.1452970, 0.1755160, 0.2403910, 0.3803250, 0.6823870, 1.3351400", \
                        "0.1782440, 0.1948500, 0.2282860, 0.2938640, 0.4331900, 0.7346390, 1.3874400", \
                        "0.2564400, 0.2785790, 0.3208700, 0.4002430, 0.5501240, 0.8513910, 1.5037800", \
                        "0.3809480, 0.4155710, 0.4789950, 0.5887610, 0.7771070, 1.1153800, 1.7718100");
                }
                cell_fall ("del_12_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0144513, 0.0169525, 0.0220670, 0.0273271, 0.0323907, 0.0429898, 0.0532661, 0.0750120, 0.0963869, 0.1422430, 0.1878020", \
                        "0.0200531, 0.0223112, 0.0271610, 0.0322879, 0.0372739, 0.0477982, 0.0580412, 0.0797666, 0.1011300, 0.1469880, 0.1925480", \
                        "0.0303311, 0.0334434, 0.0391459, 0.0443631, 0.0490778, 0.0593049, 0.0694155, 0.0910548, 0.1124040, 0.1582460, 0.2038060", \
                        "0.0383197, 0.0422837, 0.0495320, 0.0561876, 0.0620465, 0.0729922, 0.0828883, 0.1043170, 0.1255810, 0.1713610, 0.2169100", \
                        "0.0442836, 0.0489185, 0.0574877, 0.0653571, 0.0722822, 0.0852159, 0.0963472, 0.1177440, 0.1388860, 0.1845720, 0.2300530", \
                        "0.0538350, 0.0597906, 0.0708340, 0.0810082, 0.0899880, 0.1067910, 0.1212040, 0.1475880, 0.1698770, 0.2152960, 0.2607110", \
                        "0.0599848, 0.0670034, 0.0801250, 0.0922416, 0.1029640, 0.1229890, 0.1401870, 0.1716080, 0.1981380, 0.2463070, 0.2914720", \
                        "0.0671756, 0.0762691, 0.0933078, 0.1091470, 0.1231720, 0.1494430, 0.1720160, 0.2131990, 0.2477920, 0.3101010, 0.3621010", \
                        "0.0687814, 0.0795981, 0.0999461, 0.1188220, 0.1356690, 0.1671970, 0.1942800, 0.2436740, 0.2850490, 0.3595980, 0.4214210", \
                        "0.0665237, 0.0790486, 0.1026930, 0.1247750, 0.1443690, 0.1812000, 0.2128350, 0.2705340, 0.3189720, 0.4057280, 0.4776820", \
                        "0.0613598, 0.0754092, 0.1019450, 0.1268020, 0.1489340, 0.1905250, 0.2262740, 0.2914880, 0.3461840, 0.4439550, 0.5250880", \
                        "0.0450671, 0.0618399, 0.0935846, 0.1233880, 0.1499010, 0.1999170, 0.2428480, 0.3213510, 0.3871310, 0.5048580, 0.6021760");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0632756, 0.0816793, 0.1216150, 0.2077790, 0.3947420, 0.7994510, 1.6780900", \
                        "0.0634122, 0.0817805, 0.1215240, 0.2078880, 0.3947690, 0.7993560, 1.6776900", \
                        "0.0634488, 0.0817322, 0.1216370, 0.2078950, 0.3946500, 0.7996520, 1.6771600", \
                        "0.0644310, 0.0822962, 0.1217690, 0.2078930, 0.3947790, 0.7990350, 1.6781100", \
                        "0.0776311, 0.0942042, 0.1302270, 0.2115680, 0.3947740, 0.7992020, 1.6781700", \
                        "0.1085460, 0.1262670, 0.1637050, 0.2427110, 0.4118200, 0.8019620, 1.6774100", \
                        "0.1847380, 0.2041180, 0.2448680, 0.3268310, 0.4956480, 0.8546930, 1.6890000");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0113022, 0.0143655, 0.0205764, 0.0330485, 0.0587922, 0.0861986, 0.1135450, 0.1729890, 0.2324250", \
                        "0.0119691, 0.0145496, 0.0202144, 0.0326705, 0.0586308, 0.0861158, 0.1135350, 0.1730050, 0.2324310", \
                        "0.0178660, 0.0201251, 0.0243028, 0.0343386, 0.0584432, 0.0859491, 0.1134880, 0.1729780, 0.2324980", \
                        "0.0236502, 0.0265148, 0.0316745, 0.0405599, 0.0614818, 0.0867792, 0.1134170, 0.1729000, 0.2322940", \
                        "0.0287212, 0.0320380, 0.0380534, 0.0483791, 0.0671729, 0.0902385, 0.1152470, 0.1727370, 0.2324630", \
                        "0.0387686, 0.0430511, 0.0507775, 0.0638621, 0.0851932, 0.1046620, 0.1262050, 0.1780050, 0.2337310", \
                        "0.0475419, 0.0527184, 0.0619212, 0.0773607, 0.1022990, 0.1236890, 0.1427190, 0.1892980, 0.2407020", \
                        "0.0653445, 0.0721207, 0.0843232, 0.1045160, 0.1363920, 0.1634730, 0.1859880, 0.2281190, 0.2717640", \
                        "0.0811002, 0.0893828, 0.1040280, 0.1282030, 0.1662860, 0.1980360, 0.2245430, 0.2732920, 0.3143160", \
                        "0.1129910, 0.1242080, 0.1439330, 0.1761790, 0.2260160, 0.2666370, 0.3011920, 0.3624520, 0.4141240", \
                        "0.1414400, 0.1551010, 0.1792090, 0.2182220, 0.2785140, 0.3273430, 0.3677270, 0.4405460, 0.5004560");
                }
                ocv_sigma_cell_rise ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0011304, 0.0013539, 0.0018679, 0.0029165, 0.0052325, 0.0101172, 0.0209153", \
                        "0.0011397, 0.0013585, 0.0018484, 0.0029319, 0.0052144, 0.0101776, 0.0209063", \
                        "0.0012729, 0.0014510, 0.0019404, 0.0029877, 0.0052669, 0.0102820, 0.0211466", \
                        "0.0017373, 0.0019309, 0.0023276, 0.0033016, 0.0055036, 0.0104526, 0.0213042", \
                        "0.0034811, 0.0035324, 0.0037218, 0.0042866, 0.0062570, 0.0110003, 0.0217470", \
                        "0.0076898, 0.0077061, 0.0077323, 0.0079600, 0.0087769, 0.0127967, 0.0229125", \
                        "0.0162706, 0.0163849, 0.0166325, 0.0169821, 0.0175279, 0.0192747, 0.0270224");
                }
                ocv_sigma_cell_fall ("del_12_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0007448, 0.0008717, 0.0011237, 0.0013557, 0.0015879, 0.0020492, 0.0025107, 0.0034749, 0.0044393, 0.0065124, 0.0085856", \
                        "0.0008419, 0.0009913, 0.0012661, 0.0015073, 0.0017485, 0.0022184, 0.0026885, 0.0036522, 0.0046162, 0.0066893, 0.0087626", \
                        "0.0018068, 0.0018171, 0.0018356, 0.0019660, 0.0020965, 0.0025943, 0.0030922, 0.0040650, 0.0050380, 0.0071163, 0.0091946", \
                        "0.0028910, 0.0029143, 0.0029397, 0.0030156, 0.0030915, 0.0033610, 0.0036306, 0.0045805, 0.0055304, 0.0076182, 0.0097061", \
                        "0.0039756, 0.0040117, 0.0040440, 0.0040652, 0.0040866, 0.0041278, 0.0041691, 0.0050959, 0.0060229, 0.0081202, 0.0102176", \
                        "0.0064087, 0.0064472, 0.0064845, 0.0065230, 0.0065616, 0.0066234, 0.0066853, 0.0072175, 0.0077498, 0.0095421, 0.0113346", \
                        "0.0088421, 0.0088829, 0.0089253, 0.0089809, 0.0090367, 0.0091190, 0.0092015, 0.0093390, 0.0094767, 0.0109641, 0.0124516", \
                        "0.0141700, 0.0142318, 0.0143486, 0.0144591, 0.0145698, 0.0147082, 0.0148467, 0.0150564, 0.0152663, 0.0161673, 0.0170684", \
                        "0.0194987, 0.0195814, 0.0197724, 0.0199376, 0.0201031, 0.0202975, 0.0204921, 0.0207739, 0.0210559, 0.0213706, 0.0216855", \
                        "0.0252828, 0.0254215, 0.0257454, 0.0259777, 0.0262104, 0.0264836, 0.0267572, 0.0270918, 0.0274266, 0.0278545, 0.0282825", \
                        "0.0310679, 0.0312626, 0.0317192, 0.0320184, 0.0323181, 0.0326700, 0.0330225, 0.0334099, 0.0337975, 0.0343384, 0.0348795", \
                        "0.0422389, 0.0424591, 0.0430672, 0.0436085, 0.0441508, 0.0447701, 0.0453906, 0.0460802, 0.0467706, 0.0473785, 0.0479868");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0006970, 0.0009748, 0.0014980, 0.0028687, 0.0053989, 0.0116031, 0.0241923", \
                        "0.0006254, 0.0008503, 0.0015982, 0.0026765, 0.0053134, 0.0117523, 0.0244643", \
                        "0.0006872, 0.0009330, 0.0013836, 0.0027027, 0.0054649, 0.0109707, 0.0255275", \
                        "0.0005846, 0.0008945, 0.0014644, 0.0027158, 0.0053854, 0.0120244, 0.0246115", \
                        "0.0005518, 0.0006069, 0.0009848, 0.0024656, 0.0052709, 0.0121471, 0.0244933", \
                        "0.0009019, 0.0007441, 0.0008577, 0.0020946, 0.0046328, 0.0110447, 0.0252279", \
                        "0.0017292, 0.0013932, 0.0013835, 0.0015833, 0.0041184, 0.0098511, 0.0235476");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006694, 0.0007944, 0.0010431, 0.0015624, 0.0026885, 0.0039520, 0.0052172, 0.0079592, 0.0107020", \
                        "0.0003479, 0.0005577, 0.0009467, 0.0015936, 0.0026885, 0.0039438, 0.0051994, 0.0079487, 0.0106988", \
                        "0.0000892, 0.0000951, 0.0002856, 0.0010761, 0.0025412, 0.0038596, 0.0051782, 0.0078978, 0.0106186", \
                        "0.0001097, 0.0001104, 0.0002051, 0.0006098, 0.0019360, 0.0033964, 0.0048572, 0.0077291, 0.0106016", \
                        "0.0001318, 0.0001280, 0.0001294, 0.0001652, 0.0013325, 0.0029338, 0.0045372, 0.0075605, 0.0105847", \
                        "0.0001764, 0.0001983, 0.0001871, 0.0002441, 0.0009340, 0.0020260, 0.0031196, 0.0063564, 0.0095949", \
                        "0.0002255, 0.0002697, 0.0002484, 0.0003240, 0.0005409, 0.0011200, 0.0017056, 0.0051528, 0.0086052", \
                        "0.0004373, 0.0004400, 0.0004161, 0.0005554, 0.0005993, 0.0009380, 0.0012830, 0.0033266, 0.0053745", \
                        "0.0006608, 0.0006261, 0.0005896, 0.0007914, 0.0006639, 0.0007597, 0.0008624, 0.0015064, 0.0021634", \
                        "0.0011600, 0.0011253, 0.0010823, 0.0011524, 0.0013148, 0.0014301, 0.0011427, 0.0018378, 0.0019433", \
                        "0.0015735, 0.0015263, 0.0016843, 0.0020143, 0.0020263, 0.0021022, 0.0021946, 0.0021700, 0.0022046");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0786206, 0.0934059, 0.1244470, 0.1898650, 0.3293500, 0.6299430, 1.2809000", \
                        "0.0818531, 0.0964048, 0.1273730, 0.1930980, 0.3332660, 0.6345190, 1.2858500", \
                        "0.0931227, 0.1073980, 0.1379260, 0.2033310, 0.3437440, 0.6457300, 1.2976100", \
                        "0.1191970, 0.1335210, 0.1637620, 0.2286410, 0.3685100, 0.6705640, 1.3233100", \
                        "0.1658250, 0.1845290, 0.2208040, 0.2880990, 0.4275940, 0.7291350, 1.3819400", \
                        "0.2428250, 0.2708310, 0.3217190, 0.4099830, 0.5648540, 0.8666750, 1.5194100", \
                        "0.3121280, 0.3480560, 0.4134340, 0.5244300, 0.7077160, 1.0263900, 1.6792700", \
                        "0.3767300, 0.4180270, 0.4938400, 0.6235120, 0.8340970, 1.1834600, 1.8395100");
                }
                cell_fall ("del_13_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0155694, 0.0178244, 0.0224276, 0.0271956, 0.0318453, 0.0417531, 0.0515348, 0.0725872, 0.0935460, 0.1388960, 0.1841760", \
                        "0.0206057, 0.0227758, 0.0273207, 0.0320828, 0.0367422, 0.0466619, 0.0564514, 0.0775182, 0.0984785, 0.1438340, 0.1891140", \
                        "0.0298049, 0.0328518, 0.0384473, 0.0435732, 0.0481794, 0.0580547, 0.0678382, 0.0889070, 0.1098730, 0.1552370, 0.2005210", \
                        "0.0364131, 0.0404002, 0.0477272, 0.0544329, 0.0603280, 0.0713454, 0.0811020, 0.1021290, 0.1230580, 0.1683970, 0.2136710", \
                        "0.0410449, 0.0458169, 0.0545939, 0.0626429, 0.0697072, 0.0828612, 0.0941285, 0.1154120, 0.1363400, 0.1816310, 0.2268690", \
                        "0.0478088, 0.0540632, 0.0656874, 0.0762965, 0.0856094, 0.1029220, 0.1176610, 0.1445440, 0.1671560, 0.2122750, 0.2574180", \
                        "0.0514881, 0.0590034, 0.0729627, 0.0857495, 0.0969505, 0.1177570, 0.1354790, 0.1675860, 0.1945460, 0.2432120, 0.2882180", \
                        "0.0538330, 0.0637365, 0.0821506, 0.0990832, 0.1139240, 0.1415190, 0.1649050, 0.2073260, 0.2426710, 0.3059650, 0.3584380", \
                        "0.0512573, 0.0631640, 0.0853467, 0.1057380, 0.1236490, 0.1568950, 0.1850980, 0.2361180, 0.2786000, 0.3543440, 0.4169400", \
                        "0.0446655, 0.0586167, 0.0845757, 0.1084700, 0.1294040, 0.1684280, 0.2014430, 0.2612580, 0.3108670, 0.3992320, 0.4720960", \
                        "0.0354790, 0.0511998, 0.0806028, 0.1076180, 0.1313420, 0.1754560, 0.2129480, 0.2805560, 0.3367650, 0.4365900, 0.5186300", \
                        "0.0243817, 0.0418094, 0.0743163, 0.1042890, 0.1305840, 0.1794470, 0.2208280, 0.2957790, 0.3578380, 0.4682210, 0.5588410", \
                        "0.0119556, 0.0308690, 0.0662731, 0.0988393, 0.1274940, 0.1807570, 0.2259860, 0.3074620, 0.3752440, 0.4954400, 0.5940150");
                }
                rise_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0632760, 0.0816591, 0.1216360, 0.2079310, 0.3944990, 0.7996660, 1.6781000", \
                        "0.0633969, 0.0817757, 0.1216170, 0.2079330, 0.3944090, 0.7995120, 1.6780600", \
                        "0.0634013, 0.0818149, 0.1216460, 0.2079370, 0.3945260, 0.7995260, 1.6772400", \
                        "0.0668476, 0.0838258, 0.1221270, 0.2078890, 0.3945360, 0.7997050, 1.6780500", \
                        "0.0873681, 0.1038000, 0.1368020, 0.2146360, 0.3946480, 0.7991320, 1.6782000", \
                        "0.1302520, 0.1489820, 0.1861710, 0.2609200, 0.4185670, 0.8015360, 1.6778700", \
                        "0.1746430, 0.1958540, 0.2381180, 0.3184160, 0.4736180, 0.8269870, 1.6781800", \
                        "0.2109120, 0.2352310, 0.2829360, 0.3704740, 0.5352270, 0.8695250, 1.6877000");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0099927, 0.0125569, 0.0180083, 0.0297062, 0.0423238, 0.0549814, 0.1098600, 0.1694010, 0.2290610", \
                        "0.0103208, 0.0126849, 0.0179283, 0.0296332, 0.0423098, 0.0549795, 0.1098610, 0.1694920, 0.2288680", \
                        "0.0153955, 0.0176966, 0.0219289, 0.0316162, 0.0430843, 0.0551905, 0.1098630, 0.1694710, 0.2290650", \
                        "0.0205740, 0.0235044, 0.0288870, 0.0381183, 0.0479160, 0.0585022, 0.1100230, 0.1694770, 0.2290800", \
                        "0.0252515, 0.0286942, 0.0349605, 0.0457580, 0.0551992, 0.0645992, 0.1120530, 0.1694990, 0.2290860", \
                        "0.0347924, 0.0392907, 0.0473557, 0.0609955, 0.0728128, 0.0830180, 0.1235740, 0.1750280, 0.2306150", \
                        "0.0432624, 0.0486444, 0.0583218, 0.0743043, 0.0881777, 0.0998703, 0.1406800, 0.1865420, 0.2381010", \
                        "0.0605444, 0.0677326, 0.0805086, 0.1013280, 0.1191580, 0.1339440, 0.1841770, 0.2263090, 0.2697200", \
                        "0.0758667, 0.0846976, 0.1000870, 0.1251480, 0.1461670, 0.1639880, 0.2227230, 0.2715890, 0.3129770", \
                        "0.1070960, 0.1191740, 0.1400110, 0.1732740, 0.2007110, 0.2237640, 0.2989810, 0.3608160, 0.4129060", \
                        "0.1350660, 0.1498780, 0.1752620, 0.2158240, 0.2492050, 0.2763490, 0.3660260, 0.4384940, 0.4993470");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0010716, 0.0012976, 0.0018295, 0.0029155, 0.0052512, 0.0102053, 0.0209082", \
                        "0.0010672, 0.0012975, 0.0017877, 0.0029200, 0.0051646, 0.0102179, 0.0208991", \
                        "0.0011417, 0.0013743, 0.0018586, 0.0029412, 0.0052398, 0.0101968, 0.0209087", \
                        "0.0016038, 0.0017373, 0.0021760, 0.0031867, 0.0055029, 0.0105127, 0.0213156", \
                        "0.0034971, 0.0035256, 0.0036513, 0.0040825, 0.0061115, 0.0109228, 0.0217220", \
                        "0.0074440, 0.0075234, 0.0076473, 0.0078228, 0.0084175, 0.0126538, 0.0228947", \
                        "0.0116197, 0.0116487, 0.0118385, 0.0122401, 0.0128638, 0.0150316, 0.0249966", \
                        "0.0173189, 0.0167054, 0.0162515, 0.0164269, 0.0170886, 0.0186635, 0.0271120");
                }
                ocv_sigma_cell_fall ("del_13_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0007383, 0.0008369, 0.0010322, 0.0012392, 0.0014464, 0.0018874, 0.0023286, 0.0032830, 0.0042375, 0.0063059, 0.0083743", \
                        "0.0008641, 0.0009803, 0.0011953, 0.0014088, 0.0016223, 0.0020680, 0.0025138, 0.0034708, 0.0044280, 0.0064951, 0.0085623", \
                        "0.0017686, 0.0017840, 0.0018127, 0.0019222, 0.0020318, 0.0024845, 0.0029372, 0.0038953, 0.0048535, 0.0069179, 0.0089823", \
                        "0.0028363, 0.0028534, 0.0028994, 0.0029646, 0.0030299, 0.0032900, 0.0035502, 0.0044450, 0.0053399, 0.0074198, 0.0094998", \
                        "0.0039041, 0.0039230, 0.0039862, 0.0040071, 0.0040280, 0.0040956, 0.0041632, 0.0049948, 0.0058264, 0.0079218, 0.0100172", \
                        "0.0062699, 0.0063151, 0.0063908, 0.0064385, 0.0064863, 0.0065666, 0.0066469, 0.0071504, 0.0076539, 0.0093908, 0.0111277", \
                        "0.0086358, 0.0087072, 0.0087954, 0.0088699, 0.0089446, 0.0090376, 0.0091307, 0.0093060, 0.0094814, 0.0108598, 0.0122382", \
                        "0.0138151, 0.0139410, 0.0141237, 0.0142592, 0.0143948, 0.0145641, 0.0147334, 0.0149417, 0.0151500, 0.0160196, 0.0168892", \
                        "0.0189951, 0.0191753, 0.0194524, 0.0196487, 0.0198453, 0.0200906, 0.0203363, 0.0205774, 0.0208186, 0.0211794, 0.0215403", \
                        "0.0246472, 0.0249147, 0.0252759, 0.0255818, 0.0258882, 0.0262382, 0.0265886, 0.0269383, 0.0272882, 0.0277175, 0.0281468", \
                        "0.0303004, 0.0306550, 0.0311001, 0.0315155, 0.0319316, 0.0323860, 0.0328411, 0.0332993, 0.0337579, 0.0342556, 0.0347533", \
                        "0.0357068, 0.0361378, 0.0367679, 0.0372662, 0.0377656, 0.0383469, 0.0389292, 0.0395348, 0.0401410, 0.0407596, 0.0413784", \
                        "0.0411145, 0.0416215, 0.0424364, 0.0430175, 0.0436001, 0.0443082, 0.0450176, 0.0457704, 0.0465241, 0.0472637, 0.0480035");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0006874, 0.0010017, 0.0013013, 0.0025359, 0.0056758, 0.0114883, 0.0244691", \
                        "0.0005751, 0.0008928, 0.0014762, 0.0025083, 0.0058271, 0.0110741, 0.0242208", \
                        "0.0007635, 0.0008324, 0.0014441, 0.0026407, 0.0054332, 0.0116830, 0.0251098", \
                        "0.0005602, 0.0006426, 0.0013361, 0.0026812, 0.0055936, 0.0107202, 0.0245656", \
                        "0.0005552, 0.0006218, 0.0010275, 0.0023521, 0.0055999, 0.0119788, 0.0245706", \
                        "0.0007870, 0.0005552, 0.0008130, 0.0016838, 0.0043130, 0.0119083, 0.0248346", \
                        "0.0022449, 0.0022051, 0.0019294, 0.0015264, 0.0027064, 0.0094274, 0.0242174", \
                        "0.0052658, 0.0054184, 0.0047827, 0.0042158, 0.0024262, 0.0093160, 0.0232565");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004570, 0.0005757, 0.0008217, 0.0013159, 0.0019135, 0.0025114, 0.0049654, 0.0077440, 0.0105226", \
                        "0.0002765, 0.0004353, 0.0007570, 0.0013662, 0.0019012, 0.0024368, 0.0050335, 0.0078443, 0.0106557", \
                        "0.0000775, 0.0001047, 0.0002306, 0.0008579, 0.0015843, 0.0023107, 0.0050267, 0.0077616, 0.0104978", \
                        "0.0001105, 0.0001265, 0.0001910, 0.0005040, 0.0011065, 0.0017103, 0.0046901, 0.0075958, 0.0105024", \
                        "0.0001438, 0.0001485, 0.0001618, 0.0001658, 0.0006294, 0.0011123, 0.0043539, 0.0074305, 0.0105082", \
                        "0.0002174, 0.0002405, 0.0002445, 0.0002858, 0.0005365, 0.0008010, 0.0029515, 0.0061792, 0.0094076", \
                        "0.0002933, 0.0003355, 0.0003274, 0.0004175, 0.0004555, 0.0005016, 0.0015504, 0.0049286, 0.0083080", \
                        "0.0005602, 0.0005909, 0.0005565, 0.0006353, 0.0006431, 0.0006535, 0.0012143, 0.0031894, 0.0051655", \
                        "0.0008365, 0.0008473, 0.0007922, 0.0008657, 0.0008353, 0.0008073, 0.0008811, 0.0014634, 0.0020467", \
                        "0.0015256, 0.0014484, 0.0015517, 0.0014143, 0.0015339, 0.0016956, 0.0020647, 0.0018495, 0.0019142", \
                        "0.0019962, 0.0020951, 0.0022070, 0.0022485, 0.0022375, 0.0022384, 0.0026075, 0.0022628, 0.0019574");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_10_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0496443, 0.0647401, 0.0962872, 0.1621220, 0.2322980, 0.3018910, 0.6026340, 1.2536700", \
                        "0.0521386, 0.0668215, 0.0982035, 0.1644920, 0.2351400, 0.3051770, 0.6065730, 1.2581800", \
                        "0.0627799, 0.0767606, 0.1074310, 0.1732720, 0.2439730, 0.3142240, 0.6165630, 1.2689700", \
                        "0.0912437, 0.1050220, 0.1339320, 0.1987750, 0.2689480, 0.3389530, 0.6413790, 1.2944200", \
                        "0.1171820, 0.1349160, 0.1671810, 0.2303710, 0.3000410, 0.3697010, 0.6716440, 1.3248600", \
                        "0.1389210, 0.1596700, 0.1973150, 0.2628610, 0.3320350, 0.4013790, 0.7026770, 1.3555200", \
                        "0.1808620, 0.2072200, 0.2550070, 0.3360520, 0.4073390, 0.4761000, 0.7757580, 1.4276800", \
                        "0.2169320, 0.2476010, 0.3035040, 0.3981550, 0.4804290, 0.5515880, 0.8498740, 1.5008300", \
                        "0.2905060, 0.3281660, 0.3976180, 0.5174230, 0.6216110, 0.7108500, 1.0239600, 1.6715600", \
                        "0.3571610, 0.4000490, 0.4793550, 0.6177200, 0.7399080, 0.8439170, 1.1985500, 1.8442600");
                }
                cell_fall ("del_14_13") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0124762, 0.0145636, 0.0167488, 0.0188859, 0.0211675, 0.0234360, 0.0279255, 0.0376012, 0.0472616, 0.0681414, 0.0889924, 0.1343390, 0.1795900", \
                        "0.0170247, 0.0194119, 0.0216138, 0.0237701, 0.0260841, 0.0283583, 0.0328940, 0.0426353, 0.0522740, 0.0732213, 0.0940768, 0.1394670, 0.1845650", \
                        "0.0231016, 0.0269310, 0.0304661, 0.0335943, 0.0366113, 0.0393690, 0.0443607, 0.0540763, 0.0637660, 0.0846895, 0.1056140, 0.1509860, 0.1962280", \
                        "0.0269064, 0.0320327, 0.0367154, 0.0408843, 0.0448837, 0.0485617, 0.0551376, 0.0669676, 0.0770586, 0.0979465, 0.1187630, 0.1639850, 0.2093900", \
                        "0.0291313, 0.0353082, 0.0410015, 0.0460638, 0.0509286, 0.0553016, 0.0631834, 0.0775256, 0.0894150, 0.1112330, 0.1320120, 0.1773290, 0.2225980", \
                        "0.0311527, 0.0393948, 0.0470329, 0.0536763, 0.0601572, 0.0660885, 0.0765497, 0.0955096, 0.1111790, 0.1394600, 0.1627270, 0.2078680, 0.2531170", \
                        "0.0308082, 0.0407533, 0.0499993, 0.0580539, 0.0658591, 0.0729943, 0.0857061, 0.1086650, 0.1276060, 0.1611950, 0.1890090, 0.2388740, 0.2837750", \
                        "0.0286792, 0.0403432, 0.0511541, 0.0606964, 0.0699198, 0.0782276, 0.0931378, 0.1199390, 0.1422230, 0.1815570, 0.2140290, 0.2715940, 0.3194730", \
                        "0.0253335, 0.0385419, 0.0507731, 0.0615216, 0.0720363, 0.0815484, 0.0983688, 0.1288180, 0.1538820, 0.1986380, 0.2350960, 0.3000380, 0.3531070", \
                        "0.0161480, 0.0321929, 0.0469275, 0.0599810, 0.0724741, 0.0840088, 0.1044210, 0.1410740, 0.1715640, 0.2254570, 0.2693120, 0.3468330, 0.4110410", \
                        "0.0027475, 0.0216048, 0.0390418, 0.0542611, 0.0690674, 0.0825301, 0.1065840, 0.1495340, 0.1851880, 0.2484710, 0.2996160, 0.3906000, 0.4650140", \
                        "-0.0125440, 0.0088406, 0.0285962, 0.0459148, 0.0627202, 0.0778792, 0.1050170, 0.1537450, 0.1943680, 0.2655890, 0.3243520, 0.4264670, 0.5104790", \
                        "-0.0291988, -0.0055448, 0.0162545, 0.0354773, 0.0540602, 0.0709523, 0.1012210, 0.1552740, 0.1999040, 0.2792740, 0.3441040, 0.4571110, 0.5493790", \
                        "-0.0470014, -0.0211854, 0.0028064, 0.0236444, 0.0438936, 0.0624679, 0.0951379, 0.1543470, 0.2029080, 0.2891950, 0.3596080, 0.4837260, 0.5842340");
                }
                rise_transition ("del_11_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0619675, 0.0809443, 0.1214810, 0.2079340, 0.3945650, 0.7993210, 1.6777200", \
                        "0.0611977, 0.0804939, 0.1213060, 0.2079360, 0.3947560, 0.7994170, 1.6774500", \
                        "0.0595034, 0.0790957, 0.1207720, 0.2078940, 0.3946930, 0.7991530, 1.6781000", \
                        "0.0623977, 0.0798237, 0.1194480, 0.2077550, 0.3945610, 0.7997340, 1.6771700", \
                        "0.0675817, 0.0836177, 0.1206680, 0.2072260, 0.3947670, 0.7995070, 1.6772000", \
                        "0.0818524, 0.0971864, 0.1298530, 0.2085550, 0.3946710, 0.7995650, 1.6777400", \
                        "0.0904203, 0.1102240, 0.1431640, 0.2159070, 0.3939650, 0.7997510, 1.6773600", \
                        "0.1113880, 0.1332100, 0.1741570, 0.2443240, 0.4047250, 0.7994800, 1.6782800", \
                        "0.1300700, 0.1548010, 0.1996510, 0.2793950, 0.4274280, 0.8010240, 1.6776000", \
                        "0.1661100, 0.1963960, 0.2514580, 0.3453660, 0.5025250, 0.8360550, 1.6775100", \
                        "0.1965660, 0.2311820, 0.2945360, 0.4025870, 0.5793570, 0.8953620, 1.6897100");
                }
                fall_transition ("del_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0066426, 0.0091192, 0.0144835, 0.0261477, 0.0388163, 0.0514354, 0.0788725, 0.1063440, 0.1658760, 0.2254540", \
                        "0.0081997, 0.0101095, 0.0148122, 0.0261565, 0.0388031, 0.0514686, 0.0788647, 0.1063800, 0.1658900, 0.2256330", \
                        "0.0134415, 0.0158926, 0.0203804, 0.0291388, 0.0401170, 0.0519304, 0.0789285, 0.1063570, 0.1660080, 0.2254440", \
                        "0.0185106, 0.0216001, 0.0271628, 0.0367083, 0.0457444, 0.0559836, 0.0804192, 0.1065990, 0.1658880, 0.2255330", \
                        "0.0230533, 0.0267264, 0.0332480, 0.0441577, 0.0538133, 0.0626349, 0.0848049, 0.1091540, 0.1660300, 0.2254640", \
                        "0.0325280, 0.0372748, 0.0456122, 0.0594557, 0.0713963, 0.0814636, 0.1008450, 0.1214590, 0.1722140, 0.2274170", \
                        "0.0409971, 0.0467611, 0.0566824, 0.0728839, 0.0868509, 0.0987240, 0.1202970, 0.1391690, 0.1841740, 0.2351750", \
                        "0.0586045, 0.0661875, 0.0792141, 0.1002130, 0.1177100, 0.1327950, 0.1602590, 0.1831820, 0.2255000, 0.2677520", \
                        "0.0744384, 0.0836312, 0.0992916, 0.1243010, 0.1452210, 0.1626770, 0.1946900, 0.2219190, 0.2700760, 0.3115920", \
                        "0.1073710, 0.1196320, 0.1403050, 0.1732980, 0.2004470, 0.2231160, 0.2644600, 0.2982850, 0.3604770, 0.4116160", \
                        "0.1376030, 0.1523460, 0.1775950, 0.2171700, 0.2496250, 0.2768350, 0.3255340, 0.3658310, 0.4380540, 0.4986030");
                }
                ocv_sigma_cell_rise ("del_10_8") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0009711, 0.0011649, 0.0016567, 0.0027443, 0.0039258, 0.0051086, 0.0100661, 0.0208400", \
                        "0.0009756, 0.0012122, 0.0016834, 0.0027437, 0.0038857, 0.0050321, 0.0100945, 0.0208607", \
                        "0.0010313, 0.0012652, 0.0017810, 0.0028636, 0.0039988, 0.0051419, 0.0102073, 0.0208856", \
                        "0.0014610, 0.0014301, 0.0020259, 0.0031242, 0.0042627, 0.0054092, 0.0104974, 0.0213406", \
                        "0.0022670, 0.0022829, 0.0023587, 0.0034815, 0.0046125, 0.0057981, 0.0107207, 0.0216051", \
                        "0.0030948, 0.0031543, 0.0032401, 0.0038117, 0.0049823, 0.0061764, 0.0110455, 0.0217939", \
                        "0.0051562, 0.0050437, 0.0051621, 0.0053852, 0.0062423, 0.0068998, 0.0118951, 0.0228135", \
                        "0.0073723, 0.0070560, 0.0070709, 0.0073533, 0.0075680, 0.0078246, 0.0127733, 0.0234245", \
                        "0.0136210, 0.0127869, 0.0120277, 0.0117531, 0.0118717, 0.0120365, 0.0146791, 0.0254178", \
                        "0.0206232, 0.0192472, 0.0175651, 0.0163015, 0.0163267, 0.0165069, 0.0174720, 0.0274604");
                }
                ocv_sigma_cell_fall ("del_14_13") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004982, 0.0006055, 0.0007070, 0.0008085, 0.0009103, 0.0010142, 0.0012221, 0.0016615, 0.0021009, 0.0030683, 0.0040357, 0.0060877, 0.0081399", \
                        "0.0007707, 0.0007601, 0.0008686, 0.0009771, 0.0010873, 0.0011882, 0.0013900, 0.0018563, 0.0023228, 0.0032688, 0.0042150, 0.0063462, 0.0084777", \
                        "0.0016640, 0.0017124, 0.0017281, 0.0017439, 0.0017882, 0.0017915, 0.0017982, 0.0022353, 0.0026724, 0.0036357, 0.0045991, 0.0066781, 0.0087571", \
                        "0.0026804, 0.0027412, 0.0027721, 0.0028031, 0.0028397, 0.0028571, 0.0028920, 0.0031664, 0.0034408, 0.0042905, 0.0051401, 0.0072007, 0.0092613", \
                        "0.0036970, 0.0037700, 0.0038163, 0.0038625, 0.0038913, 0.0039227, 0.0039858, 0.0040975, 0.0042093, 0.0049452, 0.0056811, 0.0077233, 0.0097655", \
                        "0.0059770, 0.0061141, 0.0061321, 0.0062367, 0.0062806, 0.0063189, 0.0063996, 0.0064918, 0.0066402, 0.0070756, 0.0069043, 0.0092296, 0.0108904", \
                        "0.0081773, 0.0083625, 0.0084479, 0.0085335, 0.0086701, 0.0087151, 0.0088053, 0.0088864, 0.0089685, 0.0092062, 0.0094460, 0.0107360, 0.0120261", \
                        "0.0106145, 0.0108582, 0.0109801, 0.0111022, 0.0113129, 0.0113797, 0.0115133, 0.0116318, 0.0117510, 0.0120380, 0.0123260, 0.0133346, 0.0143432", \
                        "0.0131453, 0.0134867, 0.0135126, 0.0137968, 0.0139559, 0.0140443, 0.0142200, 0.0143774, 0.0147554, 0.0148698, 0.0151000, 0.0159333, 0.0158073", \
                        "0.0179285, 0.0183464, 0.0185781, 0.0188100, 0.0192420, 0.0193738, 0.0196376, 0.0198686, 0.0201006, 0.0205336, 0.0209669, 0.0211308, 0.0212946", \
                        "0.0232801, 0.0238639, 0.0241703, 0.0244772, 0.0248452, 0.0250645, 0.0255037, 0.0259233, 0.0263436, 0.0268033, 0.0272630, 0.0276741, 0.0280853", \
                        "0.0286324, 0.0293820, 0.0297629, 0.0301447, 0.0304494, 0.0307562, 0.0313705, 0.0319787, 0.0325877, 0.0330733, 0.0335592, 0.0342177, 0.0348766", \
                        "0.0338327, 0.0347130, 0.0351957, 0.0356796, 0.0361190, 0.0364743, 0.0371855, 0.0379351, 0.0386868, 0.0393697, 0.0400545, 0.0405271, 0.0410002", \
                        "0.0390336, 0.0400450, 0.0406293, 0.0412152, 0.0417888, 0.0421927, 0.0430010, 0.0438918, 0.0447862, 0.0456664, 0.0465510, 0.0468378, 0.0471250");
                }
                ocv_sigma_rise_transition ("del_11_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0006940, 0.0009472, 0.0013615, 0.0026781, 0.0055347, 0.0112175, 0.0244980", \
                        "0.0006803, 0.0009480, 0.0014357, 0.0026675, 0.0050865, 0.0117961, 0.0255796", \
                        "0.0006790, 0.0008719, 0.0015334, 0.0026477, 0.0051920, 0.0118110, 0.0242073", \
                        "0.0005808, 0.0007813, 0.0014346, 0.0026242, 0.0053326, 0.0116617, 0.0247400", \
                        "0.0005634, 0.0007366, 0.0013389, 0.0026071, 0.0054743, 0.0115148, 0.0252734", \
                        "0.0006948, 0.0006104, 0.0009267, 0.0022685, 0.0055492, 0.0113333, 0.0242025", \
                        "0.0007086, 0.0007655, 0.0009216, 0.0022706, 0.0056527, 0.0113784, 0.0248516", \
                        "0.0018048, 0.0015978, 0.0013359, 0.0017911, 0.0040918, 0.0113356, 0.0233156", \
                        "0.0031253, 0.0025623, 0.0025134, 0.0019028, 0.0034845, 0.0112324, 0.0245901", \
                        "0.0053816, 0.0055296, 0.0053186, 0.0042721, 0.0038676, 0.0086241, 0.0249742", \
                        "0.0068160, 0.0078510, 0.0084533, 0.0071414, 0.0056380, 0.0076956, 0.0223913");
                }
                ocv_sigma_fall_transition ("del_11_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0002788, 0.0004003, 0.0006551, 0.0011926, 0.0017819, 0.0023712, 0.0036532, 0.0049355, 0.0077041, 0.0104731", \
                        "0.0000370, 0.0001727, 0.0005302, 0.0011874, 0.0017628, 0.0023382, 0.0035903, 0.0048425, 0.0075495, 0.0102566", \
                        "0.0000470, 0.0000377, 0.0000391, 0.0006750, 0.0013972, 0.0021199, 0.0034995, 0.0048792, 0.0076970, 0.0105150", \
                        "0.0001190, 0.0000733, 0.0000853, 0.0004742, 0.0010144, 0.0015548, 0.0029861, 0.0044182, 0.0074573, 0.0104966", \
                        "0.0001910, 0.0001094, 0.0001410, 0.0002779, 0.0006355, 0.0009938, 0.0024734, 0.0039576, 0.0072182, 0.0104793", \
                        "0.0003163, 0.0003024, 0.0002646, 0.0002107, 0.0005222, 0.0004807, 0.0016465, 0.0027411, 0.0060267, 0.0097722", \
                        "0.0004911, 0.0004144, 0.0004099, 0.0004321, 0.0004290, 0.0004527, 0.0008259, 0.0012401, 0.0048353, 0.0084321", \
                        "0.0007202, 0.0007284, 0.0007205, 0.0006067, 0.0006961, 0.0006151, 0.0009323, 0.0006424, 0.0031425, 0.0046610", \
                        "0.0010003, 0.0010260, 0.0010409, 0.0008289, 0.0009898, 0.0011637, 0.0010536, 0.0009671, 0.0014510, 0.0019367", \
                        "0.0014953, 0.0016001, 0.0018275, 0.0015815, 0.0016232, 0.0017054, 0.0014773, 0.0019620, 0.0017601, 0.0022979", \
                        "0.0018306, 0.0020678, 0.0021551, 0.0022769, 0.0022651, 0.0022760, 0.0019152, 0.0016173, 0.0020722, 0.0025311");
                }
            }
        }
    }
}
