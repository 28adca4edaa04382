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
            max_capacitance : 0.0367733;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1080169, 0.1266582, 0.1658435, 0.2485281, 0.4248555, 0.8047691, 1.6275366", \
                        "0.1123959, 0.1307505, 0.1698077, 0.2528676, 0.4300498, 0.8108267, 1.6340903", \
                        "0.1264148, 0.1444317, 0.1829653, 0.2656045, 0.4430362, 0.8246953, 1.6488325", \
                        "0.1584716, 0.1762369, 0.2143595, 0.2963423, 0.4731983, 0.8548918, 1.6802379", \
                        "0.2250554, 0.2440594, 0.2825994, 0.3641264, 0.5402869, 0.9212619, 1.7467451", \
                        "0.3485496, 0.3727495, 0.4201566, 0.5113204, 0.6893432, 1.0699376, 1.8943908", \
                        "0.5745385, 0.6116171, 0.6797012, 0.8000861, 1.0139616, 1.4098064, 2.2343150");
                }
                cell_fall ("del_12_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0138605, 0.0162896, 0.0212959, 0.0264839, 0.0314963, 0.0420253, 0.0522603, 0.0739556, 0.0953043, 0.1411273, 0.1866652", \
                        "0.0194964, 0.0216997, 0.0264456, 0.0315032, 0.0364323, 0.0468784, 0.0570811, 0.0787474, 0.1000858, 0.1459058, 0.1914419", \
                        "0.0293220, 0.0325024, 0.0382983, 0.0435828, 0.0482916, 0.0584318, 0.0685187, 0.0900794, 0.1113925, 0.1571984, 0.2027257", \
                        "0.0369109, 0.0409887, 0.0483800, 0.0551294, 0.0610620, 0.0721218, 0.0819754, 0.1033381, 0.1245884, 0.1703635, 0.2158687", \
                        "0.0425359, 0.0472893, 0.0560664, 0.0640804, 0.0710908, 0.0841551, 0.0953660, 0.1167777, 0.1379029, 0.1835654, 0.2290387", \
                        "0.0513165, 0.0574955, 0.0688312, 0.0792261, 0.0883522, 0.1053613, 0.1199240, 0.1465046, 0.1688783, 0.2142423, 0.2596065", \
                        "0.0566662, 0.0640153, 0.0775720, 0.0899731, 0.1008891, 0.1212094, 0.1385522, 0.1702640, 0.1969171, 0.2452062, 0.2904189", \
                        "0.0618596, 0.0714701, 0.0892959, 0.1056182, 0.1200347, 0.1468179, 0.1696835, 0.2113116, 0.2461013, 0.3087580, 0.3609581", \
                        "0.0611449, 0.0727159, 0.0941999, 0.1138759, 0.1312665, 0.1636009, 0.1911639, 0.2411637, 0.2829046, 0.3579185, 0.4199826", \
                        "0.0557409, 0.0693219, 0.0945785, 0.1178336, 0.1382193, 0.1762555, 0.2086269, 0.2672556, 0.3162476, 0.4035448, 0.4759334", \
                        "0.0470464, 0.0624502, 0.0911338, 0.1175357, 0.1407895, 0.1839775, 0.2207475, 0.2872853, 0.3427275, 0.4412637, 0.5228053", \
                        "0.0226152, 0.0413747, 0.0762970, 0.1085522, 0.1368297, 0.1894787, 0.2341428, 0.3148212, 0.3818383, 0.5009529, 0.5990452");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0735434, 0.0962136, 0.1456034, 0.2520668, 0.4829842, 0.9829196, 2.0690331", \
                        "0.0736756, 0.0963707, 0.1456221, 0.2521993, 0.4830984, 0.9832006, 2.0685395", \
                        "0.0736465, 0.0963261, 0.1455466, 0.2521749, 0.4827718, 0.9828711, 2.0668808", \
                        "0.0737880, 0.0964234, 0.1455726, 0.2521170, 0.4830672, 0.9830366, 2.0689258", \
                        "0.0811504, 0.1020542, 0.1485473, 0.2525052, 0.4828779, 0.9830839, 2.0687220", \
                        "0.1073357, 0.1294891, 0.1755853, 0.2713591, 0.4888788, 0.9832117, 2.0678029", \
                        "0.1724016, 0.1969143, 0.2474877, 0.3471639, 0.5512701, 1.0079657, 2.0681700");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0104844, 0.0134959, 0.0196374, 0.0320654, 0.0577830, 0.0851890, 0.1125192, 0.1718724, 0.2313081", \
                        "0.0113404, 0.0138357, 0.0193675, 0.0316860, 0.0575849, 0.0850779, 0.1124218, 0.1718877, 0.2312897", \
                        "0.0171029, 0.0194091, 0.0236321, 0.0334996, 0.0574023, 0.0848750, 0.1123838, 0.1718434, 0.2312747", \
                        "0.0225628, 0.0254905, 0.0308039, 0.0398452, 0.0605213, 0.0856539, 0.1123128, 0.1717589, 0.2312340", \
                        "0.0273541, 0.0307811, 0.0369545, 0.0475158, 0.0662941, 0.0892969, 0.1140994, 0.1716714, 0.2312544", \
                        "0.0368801, 0.0413141, 0.0493067, 0.0626878, 0.0842514, 0.1037854, 0.1251889, 0.1770024, 0.2324737", \
                        "0.0452446, 0.0506258, 0.0601208, 0.0759013, 0.1011553, 0.1227445, 0.1416691, 0.1882646, 0.2396610", \
                        "0.0623947, 0.0694114, 0.0820243, 0.1026546, 0.1350450, 0.1620475, 0.1850465, 0.2271989, 0.2705335", \
                        "0.0777576, 0.0863501, 0.1014456, 0.1261243, 0.1645435, 0.1966930, 0.2230071, 0.2720511, 0.3134249", \
                        "0.1094564, 0.1211961, 0.1415873, 0.1745037, 0.2245195, 0.2653334, 0.2996415, 0.3616181, 0.4128612", \
                        "0.1381003, 0.1527528, 0.1777961, 0.2176197, 0.2781895, 0.3266720, 0.3672667, 0.4391913, 0.4992201");
                }
                ocv_sigma_cell_rise ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0015362, 0.0018182, 0.0024949, 0.0039751, 0.0072642, 0.0139179, 0.0292794", \
                        "0.0015282, 0.0018508, 0.0025093, 0.0040052, 0.0071392, 0.0138699, 0.0288656", \
                        "0.0015971, 0.0018757, 0.0026120, 0.0039956, 0.0072280, 0.0139326, 0.0289576", \
                        "0.0020518, 0.0023358, 0.0028964, 0.0042314, 0.0073695, 0.0140925, 0.0286152", \
                        "0.0035489, 0.0035607, 0.0039673, 0.0051189, 0.0080837, 0.0147226, 0.0293858", \
                        "0.0077693, 0.0077825, 0.0078428, 0.0082749, 0.0101566, 0.0162231, 0.0304838", \
                        "0.0177757, 0.0177116, 0.0176878, 0.0177616, 0.0183746, 0.0213104, 0.0340735");
                }
                ocv_sigma_cell_fall ("del_12_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006894, 0.0008175, 0.0010632, 0.0013034, 0.0015305, 0.0020036, 0.0024550, 0.0034258, 0.0043849, 0.0064580, 0.0085328", \
                        "0.0007977, 0.0009407, 0.0012055, 0.0014565, 0.0016939, 0.0021715, 0.0026243, 0.0036057, 0.0045684, 0.0066390, 0.0087178", \
                        "0.0018114, 0.0018105, 0.0018350, 0.0018311, 0.0020454, 0.0025641, 0.0030355, 0.0040238, 0.0049912, 0.0070679, 0.0091417", \
                        "0.0029047, 0.0029163, 0.0029277, 0.0029608, 0.0029726, 0.0030244, 0.0034931, 0.0045013, 0.0054733, 0.0075598, 0.0096317", \
                        "0.0039862, 0.0040098, 0.0040460, 0.0040518, 0.0040751, 0.0041066, 0.0041719, 0.0049771, 0.0059620, 0.0080468, 0.0101416", \
                        "0.0064617, 0.0064782, 0.0065617, 0.0065180, 0.0066019, 0.0066878, 0.0067296, 0.0068274, 0.0070129, 0.0091927, 0.0112646", \
                        "0.0089368, 0.0089422, 0.0089838, 0.0090564, 0.0090719, 0.0091583, 0.0092777, 0.0093403, 0.0094039, 0.0102467, 0.0124417", \
                        "0.0145324, 0.0145945, 0.0146692, 0.0147573, 0.0147508, 0.0148687, 0.0149981, 0.0151214, 0.0152811, 0.0155066, 0.0157685", \
                        "0.0200725, 0.0201275, 0.0201985, 0.0203250, 0.0204060, 0.0205355, 0.0206563, 0.0208545, 0.0210280, 0.0214228, 0.0217065", \
                        "0.0262983, 0.0264478, 0.0265858, 0.0267386, 0.0268165, 0.0270508, 0.0272033, 0.0274146, 0.0276882, 0.0280337, 0.0283709", \
                        "0.0325083, 0.0326709, 0.0328555, 0.0330557, 0.0332351, 0.0335577, 0.0336416, 0.0339277, 0.0341564, 0.0347208, 0.0351442", \
                        "0.0446229, 0.0447791, 0.0452392, 0.0455431, 0.0457191, 0.0462184, 0.0465770, 0.0469728, 0.0473653, 0.0479710, 0.0483399");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0009370, 0.0013350, 0.0019766, 0.0037238, 0.0074456, 0.0165052, 0.0333818", \
                        "0.0009676, 0.0012699, 0.0019606, 0.0036895, 0.0075624, 0.0160305, 0.0328511", \
                        "0.0008887, 0.0012155, 0.0019813, 0.0036531, 0.0077144, 0.0159426, 0.0345491", \
                        "0.0008512, 0.0012776, 0.0019886, 0.0036716, 0.0074267, 0.0154524, 0.0336406", \
                        "0.0006588, 0.0008372, 0.0017869, 0.0037375, 0.0072909, 0.0157061, 0.0346102", \
                        "0.0006064, 0.0007609, 0.0013301, 0.0028445, 0.0068873, 0.0158204, 0.0335761", \
                        "0.0015484, 0.0015248, 0.0008715, 0.0013334, 0.0062061, 0.0140379, 0.0341778");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006145, 0.0007432, 0.0009988, 0.0015159, 0.0026527, 0.0039003, 0.0051381, 0.0079702, 0.0105779", \
                        "0.0002968, 0.0004910, 0.0008702, 0.0015350, 0.0026709, 0.0038381, 0.0051179, 0.0078804, 0.0105100", \
                        "0.0000866, 0.0000778, 0.0002349, 0.0010104, 0.0025350, 0.0038941, 0.0051331, 0.0078566, 0.0106344", \
                        "0.0001116, 0.0001186, 0.0001374, 0.0003787, 0.0018896, 0.0034693, 0.0049929, 0.0078485, 0.0106128", \
                        "0.0001257, 0.0001197, 0.0001357, 0.0001659, 0.0012862, 0.0027774, 0.0043849, 0.0078516, 0.0105582", \
                        "0.0001653, 0.0001784, 0.0002063, 0.0002530, 0.0003058, 0.0014306, 0.0030021, 0.0065211, 0.0098429", \
                        "0.0002184, 0.0002748, 0.0002638, 0.0002974, 0.0004001, 0.0005004, 0.0017724, 0.0051719, 0.0087735", \
                        "0.0003749, 0.0002936, 0.0003949, 0.0003546, 0.0006130, 0.0008280, 0.0009427, 0.0018412, 0.0054733", \
                        "0.0005385, 0.0004431, 0.0005023, 0.0005313, 0.0005354, 0.0006292, 0.0012107, 0.0010597, 0.0020984", \
                        "0.0008169, 0.0009513, 0.0009846, 0.0008077, 0.0011548, 0.0013107, 0.0013823, 0.0014624, 0.0018658", \
                        "0.0014494, 0.0012409, 0.0015352, 0.0014449, 0.0006524, 0.0013772, 0.0012862, 0.0018147, 0.0022807");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0963711, 0.1150005, 0.1541964, 0.2368186, 0.4131006, 0.7930557, 1.6158414", \
                        "0.0995235, 0.1178562, 0.1569204, 0.2399750, 0.4171249, 0.7978940, 1.6211881", \
                        "0.1119489, 0.1299485, 0.1684889, 0.2511005, 0.4285619, 0.8102324, 1.6342892", \
                        "0.1426275, 0.1604144, 0.1985139, 0.2805010, 0.4572952, 0.8390208, 1.6643459", \
                        "0.2068303, 0.2277292, 0.2680555, 0.3497416, 0.5259657, 0.9069082, 1.7324370", \
                        "0.3246809, 0.3542174, 0.4085674, 0.5061002, 0.6861711, 1.0670881, 1.8918719", \
                        "0.4354824, 0.4746617, 0.5451007, 0.6648711, 0.8688105, 1.2528262, 2.0776449", \
                        "0.5333847, 0.5808121, 0.6655933, 0.8071303, 1.0381876, 1.4384493, 2.2635005");
                }
                cell_fall ("del_13_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0149382, 0.0171728, 0.0217500, 0.0265047, 0.0311459, 0.0410419, 0.0508168, 0.0718592, 0.0928115, 0.1381516, 0.1834293", \
                        "0.0200656, 0.0222002, 0.0266947, 0.0314282, 0.0360721, 0.0459723, 0.0557477, 0.0768036, 0.0977538, 0.1430981, 0.1883762", \
                        "0.0290130, 0.0321143, 0.0377862, 0.0429588, 0.0475750, 0.0574105, 0.0671738, 0.0882318, 0.1091802, 0.1545256, 0.1998024", \
                        "0.0354002, 0.0394658, 0.0468881, 0.0536668, 0.0596142, 0.0707156, 0.0804691, 0.1014678, 0.1224058, 0.1677180, 0.2129916", \
                        "0.0398157, 0.0446922, 0.0535974, 0.0617436, 0.0688605, 0.0821042, 0.0934413, 0.1147637, 0.1356802, 0.1809846, 0.2262099", \
                        "0.0459897, 0.0524408, 0.0643288, 0.0750937, 0.0845070, 0.1019513, 0.1167941, 0.1438053, 0.1664755, 0.2116243, 0.2568261", \
                        "0.0489856, 0.0568125, 0.0711694, 0.0841993, 0.0955603, 0.1165869, 0.1344057, 0.1667174, 0.1937335, 0.2425256, 0.2875302", \
                        "0.0494220, 0.0598917, 0.0790843, 0.0965453, 0.1117020, 0.1397422, 0.1633731, 0.2060349, 0.2416333, 0.3050671, 0.3576700", \
                        "0.0445830, 0.0573011, 0.0806960, 0.1018999, 0.1203621, 0.1543277, 0.1829313, 0.2344468, 0.2771792, 0.3532484, 0.4160328", \
                        "0.0348944, 0.0500153, 0.0776919, 0.1028069, 0.1245492, 0.1647503, 0.1983878, 0.2589652, 0.3090605, 0.3978077, 0.4709098", \
                        "0.0222623, 0.0395155, 0.0712085, 0.0998545, 0.1246808, 0.1704005, 0.2087903, 0.2776012, 0.3343754, 0.4348540, 0.5172030", \
                        "0.0073725, 0.0266473, 0.0620192, 0.0940703, 0.1218123, 0.1727456, 0.2153402, 0.2918913, 0.3547868, 0.4660598, 0.5570891", \
                        "-0.0091901, 0.0120104, 0.0508354, 0.0859674, 0.1164463, 0.1722332, 0.2190930, 0.3025296, 0.3714454, 0.4928104, 0.5920535");
                }
                rise_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0735473, 0.0962156, 0.1455630, 0.2523920, 0.4828272, 0.9830385, 2.0688987", \
                        "0.0736048, 0.0963048, 0.1457047, 0.2521483, 0.4827383, 0.9828858, 2.0690324", \
                        "0.0736435, 0.0963832, 0.1455691, 0.2521684, 0.4829788, 0.9832205, 2.0681058", \
                        "0.0742834, 0.0966418, 0.1456374, 0.2521027, 0.4828298, 0.9830279, 2.0689987", \
                        "0.0892510, 0.1086397, 0.1527226, 0.2536502, 0.4828559, 0.9826197, 2.0683000", \
                        "0.1281408, 0.1501738, 0.1945598, 0.2827780, 0.4919707, 0.9830706, 2.0676739", \
                        "0.1731621, 0.1972472, 0.2444842, 0.3367373, 0.5273875, 0.9909673, 2.0681514", \
                        "0.2139849, 0.2414010, 0.2928493, 0.3893757, 0.5789822, 1.0149192, 2.0691364");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0095163, 0.0120804, 0.0175162, 0.0292187, 0.0417912, 0.0544401, 0.1092993, 0.1688932, 0.2286062", \
                        "0.0099461, 0.0122631, 0.0174604, 0.0291307, 0.0417856, 0.0544303, 0.1092935, 0.1691194, 0.2284108", \
                        "0.0149158, 0.0172707, 0.0215901, 0.0311783, 0.0426217, 0.0546258, 0.1093024, 0.1689209, 0.2285380", \
                        "0.0198483, 0.0228922, 0.0283810, 0.0377246, 0.0474679, 0.0580272, 0.1095094, 0.1688846, 0.2285202", \
                        "0.0243135, 0.0278738, 0.0343148, 0.0452793, 0.0547671, 0.0640804, 0.1115530, 0.1689086, 0.2285063", \
                        "0.0335487, 0.0381542, 0.0463935, 0.0602242, 0.0722388, 0.0824704, 0.1232335, 0.1743691, 0.2300323", \
                        "0.0417965, 0.0473232, 0.0572120, 0.0734797, 0.0874505, 0.0992583, 0.1401592, 0.1858385, 0.2374837", \
                        "0.0589499, 0.0663452, 0.0793474, 0.1004201, 0.1182986, 0.1330767, 0.1835988, 0.2258695, 0.2694096", \
                        "0.0745209, 0.0835349, 0.0991659, 0.1244288, 0.1455497, 0.1631541, 0.2221443, 0.2711428, 0.3124871", \
                        "0.1067203, 0.1191270, 0.1402907, 0.1736847, 0.2009845, 0.2238416, 0.2989502, 0.3604074, 0.4129058", \
                        "0.1358700, 0.1513013, 0.1775359, 0.2181135, 0.2510511, 0.2779345, 0.3665303, 0.4386956, 0.4994300");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0014529, 0.0017928, 0.0024641, 0.0039154, 0.0070935, 0.0139343, 0.0288021", \
                        "0.0013955, 0.0016936, 0.0024319, 0.0039195, 0.0071254, 0.0137097, 0.0285543", \
                        "0.0014480, 0.0017733, 0.0024746, 0.0039308, 0.0071481, 0.0142024, 0.0288224", \
                        "0.0018124, 0.0020889, 0.0027309, 0.0041234, 0.0073227, 0.0141498, 0.0286685", \
                        "0.0035387, 0.0036220, 0.0036971, 0.0048909, 0.0079098, 0.0145507, 0.0293297", \
                        "0.0078822, 0.0078643, 0.0078402, 0.0081881, 0.0098591, 0.0160741, 0.0305168", \
                        "0.0126961, 0.0127431, 0.0127931, 0.0128869, 0.0135741, 0.0184852, 0.0324585", \
                        "0.0171042, 0.0172794, 0.0174643, 0.0176806, 0.0180160, 0.0211317, 0.0343228");
                }
                ocv_sigma_cell_fall ("del_13_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006977, 0.0007989, 0.0009949, 0.0012046, 0.0014136, 0.0018539, 0.0022936, 0.0032483, 0.0042015, 0.0062715, 0.0083433", \
                        "0.0008329, 0.0009511, 0.0011615, 0.0013841, 0.0015869, 0.0020378, 0.0024857, 0.0034388, 0.0043909, 0.0064635, 0.0085283", \
                        "0.0017832, 0.0018028, 0.0018132, 0.0018232, 0.0020082, 0.0024497, 0.0029152, 0.0038580, 0.0048206, 0.0069054, 0.0089703", \
                        "0.0028723, 0.0028918, 0.0029121, 0.0029447, 0.0029751, 0.0029753, 0.0033615, 0.0043576, 0.0053065, 0.0073864, 0.0094643", \
                        "0.0039353, 0.0039518, 0.0040045, 0.0040354, 0.0040558, 0.0041332, 0.0041683, 0.0048126, 0.0058025, 0.0078945, 0.0099643", \
                        "0.0063819, 0.0064092, 0.0064569, 0.0065087, 0.0065708, 0.0065919, 0.0067338, 0.0067825, 0.0068654, 0.0090103, 0.0111193", \
                        "0.0087730, 0.0088476, 0.0089116, 0.0089920, 0.0090100, 0.0090939, 0.0092399, 0.0093425, 0.0094095, 0.0100273, 0.0122392", \
                        "0.0142716, 0.0143639, 0.0144665, 0.0145842, 0.0146166, 0.0147931, 0.0148869, 0.0151636, 0.0152214, 0.0155253, 0.0157482", \
                        "0.0196732, 0.0198010, 0.0199582, 0.0201006, 0.0202198, 0.0203932, 0.0205700, 0.0208616, 0.0209945, 0.0213113, 0.0215832", \
                        "0.0257606, 0.0259117, 0.0262053, 0.0264113, 0.0265535, 0.0268726, 0.0269152, 0.0273897, 0.0275145, 0.0279593, 0.0282322", \
                        "0.0317683, 0.0320225, 0.0324097, 0.0326393, 0.0329353, 0.0332119, 0.0335464, 0.0338719, 0.0340675, 0.0345714, 0.0348312", \
                        "0.0376784, 0.0379869, 0.0384841, 0.0389002, 0.0391410, 0.0395734, 0.0399607, 0.0403488, 0.0405567, 0.0411093, 0.0412672", \
                        "0.0434190, 0.0438202, 0.0445080, 0.0449517, 0.0452941, 0.0459119, 0.0462071, 0.0468561, 0.0472247, 0.0477163, 0.0482442");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0009058, 0.0011706, 0.0019924, 0.0037946, 0.0076718, 0.0159264, 0.0343841", \
                        "0.0008559, 0.0012097, 0.0019905, 0.0036705, 0.0072315, 0.0161844, 0.0344493", \
                        "0.0009109, 0.0013350, 0.0019999, 0.0037091, 0.0075121, 0.0158053, 0.0342730", \
                        "0.0008784, 0.0011201, 0.0019142, 0.0037286, 0.0075295, 0.0158902, 0.0339582", \
                        "0.0004656, 0.0008498, 0.0016523, 0.0034425, 0.0079584, 0.0161827, 0.0342046", \
                        "0.0007332, 0.0007507, 0.0012010, 0.0030022, 0.0066981, 0.0160552, 0.0342984", \
                        "0.0010473, 0.0008825, 0.0012473, 0.0022006, 0.0056455, 0.0151599, 0.0337142", \
                        "0.0019113, 0.0011904, 0.0010624, 0.0019244, 0.0046772, 0.0136476, 0.0331122");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004370, 0.0005328, 0.0007707, 0.0013139, 0.0018743, 0.0024844, 0.0049786, 0.0077758, 0.0104023", \
                        "0.0002353, 0.0003877, 0.0007123, 0.0013390, 0.0018540, 0.0024855, 0.0048921, 0.0077672, 0.0105084", \
                        "0.0000739, 0.0000714, 0.0001447, 0.0008601, 0.0016320, 0.0023520, 0.0050705, 0.0076724, 0.0104914", \
                        "0.0001006, 0.0001083, 0.0001211, 0.0002622, 0.0009916, 0.0017256, 0.0047911, 0.0076599, 0.0105012", \
                        "0.0001354, 0.0001158, 0.0001643, 0.0001594, 0.0002643, 0.0010601, 0.0041972, 0.0076184, 0.0107255", \
                        "0.0001649, 0.0001499, 0.0002254, 0.0002012, 0.0003971, 0.0004277, 0.0028069, 0.0061275, 0.0096643", \
                        "0.0002093, 0.0002271, 0.0002554, 0.0002613, 0.0003929, 0.0003853, 0.0015682, 0.0048218, 0.0080920", \
                        "0.0004785, 0.0003416, 0.0004626, 0.0004019, 0.0004893, 0.0003953, 0.0009012, 0.0018621, 0.0049495", \
                        "0.0007681, 0.0006679, 0.0004908, 0.0005674, 0.0005951, 0.0007254, 0.0010276, 0.0013659, 0.0021893", \
                        "0.0013864, 0.0011396, 0.0010940, 0.0009126, 0.0011022, 0.0008666, 0.0010303, 0.0016780, 0.0020866", \
                        "0.0020808, 0.0021977, 0.0020839, 0.0015117, 0.0019008, 0.0015185, 0.0016870, 0.0025903, 0.0020816");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_10_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0624627, 0.0815190, 0.1212606, 0.2043877, 0.2930637, 0.3810257, 0.7611366, 1.5840063", \
                        "0.0646453, 0.0832587, 0.1228508, 0.2065484, 0.2957714, 0.3842471, 0.7652354, 1.5888044", \
                        "0.0755749, 0.0935886, 0.1324492, 0.2156282, 0.3049707, 0.3936974, 0.7758648, 1.6004700", \
                        "0.1064258, 0.1230537, 0.1608386, 0.2430387, 0.3318246, 0.4203306, 0.8025472, 1.6282671", \
                        "0.1400640, 0.1590148, 0.1958736, 0.2772203, 0.3655018, 0.4537428, 0.8354794, 1.6615408", \
                        "0.1690285, 0.1912321, 0.2317675, 0.3122266, 0.4001454, 0.4880879, 0.8692435, 1.6950563", \
                        "0.2262284, 0.2549595, 0.3064054, 0.3944727, 0.4815092, 0.5689640, 0.9489484, 1.7736797", \
                        "0.2761673, 0.3101043, 0.3709364, 0.4730038, 0.5637451, 0.6506004, 1.0295610, 1.8535233", \
                        "0.3775262, 0.4210139, 0.4991195, 0.6298575, 0.7423831, 0.8390818, 1.2180573, 2.0396238", \
                        "0.4689101, 0.5197661, 0.6114570, 0.7655933, 0.8981753, 1.0107366, 1.4082225, 2.2270777");
                }
                cell_fall ("del_14_13") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0123190, 0.0143778, 0.0165479, 0.0186603, 0.0209288, 0.0231840, 0.0276656, 0.0373350, 0.0469821, 0.0678469, 0.0886679, 0.1340005, 0.1792359", \
                        "0.0168606, 0.0192618, 0.0214507, 0.0235785, 0.0258831, 0.0281352, 0.0326592, 0.0423636, 0.0520178, 0.0729232, 0.0937543, 0.1390411, 0.1843283", \
                        "0.0228844, 0.0267436, 0.0302680, 0.0334060, 0.0364313, 0.0391823, 0.0441607, 0.0538471, 0.0635243, 0.0844370, 0.1053339, 0.1506169, 0.1958810", \
                        "0.0266127, 0.0318064, 0.0365031, 0.0406917, 0.0446965, 0.0483469, 0.0549002, 0.0667513, 0.0768433, 0.0977014, 0.1185090, 0.1637468, 0.2091204", \
                        "0.0287469, 0.0350141, 0.0407194, 0.0458046, 0.0507327, 0.0550525, 0.0629945, 0.0772476, 0.0892017, 0.1110251, 0.1317587, 0.1770989, 0.2222181", \
                        "0.0304036, 0.0388562, 0.0466169, 0.0533056, 0.0598608, 0.0657936, 0.0762431, 0.0952560, 0.1109914, 0.1391344, 0.1624722, 0.2076735, 0.2527958", \
                        "0.0295217, 0.0397553, 0.0492449, 0.0574101, 0.0653642, 0.0725139, 0.0853292, 0.1083910, 0.1272221, 0.1610006, 0.1887906, 0.2386670, 0.2834740", \
                        "0.0265606, 0.0387664, 0.0499108, 0.0596478, 0.0690429, 0.0774938, 0.0925964, 0.1195776, 0.1418092, 0.1813255, 0.2137051, 0.2714084, 0.3192499", \
                        "0.0222478, 0.0361782, 0.0489038, 0.0599593, 0.0706706, 0.0804244, 0.0975465, 0.1282161, 0.1533449, 0.1982151, 0.2348130, 0.2996638, 0.3525223", \
                        "0.0107642, 0.0278573, 0.0434360, 0.0570637, 0.0699678, 0.0817418, 0.1027002, 0.1399048, 0.1707107, 0.2246915, 0.2686259, 0.3464123, 0.4106581", \
                        "-0.0057451, 0.0146584, 0.0332537, 0.0492485, 0.0648630, 0.0788191, 0.1035080, 0.1475117, 0.1836874, 0.2475495, 0.2988888, 0.3900076, 0.4642702", \
                        "-0.0244827, -0.0011017, 0.0200736, 0.0385746, 0.0563781, 0.0723133, 0.1004172, 0.1506750, 0.1919923, 0.2641207, 0.3229538, 0.4255424, 0.5095326", \
                        "-0.0450801, -0.0188917, 0.0048591, 0.0255082, 0.0453164, 0.0631678, 0.0948694, 0.1506213, 0.1965944, 0.2769235, 0.3428046, 0.4561516, 0.5486958", \
                        "-0.0668634, -0.0381004, -0.0119772, 0.0106775, 0.0324471, 0.0521267, 0.0867269, 0.1481196, 0.1983846, 0.2862123, 0.3577149, 0.4819198, 0.5830783");
                }
                rise_transition ("del_11_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0724943, 0.0957984, 0.1454896, 0.2523844, 0.4828122, 0.9830333, 2.0681466", \
                        "0.0718553, 0.0954437, 0.1453996, 0.2521808, 0.4830646, 0.9828499, 2.0681235", \
                        "0.0702618, 0.0945108, 0.1451103, 0.2522329, 0.4830920, 0.9830605, 2.0691014", \
                        "0.0702330, 0.0934535, 0.1443530, 0.2521302, 0.4828663, 0.9831047, 2.0681729", \
                        "0.0731336, 0.0947392, 0.1436500, 0.2520080, 0.4830894, 0.9828664, 2.0669942", \
                        "0.0850877, 0.1036417, 0.1473219, 0.2512926, 0.4830238, 0.9830023, 2.0682729", \
                        "0.0967242, 0.1164982, 0.1562026, 0.2534873, 0.4824116, 0.9829139, 2.0685321", \
                        "0.1196476, 0.1427138, 0.1856916, 0.2711675, 0.4847542, 0.9834439, 2.0684167", \
                        "0.1417546, 0.1669279, 0.2138876, 0.2992318, 0.4957296, 0.9830699, 2.0685703", \
                        "0.1859029, 0.2171446, 0.2730970, 0.3701080, 0.5490832, 0.9947600, 2.0682768", \
                        "0.2232415, 0.2599661, 0.3250708, 0.4346816, 0.6206472, 1.0306203, 2.0687935");
                }
                fall_transition ("del_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0066480, 0.0091153, 0.0144861, 0.0261417, 0.0388148, 0.0514411, 0.0788782, 0.1063754, 0.1657755, 0.2255462", \
                        "0.0082657, 0.0101651, 0.0148695, 0.0261641, 0.0387959, 0.0514653, 0.0788462, 0.1064254, 0.1658597, 0.2255540", \
                        "0.0134898, 0.0159753, 0.0204746, 0.0292484, 0.0402012, 0.0519544, 0.0789088, 0.1063181, 0.1660612, 0.2255015", \
                        "0.0185700, 0.0216799, 0.0272432, 0.0368226, 0.0459084, 0.0561279, 0.0804665, 0.1067166, 0.1659510, 0.2255259", \
                        "0.0231843, 0.0268276, 0.0333004, 0.0443365, 0.0539423, 0.0628401, 0.0849674, 0.1093594, 0.1660390, 0.2253321", \
                        "0.0328578, 0.0375052, 0.0457431, 0.0595391, 0.0715293, 0.0817836, 0.1010130, 0.1216709, 0.1721653, 0.2275852", \
                        "0.0416706, 0.0472958, 0.0570148, 0.0731149, 0.0871251, 0.0987983, 0.1205993, 0.1393593, 0.1844137, 0.2353568", \
                        "0.0601040, 0.0675143, 0.0801642, 0.1007700, 0.1182417, 0.1332671, 0.1603544, 0.1833613, 0.2258820, 0.2679428", \
                        "0.0768765, 0.0858156, 0.1010259, 0.1254742, 0.1460238, 0.1634767, 0.1952559, 0.2222540, 0.2701910, 0.3118718", \
                        "0.1118851, 0.1241197, 0.1442096, 0.1763327, 0.2029991, 0.2248459, 0.2657435, 0.2994235, 0.3607393, 0.4125002", \
                        "0.1439393, 0.1588030, 0.1836069, 0.2222355, 0.2539629, 0.2804815, 0.3278032, 0.3674588, 0.4393236, 0.4999634");
                }
                ocv_sigma_cell_rise ("del_10_8") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0012420, 0.0015576, 0.0022730, 0.0036913, 0.0053641, 0.0069955, 0.0138665, 0.0285543", \
                        "0.0012924, 0.0015937, 0.0022731, 0.0036753, 0.0053422, 0.0068846, 0.0137635, 0.0285712", \
                        "0.0013132, 0.0017049, 0.0023039, 0.0038153, 0.0053565, 0.0070596, 0.0138362, 0.0286374", \
                        "0.0015002, 0.0019093, 0.0026527, 0.0040629, 0.0056110, 0.0071853, 0.0139856, 0.0293401", \
                        "0.0024358, 0.0024437, 0.0029439, 0.0044047, 0.0059624, 0.0075681, 0.0144180, 0.0290134", \
                        "0.0032625, 0.0033186, 0.0033961, 0.0048276, 0.0062939, 0.0079572, 0.0147389, 0.0294889", \
                        "0.0052414, 0.0050668, 0.0054376, 0.0055687, 0.0071961, 0.0087991, 0.0155709, 0.0303492", \
                        "0.0069826, 0.0070702, 0.0072189, 0.0075595, 0.0081345, 0.0096924, 0.0164531, 0.0310816", \
                        "0.0118070, 0.0116071, 0.0118285, 0.0119498, 0.0124252, 0.0126484, 0.0184492, 0.0331791", \
                        "0.0171144, 0.0166219, 0.0162093, 0.0166923, 0.0168023, 0.0171945, 0.0205548, 0.0350951");
                }
                ocv_sigma_cell_fall ("del_14_13") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004907, 0.0006029, 0.0006999, 0.0007941, 0.0009064, 0.0010065, 0.0011904, 0.0016316, 0.0020926, 0.0030513, 0.0039534, 0.0060780, 0.0082833", \
                        "0.0007823, 0.0007573, 0.0008667, 0.0009644, 0.0010802, 0.0011812, 0.0014034, 0.0018514, 0.0022902, 0.0032554, 0.0041906, 0.0064141, 0.0084476", \
                        "0.0016965, 0.0017228, 0.0017764, 0.0017810, 0.0017868, 0.0018135, 0.0018055, 0.0022366, 0.0027150, 0.0036746, 0.0046431, 0.0066290, 0.0087198", \
                        "0.0027315, 0.0027830, 0.0028207, 0.0028793, 0.0028629, 0.0028601, 0.0029257, 0.0030458, 0.0031798, 0.0041722, 0.0051571, 0.0072870, 0.0091266", \
                        "0.0037798, 0.0038394, 0.0038961, 0.0039399, 0.0039864, 0.0039314, 0.0040337, 0.0041225, 0.0041357, 0.0046441, 0.0055894, 0.0077494, 0.0098599", \
                        "0.0061750, 0.0061895, 0.0063030, 0.0062963, 0.0063644, 0.0064128, 0.0064752, 0.0065139, 0.0066570, 0.0067630, 0.0068880, 0.0088271, 0.0110122", \
                        "0.0084640, 0.0085929, 0.0086922, 0.0088100, 0.0087964, 0.0088155, 0.0088508, 0.0090451, 0.0091164, 0.0091317, 0.0094252, 0.0098970, 0.0120822", \
                        "0.0111389, 0.0112951, 0.0113703, 0.0114391, 0.0115779, 0.0116001, 0.0118341, 0.0117871, 0.0119434, 0.0121430, 0.0122938, 0.0125420, 0.0133401", \
                        "0.0137214, 0.0138507, 0.0141412, 0.0142564, 0.0142726, 0.0143742, 0.0145101, 0.0147160, 0.0147528, 0.0149202, 0.0151210, 0.0152003, 0.0156921", \
                        "0.0187615, 0.0192147, 0.0193737, 0.0195990, 0.0196576, 0.0197974, 0.0200623, 0.0202541, 0.0203021, 0.0205563, 0.0209293, 0.0210850, 0.0213822", \
                        "0.0245053, 0.0249704, 0.0254035, 0.0255335, 0.0259657, 0.0259368, 0.0262312, 0.0266627, 0.0267947, 0.0270851, 0.0277332, 0.0276622, 0.0278672", \
                        "0.0301781, 0.0307204, 0.0313434, 0.0315853, 0.0317064, 0.0320055, 0.0324656, 0.0328171, 0.0332824, 0.0337697, 0.0338509, 0.0347371, 0.0349571", \
                        "0.0356483, 0.0364899, 0.0370499, 0.0374185, 0.0378859, 0.0381712, 0.0386436, 0.0391998, 0.0395438, 0.0403146, 0.0403654, 0.0407503, 0.0414522", \
                        "0.0410225, 0.0420272, 0.0427858, 0.0431383, 0.0437097, 0.0439877, 0.0444662, 0.0454051, 0.0461758, 0.0466329, 0.0468532, 0.0477066, 0.0485113");
                }
                ocv_sigma_rise_transition ("del_11_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0009632, 0.0012144, 0.0020893, 0.0036680, 0.0076110, 0.0155807, 0.0337973", \
                        "0.0008847, 0.0013138, 0.0019536, 0.0037532, 0.0076851, 0.0158672, 0.0337167", \
                        "0.0009212, 0.0012968, 0.0020525, 0.0037260, 0.0073987, 0.0162235, 0.0340988", \
                        "0.0007382, 0.0011983, 0.0020921, 0.0035522, 0.0073649, 0.0159799, 0.0340134", \
                        "0.0007134, 0.0010129, 0.0019375, 0.0039240, 0.0075182, 0.0156730, 0.0332393", \
                        "0.0006409, 0.0008352, 0.0015297, 0.0036023, 0.0076189, 0.0159098, 0.0341455", \
                        "0.0006187, 0.0008148, 0.0012809, 0.0032946, 0.0077339, 0.0158903, 0.0338806", \
                        "0.0010241, 0.0009599, 0.0012573, 0.0028014, 0.0071752, 0.0161458, 0.0343601", \
                        "0.0017951, 0.0013657, 0.0015024, 0.0017736, 0.0066372, 0.0160027, 0.0343291", \
                        "0.0048531, 0.0041494, 0.0034832, 0.0022424, 0.0042923, 0.0147562, 0.0335141", \
                        "0.0074116, 0.0070292, 0.0065247, 0.0040177, 0.0050319, 0.0118936, 0.0345418");
                }
                ocv_sigma_fall_transition ("del_11_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0002920, 0.0003946, 0.0006524, 0.0011938, 0.0017670, 0.0023536, 0.0036403, 0.0049050, 0.0076285, 0.0103260", \
                        "0.0000267, 0.0001636, 0.0005143, 0.0011939, 0.0017653, 0.0023525, 0.0035993, 0.0048966, 0.0077243, 0.0102760", \
                        "0.0000697, 0.0000424, 0.0000520, 0.0006615, 0.0014266, 0.0021176, 0.0036394, 0.0048313, 0.0076880, 0.0102673", \
                        "0.0000591, 0.0000659, 0.0001407, 0.0001487, 0.0008041, 0.0016004, 0.0030631, 0.0047868, 0.0075742, 0.0104772", \
                        "0.0001256, 0.0001004, 0.0002174, 0.0002622, 0.0002631, 0.0008702, 0.0025330, 0.0043054, 0.0074840, 0.0103321", \
                        "0.0001696, 0.0001505, 0.0002019, 0.0002102, 0.0001880, 0.0005766, 0.0011365, 0.0025740, 0.0060125, 0.0097213", \
                        "0.0002885, 0.0002674, 0.0002999, 0.0003090, 0.0002688, 0.0004561, 0.0005019, 0.0014151, 0.0047743, 0.0082710", \
                        "0.0006549, 0.0006882, 0.0003569, 0.0005520, 0.0006091, 0.0004908, 0.0005182, 0.0007700, 0.0011923, 0.0044088", \
                        "0.0010793, 0.0008147, 0.0008567, 0.0007593, 0.0006322, 0.0008352, 0.0011108, 0.0008261, 0.0007974, 0.0017804", \
                        "0.0018384, 0.0018390, 0.0015618, 0.0018145, 0.0009957, 0.0016583, 0.0014605, 0.0017804, 0.0021986, 0.0014799", \
                        "0.0028686, 0.0028373, 0.0027004, 0.0022577, 0.0016380, 0.0018823, 0.0011569, 0.0023561, 0.0017662, 0.0024580");
                }
            }
        }
    }
}
