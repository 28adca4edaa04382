/* Written by dodrift 0.1.0 (dodrift characterise) from its own ngspice runs of the kit's netlists at the five_year_industrial corner. Generated file; edit the generator, not this file. This proof library holds every arc of the cell that passed, for the project's own proofs of the arcs it times; a cell that lost an arc is left out of every library that a user reads, so never hand this file to a user. */
library ("dodrift_sky130_fd_sc_hd__o211ai_2__five_year_industrial__proof") {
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
    lu_table_template ("del_8_8") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("del_10_9") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("del_10_10") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
    cell ("sky130_fd_sc_hd__o211ai_2") {
        area : 12.5120000;
        cell_footprint : "sky130_fd_sc_hd__o211ai";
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
        pin ("A1") {
            direction : input;
            capacitance : 0.0038940;
            rise_capacitance : 0.0039094;
            fall_capacitance : 0.0038786;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.0039524;
            rise_capacitance : 0.0039825;
            fall_capacitance : 0.0039222;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.0039646;
            rise_capacitance : 0.0039909;
            fall_capacitance : 0.0039383;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("C1") {
            direction : input;
            capacitance : 0.0040584;
            rise_capacitance : 0.0040589;
            fall_capacitance : 0.0040579;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("Y") {
            direction : output;
            function : "(!A1&!A2) | (!B1) | (!C1)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            max_transition : 1.5000000;
            max_capacitance : 0.1224648;
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0917477, 0.0989284, 0.1167140, 0.1605362, 0.2693324, 0.5425481, 1.2335465", \
                        "0.0971804, 0.1044237, 0.1223175, 0.1662987, 0.2752436, 0.5485559, 1.2396040", \
                        "0.1104413, 0.1177001, 0.1356687, 0.1798339, 0.2890472, 0.5625884, 1.2537299", \
                        "0.1398806, 0.1471249, 0.1650494, 0.2092185, 0.3186059, 0.5924571, 1.2838044", \
                        "0.2032879, 0.2113931, 0.2306755, 0.2758377, 0.3852702, 0.6593673, 1.3510410", \
                        "0.3202222, 0.3313425, 0.3573859, 0.4149116, 0.5366004, 0.8126503, 1.5049845", \
                        "0.4287240, 0.4431884, 0.4768217, 0.5492485, 0.6949555, 0.9918565, 1.6826768", \
                        "0.5259448, 0.5431352, 0.5829815, 0.6684425, 0.8366917, 1.1598687, 1.8599390");
                }
                cell_fall ("del_10_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.1336770000");
                    values("0.0397480, 0.0430736, 0.0511709, 0.0708400, 0.0952046, 0.1193378, 0.1802411, 0.2409514, 0.5484504", \
                        "0.0438317, 0.0471840, 0.0553284, 0.0750512, 0.0994441, 0.1235911, 0.1845104, 0.2452278, 0.5527374", \
                        "0.0517879, 0.0551603, 0.0633571, 0.0831875, 0.1076530, 0.1318359, 0.1928084, 0.2535470, 0.5610916", \
                        "0.0651241, 0.0690108, 0.0782025, 0.0993322, 0.1241062, 0.1483761, 0.2094537, 0.2702344, 0.5778722", \
                        "0.0837546, 0.0889891, 0.1009514, 0.1268883, 0.1558017, 0.1826230, 0.2460175, 0.3070610, 0.6149738", \
                        "0.0939056, 0.1007466, 0.1162557, 0.1487484, 0.1828937, 0.2134110, 0.2833322, 0.3479775, 0.6573719", \
                        "0.0975561, 0.1058483, 0.1246200, 0.1635815, 0.2035417, 0.2381349, 0.3146140, 0.3837781, 0.6993511", \
                        "0.0963586, 0.1062053, 0.1284432, 0.1743743, 0.2209542, 0.2606212, 0.3452887, 0.4196493, 0.7475025", \
                        "0.0916472, 0.1029113, 0.1283624, 0.1807420, 0.2335198, 0.2781755, 0.3716675, 0.4515805, 0.7939360", \
                        "0.0754601, 0.0893015, 0.1205178, 0.1845445, 0.2486528, 0.3025781, 0.4134970, 0.5052828, 0.8769009");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0675943, 0.0767466, 0.0998322, 0.1578486, 0.3042389, 0.6746469, 1.6133702", \
                        "0.0675986, 0.0767610, 0.0998305, 0.1578183, 0.3042266, 0.6745904, 1.6133465", \
                        "0.0675883, 0.0767469, 0.0998250, 0.1578118, 0.3041983, 0.6744997, 1.6134894", \
                        "0.0682150, 0.0771857, 0.0999236, 0.1578219, 0.3042150, 0.6745010, 1.6134741", \
                        "0.0808745, 0.0891419, 0.1096574, 0.1631280, 0.3048655, 0.6746924, 1.6135173", \
                        "0.1181324, 0.1274827, 0.1496798, 0.2014674, 0.3279321, 0.6779808, 1.6134964", \
                        "0.1958309, 0.2081669, 0.2368579, 0.2990687, 0.4321808, 0.7421879, 1.6217337");
                }
                fall_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0241006, 0.0280658, 0.0380778, 0.0634071, 0.1276968, 0.2907765, 0.7042340", \
                        "0.0241010, 0.0280595, 0.0380768, 0.0633962, 0.1276929, 0.2908599, 0.7039368", \
                        "0.0245333, 0.0283846, 0.0381851, 0.0633858, 0.1276952, 0.2908035, 0.7040654", \
                        "0.0292161, 0.0330270, 0.0425283, 0.0661415, 0.1284088, 0.2908059, 0.7045618", \
                        "0.0426508, 0.0467309, 0.0566320, 0.0806097, 0.1391160, 0.2938304, 0.7043180", \
                        "0.0737061, 0.0790343, 0.0914215, 0.1186445, 0.1789182, 0.3235377, 0.7123131", \
                        "0.1360019, 0.1437761, 0.1616807, 0.1991262, 0.2724819, 0.4227561, 0.7831284");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0013210, 0.0013910, 0.0015862, 0.0021341, 0.0035844, 0.0073157, 0.0168289", \
                        "0.0013227, 0.0014005, 0.0015954, 0.0021413, 0.0036001, 0.0073279, 0.0168346", \
                        "0.0013916, 0.0014637, 0.0016641, 0.0022135, 0.0036670, 0.0074085, 0.0169009", \
                        "0.0016094, 0.0016874, 0.0018746, 0.0024050, 0.0038411, 0.0075654, 0.0170692", \
                        "0.0026072, 0.0026073, 0.0026977, 0.0030053, 0.0043286, 0.0079512, 0.0173878", \
                        "0.0054850, 0.0054807, 0.0054926, 0.0055980, 0.0060531, 0.0091428, 0.0182677", \
                        "0.0087315, 0.0087520, 0.0087865, 0.0088628, 0.0091865, 0.0108615, 0.0195363", \
                        "0.0118475, 0.0118714, 0.0119332, 0.0120802, 0.0123604, 0.0134539, 0.0209987");
                }
                ocv_sigma_cell_fall ("del_10_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.1336770000");
                    values("0.0008668, 0.0009407, 0.0011262, 0.0015998, 0.0022022, 0.0028058, 0.0043408, 0.0058777, 0.0136799", \
                        "0.0009993, 0.0010683, 0.0012449, 0.0017006, 0.0022914, 0.0028888, 0.0044143, 0.0059470, 0.0137392", \
                        "0.0014380, 0.0014913, 0.0016422, 0.0020441, 0.0025890, 0.0031559, 0.0046376, 0.0061452, 0.0139002", \
                        "0.0029047, 0.0029252, 0.0029845, 0.0031691, 0.0035071, 0.0039722, 0.0052910, 0.0067042, 0.0142813", \
                        "0.0063903, 0.0063963, 0.0064292, 0.0065237, 0.0066830, 0.0068779, 0.0075078, 0.0086141, 0.0154664", \
                        "0.0103858, 0.0103990, 0.0104308, 0.0105123, 0.0106271, 0.0107665, 0.0112076, 0.0117638, 0.0173994", \
                        "0.0143211, 0.0143424, 0.0143885, 0.0144906, 0.0146065, 0.0147290, 0.0150889, 0.0155433, 0.0198053", \
                        "0.0187785, 0.0188097, 0.0188844, 0.0190284, 0.0191709, 0.0192966, 0.0196127, 0.0200029, 0.0230233", \
                        "0.0231494, 0.0231903, 0.0233007, 0.0235024, 0.0236949, 0.0238516, 0.0241897, 0.0245360, 0.0270674", \
                        "0.0315976, 0.0316937, 0.0318937, 0.0322719, 0.0325947, 0.0328319, 0.0332724, 0.0336202, 0.0357396");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0011164, 0.0011904, 0.0014145, 0.0020859, 0.0038853, 0.0085182, 0.0205892", \
                        "0.0011039, 0.0011967, 0.0014219, 0.0020636, 0.0039037, 0.0085159, 0.0204689", \
                        "0.0011177, 0.0012018, 0.0014235, 0.0020758, 0.0038645, 0.0085000, 0.0201287", \
                        "0.0010517, 0.0011787, 0.0014224, 0.0020725, 0.0038318, 0.0085781, 0.0203038", \
                        "0.0009482, 0.0009588, 0.0011645, 0.0018445, 0.0037875, 0.0083783, 0.0205018", \
                        "0.0011458, 0.0010527, 0.0010001, 0.0013636, 0.0030768, 0.0080737, 0.0202728", \
                        "0.0021607, 0.0019951, 0.0019231, 0.0014562, 0.0022626, 0.0065469, 0.0195341");
                }
                ocv_sigma_fall_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0004266, 0.0005107, 0.0007322, 0.0012978, 0.0027514, 0.0065105, 0.0155921", \
                        "0.0004260, 0.0005103, 0.0007246, 0.0012776, 0.0027545, 0.0064617, 0.0158189", \
                        "0.0003666, 0.0004601, 0.0006795, 0.0012953, 0.0027628, 0.0064741, 0.0159750", \
                        "0.0002622, 0.0003346, 0.0005300, 0.0011202, 0.0026688, 0.0064614, 0.0154678", \
                        "0.0004539, 0.0003836, 0.0002858, 0.0007365, 0.0022123, 0.0060964, 0.0159985", \
                        "0.0009197, 0.0008300, 0.0006250, 0.0005004, 0.0013368, 0.0050076, 0.0151107", \
                        "0.0015884, 0.0015501, 0.0013399, 0.0010593, 0.0009306, 0.0031337, 0.0124430");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_10_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0322418, 0.0356969, 0.0441868, 0.0650122, 0.0909767, 0.1167897, 0.1820664, 0.2472292, 0.4124695, 0.5776508", \
                        "0.0376349, 0.0411417, 0.0497660, 0.0708506, 0.0969907, 0.1229075, 0.1883056, 0.2535248, 0.4188380, 0.5840403", \
                        "0.0515642, 0.0550208, 0.0635911, 0.0847579, 0.1110588, 0.1371084, 0.2027111, 0.2680356, 0.4334678, 0.5987251", \
                        "0.0820611, 0.0865589, 0.0965733, 0.1181842, 0.1444060, 0.1704717, 0.2362168, 0.3016673, 0.4672932, 0.6326421", \
                        "0.1104153, 0.1163770, 0.1295906, 0.1561213, 0.1845446, 0.2095566, 0.2752125, 0.3406689, 0.5063598, 0.6718025", \
                        "0.1348859, 0.1421137, 0.1581170, 0.1900972, 0.2221342, 0.2489202, 0.3144906, 0.3798855, 0.5455534, 0.7110393", \
                        "0.1833590, 0.1930345, 0.2144831, 0.2572837, 0.2991834, 0.3335814, 0.4054464, 0.4708328, 0.6363629, 0.8016795", \
                        "0.2255615, 0.2372586, 0.2632648, 0.3152754, 0.3658957, 0.4077329, 0.4920690, 0.5617970, 0.7274214, 0.8925388", \
                        "0.3107031, 0.3261320, 0.3606280, 0.4301851, 0.4974311, 0.5542725, 0.6667303, 0.7560456, 0.9436940, 1.1030299", \
                        "0.3866616, 0.4050447, 0.4463411, 0.5301885, 0.6122525, 0.6808345, 0.8174706, 0.9256090, 1.1418345, 1.3137640");
                }
                cell_fall ("del_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0359293, 0.0393543, 0.0476175, 0.0674745, 0.0919356, 0.1161107, 0.1770686, 0.2377976, 0.3916357, 0.5453299", \
                        "0.0398394, 0.0432883, 0.0516161, 0.0715969, 0.0961447, 0.1203669, 0.1813877, 0.2421405, 0.3960137, 0.5497159", \
                        "0.0485656, 0.0519870, 0.0602963, 0.0803891, 0.1050639, 0.1293649, 0.1905012, 0.2513065, 0.4052623, 0.5589890", \
                        "0.0638244, 0.0681555, 0.0781613, 0.1003914, 0.1254365, 0.1499177, 0.2112854, 0.2722132, 0.4263132, 0.5801002", \
                        "0.0756776, 0.0810910, 0.0933603, 0.1193420, 0.1475335, 0.1732871, 0.2350486, 0.2961580, 0.4504642, 0.6043523", \
                        "0.0836442, 0.0900710, 0.1045808, 0.1347965, 0.1663445, 0.1944365, 0.2586057, 0.3200188, 0.4745521, 0.6285685", \
                        "0.0936013, 0.1020356, 0.1210389, 0.1602783, 0.2001918, 0.2343533, 0.3082079, 0.3738755, 0.5297505, 0.6841195", \
                        "0.0971015, 0.1072268, 0.1300620, 0.1771021, 0.2246551, 0.2649641, 0.3496031, 0.4219461, 0.5841489, 0.7390866", \
                        "0.0959361, 0.1078084, 0.1345773, 0.1896718, 0.2451249, 0.2919530, 0.3889947, 0.4698945, 0.6446482, 0.8023380", \
                        "0.0916156, 0.1050270, 0.1353146, 0.1975915, 0.2601627, 0.3129499, 0.4217463, 0.5113628, 0.6994646, 0.8643924", \
                        "0.0759496, 0.0921035, 0.1285803, 0.2036167, 0.2788367, 0.3423507, 0.4723210, 0.5785674, 0.7950910, 0.9770635");
                }
                rise_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0306023, 0.0354830, 0.0477776, 0.0782895, 0.1529020, 0.2456808, 0.3379547, 0.5721758, 0.8059149", \
                        "0.0306071, 0.0354824, 0.0477825, 0.0782911, 0.1529009, 0.2456575, 0.3379837, 0.5721178, 0.8059069", \
                        "0.0317617, 0.0362430, 0.0479809, 0.0782995, 0.1528997, 0.2456808, 0.3379703, 0.5718257, 0.8060602", \
                        "0.0368690, 0.0406671, 0.0510498, 0.0788058, 0.1528263, 0.2456243, 0.3379199, 0.5721075, 0.8062501", \
                        "0.0442754, 0.0474134, 0.0562924, 0.0819212, 0.1530529, 0.2456738, 0.3379675, 0.5721332, 0.8060430", \
                        "0.0609708, 0.0644849, 0.0727289, 0.0939228, 0.1571384, 0.2461237, 0.3379979, 0.5720088, 0.8059457", \
                        "0.0762146, 0.0801217, 0.0894311, 0.1100612, 0.1664269, 0.2495293, 0.3387399, 0.5716889, 0.8060410", \
                        "0.1072201, 0.1121078, 0.1235544, 0.1479197, 0.1986407, 0.2696126, 0.3497822, 0.5712212, 0.8061692", \
                        "0.1341084, 0.1397948, 0.1534882, 0.1819231, 0.2365901, 0.3000923, 0.3722183, 0.5798428, 0.8077313", \
                        "0.1861781, 0.1940259, 0.2120211, 0.2496249, 0.3192643, 0.3868098, 0.4486849, 0.6279055, 0.8313442", \
                        "0.2303624, 0.2397945, 0.2620014, 0.3079891, 0.3918375, 0.4704831, 0.5359458, 0.7017326, 0.8816174");
                }
                fall_transition ("del_8_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0241112, 0.0280675, 0.0380720, 0.0634033, 0.0955683, 0.1276980, 0.2907809, 0.7043013", \
                        "0.0240846, 0.0280507, 0.0380687, 0.0634100, 0.0955614, 0.1276985, 0.2906918, 0.7039447", \
                        "0.0251316, 0.0288644, 0.0384208, 0.0633769, 0.0956268, 0.1276421, 0.2907663, 0.7040106", \
                        "0.0325619, 0.0363869, 0.0457051, 0.0678453, 0.0976791, 0.1286565, 0.2908498, 0.7044615", \
                        "0.0498466, 0.0545763, 0.0654687, 0.0896739, 0.1176598, 0.1444720, 0.2942788, 0.7045622", \
                        "0.0839324, 0.0907242, 0.1059278, 0.1376102, 0.1708686, 0.2004831, 0.3358989, 0.7122764", \
                        "0.1174073, 0.1259005, 0.1452334, 0.1848569, 0.2252659, 0.2595307, 0.4052933, 0.7505468", \
                        "0.1495578, 0.1593092, 0.1814179, 0.2270879, 0.2734362, 0.3129621, 0.4713949, 0.8096421");
                }
                ocv_sigma_cell_rise ("del_10_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0005117, 0.0005661, 0.0007038, 0.0010560, 0.0015004, 0.0019456, 0.0030723, 0.0041977, 0.0070539, 0.0099233", \
                        "0.0005323, 0.0005875, 0.0007282, 0.0010843, 0.0015326, 0.0019791, 0.0031081, 0.0042323, 0.0070958, 0.0099546", \
                        "0.0005947, 0.0006512, 0.0007936, 0.0011535, 0.0016048, 0.0020553, 0.0031884, 0.0043201, 0.0071828, 0.0100420", \
                        "0.0010504, 0.0010595, 0.0010864, 0.0013298, 0.0017837, 0.0022332, 0.0033788, 0.0045112, 0.0073735, 0.0102337", \
                        "0.0016516, 0.0016584, 0.0016860, 0.0017563, 0.0019994, 0.0024471, 0.0035921, 0.0047256, 0.0076068, 0.0104747", \
                        "0.0022457, 0.0022571, 0.0022840, 0.0023559, 0.0024479, 0.0026657, 0.0038101, 0.0049515, 0.0078249, 0.0106921", \
                        "0.0036020, 0.0036201, 0.0036533, 0.0037370, 0.0038357, 0.0039317, 0.0043242, 0.0054637, 0.0083371, 0.0112275", \
                        "0.0049725, 0.0049802, 0.0050170, 0.0051143, 0.0052158, 0.0053163, 0.0055368, 0.0059765, 0.0088506, 0.0117378", \
                        "0.0082518, 0.0082069, 0.0081787, 0.0082518, 0.0083805, 0.0084950, 0.0087525, 0.0089818, 0.0100574, 0.0129230", \
                        "0.0117783, 0.0116544, 0.0114760, 0.0114205, 0.0115307, 0.0116504, 0.0119331, 0.0121801, 0.0127618, 0.0141338");
                }
                ocv_sigma_cell_fall ("del_11_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0008502, 0.0009286, 0.0011241, 0.0016086, 0.0022172, 0.0028245, 0.0043649, 0.0059033, 0.0098020, 0.0136778", \
                        "0.0009610, 0.0010360, 0.0012256, 0.0017013, 0.0023050, 0.0029094, 0.0044436, 0.0059814, 0.0098791, 0.0137502", \
                        "0.0013225, 0.0013704, 0.0015382, 0.0019714, 0.0025387, 0.0031185, 0.0046222, 0.0061437, 0.0100221, 0.0138879", \
                        "0.0028458, 0.0028595, 0.0029009, 0.0030392, 0.0033544, 0.0038482, 0.0052102, 0.0066506, 0.0104214, 0.0142508", \
                        "0.0045849, 0.0045970, 0.0046227, 0.0047075, 0.0048604, 0.0050118, 0.0061464, 0.0074641, 0.0110517, 0.0147917", \
                        "0.0063129, 0.0063244, 0.0063530, 0.0064269, 0.0065398, 0.0066865, 0.0072625, 0.0084400, 0.0118237, 0.0154362", \
                        "0.0102064, 0.0102328, 0.0102898, 0.0103967, 0.0105038, 0.0106090, 0.0109343, 0.0113848, 0.0140285, 0.0173101", \
                        "0.0139849, 0.0140324, 0.0141300, 0.0143016, 0.0144482, 0.0145668, 0.0148471, 0.0151777, 0.0165981, 0.0195862", \
                        "0.0181805, 0.0182651, 0.0184347, 0.0187119, 0.0189320, 0.0190817, 0.0194009, 0.0196845, 0.0206597, 0.0225837", \
                        "0.0222214, 0.0223479, 0.0226194, 0.0230366, 0.0233487, 0.0235593, 0.0239447, 0.0242336, 0.0250449, 0.0261837", \
                        "0.0298856, 0.0301271, 0.0306117, 0.0314016, 0.0319669, 0.0323353, 0.0329208, 0.0333030, 0.0340649, 0.0349232");
                }
                ocv_sigma_rise_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0006685, 0.0007469, 0.0009421, 0.0014121, 0.0025488, 0.0040618, 0.0055810, 0.0094410, 0.0134681", \
                        "0.0006704, 0.0007493, 0.0009398, 0.0014084, 0.0025450, 0.0040451, 0.0055862, 0.0095073, 0.0133252", \
                        "0.0005776, 0.0006770, 0.0009141, 0.0014107, 0.0025415, 0.0040473, 0.0056189, 0.0095030, 0.0134218", \
                        "0.0004669, 0.0005455, 0.0007529, 0.0013000, 0.0025489, 0.0040728, 0.0056154, 0.0095005, 0.0132503", \
                        "0.0003933, 0.0004395, 0.0005982, 0.0011646, 0.0025493, 0.0040466, 0.0056025, 0.0094173, 0.0132995", \
                        "0.0005985, 0.0005649, 0.0005303, 0.0008245, 0.0021574, 0.0040170, 0.0055917, 0.0095621, 0.0133708", \
                        "0.0007375, 0.0006907, 0.0005718, 0.0005090, 0.0017906, 0.0036659, 0.0054867, 0.0094046, 0.0133842", \
                        "0.0010411, 0.0010625, 0.0007891, 0.0006938, 0.0011305, 0.0027047, 0.0047852, 0.0093750, 0.0132971", \
                        "0.0016281, 0.0014631, 0.0012631, 0.0008526, 0.0008412, 0.0020538, 0.0035720, 0.0087576, 0.0132095", \
                        "0.0033315, 0.0032767, 0.0028235, 0.0019505, 0.0013304, 0.0009137, 0.0021245, 0.0066094, 0.0108667", \
                        "0.0050962, 0.0048989, 0.0045253, 0.0037042, 0.0020496, 0.0019146, 0.0009674, 0.0045638, 0.0095989");
                }
                ocv_sigma_fall_transition ("del_8_8") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0004269, 0.0005130, 0.0007171, 0.0013169, 0.0020262, 0.0027556, 0.0064605, 0.0152282", \
                        "0.0004282, 0.0005136, 0.0007399, 0.0012980, 0.0020034, 0.0027573, 0.0064467, 0.0153820", \
                        "0.0003134, 0.0004007, 0.0006413, 0.0012866, 0.0020247, 0.0027826, 0.0064290, 0.0157390", \
                        "0.0002524, 0.0002924, 0.0004206, 0.0009698, 0.0018071, 0.0026359, 0.0064833, 0.0154108", \
                        "0.0004153, 0.0004089, 0.0003834, 0.0005787, 0.0011570, 0.0018394, 0.0060608, 0.0157613", \
                        "0.0007836, 0.0007034, 0.0006735, 0.0006526, 0.0007300, 0.0011243, 0.0040943, 0.0145855", \
                        "0.0011827, 0.0010956, 0.0010475, 0.0010714, 0.0009197, 0.0011183, 0.0028986, 0.0122884", \
                        "0.0017242, 0.0017350, 0.0016941, 0.0016081, 0.0013009, 0.0015218, 0.0023715, 0.0099880");
                }
            }
        }
    }
}
