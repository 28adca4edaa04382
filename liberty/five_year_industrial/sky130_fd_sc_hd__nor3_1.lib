/* Written by dodrift 0.1.0 (dodrift characterise) from its own ngspice runs of the kit's netlists at the five_year_industrial corner. Generated file; edit the generator, not this file. */
library ("dodrift_sky130_fd_sc_hd__nor3_1__five_year_industrial") {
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
            capacitance : 0.0019984;
            rise_capacitance : 0.0019913;
            fall_capacitance : 0.0020056;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0020042;
            rise_capacitance : 0.0019984;
            fall_capacitance : 0.0020100;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("C") {
            direction : input;
            capacitance : 0.0020342;
            rise_capacitance : 0.0020351;
            fall_capacitance : 0.0020333;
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
            max_capacitance : 0.0408004;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0979495, 0.1145456, 0.1494275, 0.2229625, 0.3797491, 0.7176571, 1.4494046", \
                        "0.1022391, 0.1185779, 0.1533452, 0.2272386, 0.3847951, 0.7234285, 1.4556073", \
                        "0.1152117, 0.1312457, 0.1655251, 0.2390428, 0.3968464, 0.7362815, 1.4691766", \
                        "0.1440142, 0.1598626, 0.1937943, 0.2667160, 0.4239862, 0.7635246, 1.4973347", \
                        "0.2002744, 0.2180075, 0.2538507, 0.3269227, 0.4835650, 0.8224376, 1.5563021", \
                        "0.2997797, 0.3228958, 0.3675922, 0.4525188, 0.6156363, 0.9542221, 1.6875019", \
                        "0.4720334, 0.5078148, 0.5734644, 0.6882179, 0.8885662, 1.2539390, 1.9894081");
                }
                cell_fall ("del_12_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0141725, 0.0166398, 0.0217062, 0.0269368, 0.0319709, 0.0425432, 0.0527926, 0.0745206, 0.0958777, 0.1417210, 0.1872673", \
                        "0.0197911, 0.0220241, 0.0268268, 0.0319225, 0.0368774, 0.0473733, 0.0575878, 0.0792942, 0.1006386, 0.1464823, 0.1920280", \
                        "0.0298500, 0.0330006, 0.0387470, 0.0439787, 0.0487079, 0.0589057, 0.0689871, 0.0906017, 0.1119261, 0.1577524, 0.2032967", \
                        "0.0376677, 0.0416849, 0.0490021, 0.0556888, 0.0615789, 0.0725381, 0.0824478, 0.1038595, 0.1251065, 0.1708798, 0.2164221", \
                        "0.0434607, 0.0481637, 0.0568269, 0.0647440, 0.0717169, 0.0847070, 0.0958947, 0.1172822, 0.1384150, 0.1841033, 0.2295866", \
                        "0.0526439, 0.0587084, 0.0698984, 0.0801539, 0.0892150, 0.1061023, 0.1205996, 0.1470233, 0.1693520, 0.2147911, 0.2602263", \
                        "0.0584255, 0.0655938, 0.0789147, 0.0911461, 0.1019834, 0.1221205, 0.1394307, 0.1709403, 0.1975590, 0.2457660, 0.2909690", \
                        "0.0645993, 0.0739422, 0.0913440, 0.1074023, 0.1216463, 0.1481235, 0.1709026, 0.2122469, 0.2470012, 0.3094124, 0.3615146", \
                        "0.0651881, 0.0763538, 0.0972289, 0.1164280, 0.1335983, 0.1654264, 0.1928096, 0.2424375, 0.2840464, 0.3587618, 0.4207513", \
                        "0.0613538, 0.0743734, 0.0987891, 0.1213458, 0.1414146, 0.1787048, 0.2107990, 0.2688458, 0.3176317, 0.4046359, 0.4768382", \
                        "0.0546133, 0.0693030, 0.0968543, 0.1223376, 0.1450959, 0.1873051, 0.2236723, 0.2893481, 0.3445060, 0.4426071, 0.5240702", \
                        "0.0344992, 0.0522007, 0.0854509, 0.1162524, 0.1437635, 0.1947976, 0.2387466, 0.3180544, 0.3846392, 0.5028772, 0.6007063");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0681078, 0.0885568, 0.1328734, 0.2286516, 0.4361985, 0.8857644, 1.8613734", \
                        "0.0681971, 0.0886173, 0.1328315, 0.2287101, 0.4362125, 0.8857220, 1.8612152", \
                        "0.0682359, 0.0886048, 0.1328994, 0.2287277, 0.4361636, 0.8858758, 1.8609111", \
                        "0.0688339, 0.0889347, 0.1329775, 0.2287294, 0.4362385, 0.8855831, 1.8613913", \
                        "0.0793252, 0.0978966, 0.1388293, 0.2308369, 0.4362455, 0.8857018, 1.8615449", \
                        "0.1079898, 0.1277894, 0.1692949, 0.2561871, 0.4480468, 0.8871609, 1.8611821", \
                        "0.1789305, 0.2007442, 0.2457768, 0.3363667, 0.5217395, 0.9267982, 1.8675467");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0109190, 0.0139605, 0.0201352, 0.0325867, 0.0583064, 0.0857157, 0.1130651, 0.1724885, 0.2319038", \
                        "0.0116730, 0.0142062, 0.0198163, 0.0322119, 0.0581359, 0.0856155, 0.1130293, 0.1724837, 0.2318941", \
                        "0.0174906, 0.0197878, 0.0239789, 0.0339438, 0.0579614, 0.0854423, 0.1129563, 0.1724236, 0.2319209", \
                        "0.0231386, 0.0260513, 0.0312588, 0.0401587, 0.0610393, 0.0862981, 0.1128973, 0.1723537, 0.2317212", \
                        "0.0280734, 0.0314483, 0.0375459, 0.0479716, 0.0667697, 0.0897830, 0.1147392, 0.1721989, 0.2318945", \
                        "0.0379112, 0.0422616, 0.0500953, 0.0633224, 0.0847375, 0.1041866, 0.1257099, 0.1774852, 0.2331864", \
                        "0.0464750, 0.0517291, 0.0610643, 0.0766889, 0.1017908, 0.1231937, 0.1422367, 0.1887965, 0.2401813", \
                        "0.0640217, 0.0709134, 0.0832933, 0.1037108, 0.1357320, 0.1628674, 0.1854367, 0.2275648, 0.2712069", \
                        "0.0795215, 0.0879576, 0.1028251, 0.1272644, 0.1654742, 0.1973200, 0.2239227, 0.2726851, 0.3137226", \
                        "0.1113228, 0.1228019, 0.1428445, 0.1753753, 0.2253273, 0.2661408, 0.3005195, 0.3619383, 0.4134825", \
                        "0.1398819, 0.1539235, 0.1785373, 0.2180683, 0.2783115, 0.3270666, 0.3673767, 0.4401255, 0.4999654");
                }
                ocv_sigma_cell_rise ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0012440, 0.0015213, 0.0020765, 0.0032650, 0.0058404, 0.0113951, 0.0233987", \
                        "0.0012692, 0.0015186, 0.0020710, 0.0032705, 0.0058111, 0.0114453, 0.0233988", \
                        "0.0013622, 0.0016076, 0.0021451, 0.0033071, 0.0058646, 0.0114526, 0.0236319", \
                        "0.0018206, 0.0020122, 0.0024964, 0.0036097, 0.0061409, 0.0116341, 0.0237384", \
                        "0.0034834, 0.0035619, 0.0036677, 0.0045320, 0.0068348, 0.0122378, 0.0243320", \
                        "0.0077175, 0.0077180, 0.0077627, 0.0080079, 0.0091504, 0.0139229, 0.0254237", \
                        "0.0171310, 0.0171831, 0.0172778, 0.0174066, 0.0178627, 0.0196937, 0.0294278");
                }
                ocv_sigma_cell_fall ("del_12_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006911, 0.0008142, 0.0010521, 0.0012849, 0.0015025, 0.0019550, 0.0023942, 0.0033256, 0.0042467, 0.0062419, 0.0082312", \
                        "0.0008054, 0.0009347, 0.0011926, 0.0014374, 0.0016635, 0.0021261, 0.0025661, 0.0035049, 0.0044228, 0.0064209, 0.0084107", \
                        "0.0018030, 0.0018093, 0.0018270, 0.0018299, 0.0020128, 0.0025141, 0.0029646, 0.0039246, 0.0048527, 0.0068488, 0.0088457", \
                        "0.0029004, 0.0029149, 0.0029377, 0.0029535, 0.0029769, 0.0030161, 0.0034004, 0.0043793, 0.0053406, 0.0073383, 0.0093377", \
                        "0.0039754, 0.0039921, 0.0040229, 0.0040395, 0.0040714, 0.0041178, 0.0041498, 0.0048536, 0.0057980, 0.0078402, 0.0098301", \
                        "0.0064360, 0.0064650, 0.0064963, 0.0065398, 0.0065798, 0.0066263, 0.0067085, 0.0068130, 0.0069572, 0.0089141, 0.0109580", \
                        "0.0088646, 0.0088894, 0.0089588, 0.0089895, 0.0090365, 0.0091016, 0.0092201, 0.0093260, 0.0094373, 0.0100091, 0.0120900", \
                        "0.0143338, 0.0144059, 0.0144995, 0.0145904, 0.0146522, 0.0147793, 0.0148633, 0.0150692, 0.0152317, 0.0155150, 0.0157504", \
                        "0.0197038, 0.0197890, 0.0199605, 0.0200843, 0.0202001, 0.0203570, 0.0205380, 0.0206974, 0.0209459, 0.0212982, 0.0215968", \
                        "0.0257230, 0.0258692, 0.0261114, 0.0263094, 0.0264738, 0.0267636, 0.0269302, 0.0272205, 0.0274411, 0.0278137, 0.0282620", \
                        "0.0316031, 0.0318042, 0.0321202, 0.0324124, 0.0326347, 0.0329995, 0.0332669, 0.0336899, 0.0339362, 0.0344122, 0.0348910", \
                        "0.0430190, 0.0433484, 0.0439020, 0.0443436, 0.0447351, 0.0453112, 0.0457105, 0.0464596, 0.0468221, 0.0475390, 0.0480480");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0007280, 0.0009968, 0.0016051, 0.0031139, 0.0062122, 0.0128889, 0.0271865", \
                        "0.0007182, 0.0010404, 0.0016088, 0.0029973, 0.0061537, 0.0131199, 0.0267803", \
                        "0.0007230, 0.0010168, 0.0016343, 0.0030497, 0.0060159, 0.0127731, 0.0276837", \
                        "0.0006882, 0.0009642, 0.0016542, 0.0029759, 0.0061287, 0.0127572, 0.0274268", \
                        "0.0004994, 0.0007196, 0.0013202, 0.0029126, 0.0060607, 0.0129301, 0.0276187", \
                        "0.0007126, 0.0006346, 0.0010514, 0.0022423, 0.0055317, 0.0128275, 0.0274019", \
                        "0.0016137, 0.0013757, 0.0011014, 0.0016310, 0.0044512, 0.0113341, 0.0269070");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006082, 0.0007270, 0.0009745, 0.0014703, 0.0025478, 0.0037320, 0.0049565, 0.0075832, 0.0101832", \
                        "0.0002797, 0.0004785, 0.0008492, 0.0014909, 0.0025670, 0.0037406, 0.0049403, 0.0075748, 0.0101404", \
                        "0.0000896, 0.0000904, 0.0002225, 0.0009594, 0.0024173, 0.0037615, 0.0049796, 0.0075787, 0.0101389", \
                        "0.0001115, 0.0001019, 0.0001160, 0.0003023, 0.0017870, 0.0033245, 0.0048004, 0.0076393, 0.0102146", \
                        "0.0001332, 0.0001227, 0.0001456, 0.0001852, 0.0011998, 0.0027411, 0.0042882, 0.0074311, 0.0102816", \
                        "0.0001851, 0.0001694, 0.0001950, 0.0002644, 0.0003353, 0.0013401, 0.0027906, 0.0061873, 0.0094522", \
                        "0.0002642, 0.0002473, 0.0002523, 0.0003113, 0.0004074, 0.0004852, 0.0014376, 0.0047019, 0.0079483", \
                        "0.0004058, 0.0003657, 0.0003918, 0.0004527, 0.0006708, 0.0007004, 0.0008592, 0.0014943, 0.0048120", \
                        "0.0005617, 0.0005696, 0.0006015, 0.0005762, 0.0006800, 0.0008748, 0.0009023, 0.0011350, 0.0016359", \
                        "0.0011220, 0.0010914, 0.0011627, 0.0010493, 0.0012675, 0.0012192, 0.0012532, 0.0015683, 0.0017160", \
                        "0.0017010, 0.0017673, 0.0018110, 0.0018866, 0.0016761, 0.0014496, 0.0018193, 0.0015007, 0.0020951");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0869670, 0.1035595, 0.1384320, 0.2119487, 0.3687250, 0.7066202, 1.4383846", \
                        "0.0901633, 0.1064903, 0.1412628, 0.2151401, 0.3726892, 0.7113154, 1.4435181", \
                        "0.1019788, 0.1180082, 0.1522925, 0.2257941, 0.3836013, 0.7230392, 1.4559525", \
                        "0.1302260, 0.1461790, 0.1801247, 0.2530445, 0.4102722, 0.7498074, 1.4836094", \
                        "0.1851178, 0.2048598, 0.2430403, 0.3171064, 0.4738580, 0.8127802, 1.5466486", \
                        "0.2813466, 0.3100722, 0.3625939, 0.4552141, 0.6219499, 0.9609927, 1.6945335", \
                        "0.3701702, 0.4076386, 0.4753966, 0.5905204, 0.7835310, 1.1329254, 1.8666999", \
                        "0.4504563, 0.4946387, 0.5746643, 0.7099180, 0.9301223, 1.3034385, 2.0391377");
                }
                cell_fall ("del_13_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0152726, 0.0175177, 0.0221085, 0.0268716, 0.0315165, 0.0414198, 0.0511970, 0.0722454, 0.0932003, 0.1385469, 0.1838235", \
                        "0.0203521, 0.0225035, 0.0270256, 0.0317773, 0.0364264, 0.0463386, 0.0561205, 0.0771823, 0.0981375, 0.1434899, 0.1887667", \
                        "0.0294331, 0.0325045, 0.0381335, 0.0432742, 0.0478951, 0.0577564, 0.0675259, 0.0885886, 0.1095485, 0.1549055, 0.2001825", \
                        "0.0359358, 0.0399609, 0.0473410, 0.0540707, 0.0599899, 0.0710171, 0.0807834, 0.1018101, 0.1227387, 0.1680743, 0.2133448", \
                        "0.0404622, 0.0452856, 0.0541352, 0.0622176, 0.0693153, 0.0825028, 0.0938035, 0.1150925, 0.1360260, 0.1813170, 0.2265551", \
                        "0.0469278, 0.0532813, 0.0650341, 0.0757083, 0.0850864, 0.1024545, 0.1172490, 0.1441647, 0.1668094, 0.2119410, 0.2570965", \
                        "0.0503089, 0.0579710, 0.0721147, 0.0849984, 0.0962963, 0.1171804, 0.1349799, 0.1671468, 0.1941667, 0.2428579, 0.2878890", \
                        "0.0516660, 0.0618387, 0.0806284, 0.0977684, 0.1128165, 0.1405849, 0.1641444, 0.2066818, 0.2421432, 0.3055059, 0.3580476", \
                        "0.0481025, 0.0604007, 0.0831503, 0.1038594, 0.1220882, 0.1556035, 0.1840758, 0.2352688, 0.2779237, 0.3537800, 0.4164882", \
                        "0.0399727, 0.0544844, 0.0812622, 0.1056438, 0.1270652, 0.1665175, 0.1999607, 0.2600654, 0.3099640, 0.3985014, 0.4715378", \
                        "0.0292482, 0.0456984, 0.0761721, 0.1038443, 0.1282253, 0.1729264, 0.2110056, 0.2790200, 0.3356353, 0.4356929, 0.5179654", \
                        "0.0162909, 0.0346214, 0.0684693, 0.0992797, 0.1264125, 0.1760587, 0.2182230, 0.2937437, 0.3563724, 0.4670860, 0.5580366", \
                        "0.0020048, 0.0219943, 0.0590097, 0.0925945, 0.1222678, 0.1765101, 0.2227183, 0.3049274, 0.3734424, 0.4940671, 0.5930707");
                }
                rise_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0681083, 0.0885427, 0.1328844, 0.2287268, 0.4360908, 0.8858811, 1.8613965", \
                        "0.0681876, 0.0886089, 0.1328744, 0.2287358, 0.4360451, 0.8857944, 1.8614034", \
                        "0.0682073, 0.0886387, 0.1329018, 0.2287450, 0.4360989, 0.8857915, 1.8610072", \
                        "0.0703931, 0.0898617, 0.1331908, 0.2287266, 0.4361251, 0.8859105, 1.8614115", \
                        "0.0882556, 0.1060860, 0.1442896, 0.2329747, 0.4361807, 0.8856460, 1.8615606", \
                        "0.1293181, 0.1495173, 0.1899967, 0.2712353, 0.4531534, 0.8869748, 1.8614088", \
                        "0.1737642, 0.1964414, 0.2411324, 0.3270306, 0.4988998, 0.9039984, 1.8616376", \
                        "0.2123635, 0.2379848, 0.2876277, 0.3797252, 0.5556981, 0.9376556, 1.8668065");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0097720, 0.0123349, 0.0177860, 0.0294621, 0.0420689, 0.0547157, 0.1095944, 0.1691296, 0.2287838", \
                        "0.0101465, 0.0124877, 0.0177067, 0.0293999, 0.0420618, 0.0547168, 0.1095928, 0.1692718, 0.2286959", \
                        "0.0151683, 0.0175068, 0.0217757, 0.0314127, 0.0428438, 0.0549130, 0.1095966, 0.1692061, 0.2288016", \
                        "0.0202425, 0.0232193, 0.0286584, 0.0378949, 0.0476850, 0.0582635, 0.1097777, 0.1692189, 0.2288092", \
                        "0.0248157, 0.0283138, 0.0346565, 0.0455147, 0.0549776, 0.0643993, 0.1118288, 0.1692478, 0.2288077", \
                        "0.0342336, 0.0387971, 0.0469386, 0.0606818, 0.0725461, 0.0827983, 0.1233526, 0.1747766, 0.2303337", \
                        "0.0425806, 0.0480376, 0.0577916, 0.0739203, 0.0878659, 0.0996308, 0.1404614, 0.1862905, 0.2378166", \
                        "0.0598749, 0.0671566, 0.0800382, 0.1009634, 0.1188198, 0.1336323, 0.1839196, 0.2260218, 0.2694030", \
                        "0.0752095, 0.0841524, 0.0996764, 0.1248028, 0.1458025, 0.1636041, 0.2224269, 0.2712662, 0.3126275", \
                        "0.1069116, 0.1191486, 0.1401608, 0.1734737, 0.2010236, 0.2237994, 0.2989841, 0.3606703, 0.4125566", \
                        "0.1354437, 0.1505513, 0.1763636, 0.2169312, 0.2501948, 0.2772213, 0.3663131, 0.4385254, 0.4991227");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0011882, 0.0014525, 0.0020157, 0.0032097, 0.0057851, 0.0114050, 0.0233967", \
                        "0.0011646, 0.0014456, 0.0020041, 0.0032193, 0.0057939, 0.0113550, 0.0233846", \
                        "0.0012606, 0.0015085, 0.0020595, 0.0032635, 0.0058542, 0.0114161, 0.0234801", \
                        "0.0016519, 0.0018666, 0.0023565, 0.0035192, 0.0060484, 0.0116119, 0.0237675", \
                        "0.0035061, 0.0035293, 0.0035408, 0.0043321, 0.0066761, 0.0121652, 0.0242253", \
                        "0.0076890, 0.0077177, 0.0077565, 0.0079408, 0.0088707, 0.0138237, 0.0254756", \
                        "0.0120370, 0.0121384, 0.0123107, 0.0125550, 0.0130895, 0.0162335, 0.0273189", \
                        "0.0166121, 0.0165175, 0.0166261, 0.0170102, 0.0175568, 0.0190259, 0.0293476");
                }
                ocv_sigma_cell_fall ("del_13_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006974, 0.0007897, 0.0009805, 0.0011803, 0.0013784, 0.0018039, 0.0022280, 0.0031468, 0.0040643, 0.0060499, 0.0080408", \
                        "0.0008216, 0.0009379, 0.0011496, 0.0013579, 0.0015605, 0.0019882, 0.0024146, 0.0033337, 0.0042508, 0.0062414, 0.0082248", \
                        "0.0017706, 0.0017851, 0.0018082, 0.0018242, 0.0019600, 0.0024009, 0.0028390, 0.0037546, 0.0046795, 0.0066759, 0.0086608", \
                        "0.0028434, 0.0028625, 0.0028986, 0.0029214, 0.0029473, 0.0029884, 0.0033045, 0.0042439, 0.0051695, 0.0071648, 0.0091518", \
                        "0.0039076, 0.0039287, 0.0039721, 0.0040060, 0.0040347, 0.0040919, 0.0041500, 0.0047235, 0.0056729, 0.0076528, 0.0096563", \
                        "0.0063120, 0.0063465, 0.0064173, 0.0064721, 0.0065251, 0.0066049, 0.0066637, 0.0067574, 0.0068823, 0.0087703, 0.0107912", \
                        "0.0086907, 0.0087415, 0.0088435, 0.0088896, 0.0089509, 0.0090504, 0.0091597, 0.0092855, 0.0094014, 0.0098847, 0.0119132", \
                        "0.0140240, 0.0141237, 0.0142974, 0.0143880, 0.0144872, 0.0147011, 0.0147978, 0.0150011, 0.0151199, 0.0154638, 0.0156952", \
                        "0.0192097, 0.0193753, 0.0196320, 0.0198270, 0.0199424, 0.0202440, 0.0203661, 0.0206937, 0.0208550, 0.0212248, 0.0214892", \
                        "0.0250472, 0.0252821, 0.0256676, 0.0259554, 0.0261747, 0.0264612, 0.0267485, 0.0271552, 0.0273440, 0.0277858, 0.0281012", \
                        "0.0307627, 0.0310610, 0.0315458, 0.0319220, 0.0322021, 0.0327307, 0.0330912, 0.0335207, 0.0338498, 0.0344129, 0.0346948", \
                        "0.0363820, 0.0367705, 0.0373965, 0.0379029, 0.0382786, 0.0388807, 0.0392626, 0.0398641, 0.0402746, 0.0408560, 0.0412038", \
                        "0.0418656, 0.0423167, 0.0430740, 0.0436778, 0.0441533, 0.0448807, 0.0453824, 0.0461778, 0.0466959, 0.0474788, 0.0479159");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0007545, 0.0009854, 0.0015798, 0.0030773, 0.0061829, 0.0128473, 0.0274458", \
                        "0.0007419, 0.0010172, 0.0016486, 0.0030007, 0.0061568, 0.0127856, 0.0272005", \
                        "0.0007132, 0.0009748, 0.0015766, 0.0030452, 0.0062538, 0.0127781, 0.0269591", \
                        "0.0005505, 0.0008916, 0.0015415, 0.0030320, 0.0061644, 0.0131243, 0.0276096", \
                        "0.0004653, 0.0006583, 0.0011773, 0.0026992, 0.0060707, 0.0129037, 0.0276952", \
                        "0.0007628, 0.0006215, 0.0008042, 0.0018364, 0.0052848, 0.0127812, 0.0275313", \
                        "0.0014200, 0.0012750, 0.0009872, 0.0013371, 0.0039859, 0.0117674, 0.0277029", \
                        "0.0037208, 0.0035765, 0.0027377, 0.0024269, 0.0039867, 0.0101425, 0.0272278");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004280, 0.0005308, 0.0007615, 0.0012544, 0.0018226, 0.0023815, 0.0048135, 0.0075213, 0.0100858", \
                        "0.0002229, 0.0003894, 0.0006989, 0.0012811, 0.0018366, 0.0023846, 0.0048336, 0.0073955, 0.0100712", \
                        "0.0000708, 0.0000835, 0.0001442, 0.0007995, 0.0014946, 0.0022517, 0.0048341, 0.0074190, 0.0100038", \
                        "0.0000951, 0.0001133, 0.0001135, 0.0002292, 0.0009203, 0.0016062, 0.0046536, 0.0074333, 0.0101531", \
                        "0.0001321, 0.0001298, 0.0001492, 0.0002182, 0.0003217, 0.0009685, 0.0040538, 0.0073441, 0.0101345", \
                        "0.0002243, 0.0002074, 0.0001957, 0.0002205, 0.0002909, 0.0003573, 0.0026109, 0.0060333, 0.0093251", \
                        "0.0002761, 0.0002837, 0.0002875, 0.0003220, 0.0003482, 0.0003993, 0.0012977, 0.0045760, 0.0079288", \
                        "0.0004924, 0.0005159, 0.0004260, 0.0005884, 0.0004367, 0.0005693, 0.0007606, 0.0014221, 0.0046823", \
                        "0.0007585, 0.0007852, 0.0007544, 0.0007436, 0.0007622, 0.0006682, 0.0010427, 0.0012886, 0.0019125", \
                        "0.0014839, 0.0014727, 0.0014082, 0.0013356, 0.0014576, 0.0013836, 0.0014830, 0.0012367, 0.0018324", \
                        "0.0022097, 0.0021538, 0.0023007, 0.0023310, 0.0018998, 0.0020453, 0.0016721, 0.0019956, 0.0021503");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_10_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0556876, 0.0726250, 0.1080287, 0.1820020, 0.2608391, 0.3390932, 0.6771613, 1.4090087", \
                        "0.0580238, 0.0745546, 0.1097925, 0.1842544, 0.2635950, 0.3423245, 0.6811948, 1.4136349", \
                        "0.0688044, 0.0846737, 0.1192015, 0.1931878, 0.2726093, 0.3515808, 0.6914582, 1.4248040", \
                        "0.0983882, 0.1135090, 0.1465888, 0.2196063, 0.2984929, 0.3772115, 0.7172079, 1.4514071", \
                        "0.1279557, 0.1462326, 0.1806834, 0.2524173, 0.3308243, 0.4092344, 0.7486750, 1.4830582", \
                        "0.1530740, 0.1745412, 0.2135261, 0.2860925, 0.3640566, 0.4421907, 0.7810287, 1.5150912", \
                        "0.2022225, 0.2296950, 0.2791933, 0.3635417, 0.4437980, 0.5197503, 0.8572333, 1.5903906", \
                        "0.2448011, 0.2770183, 0.3352355, 0.4333600, 0.5213254, 0.5981758, 0.9344013, 1.6666081", \
                        "0.3307310, 0.3710382, 0.4445679, 0.5698163, 0.6790830, 0.7734006, 1.1155598, 1.8445403", \
                        "0.4097419, 0.4563760, 0.5415234, 0.6873016, 0.8139556, 0.9224305, 1.2972223, 2.0244426");
                }
                cell_fall ("del_14_13") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0124032, 0.0144793, 0.0166537, 0.0187799, 0.0210560, 0.0233220, 0.0278065, 0.0374724, 0.0471231, 0.0680013, 0.0888506, 0.1341844, 0.1794226", \
                        "0.0169476, 0.0193418, 0.0215361, 0.0236849, 0.0259898, 0.0282587, 0.0327837, 0.0425191, 0.0521518, 0.0730907, 0.0939378, 0.1393428, 0.1844556", \
                        "0.0229974, 0.0268416, 0.0303736, 0.0334988, 0.0365235, 0.0392789, 0.0442661, 0.0539723, 0.0636526, 0.0845643, 0.1054771, 0.1508325, 0.1960578", \
                        "0.0267627, 0.0319196, 0.0366043, 0.0407751, 0.0447795, 0.0484617, 0.0550460, 0.0668702, 0.0769554, 0.0978370, 0.1186472, 0.1638480, 0.2092319", \
                        "0.0289482, 0.0351715, 0.0408717, 0.0459408, 0.0508080, 0.0551917, 0.0630948, 0.0774349, 0.0893221, 0.1111392, 0.1319172, 0.1772086, 0.2224520", \
                        "0.0307589, 0.0391008, 0.0467812, 0.0534668, 0.0599821, 0.0659280, 0.0764184, 0.0953722, 0.1110355, 0.1393421, 0.1626347, 0.2077565, 0.2529862", \
                        "0.0302037, 0.0403021, 0.0496257, 0.0577578, 0.0656294, 0.0727832, 0.0855321, 0.1084809, 0.1274119, 0.1610531, 0.1889193, 0.2387713, 0.2836594", \
                        "0.0275928, 0.0394939, 0.0504409, 0.0601194, 0.0694620, 0.0778117, 0.0928057, 0.1196480, 0.1419732, 0.1813644, 0.2138936, 0.2714564, 0.3193332", \
                        "0.0237651, 0.0372945, 0.0497204, 0.0606636, 0.0713504, 0.0809277, 0.0978785, 0.1284201, 0.1535765, 0.1983947, 0.2349149, 0.2998655, 0.3529431", \
                        "0.0136157, 0.0301493, 0.0451957, 0.0585610, 0.0713320, 0.0829785, 0.1036145, 0.1404623, 0.1711472, 0.2251124, 0.2690396, 0.3465907, 0.4108287", \
                        "-0.0013351, 0.0182373, 0.0361345, 0.0518140, 0.0669997, 0.0806530, 0.1050881, 0.1484006, 0.1844172, 0.2478545, 0.2991538, 0.3902121, 0.4647004", \
                        "-0.0181770, 0.0041492, 0.0245134, 0.0424406, 0.0597270, 0.0751553, 0.1028317, 0.1520900, 0.1932433, 0.2647006, 0.3236999, 0.4259335, 0.5100641", \
                        "-0.0366891, -0.0118702, 0.0106969, 0.0306876, 0.0498756, 0.0671379, 0.0981469, 0.1529015, 0.1982331, 0.2780290, 0.3432849, 0.4564237, 0.5488234", \
                        "-0.0563490, -0.0291447, -0.0042259, 0.0175392, 0.0385176, 0.0575630, 0.0911750, 0.1512571, 0.2006910, 0.2875935, 0.3586220, 0.4828848, 0.5835376");
                }
                rise_transition ("del_11_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0669220, 0.0879367, 0.1327611, 0.2287343, 0.4361112, 0.8857085, 1.8612254", \
                        "0.0662177, 0.0875328, 0.1326357, 0.2287279, 0.4362047, 0.8857420, 1.8610782", \
                        "0.0645767, 0.0863256, 0.1322295, 0.2287234, 0.4361850, 0.8856265, 1.8614113", \
                        "0.0662460, 0.0860214, 0.1305845, 0.2286987, 0.4360394, 0.8861215, 1.8607260", \
                        "0.0702049, 0.0887832, 0.1314835, 0.2282839, 0.4362319, 0.8858085, 1.8610007", \
                        "0.0833895, 0.1001453, 0.1380672, 0.2286393, 0.4361950, 0.8858521, 1.8612525", \
                        "0.0933169, 0.1131617, 0.1493655, 0.2335927, 0.4357445, 0.8859619, 1.8611351", \
                        "0.1152650, 0.1376417, 0.1795740, 0.2570544, 0.4422961, 0.8858738, 1.8616187", \
                        "0.1355784, 0.1604810, 0.2063677, 0.2886681, 0.4596810, 0.8866880, 1.8612689", \
                        "0.1751296, 0.2060061, 0.2620023, 0.3575451, 0.5283588, 0.9107268, 1.8585257", \
                        "0.2090968, 0.2447222, 0.3089080, 0.4176721, 0.5987717, 0.9590416, 1.8680726");
                }
                fall_transition ("del_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0066420, 0.0091179, 0.0144851, 0.0261474, 0.0388194, 0.0514418, 0.0788741, 0.1063408, 0.1658999, 0.2255049", \
                        "0.0082307, 0.0101367, 0.0148375, 0.0261531, 0.0387959, 0.0514576, 0.0788516, 0.1063649, 0.1658601, 0.2255883", \
                        "0.0134652, 0.0159216, 0.0204210, 0.0291888, 0.0401471, 0.0519405, 0.0789337, 0.1063573, 0.1660332, 0.2254941", \
                        "0.0185531, 0.0216325, 0.0271970, 0.0367752, 0.0458086, 0.0560452, 0.0804567, 0.1066123, 0.1659112, 0.2255661", \
                        "0.0231147, 0.0267621, 0.0332757, 0.0442414, 0.0539117, 0.0627480, 0.0848747, 0.1091804, 0.1660512, 0.2254801", \
                        "0.0327161, 0.0374086, 0.0456990, 0.0595506, 0.0714842, 0.0815445, 0.1009142, 0.1215165, 0.1722599, 0.2274513", \
                        "0.0413119, 0.0469930, 0.0568282, 0.0729900, 0.0869283, 0.0987726, 0.1203656, 0.1392576, 0.1842446, 0.2352275", \
                        "0.0593347, 0.0668197, 0.0797046, 0.1005408, 0.1179837, 0.1330145, 0.1604135, 0.1832714, 0.2255952, 0.2678529", \
                        "0.0755839, 0.0846637, 0.1001268, 0.1248505, 0.1456910, 0.1630674, 0.1949303, 0.2220092, 0.2701958, 0.3117414", \
                        "0.1095335, 0.1217137, 0.1421623, 0.1747175, 0.2017009, 0.2239319, 0.2652099, 0.2988566, 0.3608450, 0.4119567", \
                        "0.1405800, 0.1553821, 0.1804301, 0.2195106, 0.2516628, 0.2785700, 0.3267935, 0.3666150, 0.4386702, 0.4990514");
                }
                ocv_sigma_cell_rise ("del_10_8") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0010537, 0.0013158, 0.0018616, 0.0030289, 0.0043508, 0.0056648, 0.0111620, 0.0233064", \
                        "0.0010746, 0.0013278, 0.0018841, 0.0030744, 0.0043736, 0.0056513, 0.0112815, 0.0233197", \
                        "0.0011426, 0.0014217, 0.0019957, 0.0031835, 0.0044700, 0.0057572, 0.0113674, 0.0233642", \
                        "0.0014919, 0.0016191, 0.0022661, 0.0034463, 0.0047248, 0.0060531, 0.0116174, 0.0238095", \
                        "0.0023018, 0.0023538, 0.0025315, 0.0037750, 0.0050919, 0.0063946, 0.0119433, 0.0240176", \
                        "0.0030943, 0.0031797, 0.0032942, 0.0041656, 0.0054542, 0.0067424, 0.0122528, 0.0242147", \
                        "0.0050637, 0.0051362, 0.0052065, 0.0054191, 0.0063341, 0.0075956, 0.0131120, 0.0251974", \
                        "0.0071958, 0.0071977, 0.0071431, 0.0072912, 0.0075716, 0.0084896, 0.0139930, 0.0261258", \
                        "0.0128387, 0.0123184, 0.0117885, 0.0117469, 0.0120674, 0.0122875, 0.0160328, 0.0279246", \
                        "0.0193708, 0.0183131, 0.0170513, 0.0164254, 0.0163715, 0.0167971, 0.0181996, 0.0300435");
                }
                ocv_sigma_cell_fall ("del_14_13") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004848, 0.0005820, 0.0006826, 0.0007715, 0.0008762, 0.0009804, 0.0011731, 0.0015902, 0.0020142, 0.0029516, 0.0038561, 0.0058382, 0.0077999", \
                        "0.0007772, 0.0007735, 0.0008461, 0.0009427, 0.0010500, 0.0011508, 0.0013576, 0.0017885, 0.0022094, 0.0031335, 0.0040445, 0.0060121, 0.0080671", \
                        "0.0016836, 0.0017199, 0.0017404, 0.0017667, 0.0017826, 0.0017948, 0.0018185, 0.0022012, 0.0026326, 0.0035480, 0.0044895, 0.0064512, 0.0084632", \
                        "0.0027047, 0.0027598, 0.0027901, 0.0028229, 0.0028514, 0.0028801, 0.0029061, 0.0029391, 0.0031066, 0.0040546, 0.0049972, 0.0069970, 0.0088679", \
                        "0.0037223, 0.0037897, 0.0038369, 0.0038703, 0.0038986, 0.0039378, 0.0040097, 0.0040527, 0.0041090, 0.0045196, 0.0054537, 0.0074636, 0.0094591", \
                        "0.0060169, 0.0061092, 0.0061827, 0.0062758, 0.0063342, 0.0063397, 0.0063642, 0.0065592, 0.0066411, 0.0067693, 0.0068331, 0.0085111, 0.0105913", \
                        "0.0082647, 0.0084149, 0.0085421, 0.0085949, 0.0086894, 0.0087594, 0.0088813, 0.0090174, 0.0091087, 0.0092491, 0.0093165, 0.0097836, 0.0117460", \
                        "0.0108052, 0.0110155, 0.0111698, 0.0112883, 0.0113717, 0.0114600, 0.0116230, 0.0117084, 0.0118992, 0.0121163, 0.0123531, 0.0126241, 0.0130536", \
                        "0.0133265, 0.0135735, 0.0137907, 0.0139079, 0.0140670, 0.0141475, 0.0143694, 0.0145445, 0.0147457, 0.0149001, 0.0151186, 0.0153818, 0.0159303", \
                        "0.0182157, 0.0185733, 0.0188626, 0.0191234, 0.0192954, 0.0194977, 0.0196033, 0.0200205, 0.0202783, 0.0204023, 0.0206911, 0.0213552, 0.0215731", \
                        "0.0236598, 0.0242187, 0.0246094, 0.0249448, 0.0251985, 0.0253735, 0.0256690, 0.0262041, 0.0266324, 0.0269325, 0.0272668, 0.0276205, 0.0282001", \
                        "0.0290738, 0.0296871, 0.0302401, 0.0306097, 0.0309262, 0.0313091, 0.0316862, 0.0323077, 0.0327303, 0.0333700, 0.0335716, 0.0342135, 0.0345440", \
                        "0.0344029, 0.0351877, 0.0357452, 0.0361928, 0.0366925, 0.0370366, 0.0376303, 0.0383586, 0.0388721, 0.0396753, 0.0400346, 0.0403644, 0.0412354", \
                        "0.0395447, 0.0404381, 0.0411392, 0.0417026, 0.0423086, 0.0427171, 0.0433849, 0.0442596, 0.0450002, 0.0458875, 0.0463365, 0.0469594, 0.0477006");
                }
                ocv_sigma_rise_transition ("del_11_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0007574, 0.0010098, 0.0016135, 0.0030393, 0.0062641, 0.0129167, 0.0276883", \
                        "0.0007665, 0.0009639, 0.0015958, 0.0030720, 0.0061364, 0.0130703, 0.0276561", \
                        "0.0007694, 0.0010750, 0.0016219, 0.0030093, 0.0062065, 0.0128678, 0.0274640", \
                        "0.0006061, 0.0009212, 0.0016659, 0.0030437, 0.0061274, 0.0128070, 0.0268010", \
                        "0.0005457, 0.0008404, 0.0015582, 0.0031221, 0.0059712, 0.0125515, 0.0282901", \
                        "0.0006690, 0.0006731, 0.0011581, 0.0028844, 0.0061352, 0.0129172, 0.0276410", \
                        "0.0006295, 0.0007443, 0.0010274, 0.0024693, 0.0061971, 0.0129692, 0.0276673", \
                        "0.0015790, 0.0014438, 0.0013190, 0.0019361, 0.0056363, 0.0128228, 0.0276820", \
                        "0.0028057, 0.0023845, 0.0021505, 0.0019023, 0.0044324, 0.0127181, 0.0275369", \
                        "0.0053188, 0.0054402, 0.0046837, 0.0036113, 0.0034904, 0.0107976, 0.0276885", \
                        "0.0074207, 0.0078654, 0.0078317, 0.0063606, 0.0044695, 0.0092756, 0.0268066");
                }
                ocv_sigma_fall_transition ("del_11_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0002714, 0.0003826, 0.0006224, 0.0011368, 0.0016992, 0.0022543, 0.0034609, 0.0047017, 0.0072907, 0.0099551", \
                        "0.0000137, 0.0001574, 0.0004691, 0.0011412, 0.0016971, 0.0022725, 0.0034724, 0.0046721, 0.0073112, 0.0099343", \
                        "0.0000510, 0.0000648, 0.0000704, 0.0006124, 0.0013093, 0.0020219, 0.0034802, 0.0046500, 0.0073141, 0.0099865", \
                        "0.0000762, 0.0000869, 0.0001238, 0.0001525, 0.0006486, 0.0014102, 0.0029183, 0.0043694, 0.0073412, 0.0099519", \
                        "0.0001433, 0.0001468, 0.0001292, 0.0002132, 0.0002316, 0.0007889, 0.0023137, 0.0038267, 0.0070776, 0.0099456", \
                        "0.0002782, 0.0002651, 0.0002246, 0.0002104, 0.0003591, 0.0004168, 0.0009811, 0.0024383, 0.0056835, 0.0090876", \
                        "0.0004269, 0.0003690, 0.0003793, 0.0003488, 0.0004719, 0.0004965, 0.0007165, 0.0010410, 0.0043521, 0.0077363", \
                        "0.0007480, 0.0007399, 0.0006692, 0.0005556, 0.0006336, 0.0007350, 0.0006326, 0.0008979, 0.0012767, 0.0045861", \
                        "0.0010432, 0.0010260, 0.0009366, 0.0010149, 0.0007878, 0.0007470, 0.0008288, 0.0011017, 0.0012492, 0.0015013", \
                        "0.0017127, 0.0016481, 0.0017090, 0.0015443, 0.0014941, 0.0015798, 0.0015870, 0.0017377, 0.0017780, 0.0015462", \
                        "0.0021048, 0.0023318, 0.0023812, 0.0023888, 0.0024338, 0.0023070, 0.0018625, 0.0023045, 0.0019252, 0.0025015");
                }
            }
        }
    }
}
