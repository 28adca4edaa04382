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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0144513, 0.0169525, 0.0220670, 0.0273271, 0.0323907, 0.0429898, 0.0532661, 0.0750124, 0.0963869, 0.1422430, 0.1878020", \
                        "0.0200531, 0.0223112, 0.0271610, 0.0322879, 0.0372739, 0.0477982, 0.0580412, 0.0797669, 0.1011300, 0.1469880, 0.1925480", \
                        "0.0303311, 0.0334434, 0.0391459, 0.0443631, 0.0490778, 0.0593049, 0.0694155, 0.0910551, 0.1124040, 0.1582460, 0.2038060", \
                        "0.0383165, 0.0422837, 0.0495320, 0.0561876, 0.0620465, 0.0729922, 0.0828882, 0.1043170, 0.1255810, 0.1713610, 0.2169100", \
                        "0.0442836, 0.0489185, 0.0574877, 0.0653571, 0.0722822, 0.0852159, 0.0963472, 0.1177450, 0.1388860, 0.1845720, 0.2300530", \
                        "0.0538350, 0.0597906, 0.0708340, 0.0810082, 0.0899880, 0.1067910, 0.1212040, 0.1475890, 0.1698770, 0.2152960, 0.2607110", \
                        "0.0599848, 0.0670034, 0.0801250, 0.0922416, 0.1029640, 0.1229890, 0.1401870, 0.1716080, 0.1981380, 0.2463070, 0.2914720", \
                        "0.0671756, 0.0762691, 0.0933078, 0.1091470, 0.1231720, 0.1494430, 0.1720160, 0.2132000, 0.2477920, 0.3101010, 0.3621010", \
                        "0.0687814, 0.0795981, 0.0999461, 0.1188220, 0.1356690, 0.1671970, 0.1942800, 0.2436750, 0.2850490, 0.3595980, 0.4214210", \
                        "0.0665237, 0.0790486, 0.1026930, 0.1247750, 0.1443690, 0.1812000, 0.2128350, 0.2705350, 0.3189720, 0.4057280, 0.4776820", \
                        "0.0613598, 0.0754092, 0.1019450, 0.1268020, 0.1489340, 0.1905250, 0.2262740, 0.2914890, 0.3461840, 0.4439550, 0.5250880", \
                        "0.0450671, 0.0618399, 0.0935846, 0.1233880, 0.1499010, 0.1999170, 0.2428480, 0.3213530, 0.3871310, 0.5048580, 0.6021760");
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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0113022, 0.0143655, 0.0205764, 0.0330485, 0.0587922, 0.0861990, 0.1135450, 0.1729890, 0.2324250", \
                        "0.0119691, 0.0145496, 0.0202144, 0.0326705, 0.0586308, 0.0861163, 0.1135350, 0.1730050, 0.2324310", \
                        "0.0178660, 0.0201251, 0.0243028, 0.0343386, 0.0584432, 0.0859495, 0.1134880, 0.1729780, 0.2324980", \
                        "0.0236586, 0.0265148, 0.0316745, 0.0405598, 0.0614819, 0.0867797, 0.1134170, 0.1729000, 0.2322940", \
                        "0.0287212, 0.0320380, 0.0380534, 0.0483791, 0.0671729, 0.0902388, 0.1152470, 0.1727370, 0.2324630", \
                        "0.0387686, 0.0430511, 0.0507775, 0.0638621, 0.0851932, 0.1046630, 0.1262050, 0.1780050, 0.2337310", \
                        "0.0475419, 0.0527184, 0.0619212, 0.0773607, 0.1022990, 0.1236900, 0.1427190, 0.1892980, 0.2407020", \
                        "0.0653445, 0.0721207, 0.0843232, 0.1045160, 0.1363920, 0.1634730, 0.1859880, 0.2281190, 0.2717640", \
                        "0.0811002, 0.0893828, 0.1040280, 0.1282030, 0.1662860, 0.1980370, 0.2245430, 0.2732920, 0.3143160", \
                        "0.1129910, 0.1242080, 0.1439330, 0.1761790, 0.2260160, 0.2666380, 0.3011920, 0.3624520, 0.4141240", \
                        "0.1414400, 0.1551010, 0.1792090, 0.2182220, 0.2785140, 0.3273430, 0.3677270, 0.4405460, 0.5004560");
                }
                ocv_sigma_cell_rise ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0011385, 0.0013459, 0.0018310, 0.0029399, 0.0052792, 0.0101869, 0.0210403", \
                        "0.0011318, 0.0013834, 0.0018556, 0.0029127, 0.0052576, 0.0102029, 0.0210113", \
                        "0.0012504, 0.0014708, 0.0019634, 0.0030105, 0.0052826, 0.0102645, 0.0211360", \
                        "0.0017416, 0.0019085, 0.0023169, 0.0032842, 0.0055201, 0.0104076, 0.0212081", \
                        "0.0034749, 0.0035293, 0.0037013, 0.0043026, 0.0063130, 0.0110016, 0.0217591", \
                        "0.0077006, 0.0077170, 0.0077563, 0.0079433, 0.0087780, 0.0128203, 0.0228880", \
                        "0.0163194, 0.0164196, 0.0166033, 0.0170255, 0.0175219, 0.0192722, 0.0271051");
                }
                ocv_sigma_cell_fall ("del_12_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0007449, 0.0008782, 0.0011206, 0.0013597, 0.0015861, 0.0020559, 0.0025111, 0.0034768, 0.0044392, 0.0065118, 0.0085856", \
                        "0.0008410, 0.0009867, 0.0012553, 0.0015186, 0.0017390, 0.0022211, 0.0026914, 0.0036566, 0.0046161, 0.0066948, 0.0087616", \
                        "0.0018201, 0.0018127, 0.0018319, 0.0018477, 0.0020964, 0.0026088, 0.0030988, 0.0040761, 0.0050460, 0.0071287, 0.0091966", \
                        "0.0029106, 0.0029146, 0.0029359, 0.0029701, 0.0029810, 0.0030509, 0.0035242, 0.0045382, 0.0055210, 0.0076337, 0.0097036", \
                        "0.0039814, 0.0039818, 0.0040407, 0.0040662, 0.0041054, 0.0041258, 0.0041625, 0.0050070, 0.0060199, 0.0080697, 0.0101855", \
                        "0.0064335, 0.0064491, 0.0065044, 0.0065398, 0.0065837, 0.0066746, 0.0067512, 0.0068789, 0.0070667, 0.0091616, 0.0112325", \
                        "0.0088336, 0.0088797, 0.0089420, 0.0090027, 0.0090487, 0.0091169, 0.0092117, 0.0092847, 0.0094018, 0.0102665, 0.0124784", \
                        "0.0142585, 0.0143292, 0.0144631, 0.0145462, 0.0146323, 0.0147873, 0.0148777, 0.0151344, 0.0152450, 0.0155923, 0.0158454", \
                        "0.0194998, 0.0195906, 0.0197911, 0.0199730, 0.0200715, 0.0203496, 0.0204809, 0.0207393, 0.0209709, 0.0213865, 0.0217124", \
                        "0.0253423, 0.0255078, 0.0258123, 0.0260893, 0.0262588, 0.0265767, 0.0268466, 0.0271776, 0.0275181, 0.0279111, 0.0284404", \
                        "0.0310936, 0.0312778, 0.0317316, 0.0320549, 0.0323553, 0.0327935, 0.0330348, 0.0335731, 0.0339215, 0.0344798, 0.0348265", \
                        "0.0422448, 0.0425157, 0.0430629, 0.0436936, 0.0441237, 0.0448389, 0.0454528, 0.0460940, 0.0467166, 0.0475323, 0.0480389");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0006702, 0.0009074, 0.0015284, 0.0027081, 0.0055279, 0.0112960, 0.0251018", \
                        "0.0007610, 0.0009667, 0.0017054, 0.0026765, 0.0055884, 0.0122309, 0.0251104", \
                        "0.0007360, 0.0009281, 0.0014435, 0.0026780, 0.0051378, 0.0112715, 0.0233478", \
                        "0.0005824, 0.0008698, 0.0014516, 0.0026561, 0.0054032, 0.0122358, 0.0252663", \
                        "0.0004554, 0.0006359, 0.0010824, 0.0022956, 0.0050788, 0.0119143, 0.0246094", \
                        "0.0009173, 0.0006743, 0.0009661, 0.0021103, 0.0047946, 0.0113421, 0.0256830", \
                        "0.0016955, 0.0013839, 0.0016213, 0.0017480, 0.0042926, 0.0100087, 0.0232371");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006678, 0.0007910, 0.0010398, 0.0015545, 0.0026920, 0.0039674, 0.0051824, 0.0078702, 0.0107163", \
                        "0.0003581, 0.0005558, 0.0009463, 0.0015793, 0.0026705, 0.0039366, 0.0051421, 0.0078244, 0.0106097", \
                        "0.0001021, 0.0000971, 0.0003030, 0.0010753, 0.0025309, 0.0039225, 0.0051962, 0.0079396, 0.0106220", \
                        "0.0001015, 0.0001111, 0.0001199, 0.0004234, 0.0019446, 0.0034949, 0.0050256, 0.0078868, 0.0108020", \
                        "0.0001300, 0.0001359, 0.0001505, 0.0001879, 0.0013000, 0.0029576, 0.0044810, 0.0080078, 0.0105928", \
                        "0.0001979, 0.0001988, 0.0002080, 0.0002424, 0.0003679, 0.0014502, 0.0030153, 0.0068534, 0.0101483", \
                        "0.0002479, 0.0002480, 0.0002464, 0.0003141, 0.0004847, 0.0005775, 0.0018226, 0.0052373, 0.0087693", \
                        "0.0003775, 0.0004195, 0.0004480, 0.0004372, 0.0006938, 0.0007855, 0.0008730, 0.0021204, 0.0049809", \
                        "0.0006503, 0.0006554, 0.0007007, 0.0005871, 0.0006548, 0.0011986, 0.0008783, 0.0014724, 0.0021676", \
                        "0.0010998, 0.0011312, 0.0011519, 0.0012186, 0.0013866, 0.0014889, 0.0013180, 0.0019386, 0.0019630", \
                        "0.0015057, 0.0018078, 0.0016852, 0.0017132, 0.0019902, 0.0020917, 0.0025943, 0.0020951, 0.0020060");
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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0155694, 0.0178244, 0.0224276, 0.0271956, 0.0318453, 0.0417531, 0.0515348, 0.0725875, 0.0935460, 0.1388960, 0.1841760", \
                        "0.0206057, 0.0227758, 0.0273207, 0.0320828, 0.0367422, 0.0466619, 0.0564514, 0.0775185, 0.0984785, 0.1438340, 0.1891140", \
                        "0.0298049, 0.0328518, 0.0384473, 0.0435732, 0.0481794, 0.0580547, 0.0678382, 0.0889073, 0.1098730, 0.1552370, 0.2005210", \
                        "0.0364131, 0.0404002, 0.0477271, 0.0544329, 0.0603280, 0.0713453, 0.0811019, 0.1021290, 0.1230580, 0.1683970, 0.2136710", \
                        "0.0410449, 0.0458169, 0.0545939, 0.0626429, 0.0697072, 0.0828612, 0.0941285, 0.1154130, 0.1363400, 0.1816310, 0.2268690", \
                        "0.0478088, 0.0540632, 0.0656874, 0.0762965, 0.0856094, 0.1029220, 0.1176610, 0.1445450, 0.1671560, 0.2122750, 0.2574180", \
                        "0.0514881, 0.0590034, 0.0729627, 0.0857495, 0.0969505, 0.1177570, 0.1354790, 0.1675870, 0.1945460, 0.2432120, 0.2882180", \
                        "0.0538330, 0.0637365, 0.0821506, 0.0990832, 0.1139240, 0.1415190, 0.1649050, 0.2073260, 0.2426710, 0.3059650, 0.3584380", \
                        "0.0512573, 0.0631640, 0.0853467, 0.1057380, 0.1236490, 0.1568950, 0.1850980, 0.2361190, 0.2786000, 0.3543440, 0.4169400", \
                        "0.0446655, 0.0586167, 0.0845757, 0.1084700, 0.1294040, 0.1684280, 0.2014430, 0.2612580, 0.3108670, 0.3992320, 0.4720960", \
                        "0.0354790, 0.0511998, 0.0806028, 0.1076180, 0.1313420, 0.1754560, 0.2129480, 0.2805570, 0.3367650, 0.4365900, 0.5186300", \
                        "0.0243817, 0.0418094, 0.0743163, 0.1042890, 0.1305840, 0.1794470, 0.2208280, 0.2957800, 0.3578380, 0.4682210, 0.5588410", \
                        "0.0119556, 0.0308690, 0.0662731, 0.0988393, 0.1274940, 0.1807570, 0.2259860, 0.3074630, 0.3752440, 0.4954400, 0.5940150");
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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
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
                    values("0.0010790, 0.0013002, 0.0018256, 0.0028794, 0.0052016, 0.0101929, 0.0208641", \
                        "0.0010663, 0.0012903, 0.0017936, 0.0029131, 0.0052074, 0.0101584, 0.0209979", \
                        "0.0011499, 0.0013809, 0.0018946, 0.0029586, 0.0052656, 0.0102661, 0.0210276", \
                        "0.0015817, 0.0017390, 0.0021678, 0.0031818, 0.0054556, 0.0104328, 0.0212293", \
                        "0.0035082, 0.0035313, 0.0036536, 0.0040892, 0.0061411, 0.0109465, 0.0217039", \
                        "0.0074437, 0.0075270, 0.0076326, 0.0078259, 0.0084037, 0.0127177, 0.0228880", \
                        "0.0116294, 0.0116442, 0.0118388, 0.0122220, 0.0128639, 0.0150811, 0.0248361", \
                        "0.0173390, 0.0166636, 0.0162492, 0.0164265, 0.0171417, 0.0187211, 0.0269045");
                }
                ocv_sigma_cell_fall ("del_13_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0007363, 0.0008347, 0.0010289, 0.0012372, 0.0014479, 0.0018870, 0.0023270, 0.0032829, 0.0042375, 0.0063064, 0.0083763", \
                        "0.0008631, 0.0009842, 0.0011911, 0.0014151, 0.0016225, 0.0020600, 0.0025142, 0.0034653, 0.0044237, 0.0064934, 0.0085613", \
                        "0.0017734, 0.0017961, 0.0018037, 0.0018084, 0.0020319, 0.0024722, 0.0029414, 0.0038967, 0.0048445, 0.0069334, 0.0089793", \
                        "0.0028376, 0.0028608, 0.0028869, 0.0029285, 0.0029700, 0.0030000, 0.0033691, 0.0043805, 0.0053624, 0.0074273, 0.0095112", \
                        "0.0039036, 0.0039315, 0.0039698, 0.0040270, 0.0040316, 0.0041186, 0.0041677, 0.0048175, 0.0058314, 0.0079553, 0.0100242", \
                        "0.0062856, 0.0063192, 0.0064208, 0.0064654, 0.0065320, 0.0065748, 0.0067166, 0.0067714, 0.0068844, 0.0089783, 0.0112052", \
                        "0.0086376, 0.0087088, 0.0087979, 0.0089062, 0.0089444, 0.0090398, 0.0091811, 0.0093654, 0.0093853, 0.0101162, 0.0122452", \
                        "0.0138873, 0.0140110, 0.0141910, 0.0143687, 0.0144189, 0.0146941, 0.0147969, 0.0150546, 0.0152344, 0.0154963, 0.0157862", \
                        "0.0189742, 0.0191614, 0.0194489, 0.0196782, 0.0198380, 0.0201397, 0.0203923, 0.0207027, 0.0208979, 0.0212533, 0.0216352", \
                        "0.0246821, 0.0249075, 0.0253249, 0.0256592, 0.0259214, 0.0264073, 0.0266079, 0.0270940, 0.0273547, 0.0278086, 0.0281601", \
                        "0.0302646, 0.0305736, 0.0311659, 0.0315732, 0.0319175, 0.0325067, 0.0328493, 0.0334116, 0.0337378, 0.0343914, 0.0346783", \
                        "0.0358467, 0.0362175, 0.0368510, 0.0374272, 0.0377947, 0.0384770, 0.0390177, 0.0397086, 0.0401382, 0.0408216, 0.0410693", \
                        "0.0411143, 0.0416215, 0.0424262, 0.0431320, 0.0436781, 0.0444781, 0.0450684, 0.0459378, 0.0465340, 0.0473118, 0.0480853");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0008087, 0.0008979, 0.0014567, 0.0028907, 0.0053640, 0.0113434, 0.0251201", \
                        "0.0006402, 0.0008526, 0.0017219, 0.0024118, 0.0052901, 0.0111108, 0.0252272", \
                        "0.0008303, 0.0009870, 0.0013895, 0.0026588, 0.0058343, 0.0119569, 0.0258501", \
                        "0.0004633, 0.0005894, 0.0012910, 0.0026318, 0.0055454, 0.0107666, 0.0249570", \
                        "0.0005602, 0.0006053, 0.0011029, 0.0024170, 0.0057135, 0.0112538, 0.0239968", \
                        "0.0009204, 0.0007000, 0.0008868, 0.0016828, 0.0042506, 0.0116455, 0.0245757", \
                        "0.0026113, 0.0024579, 0.0018301, 0.0015945, 0.0029960, 0.0101031, 0.0238700", \
                        "0.0051167, 0.0055479, 0.0047475, 0.0034034, 0.0030263, 0.0094090, 0.0242979");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004467, 0.0005656, 0.0008074, 0.0013538, 0.0019115, 0.0024826, 0.0049684, 0.0078266, 0.0106426", \
                        "0.0002715, 0.0004161, 0.0007609, 0.0013471, 0.0019448, 0.0024551, 0.0049804, 0.0078640, 0.0106499", \
                        "0.0000773, 0.0000878, 0.0002027, 0.0008506, 0.0016599, 0.0023650, 0.0050326, 0.0076593, 0.0105842", \
                        "0.0001126, 0.0001194, 0.0001474, 0.0002490, 0.0009966, 0.0017809, 0.0049336, 0.0077552, 0.0104966", \
                        "0.0001381, 0.0001441, 0.0001636, 0.0001960, 0.0004214, 0.0010609, 0.0043758, 0.0076959, 0.0105089", \
                        "0.0002387, 0.0002416, 0.0002132, 0.0002680, 0.0004139, 0.0004118, 0.0031310, 0.0062318, 0.0098704", \
                        "0.0002684, 0.0003268, 0.0002834, 0.0004093, 0.0003653, 0.0004063, 0.0014988, 0.0048276, 0.0083047", \
                        "0.0005662, 0.0005076, 0.0005759, 0.0005691, 0.0006402, 0.0005799, 0.0008175, 0.0019456, 0.0052854", \
                        "0.0009055, 0.0007655, 0.0007439, 0.0009550, 0.0010412, 0.0008998, 0.0011065, 0.0014925, 0.0021696", \
                        "0.0015883, 0.0015055, 0.0014737, 0.0013998, 0.0019111, 0.0016890, 0.0021414, 0.0019237, 0.0021759", \
                        "0.0019959, 0.0020914, 0.0022300, 0.0022374, 0.0022769, 0.0020353, 0.0024803, 0.0018115, 0.0025390");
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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0124762, 0.0145636, 0.0167488, 0.0188859, 0.0211675, 0.0234360, 0.0279255, 0.0376012, 0.0472616, 0.0681417, 0.0889924, 0.1343390, 0.1795900", \
                        "0.0170247, 0.0194119, 0.0216138, 0.0237701, 0.0260841, 0.0283583, 0.0328940, 0.0426353, 0.0522740, 0.0732216, 0.0940768, 0.1394670, 0.1845650", \
                        "0.0231016, 0.0269310, 0.0304661, 0.0335943, 0.0366113, 0.0393690, 0.0443607, 0.0540763, 0.0637660, 0.0846898, 0.1056140, 0.1509860, 0.1962280", \
                        "0.0269063, 0.0320327, 0.0367154, 0.0408843, 0.0448837, 0.0485617, 0.0551376, 0.0669676, 0.0770585, 0.0979468, 0.1187630, 0.1639850, 0.2093900", \
                        "0.0291313, 0.0353082, 0.0410015, 0.0460638, 0.0509286, 0.0553016, 0.0631834, 0.0775256, 0.0894150, 0.1112330, 0.1320120, 0.1773290, 0.2225980", \
                        "0.0311527, 0.0393948, 0.0470329, 0.0536763, 0.0601572, 0.0660885, 0.0765497, 0.0955096, 0.1111790, 0.1394610, 0.1627270, 0.2078680, 0.2531170", \
                        "0.0308082, 0.0407533, 0.0499993, 0.0580539, 0.0658591, 0.0729943, 0.0857061, 0.1086650, 0.1276060, 0.1611950, 0.1890090, 0.2388740, 0.2837750", \
                        "0.0286792, 0.0403432, 0.0511541, 0.0606964, 0.0699198, 0.0782276, 0.0931378, 0.1199390, 0.1422230, 0.1815570, 0.2140290, 0.2715940, 0.3194730", \
                        "0.0253335, 0.0385419, 0.0507731, 0.0615216, 0.0720363, 0.0815484, 0.0983688, 0.1288180, 0.1538820, 0.1986390, 0.2350960, 0.3000380, 0.3531070", \
                        "0.0161480, 0.0321929, 0.0469275, 0.0599810, 0.0724741, 0.0840088, 0.1044210, 0.1410740, 0.1715640, 0.2254570, 0.2693120, 0.3468330, 0.4110410", \
                        "0.0027475, 0.0216048, 0.0390418, 0.0542611, 0.0690674, 0.0825301, 0.1065840, 0.1495340, 0.1851880, 0.2484720, 0.2996160, 0.3906000, 0.4650140", \
                        "-0.0125440, 0.0088406, 0.0285962, 0.0459148, 0.0627202, 0.0778792, 0.1050170, 0.1537450, 0.1943680, 0.2655900, 0.3243520, 0.4264670, 0.5104790", \
                        "-0.0291988, -0.0055448, 0.0162545, 0.0354773, 0.0540602, 0.0709523, 0.1012210, 0.1552740, 0.1999040, 0.2792760, 0.3441040, 0.4571110, 0.5493790", \
                        "-0.0470014, -0.0211854, 0.0028064, 0.0236444, 0.0438936, 0.0624679, 0.0951379, 0.1543470, 0.2029080, 0.2891960, 0.3596080, 0.4837260, 0.5842340");
                }
                rise_transition ("del_11_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0066426, 0.0091192, 0.0144835, 0.0261477, 0.0388163, 0.0514354, 0.0788729, 0.1063440, 0.1658760, 0.2254540", \
                        "0.0081997, 0.0101095, 0.0148122, 0.0261565, 0.0388031, 0.0514686, 0.0788651, 0.1063800, 0.1658900, 0.2256330", \
                        "0.0134415, 0.0158926, 0.0203804, 0.0291388, 0.0401170, 0.0519304, 0.0789289, 0.1063570, 0.1660080, 0.2254440", \
                        "0.0185106, 0.0216001, 0.0271628, 0.0367082, 0.0457444, 0.0559836, 0.0804198, 0.1065990, 0.1658880, 0.2255330", \
                        "0.0230533, 0.0267264, 0.0332480, 0.0441577, 0.0538133, 0.0626349, 0.0848052, 0.1091540, 0.1660300, 0.2254640", \
                        "0.0325280, 0.0372748, 0.0456122, 0.0594557, 0.0713963, 0.0814636, 0.1008450, 0.1214590, 0.1722140, 0.2274170", \
                        "0.0409971, 0.0467611, 0.0566824, 0.0728839, 0.0868509, 0.0987240, 0.1202970, 0.1391690, 0.1841740, 0.2351750", \
                        "0.0586045, 0.0661875, 0.0792141, 0.1002130, 0.1177100, 0.1327950, 0.1602590, 0.1831820, 0.2255000, 0.2677520", \
                        "0.0744384, 0.0836312, 0.0992916, 0.1243010, 0.1452210, 0.1626770, 0.1946900, 0.2219190, 0.2700760, 0.3115920", \
                        "0.1073710, 0.1196320, 0.1403050, 0.1732980, 0.2004470, 0.2231160, 0.2644600, 0.2982850, 0.3604770, 0.4116160", \
                        "0.1376030, 0.1523460, 0.1775950, 0.2171700, 0.2496250, 0.2768350, 0.3255350, 0.3658310, 0.4380540, 0.4986030");
                }
                ocv_sigma_cell_rise ("del_10_8") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0009192, 0.0011716, 0.0016540, 0.0027327, 0.0039022, 0.0050783, 0.0100442, 0.0208253", \
                        "0.0009470, 0.0012293, 0.0016816, 0.0027732, 0.0039255, 0.0050560, 0.0100571, 0.0208685", \
                        "0.0010026, 0.0012984, 0.0018081, 0.0028231, 0.0040453, 0.0051368, 0.0101599, 0.0210236", \
                        "0.0014506, 0.0014263, 0.0020450, 0.0031336, 0.0042837, 0.0054361, 0.0103155, 0.0213114", \
                        "0.0022769, 0.0023433, 0.0023684, 0.0034909, 0.0045827, 0.0057803, 0.0107501, 0.0215632", \
                        "0.0030724, 0.0031482, 0.0032423, 0.0038029, 0.0049525, 0.0061362, 0.0110484, 0.0219113", \
                        "0.0051928, 0.0050747, 0.0051109, 0.0053711, 0.0058263, 0.0070176, 0.0118468, 0.0227103", \
                        "0.0074083, 0.0070747, 0.0072014, 0.0073683, 0.0075184, 0.0078342, 0.0127696, 0.0234594", \
                        "0.0136762, 0.0128353, 0.0120063, 0.0118561, 0.0117144, 0.0120788, 0.0147040, 0.0253863", \
                        "0.0206397, 0.0192799, 0.0175630, 0.0165714, 0.0162611, 0.0165693, 0.0174816, 0.0274426");
                }
                ocv_sigma_cell_fall ("del_14_13") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004983, 0.0006019, 0.0007104, 0.0007982, 0.0009039, 0.0010132, 0.0012150, 0.0016786, 0.0021154, 0.0030482, 0.0039609, 0.0061733, 0.0081288", \
                        "0.0007696, 0.0007583, 0.0008772, 0.0009723, 0.0010925, 0.0011834, 0.0014031, 0.0018535, 0.0023252, 0.0032633, 0.0041564, 0.0062556, 0.0084747", \
                        "0.0016721, 0.0017039, 0.0017262, 0.0017583, 0.0017951, 0.0018203, 0.0017987, 0.0022434, 0.0027282, 0.0036989, 0.0046083, 0.0066329, 0.0087690", \
                        "0.0026824, 0.0027554, 0.0027744, 0.0028140, 0.0028406, 0.0028495, 0.0028880, 0.0030048, 0.0031856, 0.0041429, 0.0051283, 0.0071890, 0.0091911", \
                        "0.0037010, 0.0037624, 0.0037777, 0.0038383, 0.0039298, 0.0039046, 0.0039986, 0.0039791, 0.0041941, 0.0046601, 0.0055823, 0.0075761, 0.0097501", \
                        "0.0059676, 0.0060968, 0.0061785, 0.0061982, 0.0063323, 0.0063435, 0.0063618, 0.0064800, 0.0067142, 0.0066214, 0.0068902, 0.0087920, 0.0108896", \
                        "0.0081979, 0.0083203, 0.0084977, 0.0085271, 0.0086525, 0.0086490, 0.0087923, 0.0090071, 0.0089264, 0.0093424, 0.0093613, 0.0099580, 0.0120300", \
                        "0.0106809, 0.0109166, 0.0110736, 0.0112002, 0.0113325, 0.0114381, 0.0116352, 0.0117494, 0.0118461, 0.0120486, 0.0121102, 0.0127126, 0.0133610", \
                        "0.0131076, 0.0134239, 0.0137176, 0.0137989, 0.0138970, 0.0140394, 0.0142340, 0.0145227, 0.0147289, 0.0148890, 0.0151516, 0.0155275, 0.0154550", \
                        "0.0179019, 0.0182960, 0.0186469, 0.0189113, 0.0190658, 0.0192002, 0.0196097, 0.0200358, 0.0202725, 0.0204804, 0.0208826, 0.0212641, 0.0213481", \
                        "0.0233041, 0.0239141, 0.0242853, 0.0245361, 0.0249014, 0.0251739, 0.0254283, 0.0260500, 0.0264420, 0.0269769, 0.0277394, 0.0275031, 0.0276068", \
                        "0.0286572, 0.0293731, 0.0298448, 0.0301815, 0.0304704, 0.0308748, 0.0314270, 0.0321679, 0.0326402, 0.0330869, 0.0333449, 0.0341624, 0.0348936", \
                        "0.0339098, 0.0346807, 0.0353718, 0.0358417, 0.0363263, 0.0366432, 0.0373121, 0.0378808, 0.0387226, 0.0393125, 0.0399797, 0.0402621, 0.0417991", \
                        "0.0390321, 0.0399325, 0.0404880, 0.0412302, 0.0418941, 0.0420663, 0.0430465, 0.0438875, 0.0449918, 0.0459738, 0.0463630, 0.0466413, 0.0478691");
                }
                ocv_sigma_rise_transition ("del_11_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0006645, 0.0009469, 0.0014069, 0.0028426, 0.0055316, 0.0112907, 0.0245056", \
                        "0.0006774, 0.0009229, 0.0014782, 0.0026246, 0.0052886, 0.0115722, 0.0244217", \
                        "0.0006361, 0.0010245, 0.0014719, 0.0026597, 0.0056656, 0.0116580, 0.0250340", \
                        "0.0005803, 0.0009501, 0.0014739, 0.0026964, 0.0053705, 0.0118397, 0.0256068", \
                        "0.0005535, 0.0007311, 0.0012346, 0.0027582, 0.0055474, 0.0112106, 0.0233630", \
                        "0.0007189, 0.0006162, 0.0009329, 0.0025155, 0.0053653, 0.0117605, 0.0246865", \
                        "0.0007386, 0.0007988, 0.0009026, 0.0022201, 0.0052064, 0.0111601, 0.0251149", \
                        "0.0018265, 0.0018176, 0.0013118, 0.0014999, 0.0045298, 0.0120865, 0.0247109", \
                        "0.0031313, 0.0026531, 0.0024957, 0.0021169, 0.0033441, 0.0111591, 0.0251702", \
                        "0.0054265, 0.0055762, 0.0053858, 0.0042882, 0.0027828, 0.0091909, 0.0247715", \
                        "0.0070912, 0.0078124, 0.0084474, 0.0069309, 0.0052085, 0.0080363, 0.0219447");
                }
                ocv_sigma_fall_transition ("del_11_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0002903, 0.0003965, 0.0006584, 0.0011867, 0.0017759, 0.0023805, 0.0036483, 0.0049365, 0.0075705, 0.0104308", \
                        "0.0000385, 0.0001802, 0.0005334, 0.0012001, 0.0017677, 0.0023573, 0.0036020, 0.0050105, 0.0076787, 0.0102479", \
                        "0.0000513, 0.0000678, 0.0000552, 0.0006715, 0.0014405, 0.0020788, 0.0035936, 0.0049154, 0.0076908, 0.0104693", \
                        "0.0001086, 0.0001420, 0.0000940, 0.0001002, 0.0008291, 0.0015113, 0.0030658, 0.0047590, 0.0077102, 0.0103253", \
                        "0.0001949, 0.0001433, 0.0001560, 0.0003039, 0.0001507, 0.0009385, 0.0025480, 0.0042319, 0.0074763, 0.0103051", \
                        "0.0003044, 0.0002437, 0.0002223, 0.0003162, 0.0002409, 0.0006025, 0.0010457, 0.0027391, 0.0062201, 0.0099277", \
                        "0.0004543, 0.0004692, 0.0004385, 0.0003453, 0.0004331, 0.0004429, 0.0007827, 0.0012370, 0.0048090, 0.0082487", \
                        "0.0006696, 0.0007819, 0.0007129, 0.0006599, 0.0006967, 0.0008615, 0.0006876, 0.0006341, 0.0018628, 0.0047886", \
                        "0.0009141, 0.0009627, 0.0009854, 0.0008595, 0.0009034, 0.0010398, 0.0012446, 0.0010157, 0.0010266, 0.0018375", \
                        "0.0013735, 0.0016316, 0.0017483, 0.0016130, 0.0018912, 0.0018632, 0.0015978, 0.0018980, 0.0010300, 0.0023047", \
                        "0.0018363, 0.0019981, 0.0021663, 0.0023921, 0.0021962, 0.0022272, 0.0018983, 0.0021021, 0.0026471, 0.0031736");
                }
            }
        }
    }
}
