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
                    values("0.0012766, 0.0015791, 0.0021261, 0.0033423, 0.0060666, 0.0116703, 0.0239995", \
                        "0.0013006, 0.0015634, 0.0021222, 0.0033247, 0.0059233, 0.0117940, 0.0240008", \
                        "0.0013854, 0.0016424, 0.0022029, 0.0033630, 0.0059534, 0.0117293, 0.0241388", \
                        "0.0018437, 0.0020538, 0.0025408, 0.0036735, 0.0062463, 0.0119656, 0.0243282", \
                        "0.0035052, 0.0035898, 0.0037165, 0.0046030, 0.0069868, 0.0125298, 0.0249510", \
                        "0.0077497, 0.0077490, 0.0078126, 0.0080535, 0.0092980, 0.0142935, 0.0260264", \
                        "0.0172289, 0.0172768, 0.0173808, 0.0175257, 0.0179502, 0.0198721, 0.0299264");
                }
                ocv_sigma_cell_fall ("del_12_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0007188, 0.0008447, 0.0010930, 0.0013261, 0.0015594, 0.0020232, 0.0024872, 0.0034504, 0.0044138, 0.0064871, 0.0085607", \
                        "0.0008210, 0.0009681, 0.0012366, 0.0014834, 0.0017303, 0.0021958, 0.0026615, 0.0036243, 0.0045873, 0.0066619, 0.0087367", \
                        "0.0018087, 0.0018141, 0.0018369, 0.0019547, 0.0020727, 0.0025726, 0.0030726, 0.0040453, 0.0050182, 0.0070958, 0.0091737", \
                        "0.0029001, 0.0029156, 0.0029381, 0.0030073, 0.0030766, 0.0033484, 0.0036203, 0.0045591, 0.0054981, 0.0075818, 0.0096656", \
                        "0.0039918, 0.0040174, 0.0040395, 0.0040600, 0.0040807, 0.0041243, 0.0041680, 0.0050730, 0.0059780, 0.0080677, 0.0101576", \
                        "0.0064400, 0.0064675, 0.0065179, 0.0065415, 0.0065653, 0.0066322, 0.0066993, 0.0072183, 0.0077374, 0.0095017, 0.0112660", \
                        "0.0088884, 0.0089180, 0.0089965, 0.0090231, 0.0090499, 0.0091402, 0.0092306, 0.0093637, 0.0094968, 0.0109356, 0.0123745", \
                        "0.0143534, 0.0144022, 0.0145231, 0.0145954, 0.0146677, 0.0147915, 0.0149153, 0.0150983, 0.0152814, 0.0161550, 0.0170288", \
                        "0.0198189, 0.0198867, 0.0200501, 0.0201678, 0.0202857, 0.0204428, 0.0206001, 0.0208330, 0.0210659, 0.0213745, 0.0216833", \
                        "0.0258199, 0.0259651, 0.0262042, 0.0263782, 0.0265524, 0.0267698, 0.0269875, 0.0272694, 0.0275516, 0.0279332, 0.0283149", \
                        "0.0318215, 0.0320440, 0.0323587, 0.0325888, 0.0328193, 0.0330969, 0.0333749, 0.0337060, 0.0340373, 0.0344918, 0.0349465", \
                        "0.0433885, 0.0437187, 0.0442791, 0.0446748, 0.0450710, 0.0455685, 0.0460668, 0.0466453, 0.0472243, 0.0477294, 0.0482346");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0007308, 0.0010212, 0.0016789, 0.0030873, 0.0065904, 0.0128015, 0.0275945", \
                        "0.0006991, 0.0009683, 0.0017381, 0.0030239, 0.0063234, 0.0137300, 0.0272903", \
                        "0.0007437, 0.0010577, 0.0016923, 0.0031916, 0.0060382, 0.0131518, 0.0275245", \
                        "0.0006892, 0.0012083, 0.0016851, 0.0031977, 0.0062262, 0.0128805, 0.0278685", \
                        "0.0005555, 0.0008768, 0.0012954, 0.0030917, 0.0063937, 0.0133419, 0.0279905", \
                        "0.0007115, 0.0006367, 0.0010413, 0.0022176, 0.0057428, 0.0131737, 0.0287676", \
                        "0.0017172, 0.0014052, 0.0012227, 0.0013523, 0.0043028, 0.0114797, 0.0274181");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006417, 0.0007643, 0.0010116, 0.0015431, 0.0026518, 0.0039021, 0.0051530, 0.0078708, 0.0105891", \
                        "0.0003101, 0.0005190, 0.0009074, 0.0015698, 0.0026786, 0.0039075, 0.0051365, 0.0078314, 0.0105275", \
                        "0.0000946, 0.0000819, 0.0002754, 0.0010481, 0.0025677, 0.0038728, 0.0051786, 0.0078061, 0.0104339", \
                        "0.0001176, 0.0000978, 0.0002103, 0.0006157, 0.0019568, 0.0034013, 0.0048467, 0.0076894, 0.0105326", \
                        "0.0001414, 0.0001146, 0.0001548, 0.0001888, 0.0013466, 0.0029299, 0.0045149, 0.0075728, 0.0106316", \
                        "0.0002072, 0.0001766, 0.0002108, 0.0002256, 0.0008929, 0.0019949, 0.0030992, 0.0063323, 0.0095655", \
                        "0.0002756, 0.0002398, 0.0002673, 0.0002697, 0.0004420, 0.0010609, 0.0016845, 0.0050929, 0.0085017", \
                        "0.0004286, 0.0004309, 0.0004206, 0.0004167, 0.0006541, 0.0010008, 0.0013529, 0.0032944, 0.0052376", \
                        "0.0005922, 0.0006381, 0.0005752, 0.0005675, 0.0008677, 0.0009449, 0.0010251, 0.0015007, 0.0019851", \
                        "0.0010974, 0.0011260, 0.0010920, 0.0011729, 0.0010881, 0.0011126, 0.0012900, 0.0016724, 0.0019669", \
                        "0.0016559, 0.0019660, 0.0016996, 0.0015775, 0.0010113, 0.0012903, 0.0016019, 0.0018587, 0.0021555");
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
                    values("0.0012384, 0.0014933, 0.0020777, 0.0032752, 0.0059743, 0.0117373, 0.0239963", \
                        "0.0012383, 0.0014853, 0.0020543, 0.0033589, 0.0059950, 0.0116907, 0.0239656", \
                        "0.0012937, 0.0015472, 0.0021067, 0.0033114, 0.0059364, 0.0118395, 0.0241658", \
                        "0.0016585, 0.0018912, 0.0024325, 0.0035820, 0.0061873, 0.0119556, 0.0243554", \
                        "0.0035124, 0.0035529, 0.0035559, 0.0043842, 0.0068241, 0.0124558, 0.0250065", \
                        "0.0077385, 0.0077568, 0.0077795, 0.0080068, 0.0089765, 0.0141278, 0.0259035", \
                        "0.0120469, 0.0121848, 0.0124079, 0.0126486, 0.0131771, 0.0164666, 0.0280088", \
                        "0.0162491, 0.0163193, 0.0166193, 0.0170977, 0.0177154, 0.0191889, 0.0298337");
                }
                ocv_sigma_cell_fall ("del_13_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0007209, 0.0008200, 0.0010174, 0.0012245, 0.0014318, 0.0018722, 0.0023128, 0.0032676, 0.0042226, 0.0062914, 0.0083603", \
                        "0.0008524, 0.0009656, 0.0011807, 0.0013949, 0.0016092, 0.0020550, 0.0025008, 0.0034555, 0.0044103, 0.0064782, 0.0085463", \
                        "0.0017717, 0.0017868, 0.0018225, 0.0019192, 0.0020159, 0.0024706, 0.0029253, 0.0038819, 0.0048385, 0.0069044, 0.0089703", \
                        "0.0028485, 0.0028643, 0.0029050, 0.0029630, 0.0030211, 0.0032851, 0.0035491, 0.0044390, 0.0053290, 0.0074043, 0.0094798", \
                        "0.0039254, 0.0039419, 0.0039876, 0.0040069, 0.0040263, 0.0040996, 0.0041729, 0.0049961, 0.0058194, 0.0079043, 0.0099892", \
                        "0.0063235, 0.0063581, 0.0064295, 0.0064656, 0.0065016, 0.0065824, 0.0066633, 0.0071581, 0.0076529, 0.0093795, 0.0111062", \
                        "0.0087217, 0.0087745, 0.0088716, 0.0089243, 0.0089770, 0.0090654, 0.0091538, 0.0093201, 0.0094864, 0.0108548, 0.0122232", \
                        "0.0140404, 0.0141465, 0.0143070, 0.0144035, 0.0145001, 0.0146485, 0.0147969, 0.0149929, 0.0151889, 0.0160341, 0.0168792", \
                        "0.0193595, 0.0195188, 0.0197427, 0.0198829, 0.0200233, 0.0202316, 0.0204401, 0.0206657, 0.0208914, 0.0212133, 0.0215353", \
                        "0.0252107, 0.0254227, 0.0257450, 0.0259766, 0.0262086, 0.0265225, 0.0268366, 0.0271262, 0.0274161, 0.0278047, 0.0281933", \
                        "0.0310627, 0.0313272, 0.0317477, 0.0320706, 0.0323941, 0.0328135, 0.0332332, 0.0335868, 0.0339407, 0.0343960, 0.0348513", \
                        "0.0366509, 0.0370064, 0.0376031, 0.0380289, 0.0384554, 0.0389477, 0.0394406, 0.0399269, 0.0404135, 0.0409559, 0.0414984", \
                        "0.0422399, 0.0426862, 0.0434591, 0.0439876, 0.0445170, 0.0450821, 0.0456481, 0.0462670, 0.0468863, 0.0475158, 0.0481455");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0008436, 0.0009986, 0.0016058, 0.0032260, 0.0065538, 0.0136715, 0.0278873", \
                        "0.0008097, 0.0011616, 0.0018194, 0.0030997, 0.0062751, 0.0126945, 0.0275699", \
                        "0.0006910, 0.0009865, 0.0015887, 0.0031935, 0.0060868, 0.0131524, 0.0280730", \
                        "0.0005273, 0.0009224, 0.0015155, 0.0033051, 0.0062946, 0.0133105, 0.0282167", \
                        "0.0005179, 0.0006601, 0.0012338, 0.0028047, 0.0060304, 0.0131305, 0.0286682", \
                        "0.0008996, 0.0006816, 0.0008640, 0.0019417, 0.0054446, 0.0129859, 0.0286756", \
                        "0.0012308, 0.0010926, 0.0011159, 0.0013029, 0.0040362, 0.0123735, 0.0284710", \
                        "0.0035254, 0.0027252, 0.0022489, 0.0023577, 0.0054632, 0.0105321, 0.0280596");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004503, 0.0005534, 0.0007922, 0.0013176, 0.0018984, 0.0024793, 0.0050567, 0.0078770, 0.0106992", \
                        "0.0002460, 0.0004236, 0.0007534, 0.0013400, 0.0019123, 0.0024848, 0.0050925, 0.0078264, 0.0105605", \
                        "0.0000786, 0.0000784, 0.0001842, 0.0008772, 0.0016372, 0.0023985, 0.0050072, 0.0076402, 0.0102733", \
                        "0.0001065, 0.0001016, 0.0001615, 0.0005498, 0.0011281, 0.0017097, 0.0046692, 0.0075563, 0.0104437", \
                        "0.0001368, 0.0001322, 0.0001487, 0.0002451, 0.0006212, 0.0010216, 0.0043318, 0.0074730, 0.0106146", \
                        "0.0001956, 0.0002018, 0.0002449, 0.0002697, 0.0004855, 0.0007129, 0.0029136, 0.0062601, 0.0096072", \
                        "0.0002572, 0.0002761, 0.0003497, 0.0002974, 0.0003530, 0.0004104, 0.0014974, 0.0050488, 0.0086019", \
                        "0.0004557, 0.0005591, 0.0005060, 0.0005396, 0.0005182, 0.0004982, 0.0012216, 0.0033075, 0.0053957", \
                        "0.0006654, 0.0008491, 0.0006673, 0.0007887, 0.0006853, 0.0005865, 0.0009512, 0.0015731, 0.0022000", \
                        "0.0014725, 0.0014375, 0.0013934, 0.0010999, 0.0014570, 0.0013712, 0.0013763, 0.0016222, 0.0020137", \
                        "0.0022627, 0.0020819, 0.0023022, 0.0022242, 0.0022438, 0.0022830, 0.0015597, 0.0017044, 0.0020052");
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
                        "0.3314570, 0.3718526, 0.4453822, 0.5702757, 0.6790830, 0.7711826, 1.1152760, 1.8447119", \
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
                        "0.0308059, 0.0391364, 0.0467812, 0.0535114, 0.0599821, 0.0659280, 0.0764349, 0.0953722, 0.1110931, 0.1393421, 0.1626065, 0.2077565, 0.2529687", \
                        "0.0302037, 0.0403021, 0.0496257, 0.0577578, 0.0656294, 0.0727832, 0.0855321, 0.1084809, 0.1274119, 0.1610531, 0.1889193, 0.2387713, 0.2836594", \
                        "0.0275928, 0.0394939, 0.0504409, 0.0601194, 0.0694620, 0.0778117, 0.0928057, 0.1196480, 0.1419732, 0.1813644, 0.2138936, 0.2714564, 0.3193332", \
                        "0.0238849, 0.0374351, 0.0497204, 0.0608052, 0.0713504, 0.0809277, 0.0979665, 0.1284201, 0.1537056, 0.1983947, 0.2349289, 0.2998655, 0.3530784", \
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
                        "0.1754209, 0.2061355, 0.2616248, 0.3569988, 0.5246020, 0.9106111, 1.8613071", \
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
                        "0.0326791, 0.0373963, 0.0456917, 0.0595060, 0.0714842, 0.0816203, 0.1009142, 0.1215293, 0.1722599, 0.2274176", \
                        "0.0413119, 0.0469930, 0.0568282, 0.0729900, 0.0869283, 0.0987726, 0.1203656, 0.1392576, 0.1842446, 0.2352275", \
                        "0.0593081, 0.0667871, 0.0796640, 0.1004574, 0.1179837, 0.1329866, 0.1604135, 0.1833164, 0.2255952, 0.2678409", \
                        "0.0755839, 0.0846637, 0.1001268, 0.1248505, 0.1456910, 0.1630674, 0.1949303, 0.2220092, 0.2701958, 0.3117414", \
                        "0.1095335, 0.1217137, 0.1421623, 0.1747175, 0.2017009, 0.2239319, 0.2652099, 0.2988566, 0.3608450, 0.4119567", \
                        "0.1405800, 0.1553821, 0.1804301, 0.2195106, 0.2516628, 0.2785700, 0.3267935, 0.3666150, 0.4386702, 0.4990514");
                }
                ocv_sigma_cell_rise ("del_10_8") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0010798, 0.0013502, 0.0018969, 0.0030995, 0.0044433, 0.0057892, 0.0114649, 0.0238947", \
                        "0.0010675, 0.0013454, 0.0019162, 0.0031588, 0.0044690, 0.0057827, 0.0115363, 0.0239046", \
                        "0.0012080, 0.0014753, 0.0020569, 0.0032211, 0.0045310, 0.0058470, 0.0115944, 0.0239522", \
                        "0.0015045, 0.0016302, 0.0023059, 0.0035070, 0.0048257, 0.0061540, 0.0118192, 0.0244391", \
                        "0.0023031, 0.0023830, 0.0025552, 0.0038557, 0.0051787, 0.0065413, 0.0122272, 0.0245834", \
                        "0.0030613, 0.0031710, 0.0033138, 0.0042238, 0.0055500, 0.0068971, 0.0125480, 0.0247858", \
                        "0.0049289, 0.0051199, 0.0052277, 0.0054837, 0.0067141, 0.0077510, 0.0133684, 0.0259051", \
                        "0.0070248, 0.0070959, 0.0069671, 0.0073055, 0.0079325, 0.0086000, 0.0141419, 0.0267401", \
                        "0.0123739, 0.0121078, 0.0117560, 0.0116926, 0.0121921, 0.0123435, 0.0163089, 0.0284308", \
                        "0.0186929, 0.0176585, 0.0166440, 0.0163507, 0.0165632, 0.0168808, 0.0183586, 0.0305410");
                }
                ocv_sigma_cell_fall ("del_14_13") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0005037, 0.0006019, 0.0006983, 0.0007946, 0.0009071, 0.0010126, 0.0012237, 0.0016530, 0.0020823, 0.0030433, 0.0040043, 0.0060229, 0.0080416", \
                        "0.0007773, 0.0007633, 0.0008652, 0.0009671, 0.0010769, 0.0011806, 0.0013880, 0.0018440, 0.0023000, 0.0032516, 0.0042033, 0.0062552, 0.0083079", \
                        "0.0016858, 0.0017338, 0.0017527, 0.0017715, 0.0017971, 0.0017978, 0.0017993, 0.0022488, 0.0026984, 0.0036518, 0.0046052, 0.0067506, 0.0088971", \
                        "0.0027200, 0.0027700, 0.0028116, 0.0028532, 0.0028479, 0.0028663, 0.0029030, 0.0031559, 0.0034089, 0.0042628, 0.0051167, 0.0072588, 0.0094016", \
                        "0.0037541, 0.0038063, 0.0038706, 0.0039348, 0.0038989, 0.0039348, 0.0040068, 0.0040631, 0.0041198, 0.0048741, 0.0056286, 0.0077670, 0.0099062", \
                        "0.0060501, 0.0061658, 0.0062034, 0.0063162, 0.0063088, 0.0063602, 0.0063757, 0.0065632, 0.0066952, 0.0070656, 0.0068044, 0.0092340, 0.0108251", \
                        "0.0083231, 0.0084661, 0.0085362, 0.0086064, 0.0087188, 0.0087856, 0.0089194, 0.0090633, 0.0092071, 0.0092573, 0.0093075, 0.0107011, 0.0120950", \
                        "0.0108276, 0.0110301, 0.0111546, 0.0112792, 0.0113814, 0.0114659, 0.0116352, 0.0118127, 0.0119902, 0.0120892, 0.0121883, 0.0133085, 0.0144290", \
                        "0.0134083, 0.0136876, 0.0137732, 0.0139913, 0.0140442, 0.0141464, 0.0144935, 0.0145621, 0.0147774, 0.0149212, 0.0152533, 0.0159160, 0.0158547", \
                        "0.0183430, 0.0187231, 0.0190107, 0.0192986, 0.0193700, 0.0195074, 0.0197828, 0.0200609, 0.0203394, 0.0205851, 0.0208310, 0.0211308, 0.0214310", \
                        "0.0238390, 0.0243298, 0.0247189, 0.0251088, 0.0251924, 0.0254299, 0.0259055, 0.0262903, 0.0266758, 0.0270034, 0.0273310, 0.0275546, 0.0277789", \
                        "0.0293360, 0.0299377, 0.0304281, 0.0309197, 0.0310154, 0.0313530, 0.0320288, 0.0325199, 0.0330124, 0.0334217, 0.0338313, 0.0339790, 0.0341303", \
                        "0.0345507, 0.0353446, 0.0359154, 0.0364874, 0.0368218, 0.0371676, 0.0378606, 0.0384384, 0.0390173, 0.0396489, 0.0402820, 0.0405549, 0.0408296", \
                        "0.0397669, 0.0407519, 0.0414033, 0.0420559, 0.0426288, 0.0429825, 0.0436925, 0.0443573, 0.0450237, 0.0458764, 0.0467328, 0.0471312, 0.0475305");
                }
                ocv_sigma_rise_transition ("del_11_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0007691, 0.0010343, 0.0015402, 0.0032381, 0.0062859, 0.0141535, 0.0286242", \
                        "0.0007929, 0.0011553, 0.0017242, 0.0031036, 0.0063944, 0.0132532, 0.0284424", \
                        "0.0007614, 0.0010822, 0.0016452, 0.0031649, 0.0062938, 0.0132742, 0.0282897", \
                        "0.0006230, 0.0009339, 0.0016187, 0.0031846, 0.0061294, 0.0128537, 0.0289332", \
                        "0.0005590, 0.0007946, 0.0015925, 0.0032062, 0.0059667, 0.0124372, 0.0295769", \
                        "0.0006653, 0.0006170, 0.0011499, 0.0028384, 0.0063295, 0.0137387, 0.0283143", \
                        "0.0005639, 0.0007456, 0.0012716, 0.0025708, 0.0064056, 0.0132934, 0.0294947", \
                        "0.0014240, 0.0015237, 0.0016785, 0.0021553, 0.0059819, 0.0132796, 0.0290144", \
                        "0.0026417, 0.0023038, 0.0019003, 0.0017647, 0.0048127, 0.0133236, 0.0284944", \
                        "0.0051958, 0.0053741, 0.0043267, 0.0033480, 0.0040375, 0.0121958, 0.0282795", \
                        "0.0075956, 0.0080170, 0.0073300, 0.0066024, 0.0033135, 0.0090672, 0.0287653");
                }
                ocv_sigma_fall_transition ("del_11_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0002752, 0.0003994, 0.0006591, 0.0011862, 0.0017709, 0.0023557, 0.0036333, 0.0049110, 0.0075980, 0.0102851", \
                        "0.0000228, 0.0001771, 0.0005039, 0.0012141, 0.0017803, 0.0023467, 0.0035873, 0.0048281, 0.0076222, 0.0104165", \
                        "0.0000478, 0.0000709, 0.0000369, 0.0006777, 0.0013953, 0.0021142, 0.0034981, 0.0048822, 0.0075971, 0.0103120", \
                        "0.0000824, 0.0000939, 0.0000920, 0.0004300, 0.0009783, 0.0015271, 0.0029892, 0.0044516, 0.0074060, 0.0103605", \
                        "0.0001173, 0.0001179, 0.0001520, 0.0001842, 0.0005635, 0.0009431, 0.0024805, 0.0040210, 0.0072150, 0.0104092", \
                        "0.0002838, 0.0002332, 0.0002351, 0.0002180, 0.0005232, 0.0004034, 0.0017186, 0.0026913, 0.0059040, 0.0096786", \
                        "0.0004054, 0.0003447, 0.0003381, 0.0003540, 0.0004843, 0.0006146, 0.0009612, 0.0013095, 0.0045932, 0.0078842", \
                        "0.0007454, 0.0006982, 0.0007266, 0.0004553, 0.0007044, 0.0009155, 0.0009438, 0.0008707, 0.0030200, 0.0052035", \
                        "0.0010534, 0.0010130, 0.0008738, 0.0009825, 0.0009254, 0.0008746, 0.0009280, 0.0009913, 0.0014865, 0.0020089", \
                        "0.0018770, 0.0016375, 0.0017844, 0.0016252, 0.0016200, 0.0016016, 0.0017327, 0.0014352, 0.0021509, 0.0016583", \
                        "0.0022351, 0.0024619, 0.0024649, 0.0022762, 0.0023177, 0.0023827, 0.0025405, 0.0027344, 0.0028303, 0.0029305");
                }
            }
        }
    }
}
