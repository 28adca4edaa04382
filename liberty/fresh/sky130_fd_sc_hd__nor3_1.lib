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
                    values("0.0011075, 0.0013328, 0.0018231, 0.0028712, 0.0051135, 0.0099383, 0.0204210", \
                        "0.0011119, 0.0013307, 0.0018171, 0.0028597, 0.0050963, 0.0099815, 0.0204014", \
                        "0.0012377, 0.0014392, 0.0019084, 0.0029232, 0.0051460, 0.0100505, 0.0205241", \
                        "0.0017193, 0.0018824, 0.0022813, 0.0032274, 0.0053985, 0.0102215, 0.0207972", \
                        "0.0034587, 0.0035131, 0.0036949, 0.0042261, 0.0061636, 0.0107525, 0.0212550", \
                        "0.0076591, 0.0076656, 0.0076973, 0.0079044, 0.0086618, 0.0125702, 0.0224013", \
                        "0.0164596, 0.0164712, 0.0165999, 0.0168777, 0.0174027, 0.0190840, 0.0266250");
                }
                ocv_sigma_cell_fall ("del_12_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0007164, 0.0008387, 0.0010776, 0.0013098, 0.0015271, 0.0019809, 0.0024178, 0.0033466, 0.0042722, 0.0062643, 0.0082576", \
                        "0.0008147, 0.0009565, 0.0012193, 0.0014608, 0.0016892, 0.0021471, 0.0025930, 0.0035247, 0.0044462, 0.0064513, 0.0084311", \
                        "0.0018043, 0.0018139, 0.0018275, 0.0018327, 0.0020350, 0.0025384, 0.0029893, 0.0039462, 0.0048721, 0.0068793, 0.0088666", \
                        "0.0028964, 0.0029174, 0.0029386, 0.0029590, 0.0029740, 0.0030220, 0.0034281, 0.0044061, 0.0053530, 0.0073717, 0.0093736", \
                        "0.0039628, 0.0039896, 0.0040214, 0.0040398, 0.0040761, 0.0041223, 0.0041493, 0.0048840, 0.0058374, 0.0078271, 0.0098505", \
                        "0.0064086, 0.0064435, 0.0064802, 0.0065205, 0.0065659, 0.0066158, 0.0067048, 0.0068043, 0.0069667, 0.0089251, 0.0109085", \
                        "0.0088121, 0.0088447, 0.0089108, 0.0089617, 0.0090249, 0.0090983, 0.0091825, 0.0093150, 0.0094303, 0.0100355, 0.0121225", \
                        "0.0141704, 0.0142548, 0.0143731, 0.0144826, 0.0145683, 0.0147082, 0.0148232, 0.0150306, 0.0151909, 0.0154915, 0.0157339", \
                        "0.0193705, 0.0194767, 0.0196806, 0.0198511, 0.0200005, 0.0202263, 0.0204248, 0.0206539, 0.0208939, 0.0212685, 0.0215404", \
                        "0.0251646, 0.0253391, 0.0256586, 0.0259171, 0.0261260, 0.0264793, 0.0266847, 0.0270291, 0.0273236, 0.0277297, 0.0282784", \
                        "0.0308388, 0.0310629, 0.0314577, 0.0318354, 0.0321135, 0.0325656, 0.0328778, 0.0334401, 0.0337394, 0.0342322, 0.0347350", \
                        "0.0418200, 0.0421255, 0.0427327, 0.0432874, 0.0437750, 0.0445013, 0.0450248, 0.0459083, 0.0464547, 0.0472548, 0.0477999");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0006182, 0.0009040, 0.0014197, 0.0025839, 0.0053931, 0.0111045, 0.0238729", \
                        "0.0006333, 0.0008707, 0.0013787, 0.0025766, 0.0054638, 0.0113469, 0.0235268", \
                        "0.0006731, 0.0008712, 0.0013684, 0.0026779, 0.0053042, 0.0109164, 0.0243168", \
                        "0.0005890, 0.0008503, 0.0014328, 0.0026322, 0.0052739, 0.0110922, 0.0239675", \
                        "0.0004603, 0.0005667, 0.0010175, 0.0023939, 0.0052101, 0.0115467, 0.0244926", \
                        "0.0008767, 0.0006403, 0.0007736, 0.0018778, 0.0044902, 0.0109240, 0.0240820", \
                        "0.0017715, 0.0015530, 0.0016547, 0.0015065, 0.0036494, 0.0094431, 0.0232434");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006439, 0.0007517, 0.0009946, 0.0014905, 0.0025875, 0.0037801, 0.0049613, 0.0075603, 0.0102390", \
                        "0.0003105, 0.0005085, 0.0008683, 0.0015096, 0.0025856, 0.0037728, 0.0049715, 0.0075525, 0.0102492", \
                        "0.0000913, 0.0000885, 0.0002392, 0.0009842, 0.0024189, 0.0038022, 0.0050339, 0.0076424, 0.0102274", \
                        "0.0001078, 0.0001121, 0.0001242, 0.0003248, 0.0018408, 0.0033670, 0.0048710, 0.0076247, 0.0102315", \
                        "0.0001297, 0.0001312, 0.0001290, 0.0001799, 0.0011998, 0.0026990, 0.0043101, 0.0075319, 0.0102097", \
                        "0.0002007, 0.0001926, 0.0002071, 0.0002288, 0.0004029, 0.0014108, 0.0028590, 0.0061865, 0.0094871", \
                        "0.0002380, 0.0002593, 0.0002483, 0.0002997, 0.0004522, 0.0005158, 0.0015430, 0.0048362, 0.0080520", \
                        "0.0004185, 0.0004434, 0.0004325, 0.0004760, 0.0005916, 0.0006883, 0.0008986, 0.0016071, 0.0046380", \
                        "0.0005743, 0.0005937, 0.0005890, 0.0007151, 0.0007301, 0.0009602, 0.0008761, 0.0014396, 0.0018575", \
                        "0.0009602, 0.0010007, 0.0011237, 0.0012542, 0.0014557, 0.0014779, 0.0013339, 0.0019380, 0.0020397", \
                        "0.0013899, 0.0015010, 0.0016240, 0.0018264, 0.0020697, 0.0020527, 0.0021469, 0.0022996, 0.0021196");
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
                    values("0.0010435, 0.0012713, 0.0017673, 0.0028159, 0.0050904, 0.0099618, 0.0204388", \
                        "0.0010411, 0.0012670, 0.0017557, 0.0028173, 0.0050629, 0.0099798, 0.0204004", \
                        "0.0011329, 0.0013425, 0.0018266, 0.0028576, 0.0051439, 0.0100000, 0.0204010", \
                        "0.0015771, 0.0017182, 0.0021335, 0.0031272, 0.0053263, 0.0101822, 0.0208002", \
                        "0.0034740, 0.0035075, 0.0036205, 0.0040121, 0.0060130, 0.0106875, 0.0212130", \
                        "0.0073894, 0.0074711, 0.0075861, 0.0077751, 0.0083138, 0.0124107, 0.0224549", \
                        "0.0119461, 0.0118222, 0.0118628, 0.0121641, 0.0127316, 0.0148919, 0.0243847", \
                        "0.0182157, 0.0173902, 0.0166216, 0.0164940, 0.0170313, 0.0185266, 0.0265305");
                }
                ocv_sigma_cell_fall ("del_13_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0007142, 0.0008056, 0.0009954, 0.0011950, 0.0013928, 0.0018180, 0.0022431, 0.0031618, 0.0040782, 0.0060669, 0.0080558", \
                        "0.0008353, 0.0009541, 0.0011640, 0.0013718, 0.0015756, 0.0019980, 0.0024283, 0.0033471, 0.0042659, 0.0062539, 0.0082428", \
                        "0.0017644, 0.0017840, 0.0018025, 0.0018203, 0.0019717, 0.0024126, 0.0028506, 0.0037696, 0.0046895, 0.0066884, 0.0086718", \
                        "0.0028320, 0.0028566, 0.0028885, 0.0029190, 0.0029431, 0.0029868, 0.0033217, 0.0042589, 0.0051868, 0.0071778, 0.0091697", \
                        "0.0038844, 0.0039110, 0.0039571, 0.0039962, 0.0040233, 0.0040982, 0.0041425, 0.0047289, 0.0056789, 0.0076723, 0.0096667", \
                        "0.0062570, 0.0063072, 0.0063865, 0.0064446, 0.0065007, 0.0065892, 0.0066491, 0.0067483, 0.0068818, 0.0087603, 0.0107887", \
                        "0.0085974, 0.0086650, 0.0087764, 0.0088396, 0.0089140, 0.0090149, 0.0091382, 0.0092660, 0.0093924, 0.0098857, 0.0119227", \
                        "0.0138046, 0.0139248, 0.0141248, 0.0142616, 0.0143677, 0.0145997, 0.0147279, 0.0149776, 0.0151364, 0.0154537, 0.0156882", \
                        "0.0188476, 0.0190284, 0.0193349, 0.0195760, 0.0197446, 0.0200803, 0.0202343, 0.0205917, 0.0207985, 0.0211828, 0.0214777", \
                        "0.0245193, 0.0247578, 0.0251995, 0.0255210, 0.0257834, 0.0261621, 0.0265106, 0.0269884, 0.0272225, 0.0277008, 0.0280368", \
                        "0.0300611, 0.0303882, 0.0308903, 0.0313438, 0.0317033, 0.0322828, 0.0326807, 0.0332283, 0.0336765, 0.0342695, 0.0346164", \
                        "0.0355070, 0.0358966, 0.0365778, 0.0371474, 0.0376010, 0.0382998, 0.0387824, 0.0395001, 0.0399851, 0.0406877, 0.0410749", \
                        "0.0408477, 0.0412912, 0.0421190, 0.0427600, 0.0432514, 0.0441312, 0.0447485, 0.0456943, 0.0463323, 0.0471584, 0.0477571");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0006528, 0.0008908, 0.0013964, 0.0026086, 0.0052893, 0.0113175, 0.0240271", \
                        "0.0006661, 0.0009300, 0.0014244, 0.0025648, 0.0053339, 0.0108487, 0.0238616", \
                        "0.0006735, 0.0008461, 0.0014303, 0.0025966, 0.0051411, 0.0114018, 0.0238143", \
                        "0.0004654, 0.0006669, 0.0013426, 0.0025587, 0.0053898, 0.0109736, 0.0241606", \
                        "0.0004804, 0.0005791, 0.0009745, 0.0023475, 0.0053305, 0.0113613, 0.0246941", \
                        "0.0008122, 0.0005387, 0.0008225, 0.0015346, 0.0042312, 0.0111891, 0.0241572", \
                        "0.0027327, 0.0024934, 0.0023565, 0.0018216, 0.0029459, 0.0097544, 0.0241000", \
                        "0.0055381, 0.0057835, 0.0055391, 0.0038819, 0.0028288, 0.0088781, 0.0230951");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004396, 0.0005423, 0.0007756, 0.0012842, 0.0018249, 0.0024188, 0.0047984, 0.0074403, 0.0101542", \
                        "0.0002436, 0.0004050, 0.0007149, 0.0013004, 0.0018398, 0.0023786, 0.0048312, 0.0073836, 0.0101057", \
                        "0.0000748, 0.0000919, 0.0001625, 0.0008135, 0.0015257, 0.0022177, 0.0048276, 0.0074598, 0.0100852", \
                        "0.0000916, 0.0001136, 0.0001302, 0.0001944, 0.0009328, 0.0016411, 0.0046382, 0.0074984, 0.0101831", \
                        "0.0001318, 0.0001338, 0.0001451, 0.0001837, 0.0003054, 0.0010223, 0.0040412, 0.0073179, 0.0102037", \
                        "0.0002220, 0.0002148, 0.0002022, 0.0002731, 0.0002835, 0.0004532, 0.0027559, 0.0060575, 0.0091842", \
                        "0.0003144, 0.0003052, 0.0003178, 0.0003459, 0.0003627, 0.0004473, 0.0013048, 0.0045233, 0.0078838", \
                        "0.0005858, 0.0005294, 0.0005843, 0.0006299, 0.0005479, 0.0006530, 0.0007554, 0.0015234, 0.0047500", \
                        "0.0008186, 0.0008406, 0.0007730, 0.0008531, 0.0008713, 0.0008983, 0.0010094, 0.0013276, 0.0017459", \
                        "0.0013295, 0.0014013, 0.0015075, 0.0014910, 0.0016481, 0.0016133, 0.0018256, 0.0018707, 0.0020933", \
                        "0.0017794, 0.0019315, 0.0020297, 0.0021690, 0.0022737, 0.0020823, 0.0022092, 0.0026288, 0.0024563");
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
                    values("0.0009302, 0.0011511, 0.0016324, 0.0026559, 0.0038023, 0.0049420, 0.0098164, 0.0204079", \
                        "0.0009554, 0.0011834, 0.0016556, 0.0026835, 0.0038315, 0.0049587, 0.0097759, 0.0203865", \
                        "0.0010214, 0.0012479, 0.0017505, 0.0027851, 0.0039207, 0.0050613, 0.0099167, 0.0204197", \
                        "0.0014460, 0.0014085, 0.0020086, 0.0030640, 0.0041898, 0.0052986, 0.0101915, 0.0207722", \
                        "0.0022293, 0.0022981, 0.0023866, 0.0034072, 0.0045361, 0.0056637, 0.0105270, 0.0210913", \
                        "0.0031078, 0.0031306, 0.0032141, 0.0037626, 0.0048923, 0.0060188, 0.0108172, 0.0213560", \
                        "0.0052218, 0.0051460, 0.0051372, 0.0053421, 0.0057679, 0.0068559, 0.0116874, 0.0222912", \
                        "0.0075782, 0.0072664, 0.0070513, 0.0072660, 0.0074496, 0.0077110, 0.0125509, 0.0230334", \
                        "0.0141395, 0.0132098, 0.0122714, 0.0117431, 0.0118805, 0.0120609, 0.0145561, 0.0249832", \
                        "0.0213593, 0.0199137, 0.0182078, 0.0167469, 0.0166711, 0.0165480, 0.0173520, 0.0270733");
                }
                ocv_sigma_cell_fall ("del_14_13") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004843, 0.0005818, 0.0006822, 0.0007859, 0.0008791, 0.0009806, 0.0011723, 0.0016103, 0.0020270, 0.0029316, 0.0038669, 0.0058747, 0.0079210", \
                        "0.0007709, 0.0007687, 0.0008483, 0.0009462, 0.0010564, 0.0011604, 0.0013480, 0.0017931, 0.0022208, 0.0031338, 0.0040474, 0.0060966, 0.0081268", \
                        "0.0016661, 0.0017038, 0.0017378, 0.0017584, 0.0017738, 0.0017936, 0.0018075, 0.0022032, 0.0026150, 0.0035912, 0.0044701, 0.0065807, 0.0084611", \
                        "0.0026753, 0.0027330, 0.0027908, 0.0028077, 0.0028459, 0.0028643, 0.0028941, 0.0029301, 0.0031087, 0.0040403, 0.0050015, 0.0069567, 0.0089777", \
                        "0.0036717, 0.0037505, 0.0038172, 0.0038672, 0.0039054, 0.0039058, 0.0039699, 0.0040105, 0.0041561, 0.0045311, 0.0054512, 0.0074971, 0.0094691", \
                        "0.0059329, 0.0060643, 0.0061261, 0.0062088, 0.0062729, 0.0063455, 0.0063538, 0.0065145, 0.0065953, 0.0067228, 0.0069286, 0.0085157, 0.0105977", \
                        "0.0081327, 0.0082912, 0.0084521, 0.0085026, 0.0086037, 0.0086804, 0.0087339, 0.0089411, 0.0090377, 0.0092878, 0.0093830, 0.0097631, 0.0117026", \
                        "0.0106197, 0.0108330, 0.0110248, 0.0111483, 0.0112478, 0.0113669, 0.0115137, 0.0116943, 0.0118856, 0.0120501, 0.0123217, 0.0125388, 0.0130776", \
                        "0.0130562, 0.0133271, 0.0135353, 0.0136845, 0.0138982, 0.0139413, 0.0141582, 0.0145384, 0.0146660, 0.0148651, 0.0150906, 0.0154931, 0.0156681", \
                        "0.0178153, 0.0182233, 0.0184887, 0.0187352, 0.0190437, 0.0191821, 0.0194547, 0.0198454, 0.0200025, 0.0202915, 0.0207849, 0.0212005, 0.0214008", \
                        "0.0231751, 0.0237112, 0.0241039, 0.0244497, 0.0247173, 0.0250500, 0.0254031, 0.0259326, 0.0262755, 0.0267038, 0.0272047, 0.0276216, 0.0282861", \
                        "0.0284705, 0.0291475, 0.0295951, 0.0299598, 0.0303687, 0.0307046, 0.0311445, 0.0319823, 0.0324746, 0.0330097, 0.0334085, 0.0342037, 0.0348009", \
                        "0.0337097, 0.0343960, 0.0350196, 0.0355923, 0.0359253, 0.0362677, 0.0370136, 0.0379428, 0.0384715, 0.0392195, 0.0398063, 0.0408645, 0.0410494", \
                        "0.0387814, 0.0397253, 0.0403335, 0.0408901, 0.0414337, 0.0418812, 0.0425972, 0.0435978, 0.0443568, 0.0455322, 0.0462046, 0.0468662, 0.0475048");
                }
                ocv_sigma_rise_transition ("del_11_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0006985, 0.0009049, 0.0014300, 0.0026268, 0.0053318, 0.0108010, 0.0245068", \
                        "0.0006676, 0.0008927, 0.0014194, 0.0026125, 0.0052391, 0.0115310, 0.0243660", \
                        "0.0006574, 0.0008839, 0.0015033, 0.0026403, 0.0051980, 0.0111447, 0.0237540", \
                        "0.0005893, 0.0007709, 0.0014781, 0.0026238, 0.0053008, 0.0111273, 0.0240173", \
                        "0.0005439, 0.0007264, 0.0013857, 0.0026826, 0.0053999, 0.0114323, 0.0239987", \
                        "0.0005986, 0.0006726, 0.0009998, 0.0022817, 0.0053996, 0.0113749, 0.0236904", \
                        "0.0008427, 0.0008304, 0.0008707, 0.0020078, 0.0052003, 0.0114683, 0.0242588", \
                        "0.0019156, 0.0017805, 0.0014531, 0.0015955, 0.0041205, 0.0112620, 0.0238257", \
                        "0.0031632, 0.0028547, 0.0025514, 0.0020572, 0.0038671, 0.0109079, 0.0240356", \
                        "0.0053640, 0.0056703, 0.0055326, 0.0046159, 0.0037810, 0.0088362, 0.0239809", \
                        "0.0068003, 0.0077970, 0.0083802, 0.0075334, 0.0057773, 0.0070298, 0.0218383");
                }
                ocv_sigma_fall_transition ("del_11_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0002704, 0.0003842, 0.0006212, 0.0011456, 0.0016961, 0.0022577, 0.0034697, 0.0046897, 0.0073537, 0.0099444", \
                        "0.0000197, 0.0001652, 0.0004911, 0.0011404, 0.0016973, 0.0022515, 0.0034963, 0.0046966, 0.0073021, 0.0099116", \
                        "0.0000513, 0.0000633, 0.0000719, 0.0006049, 0.0013449, 0.0020363, 0.0034439, 0.0046911, 0.0073516, 0.0099519", \
                        "0.0000991, 0.0000938, 0.0001181, 0.0001381, 0.0006833, 0.0013900, 0.0029205, 0.0044021, 0.0073101, 0.0099636", \
                        "0.0001671, 0.0001239, 0.0001756, 0.0002352, 0.0001753, 0.0008361, 0.0024110, 0.0037915, 0.0070334, 0.0099488", \
                        "0.0003183, 0.0002803, 0.0002435, 0.0002405, 0.0003282, 0.0004287, 0.0009621, 0.0024566, 0.0059103, 0.0092854", \
                        "0.0004487, 0.0004374, 0.0004156, 0.0004144, 0.0004516, 0.0004797, 0.0007403, 0.0011093, 0.0043783, 0.0077551", \
                        "0.0007134, 0.0007186, 0.0007213, 0.0006688, 0.0006637, 0.0006212, 0.0007658, 0.0008228, 0.0014933, 0.0043844", \
                        "0.0009471, 0.0009799, 0.0010290, 0.0009297, 0.0009284, 0.0010192, 0.0009341, 0.0010885, 0.0010544, 0.0016048", \
                        "0.0012987, 0.0014442, 0.0015804, 0.0016078, 0.0016553, 0.0015900, 0.0017781, 0.0019543, 0.0018758, 0.0018533", \
                        "0.0016762, 0.0018157, 0.0020441, 0.0022473, 0.0022391, 0.0024543, 0.0021613, 0.0019842, 0.0023436, 0.0026868");
                }
            }
        }
    }
}
