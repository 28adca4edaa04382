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
            max_capacitance : 0.0408002;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0979521, 0.1145557, 0.1494357, 0.2229929, 0.3798193, 0.7177475, 1.4495343", \
                        "0.1022396, 0.1185875, 0.1533585, 0.2272570, 0.3848487, 0.7235311, 1.4557366", \
                        "0.1152035, 0.1312474, 0.1655401, 0.2390675, 0.3968852, 0.7363622, 1.4692865", \
                        "0.1440115, 0.1598570, 0.1937953, 0.2667210, 0.4240301, 0.7635657, 1.4975390", \
                        "0.2002729, 0.2180074, 0.2538452, 0.3269286, 0.4835885, 0.8224616, 1.5565248", \
                        "0.2997857, 0.3228945, 0.3675931, 0.4525147, 0.6156389, 0.9542364, 1.6875968", \
                        "0.4720494, 0.5078280, 0.5734450, 0.6882081, 0.8885680, 1.2539336, 1.9894594");
                }
                cell_fall ("del_12_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0141733, 0.0166406, 0.0217041, 0.0269303, 0.0319698, 0.0425359, 0.0527928, 0.0745151, 0.0958775, 0.1417179, 0.1872671", \
                        "0.0197911, 0.0220234, 0.0268243, 0.0319186, 0.0368779, 0.0473653, 0.0575894, 0.0792871, 0.1006386, 0.1464787, 0.1920275", \
                        "0.0298562, 0.0330006, 0.0387470, 0.0439959, 0.0487078, 0.0588940, 0.0689935, 0.0905959, 0.1119280, 0.1577530, 0.2032976", \
                        "0.0376550, 0.0416743, 0.0489899, 0.0556896, 0.0615832, 0.0725826, 0.0824587, 0.1038563, 0.1251139, 0.1708916, 0.2164200", \
                        "0.0434611, 0.0481518, 0.0568189, 0.0647563, 0.0717215, 0.0847167, 0.0958854, 0.1172898, 0.1384234, 0.1840983, 0.2295757", \
                        "0.0526498, 0.0587106, 0.0698915, 0.0801696, 0.0892182, 0.1061182, 0.1206016, 0.1470787, 0.1694070, 0.2148001, 0.2601912", \
                        "0.0584231, 0.0655972, 0.0789236, 0.0911741, 0.1019876, 0.1221516, 0.1394177, 0.1709755, 0.1975634, 0.2457890, 0.2909764", \
                        "0.0646740, 0.0740108, 0.0914198, 0.1074864, 0.1216956, 0.1482077, 0.1709183, 0.2123113, 0.2469964, 0.3094690, 0.3615632", \
                        "0.0651877, 0.0763594, 0.0972420, 0.1164944, 0.1335973, 0.1655047, 0.1928136, 0.2424932, 0.2840399, 0.3588076, 0.4207441", \
                        "0.0614495, 0.0744713, 0.0988744, 0.1215085, 0.1414750, 0.1788732, 0.2108547, 0.2689917, 0.3176900, 0.4047006, 0.4768591", \
                        "0.0546241, 0.0693108, 0.0968574, 0.1224414, 0.1451013, 0.1874438, 0.2236733, 0.2895108, 0.3445574, 0.4426885, 0.5240138", \
                        "0.0345015, 0.0522092, 0.0854493, 0.1164064, 0.1437498, 0.1950049, 0.2387514, 0.3182792, 0.3846403, 0.5030203, 0.6007027");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0681075, 0.0885190, 0.1329037, 0.2286203, 0.4362678, 0.8857892, 1.8620632", \
                        "0.0682420, 0.0886465, 0.1328643, 0.2287404, 0.4363358, 0.8858711, 1.8616192", \
                        "0.0682477, 0.0885999, 0.1328886, 0.2287326, 0.4361191, 0.8858727, 1.8605580", \
                        "0.0688343, 0.0889443, 0.1329707, 0.2287043, 0.4363264, 0.8856240, 1.8620233", \
                        "0.0792872, 0.0978983, 0.1388483, 0.2308326, 0.4362346, 0.8857347, 1.8619592", \
                        "0.1079764, 0.1277833, 0.1692957, 0.2561924, 0.4480830, 0.8872560, 1.8611243", \
                        "0.1789326, 0.2007280, 0.2461008, 0.3363994, 0.5218231, 0.9268213, 1.8674329");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0109173, 0.0139563, 0.0201345, 0.0325859, 0.0583173, 0.0857237, 0.1130623, 0.1724635, 0.2318994", \
                        "0.0116732, 0.0142137, 0.0198159, 0.0322072, 0.0581386, 0.0856277, 0.1130111, 0.1724792, 0.2318939", \
                        "0.0175069, 0.0197882, 0.0239872, 0.0339438, 0.0579534, 0.0854439, 0.1129684, 0.1724441, 0.2319223", \
                        "0.0231429, 0.0260328, 0.0312648, 0.0402235, 0.0610299, 0.0862499, 0.1128974, 0.1723630, 0.2317952", \
                        "0.0280778, 0.0314465, 0.0375363, 0.0479729, 0.0667593, 0.0897956, 0.1147069, 0.1722355, 0.2318943", \
                        "0.0378799, 0.0422337, 0.0500854, 0.0633095, 0.0847500, 0.1042500, 0.1257268, 0.1775332, 0.2331393", \
                        "0.0464608, 0.0517336, 0.0610739, 0.0766739, 0.1017608, 0.1232451, 0.1422249, 0.1888117, 0.2402121", \
                        "0.0639564, 0.0708457, 0.0832413, 0.1036401, 0.1357581, 0.1628022, 0.1855449, 0.2276860, 0.2711849", \
                        "0.0795272, 0.0879556, 0.1028128, 0.1272248, 0.1654660, 0.1974045, 0.2238202, 0.2727081, 0.3138966", \
                        "0.1113277, 0.1227906, 0.1428291, 0.1753906, 0.2253118, 0.2660241, 0.3004624, 0.3620596, 0.4135298", \
                        "0.1398684, 0.1539960, 0.1785441, 0.2179386, 0.2783613, 0.3270272, 0.3675104, 0.4399085, 0.4998744");
                }
                ocv_sigma_cell_rise ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0012815, 0.0015717, 0.0021358, 0.0033640, 0.0060481, 0.0117294, 0.0241399", \
                        "0.0012984, 0.0015620, 0.0021236, 0.0033714, 0.0060206, 0.0116432, 0.0241704", \
                        "0.0013756, 0.0016507, 0.0021674, 0.0033936, 0.0060364, 0.0118171, 0.0241360", \
                        "0.0018187, 0.0020393, 0.0025158, 0.0036836, 0.0062618, 0.0119794, 0.0244575", \
                        "0.0034812, 0.0035860, 0.0037121, 0.0046296, 0.0069595, 0.0124823, 0.0248030", \
                        "0.0077534, 0.0077559, 0.0078153, 0.0080702, 0.0093159, 0.0140918, 0.0261291", \
                        "0.0172370, 0.0172766, 0.0173640, 0.0176308, 0.0179331, 0.0199317, 0.0299087");
                }
                ocv_sigma_cell_fall ("del_12_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0007150, 0.0008508, 0.0010932, 0.0013346, 0.0015604, 0.0020314, 0.0024873, 0.0034540, 0.0044134, 0.0064889, 0.0085617", \
                        "0.0008187, 0.0009659, 0.0012324, 0.0014931, 0.0017184, 0.0022007, 0.0026561, 0.0036293, 0.0045863, 0.0066719, 0.0087367", \
                        "0.0018165, 0.0018071, 0.0018281, 0.0018410, 0.0020857, 0.0025834, 0.0030600, 0.0040483, 0.0050242, 0.0071038, 0.0091777", \
                        "0.0029174, 0.0029109, 0.0029370, 0.0029677, 0.0029763, 0.0030350, 0.0034964, 0.0045152, 0.0055060, 0.0075858, 0.0096806", \
                        "0.0039782, 0.0040295, 0.0040428, 0.0040563, 0.0040908, 0.0041225, 0.0041755, 0.0049840, 0.0059740, 0.0080857, 0.0101566", \
                        "0.0064568, 0.0064682, 0.0065421, 0.0065380, 0.0066040, 0.0066849, 0.0067417, 0.0068770, 0.0069828, 0.0091366, 0.0113055", \
                        "0.0089147, 0.0089277, 0.0089824, 0.0090276, 0.0090690, 0.0091390, 0.0092726, 0.0093201, 0.0094128, 0.0102406, 0.0123995", \
                        "0.0143980, 0.0144692, 0.0145533, 0.0146472, 0.0147203, 0.0148354, 0.0149032, 0.0151672, 0.0152548, 0.0155736, 0.0158444", \
                        "0.0198122, 0.0198957, 0.0200735, 0.0201697, 0.0202777, 0.0204457, 0.0206140, 0.0207955, 0.0209950, 0.0213808, 0.0217045", \
                        "0.0258980, 0.0260385, 0.0262335, 0.0264128, 0.0265817, 0.0268751, 0.0270974, 0.0273296, 0.0276037, 0.0280116, 0.0284385", \
                        "0.0318198, 0.0320589, 0.0322951, 0.0326252, 0.0328841, 0.0332240, 0.0334178, 0.0338246, 0.0341408, 0.0346516, 0.0350455", \
                        "0.0434040, 0.0436854, 0.0442421, 0.0446504, 0.0450801, 0.0455822, 0.0460986, 0.0466365, 0.0469927, 0.0477700, 0.0482456");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0007691, 0.0008690, 0.0015837, 0.0030114, 0.0063272, 0.0128969, 0.0282345", \
                        "0.0007310, 0.0009415, 0.0016080, 0.0031907, 0.0064518, 0.0140791, 0.0274767", \
                        "0.0007431, 0.0010745, 0.0018516, 0.0032563, 0.0066021, 0.0136946, 0.0285728", \
                        "0.0006980, 0.0010366, 0.0017741, 0.0029878, 0.0063120, 0.0132621, 0.0275620", \
                        "0.0005111, 0.0007130, 0.0015449, 0.0029237, 0.0063438, 0.0130341, 0.0285329", \
                        "0.0007377, 0.0006572, 0.0010466, 0.0022086, 0.0061631, 0.0132692, 0.0281576", \
                        "0.0016924, 0.0014213, 0.0011697, 0.0014141, 0.0042474, 0.0112802, 0.0276557");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006358, 0.0007665, 0.0009965, 0.0015478, 0.0026370, 0.0039126, 0.0050830, 0.0078574, 0.0104561", \
                        "0.0003146, 0.0005236, 0.0009052, 0.0015648, 0.0026882, 0.0038747, 0.0051274, 0.0079263, 0.0107167", \
                        "0.0000934, 0.0000780, 0.0002814, 0.0010434, 0.0025536, 0.0039094, 0.0051721, 0.0078553, 0.0104542", \
                        "0.0001118, 0.0001028, 0.0001262, 0.0003615, 0.0020062, 0.0035401, 0.0052025, 0.0079771, 0.0106070", \
                        "0.0001330, 0.0001375, 0.0001434, 0.0001934, 0.0013161, 0.0029014, 0.0043840, 0.0079239, 0.0106325", \
                        "0.0001784, 0.0001807, 0.0002041, 0.0002411, 0.0003761, 0.0015116, 0.0030737, 0.0065120, 0.0099077", \
                        "0.0002568, 0.0002345, 0.0002462, 0.0002714, 0.0004079, 0.0007392, 0.0017018, 0.0051835, 0.0085078", \
                        "0.0004113, 0.0004402, 0.0003951, 0.0004254, 0.0007405, 0.0006938, 0.0006173, 0.0019593, 0.0051859", \
                        "0.0005784, 0.0005930, 0.0006720, 0.0007708, 0.0008433, 0.0011178, 0.0009947, 0.0012235, 0.0022882", \
                        "0.0009583, 0.0010435, 0.0012353, 0.0010977, 0.0009772, 0.0016252, 0.0012613, 0.0015769, 0.0019580", \
                        "0.0016912, 0.0019336, 0.0019185, 0.0018129, 0.0013845, 0.0014764, 0.0020609, 0.0015549, 0.0025372");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0869738, 0.1035681, 0.1384467, 0.2119608, 0.3687621, 0.7067019, 1.4385195", \
                        "0.0901686, 0.1064996, 0.1412777, 0.2151578, 0.3727290, 0.7114014, 1.4436562", \
                        "0.1019821, 0.1180100, 0.1523086, 0.2258107, 0.3836583, 0.7231429, 1.4560473", \
                        "0.1302231, 0.1461767, 0.1801158, 0.2530457, 0.4102913, 0.7498378, 1.4837975", \
                        "0.1851216, 0.2048585, 0.2430400, 0.3171073, 0.4738866, 0.8127930, 1.5468798", \
                        "0.2813454, 0.3100716, 0.3625888, 0.4552146, 0.6219444, 0.9609870, 1.6946862", \
                        "0.3701771, 0.4076352, 0.4753948, 0.5905199, 0.7835252, 1.1329482, 1.8667405", \
                        "0.4504499, 0.4946317, 0.5746651, 0.7099206, 0.9301397, 1.3034550, 2.0390349");
                }
                cell_fall ("del_13_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0152724, 0.0175177, 0.0221087, 0.0268705, 0.0315162, 0.0414184, 0.0511969, 0.0722448, 0.0932003, 0.1385457, 0.1838246", \
                        "0.0203515, 0.0225049, 0.0270261, 0.0317747, 0.0364269, 0.0463374, 0.0561202, 0.0771821, 0.0981375, 0.1434877, 0.1887668", \
                        "0.0294322, 0.0325047, 0.0381362, 0.0432841, 0.0478950, 0.0577516, 0.0675256, 0.0885894, 0.1095470, 0.1549022, 0.2001828", \
                        "0.0359365, 0.0399605, 0.0473323, 0.0540724, 0.0599921, 0.0710490, 0.0808041, 0.1018178, 0.1227511, 0.1680775, 0.2133513", \
                        "0.0404664, 0.0452876, 0.0541249, 0.0622197, 0.0693087, 0.0825050, 0.0938051, 0.1151075, 0.1360295, 0.1813268, 0.2265589", \
                        "0.0469528, 0.0532997, 0.0650480, 0.0757305, 0.0850906, 0.1024652, 0.1172531, 0.1441969, 0.1668358, 0.2119688, 0.2571395", \
                        "0.0503105, 0.0579724, 0.0721188, 0.0850200, 0.0962963, 0.1172064, 0.1349739, 0.1671778, 0.1941636, 0.2428890, 0.2878943", \
                        "0.0517572, 0.0619272, 0.0807076, 0.0978889, 0.1128784, 0.1406828, 0.1641841, 0.2067184, 0.2421827, 0.3055425, 0.3580766", \
                        "0.0481164, 0.0604050, 0.0831581, 0.1039319, 0.1221022, 0.1556868, 0.1840784, 0.2353321, 0.2779314, 0.3538284, 0.4165131", \
                        "0.0400673, 0.0545690, 0.0813363, 0.1058050, 0.1271194, 0.1666973, 0.2000053, 0.2601790, 0.3100169, 0.3985617, 0.4715378", \
                        "0.0292594, 0.0457013, 0.0761819, 0.1039646, 0.1282073, 0.1730769, 0.2109914, 0.2791660, 0.3356405, 0.4357730, 0.5179584", \
                        "0.0163774, 0.0346743, 0.0685294, 0.0994802, 0.1264561, 0.1762934, 0.2182455, 0.2939500, 0.3564021, 0.4672040, 0.5580166", \
                        "0.0020047, 0.0219944, 0.0590083, 0.0927819, 0.1222951, 0.1767458, 0.2227422, 0.3051414, 0.3734564, 0.4942025, 0.5930919");
                }
                rise_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0681096, 0.0885092, 0.1328958, 0.2288538, 0.4360652, 0.8859589, 1.8620053", \
                        "0.0682006, 0.0886129, 0.1329524, 0.2287402, 0.4359757, 0.8858056, 1.8620470", \
                        "0.0682212, 0.0886706, 0.1329039, 0.2287518, 0.4361508, 0.8859705, 1.8611768", \
                        "0.0703468, 0.0898569, 0.1331907, 0.2286954, 0.4360860, 0.8859746, 1.8620258", \
                        "0.0882542, 0.1060775, 0.1442941, 0.2329956, 0.4361576, 0.8854792, 1.8617765", \
                        "0.1292585, 0.1495429, 0.1901187, 0.2712061, 0.4531099, 0.8869641, 1.8613071", \
                        "0.1739461, 0.1965096, 0.2411139, 0.3270378, 0.4989213, 0.9041542, 1.8616959", \
                        "0.2123581, 0.2381345, 0.2876011, 0.3793689, 0.5558177, 0.9379458, 1.8671995");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0097685, 0.0123327, 0.0177767, 0.0294768, 0.0420732, 0.0547267, 0.1095961, 0.1691621, 0.2288470", \
                        "0.0101445, 0.0124864, 0.0177081, 0.0293967, 0.0420631, 0.0547211, 0.1095939, 0.1693166, 0.2286528", \
                        "0.0151698, 0.0174962, 0.0217694, 0.0314101, 0.0428666, 0.0549248, 0.1095992, 0.1692121, 0.2288170", \
                        "0.0202325, 0.0232163, 0.0286489, 0.0379330, 0.0477052, 0.0582787, 0.1097813, 0.1691982, 0.2288166", \
                        "0.0248101, 0.0283081, 0.0346567, 0.0455327, 0.0549958, 0.0643551, 0.1118177, 0.1692212, 0.2288132", \
                        "0.0342072, 0.0387559, 0.0469029, 0.0606325, 0.0725427, 0.0827603, 0.1234138, 0.1747179, 0.2303408", \
                        "0.0425725, 0.0480226, 0.0577996, 0.0739162, 0.0878355, 0.0995823, 0.1404349, 0.1862110, 0.2378105", \
                        "0.0597941, 0.0670797, 0.0799621, 0.1009007, 0.1187536, 0.1335359, 0.1839049, 0.2261022, 0.2695739", \
                        "0.0752334, 0.0841505, 0.0996535, 0.1248095, 0.1458765, 0.1635956, 0.2224507, 0.2713790, 0.3127465", \
                        "0.1069192, 0.1191519, 0.1401426, 0.1734673, 0.2008397, 0.2238005, 0.2989665, 0.3606237, 0.4129059", \
                        "0.1354443, 0.1505478, 0.1763321, 0.2169014, 0.2500738, 0.2770951, 0.3662633, 0.4385889, 0.4993860");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0012247, 0.0014893, 0.0020794, 0.0033272, 0.0060054, 0.0116885, 0.0240616", \
                        "0.0012270, 0.0014937, 0.0020545, 0.0033245, 0.0059748, 0.0117916, 0.0241108", \
                        "0.0013022, 0.0015416, 0.0020985, 0.0033259, 0.0059953, 0.0117470, 0.0241661", \
                        "0.0016703, 0.0019093, 0.0024234, 0.0035859, 0.0061711, 0.0119245, 0.0243865", \
                        "0.0035331, 0.0035630, 0.0035614, 0.0043894, 0.0068387, 0.0124544, 0.0247076", \
                        "0.0077544, 0.0077782, 0.0078021, 0.0080026, 0.0089973, 0.0139714, 0.0259646", \
                        "0.0120391, 0.0122028, 0.0123670, 0.0126718, 0.0131484, 0.0165502, 0.0280143", \
                        "0.0162316, 0.0163356, 0.0166064, 0.0170769, 0.0177246, 0.0192699, 0.0300278");
                }
                ocv_sigma_cell_fall ("del_13_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0007173, 0.0008174, 0.0010142, 0.0012218, 0.0014326, 0.0018722, 0.0023115, 0.0032668, 0.0042223, 0.0062934, 0.0083603", \
                        "0.0008494, 0.0009728, 0.0011790, 0.0013998, 0.0016058, 0.0020520, 0.0025016, 0.0034526, 0.0044050, 0.0064824, 0.0085463", \
                        "0.0017781, 0.0018038, 0.0018101, 0.0018166, 0.0020161, 0.0024618, 0.0029313, 0.0038731, 0.0048326, 0.0069205, 0.0089623", \
                        "0.0028546, 0.0028681, 0.0029019, 0.0029369, 0.0029855, 0.0029807, 0.0033738, 0.0043696, 0.0053447, 0.0073983, 0.0094783", \
                        "0.0039197, 0.0039481, 0.0039860, 0.0040313, 0.0040472, 0.0041263, 0.0041673, 0.0048235, 0.0058214, 0.0079283, 0.0100023", \
                        "0.0063339, 0.0063705, 0.0064448, 0.0064864, 0.0065559, 0.0065620, 0.0067277, 0.0067744, 0.0068804, 0.0089923, 0.0111532", \
                        "0.0087190, 0.0087802, 0.0088683, 0.0089550, 0.0089763, 0.0090619, 0.0092297, 0.0093775, 0.0093983, 0.0100903, 0.0122302", \
                        "0.0140914, 0.0142113, 0.0143353, 0.0144851, 0.0145287, 0.0147580, 0.0148518, 0.0151437, 0.0152464, 0.0155103, 0.0157782", \
                        "0.0193198, 0.0195036, 0.0197200, 0.0199189, 0.0200383, 0.0202825, 0.0205041, 0.0208387, 0.0209855, 0.0212893, 0.0216252", \
                        "0.0252483, 0.0254523, 0.0258174, 0.0261287, 0.0262615, 0.0266459, 0.0268145, 0.0272688, 0.0274784, 0.0278923, 0.0281863", \
                        "0.0310313, 0.0313147, 0.0318085, 0.0321991, 0.0324763, 0.0329649, 0.0332602, 0.0336749, 0.0338987, 0.0344665, 0.0347824", \
                        "0.0366764, 0.0370919, 0.0377077, 0.0381988, 0.0385269, 0.0390344, 0.0395411, 0.0400315, 0.0403709, 0.0409595, 0.0412064", \
                        "0.0422396, 0.0426087, 0.0434584, 0.0440635, 0.0445070, 0.0452043, 0.0457091, 0.0464580, 0.0468481, 0.0475707, 0.0481794");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0008261, 0.0009043, 0.0016719, 0.0032047, 0.0062549, 0.0138243, 0.0282749", \
                        "0.0007495, 0.0009634, 0.0017106, 0.0031234, 0.0063227, 0.0127024, 0.0281496", \
                        "0.0007885, 0.0008792, 0.0017972, 0.0031521, 0.0062968, 0.0131389, 0.0283941", \
                        "0.0004868, 0.0010060, 0.0016110, 0.0029403, 0.0062178, 0.0131054, 0.0283948", \
                        "0.0005301, 0.0005960, 0.0012972, 0.0028207, 0.0060519, 0.0131552, 0.0287685", \
                        "0.0007986, 0.0006741, 0.0009614, 0.0017910, 0.0054259, 0.0131454, 0.0288409", \
                        "0.0012573, 0.0009474, 0.0012790, 0.0016008, 0.0039211, 0.0118545, 0.0280421", \
                        "0.0031387, 0.0028156, 0.0021277, 0.0016325, 0.0036230, 0.0105760, 0.0271984");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004459, 0.0005403, 0.0008105, 0.0013544, 0.0019301, 0.0025060, 0.0050317, 0.0076630, 0.0107042", \
                        "0.0002453, 0.0004190, 0.0007247, 0.0013607, 0.0018863, 0.0025244, 0.0050281, 0.0078647, 0.0105049", \
                        "0.0000723, 0.0000867, 0.0001700, 0.0008765, 0.0015789, 0.0023436, 0.0049550, 0.0078475, 0.0105066", \
                        "0.0000969, 0.0001044, 0.0001456, 0.0002068, 0.0009738, 0.0017538, 0.0049661, 0.0078711, 0.0105754", \
                        "0.0001166, 0.0001186, 0.0001028, 0.0001995, 0.0004366, 0.0010787, 0.0043824, 0.0078528, 0.0104206", \
                        "0.0002296, 0.0001826, 0.0002217, 0.0002413, 0.0003710, 0.0003343, 0.0030597, 0.0063063, 0.0097414", \
                        "0.0002756, 0.0003191, 0.0002782, 0.0002995, 0.0004216, 0.0003522, 0.0014845, 0.0047522, 0.0084134", \
                        "0.0005065, 0.0005231, 0.0004058, 0.0005054, 0.0003798, 0.0006502, 0.0006821, 0.0017461, 0.0047681", \
                        "0.0006973, 0.0008089, 0.0007053, 0.0006941, 0.0007207, 0.0007016, 0.0010853, 0.0015942, 0.0023641", \
                        "0.0013145, 0.0014193, 0.0013891, 0.0011065, 0.0016145, 0.0013593, 0.0011503, 0.0015418, 0.0020126", \
                        "0.0022598, 0.0021483, 0.0025624, 0.0022836, 0.0019371, 0.0020716, 0.0018207, 0.0028226, 0.0023984");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_10_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0556765, 0.0726360, 0.1080394, 0.1820118, 0.2608936, 0.3391309, 0.6772234, 1.4091224", \
                        "0.0580241, 0.0745567, 0.1098022, 0.1842832, 0.2636724, 0.3423865, 0.6812377, 1.4137680", \
                        "0.0688011, 0.0846797, 0.1192043, 0.1932043, 0.2726778, 0.3516232, 0.6915285, 1.4249700", \
                        "0.0983882, 0.1135075, 0.1465939, 0.2196050, 0.2985370, 0.3772483, 0.7172229, 1.4515245", \
                        "0.1279500, 0.1462566, 0.1806834, 0.2524177, 0.3308461, 0.4092501, 0.7487430, 1.4832980", \
                        "0.1530892, 0.1745228, 0.2135279, 0.2860919, 0.3640870, 0.4421832, 0.7810613, 1.5153018", \
                        "0.2022109, 0.2296857, 0.2791945, 0.3635441, 0.4422426, 0.5198007, 0.8572594, 1.5905034", \
                        "0.2448074, 0.2770143, 0.3352369, 0.4333780, 0.5196366, 0.5981821, 0.9344326, 1.6668033", \
                        "0.3314567, 0.3718591, 0.4453834, 0.5703333, 0.6784449, 0.7711944, 1.1152999, 1.8447665", \
                        "0.4097488, 0.4563865, 0.5415206, 0.6873075, 0.8143867, 0.9224204, 1.2972194, 2.0244095");
                }
                cell_fall ("del_14_13") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0124022, 0.0144762, 0.0166543, 0.0187797, 0.0210552, 0.0233174, 0.0278032, 0.0374759, 0.0471301, 0.0680029, 0.0888397, 0.1341797, 0.1794234", \
                        "0.0169475, 0.0193413, 0.0215371, 0.0236799, 0.0259895, 0.0282533, 0.0327835, 0.0425075, 0.0521535, 0.0730812, 0.0939251, 0.1392666, 0.1844536", \
                        "0.0229994, 0.0268428, 0.0303729, 0.0335057, 0.0365266, 0.0392812, 0.0442666, 0.0539684, 0.0636523, 0.0845708, 0.1054822, 0.1508123, 0.1960647", \
                        "0.0267681, 0.0319262, 0.0366155, 0.0407937, 0.0447956, 0.0484606, 0.0550259, 0.0668658, 0.0769572, 0.0978313, 0.1186435, 0.1638729, 0.2092631", \
                        "0.0289504, 0.0351698, 0.0408687, 0.0459418, 0.0508364, 0.0551844, 0.0630945, 0.0773948, 0.0893146, 0.1111351, 0.1318928, 0.1772207, 0.2224192", \
                        "0.0308002, 0.0391413, 0.0468371, 0.0535018, 0.0600177, 0.0659497, 0.0764054, 0.0953903, 0.1110907, 0.1393073, 0.1626071, 0.2077765, 0.2529659", \
                        "0.0302028, 0.0402837, 0.0496443, 0.0577509, 0.0656262, 0.0727682, 0.0855287, 0.1085360, 0.1274254, 0.1611035, 0.1889062, 0.2387766, 0.2836333", \
                        "0.0276822, 0.0396012, 0.0505690, 0.0602030, 0.0695072, 0.0778823, 0.0928830, 0.1197689, 0.1420283, 0.1814480, 0.2138766, 0.2715067, 0.3193680", \
                        "0.0238814, 0.0374296, 0.0498934, 0.0607864, 0.0713936, 0.0810194, 0.0979818, 0.1285347, 0.1536292, 0.1984395, 0.2349628, 0.2998619, 0.3528319", \
                        "0.0136144, 0.0301526, 0.0452844, 0.0586081, 0.0712947, 0.0829420, 0.1036112, 0.1405238, 0.1711624, 0.2250968, 0.2689891, 0.3466350, 0.4108608", \
                        "-0.0012490, 0.0183359, 0.0363180, 0.0519022, 0.0670889, 0.0807837, 0.1051364, 0.1485823, 0.1844818, 0.2480379, 0.2992738, 0.3903212, 0.4646640", \
                        "-0.0181622, 0.0041619, 0.0245856, 0.0424606, 0.0597357, 0.0752599, 0.1028524, 0.1523003, 0.1932500, 0.2648986, 0.3236940, 0.4260319, 0.5100336", \
                        "-0.0366724, -0.0118257, 0.0108920, 0.0307860, 0.0499455, 0.0672890, 0.0982320, 0.1530845, 0.1983465, 0.2781690, 0.3434925, 0.4566595, 0.5490575", \
                        "-0.0563482, -0.0291454, -0.0041506, 0.0175423, 0.0385070, 0.0576015, 0.0911798, 0.1514165, 0.2007793, 0.2877919, 0.3587171, 0.4828760, 0.5836901");
                }
                rise_transition ("del_11_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0669213, 0.0879344, 0.1327792, 0.2288518, 0.4360931, 0.8857738, 1.8614502", \
                        "0.0662130, 0.0875291, 0.1326442, 0.2287571, 0.4363130, 0.8857384, 1.8612963", \
                        "0.0645662, 0.0863499, 0.1322253, 0.2287594, 0.4362925, 0.8856977, 1.8621007", \
                        "0.0660849, 0.0862377, 0.1311680, 0.2286375, 0.4361164, 0.8860261, 1.8611714", \
                        "0.0701943, 0.0888513, 0.1314831, 0.2282999, 0.4363305, 0.8857938, 1.8606326", \
                        "0.0833749, 0.1002242, 0.1380737, 0.2286668, 0.4362488, 0.8858884, 1.8615202", \
                        "0.0933869, 0.1131766, 0.1492998, 0.2335919, 0.4355869, 0.8859453, 1.8614410", \
                        "0.1152749, 0.1376824, 0.1795850, 0.2569562, 0.4423858, 0.8860512, 1.8618737", \
                        "0.1355686, 0.1605078, 0.2063506, 0.2887300, 0.4595699, 0.8866927, 1.8615860", \
                        "0.1754243, 0.2061601, 0.2616410, 0.3570093, 0.5244347, 0.9107397, 1.8614003", \
                        "0.2091192, 0.2447275, 0.3089053, 0.4176904, 0.5987877, 0.9590130, 1.8681022");
                }
                fall_transition ("del_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0066451, 0.0091174, 0.0144847, 0.0261449, 0.0388156, 0.0514381, 0.0788754, 0.1063588, 0.1658287, 0.2254974", \
                        "0.0082308, 0.0101357, 0.0148392, 0.0261601, 0.0387997, 0.0514670, 0.0788562, 0.1064013, 0.1658757, 0.2255958", \
                        "0.0134642, 0.0159315, 0.0204247, 0.0291904, 0.0401566, 0.0519417, 0.0789194, 0.1063387, 0.1660330, 0.2254711", \
                        "0.0185386, 0.0216377, 0.0272006, 0.0367620, 0.0458216, 0.0560515, 0.0804418, 0.1066543, 0.1659177, 0.2255296", \
                        "0.0231149, 0.0267740, 0.0332727, 0.0442418, 0.0538740, 0.0627315, 0.0848816, 0.1092507, 0.1660342, 0.2254019", \
                        "0.0326832, 0.0373832, 0.0456738, 0.0594950, 0.0714589, 0.0816142, 0.1009241, 0.1215587, 0.1721911, 0.2274962", \
                        "0.0413141, 0.0470127, 0.0568388, 0.0729926, 0.0869799, 0.0987589, 0.1204393, 0.1392586, 0.1842868, 0.2352606", \
                        "0.0593101, 0.0668119, 0.0796612, 0.1004751, 0.1179602, 0.1330172, 0.1603039, 0.1832664, 0.2256798, 0.2678418", \
                        "0.0755857, 0.0846592, 0.1001077, 0.1248531, 0.1455988, 0.1630533, 0.1949563, 0.2220767, 0.2701301, 0.3117237", \
                        "0.1094953, 0.1217438, 0.1421425, 0.1747261, 0.2016480, 0.2239301, 0.2650640, 0.2988208, 0.3606005, 0.4120321", \
                        "0.1405848, 0.1553846, 0.1804241, 0.2195538, 0.2516663, 0.2785510, 0.3266024, 0.3665970, 0.4386514, 0.4992432");
                }
                ocv_sigma_cell_rise ("del_10_8") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0010793, 0.0013374, 0.0019234, 0.0031078, 0.0044854, 0.0057761, 0.0114691, 0.0238697", \
                        "0.0011311, 0.0013636, 0.0019388, 0.0031526, 0.0044700, 0.0057904, 0.0115542, 0.0238986", \
                        "0.0011971, 0.0014272, 0.0020703, 0.0032398, 0.0045803, 0.0058976, 0.0116614, 0.0240756", \
                        "0.0015056, 0.0016447, 0.0022982, 0.0035060, 0.0048731, 0.0062161, 0.0118854, 0.0243576", \
                        "0.0023130, 0.0023759, 0.0025591, 0.0038918, 0.0051831, 0.0064863, 0.0122848, 0.0248434", \
                        "0.0031245, 0.0031916, 0.0033146, 0.0042110, 0.0055881, 0.0069039, 0.0125393, 0.0249698", \
                        "0.0050212, 0.0051448, 0.0052216, 0.0054492, 0.0064290, 0.0077256, 0.0133074, 0.0257320", \
                        "0.0070261, 0.0072607, 0.0072872, 0.0073077, 0.0076115, 0.0085935, 0.0142742, 0.0265009", \
                        "0.0123799, 0.0120967, 0.0117500, 0.0117121, 0.0120065, 0.0123428, 0.0162425, 0.0284294", \
                        "0.0187636, 0.0176606, 0.0166427, 0.0166376, 0.0164519, 0.0168914, 0.0184128, 0.0305608");
                }
                ocv_sigma_cell_fall ("del_14_13") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0005008, 0.0005994, 0.0007011, 0.0007989, 0.0008940, 0.0010090, 0.0011888, 0.0016544, 0.0021155, 0.0030401, 0.0040139, 0.0060881, 0.0081271", \
                        "0.0007791, 0.0007591, 0.0008697, 0.0009742, 0.0010709, 0.0011751, 0.0014102, 0.0018546, 0.0022828, 0.0032463, 0.0041904, 0.0063976, 0.0083142", \
                        "0.0016876, 0.0017206, 0.0017551, 0.0017627, 0.0017832, 0.0018041, 0.0018002, 0.0022647, 0.0027208, 0.0036487, 0.0046416, 0.0066092, 0.0089408", \
                        "0.0027166, 0.0027769, 0.0028098, 0.0028168, 0.0028784, 0.0028628, 0.0029069, 0.0029760, 0.0031782, 0.0041707, 0.0051110, 0.0072160, 0.0093074", \
                        "0.0037280, 0.0037990, 0.0038080, 0.0038772, 0.0039392, 0.0039848, 0.0039972, 0.0040494, 0.0041406, 0.0046731, 0.0055770, 0.0077560, 0.0098661", \
                        "0.0060642, 0.0061391, 0.0062431, 0.0062715, 0.0063451, 0.0063738, 0.0064251, 0.0066636, 0.0066546, 0.0068351, 0.0068331, 0.0087980, 0.0108201", \
                        "0.0083281, 0.0084806, 0.0085762, 0.0086813, 0.0086627, 0.0088004, 0.0089192, 0.0091119, 0.0092190, 0.0093003, 0.0093284, 0.0099301, 0.0121050", \
                        "0.0109084, 0.0111223, 0.0112944, 0.0113432, 0.0114440, 0.0115286, 0.0116181, 0.0117082, 0.0118518, 0.0120830, 0.0122231, 0.0127718, 0.0133380", \
                        "0.0133830, 0.0136832, 0.0139080, 0.0140567, 0.0141285, 0.0142649, 0.0143778, 0.0145619, 0.0148344, 0.0150971, 0.0154401, 0.0154523, 0.0157407", \
                        "0.0182968, 0.0187071, 0.0190308, 0.0193075, 0.0193839, 0.0195681, 0.0197345, 0.0201425, 0.0201902, 0.0203890, 0.0209440, 0.0216867, 0.0213911", \
                        "0.0238848, 0.0243916, 0.0247875, 0.0251123, 0.0252898, 0.0255898, 0.0258280, 0.0263709, 0.0269151, 0.0270036, 0.0279442, 0.0276364, 0.0284281", \
                        "0.0293224, 0.0299017, 0.0305800, 0.0308384, 0.0310292, 0.0315376, 0.0319698, 0.0324803, 0.0330217, 0.0331080, 0.0339025, 0.0342288, 0.0341301", \
                        "0.0347278, 0.0355125, 0.0360604, 0.0365392, 0.0368892, 0.0373665, 0.0377101, 0.0385984, 0.0388904, 0.0399982, 0.0397395, 0.0405913, 0.0415770", \
                        "0.0397953, 0.0407396, 0.0414961, 0.0420516, 0.0426815, 0.0428616, 0.0438351, 0.0445802, 0.0452783, 0.0462381, 0.0464754, 0.0476300, 0.0480474");
                }
                ocv_sigma_rise_transition ("del_11_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0007645, 0.0009843, 0.0016069, 0.0031808, 0.0063497, 0.0136498, 0.0281010", \
                        "0.0008399, 0.0008820, 0.0016167, 0.0030023, 0.0062861, 0.0132131, 0.0281998", \
                        "0.0007795, 0.0011023, 0.0016921, 0.0030275, 0.0063241, 0.0137603, 0.0283068", \
                        "0.0006262, 0.0009419, 0.0016151, 0.0031623, 0.0065609, 0.0130397, 0.0289177", \
                        "0.0005640, 0.0008433, 0.0014974, 0.0031963, 0.0064161, 0.0133902, 0.0284312", \
                        "0.0006604, 0.0006183, 0.0013167, 0.0029294, 0.0065070, 0.0130412, 0.0282305", \
                        "0.0006086, 0.0008145, 0.0008729, 0.0026817, 0.0063408, 0.0128104, 0.0279728", \
                        "0.0014589, 0.0011322, 0.0011476, 0.0020177, 0.0059290, 0.0132212, 0.0284348", \
                        "0.0028585, 0.0021116, 0.0021356, 0.0020827, 0.0045076, 0.0130633, 0.0282992", \
                        "0.0052188, 0.0053602, 0.0043268, 0.0030656, 0.0040502, 0.0123165, 0.0285793", \
                        "0.0075834, 0.0080232, 0.0072263, 0.0060839, 0.0034638, 0.0085122, 0.0281399");
                }
                ocv_sigma_fall_transition ("del_11_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0002740, 0.0003997, 0.0006540, 0.0011911, 0.0017651, 0.0023445, 0.0036270, 0.0048604, 0.0075968, 0.0102520", \
                        "0.0000320, 0.0001809, 0.0005200, 0.0012065, 0.0017616, 0.0023952, 0.0036473, 0.0048771, 0.0076418, 0.0104904", \
                        "0.0000514, 0.0000909, 0.0000306, 0.0007289, 0.0014209, 0.0021299, 0.0035874, 0.0048251, 0.0077269, 0.0102493", \
                        "0.0000742, 0.0001042, 0.0000882, 0.0001181, 0.0007697, 0.0015358, 0.0031282, 0.0047183, 0.0077223, 0.0102414", \
                        "0.0001054, 0.0001323, 0.0001536, 0.0002521, 0.0001978, 0.0008663, 0.0025816, 0.0041770, 0.0075172, 0.0104071", \
                        "0.0002377, 0.0001958, 0.0002335, 0.0002143, 0.0003732, 0.0005134, 0.0011829, 0.0025594, 0.0061251, 0.0096968", \
                        "0.0004120, 0.0003345, 0.0003463, 0.0003510, 0.0004896, 0.0005428, 0.0007425, 0.0012810, 0.0046882, 0.0083763", \
                        "0.0006949, 0.0007173, 0.0005742, 0.0006154, 0.0005787, 0.0009515, 0.0007415, 0.0009280, 0.0015328, 0.0048957", \
                        "0.0010649, 0.0011406, 0.0009204, 0.0008862, 0.0007259, 0.0009297, 0.0005451, 0.0006881, 0.0015811, 0.0018873", \
                        "0.0018598, 0.0016728, 0.0019416, 0.0017085, 0.0012084, 0.0016741, 0.0018256, 0.0013198, 0.0020494, 0.0020850", \
                        "0.0022041, 0.0024110, 0.0024587, 0.0021709, 0.0025873, 0.0021999, 0.0017336, 0.0022365, 0.0022690, 0.0018281");
                }
            }
        }
    }
}
