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
            }
        }
    }
}
