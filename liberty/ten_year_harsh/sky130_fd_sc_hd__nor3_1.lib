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
            max_capacitance : 0.0367769;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1080113, 0.1266367, 0.1658261, 0.2484634, 0.4247064, 0.8045771, 1.6272610", \
                        "0.1123947, 0.1307301, 0.1697795, 0.2528285, 0.4299359, 0.8106086, 1.6338156", \
                        "0.1264320, 0.1444281, 0.1829334, 0.2655520, 0.4429538, 0.8245237, 1.6485990", \
                        "0.1584773, 0.1762488, 0.2143574, 0.2963317, 0.4731050, 0.8548044, 1.6798038", \
                        "0.2250585, 0.2440598, 0.2826110, 0.3641136, 0.5402369, 0.9212111, 1.7462719", \
                        "0.3485368, 0.3727523, 0.4201547, 0.5113291, 0.6893376, 1.0699071, 1.8941890", \
                        "0.5745045, 0.6115890, 0.6797424, 0.8001068, 1.0139577, 1.4098179, 2.2342059");
                }
                cell_fall ("del_12_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0138588, 0.0162881, 0.0213004, 0.0264978, 0.0314987, 0.0420407, 0.0522599, 0.0739678, 0.0953048, 0.1411338, 0.1866658", \
                        "0.0194963, 0.0217011, 0.0264508, 0.0315115, 0.0364314, 0.0468952, 0.0570777, 0.0787628, 0.1000858, 0.1459134, 0.1914431", \
                        "0.0293088, 0.0325024, 0.0382982, 0.0435462, 0.0482917, 0.0584567, 0.0685052, 0.0900919, 0.1113885, 0.1571971, 0.2027238", \
                        "0.0369342, 0.0410112, 0.0484060, 0.0551277, 0.0610528, 0.0720273, 0.0819523, 0.1033449, 0.1245728, 0.1703385, 0.2158733", \
                        "0.0425349, 0.0473145, 0.0560835, 0.0640543, 0.0710809, 0.0841344, 0.0953856, 0.1167627, 0.1378851, 0.1835759, 0.2290618", \
                        "0.0513039, 0.0574909, 0.0688459, 0.0791929, 0.0883454, 0.1053275, 0.1199196, 0.1463880, 0.1687614, 0.2142232, 0.2596810", \
                        "0.0566713, 0.0640081, 0.0775530, 0.0899137, 0.1008802, 0.1211435, 0.1385798, 0.1701892, 0.1969077, 0.2451574, 0.2904032", \
                        "0.0617010, 0.0713244, 0.0891348, 0.1054395, 0.1199299, 0.1466390, 0.1696501, 0.2111758, 0.2461116, 0.3086378, 0.3608550", \
                        "0.0611457, 0.0727041, 0.0941721, 0.1137348, 0.1312687, 0.1634345, 0.1911554, 0.2410464, 0.2829184, 0.3578211, 0.4199978", \
                        "0.0555378, 0.0691138, 0.0943972, 0.1174880, 0.1380908, 0.1758976, 0.2085084, 0.2669466, 0.3161238, 0.4034074, 0.4758889", \
                        "0.0470236, 0.0624336, 0.0911274, 0.1173151, 0.1407780, 0.1836827, 0.2207454, 0.2869408, 0.3426182, 0.4410907, 0.5229251", \
                        "0.0226104, 0.0413567, 0.0763006, 0.1082248, 0.1368588, 0.1890382, 0.2341326, 0.3143457, 0.3818359, 0.5006489, 0.5990528");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0735440, 0.0962940, 0.1455392, 0.2521333, 0.4828370, 0.9828669, 2.0675672", \
                        "0.0735801, 0.0963087, 0.1455524, 0.2521349, 0.4828364, 0.9828838, 2.0676811", \
                        "0.0736214, 0.0963365, 0.1455695, 0.2521646, 0.4828664, 0.9828776, 2.0676312", \
                        "0.0737872, 0.0964031, 0.1455872, 0.2521703, 0.4828804, 0.9829498, 2.0675828", \
                        "0.0812310, 0.1020505, 0.1485070, 0.2525145, 0.4829008, 0.9830142, 2.0678416", \
                        "0.1073641, 0.1295021, 0.1755836, 0.2713477, 0.4888020, 0.9830096, 2.0679257", \
                        "0.1723970, 0.1969487, 0.2467992, 0.3470943, 0.5510925, 1.0079165, 2.0684118");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0104879, 0.0135048, 0.0196388, 0.0320672, 0.0577599, 0.0851725, 0.1125252, 0.1719253, 0.2313175", \
                        "0.0113399, 0.0138198, 0.0193684, 0.0316960, 0.0575792, 0.0850527, 0.1124603, 0.1718972, 0.2312900", \
                        "0.0170682, 0.0194084, 0.0236145, 0.0334996, 0.0574194, 0.0848722, 0.1123581, 0.1717999, 0.2312717", \
                        "0.0225630, 0.0255299, 0.0307912, 0.0397074, 0.0605415, 0.0857568, 0.1123126, 0.1717392, 0.2310768", \
                        "0.0273445, 0.0307849, 0.0369750, 0.0475132, 0.0663162, 0.0892706, 0.1141680, 0.1715935, 0.2312550", \
                        "0.0369467, 0.0413734, 0.0493278, 0.0627153, 0.0842249, 0.1036518, 0.1251530, 0.1769004, 0.2325737", \
                        "0.0452747, 0.0506160, 0.0601002, 0.0759331, 0.1012191, 0.1226366, 0.1416940, 0.1882322, 0.2395954", \
                        "0.0625335, 0.0695552, 0.0821346, 0.1028049, 0.1349896, 0.1621860, 0.1848165, 0.2269413, 0.2705802", \
                        "0.0777454, 0.0863542, 0.1014718, 0.1262084, 0.1645610, 0.1965145, 0.2232249, 0.2720024, 0.3130549", \
                        "0.1094462, 0.1212201, 0.1416200, 0.1744711, 0.2245525, 0.2655825, 0.2997629, 0.3613605, 0.4127609", \
                        "0.1381291, 0.1525987, 0.1777816, 0.2178954, 0.2780836, 0.3267556, 0.3669826, 0.4396525, 0.4994134");
                }
                ocv_sigma_cell_rise ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0014674, 0.0017968, 0.0024409, 0.0038681, 0.0069446, 0.0135244, 0.0279272", \
                        "0.0014667, 0.0017709, 0.0024327, 0.0038450, 0.0069106, 0.0135287, 0.0279179", \
                        "0.0015584, 0.0018618, 0.0024767, 0.0038868, 0.0069729, 0.0135793, 0.0279091", \
                        "0.0019640, 0.0022248, 0.0028036, 0.0041628, 0.0071622, 0.0137129, 0.0280493", \
                        "0.0035410, 0.0035367, 0.0038823, 0.0050360, 0.0078202, 0.0142150, 0.0285456", \
                        "0.0077304, 0.0077419, 0.0077873, 0.0082199, 0.0099976, 0.0158745, 0.0298303", \
                        "0.0177171, 0.0176673, 0.0176498, 0.0176522, 0.0181118, 0.0210990, 0.0335101");
                }
                ocv_sigma_cell_fall ("del_12_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006636, 0.0007857, 0.0010232, 0.0012546, 0.0014754, 0.0019274, 0.0023649, 0.0032968, 0.0042201, 0.0062125, 0.0082043", \
                        "0.0008012, 0.0009096, 0.0011643, 0.0014124, 0.0016359, 0.0020975, 0.0025356, 0.0034748, 0.0044014, 0.0063945, 0.0083878", \
                        "0.0018000, 0.0018033, 0.0018230, 0.0018297, 0.0019905, 0.0024856, 0.0029383, 0.0038918, 0.0048228, 0.0068164, 0.0088122", \
                        "0.0028951, 0.0029092, 0.0029320, 0.0029468, 0.0029674, 0.0030109, 0.0033814, 0.0043677, 0.0053167, 0.0073144, 0.0093047", \
                        "0.0039857, 0.0039973, 0.0040214, 0.0040371, 0.0040748, 0.0041189, 0.0041490, 0.0048237, 0.0057775, 0.0078103, 0.0098172", \
                        "0.0064504, 0.0064880, 0.0065159, 0.0065286, 0.0065761, 0.0066404, 0.0067036, 0.0067910, 0.0069158, 0.0089147, 0.0109526", \
                        "0.0088978, 0.0089301, 0.0089830, 0.0090036, 0.0090573, 0.0091218, 0.0092283, 0.0093372, 0.0094205, 0.0099882, 0.0120545", \
                        "0.0144865, 0.0145111, 0.0146009, 0.0146711, 0.0147137, 0.0148436, 0.0148990, 0.0150819, 0.0152335, 0.0155011, 0.0157051", \
                        "0.0199712, 0.0200220, 0.0201373, 0.0202322, 0.0203335, 0.0204777, 0.0206132, 0.0207495, 0.0209840, 0.0213122, 0.0216035", \
                        "0.0261869, 0.0263156, 0.0264981, 0.0266465, 0.0267104, 0.0269761, 0.0270670, 0.0273186, 0.0275127, 0.0278437, 0.0283063", \
                        "0.0323226, 0.0324579, 0.0327057, 0.0329117, 0.0330567, 0.0333504, 0.0335545, 0.0338411, 0.0340348, 0.0344833, 0.0349386", \
                        "0.0442703, 0.0445147, 0.0449248, 0.0452818, 0.0455505, 0.0459586, 0.0462870, 0.0468085, 0.0471118, 0.0477079, 0.0481371");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0008669, 0.0012337, 0.0019482, 0.0036031, 0.0073686, 0.0157054, 0.0332173", \
                        "0.0008527, 0.0012091, 0.0019431, 0.0036123, 0.0073646, 0.0151683, 0.0330907", \
                        "0.0008719, 0.0011922, 0.0019304, 0.0036741, 0.0072886, 0.0152916, 0.0329155", \
                        "0.0008287, 0.0011943, 0.0019323, 0.0036361, 0.0073739, 0.0155807, 0.0325574", \
                        "0.0006452, 0.0009420, 0.0017028, 0.0035482, 0.0073361, 0.0155592, 0.0330033", \
                        "0.0006189, 0.0007175, 0.0013902, 0.0028638, 0.0068362, 0.0155994, 0.0332550", \
                        "0.0015375, 0.0012767, 0.0008134, 0.0019221, 0.0055726, 0.0141510, 0.0330623");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0005849, 0.0006984, 0.0009432, 0.0014435, 0.0025271, 0.0037189, 0.0049134, 0.0075548, 0.0102046", \
                        "0.0002623, 0.0004473, 0.0008066, 0.0014544, 0.0025598, 0.0037100, 0.0048806, 0.0075424, 0.0102051", \
                        "0.0000858, 0.0000867, 0.0002012, 0.0009268, 0.0023699, 0.0037402, 0.0049466, 0.0075570, 0.0102184", \
                        "0.0001025, 0.0000958, 0.0001099, 0.0002946, 0.0017635, 0.0033069, 0.0047796, 0.0076025, 0.0101880", \
                        "0.0001265, 0.0001217, 0.0001324, 0.0002158, 0.0011489, 0.0026970, 0.0042561, 0.0074366, 0.0101665", \
                        "0.0001728, 0.0001517, 0.0001951, 0.0002583, 0.0003989, 0.0012551, 0.0028676, 0.0060836, 0.0094479", \
                        "0.0002218, 0.0002266, 0.0002026, 0.0003539, 0.0003374, 0.0005581, 0.0015485, 0.0047887, 0.0080296", \
                        "0.0003896, 0.0003802, 0.0003610, 0.0004286, 0.0005309, 0.0006525, 0.0008698, 0.0017699, 0.0048186", \
                        "0.0005315, 0.0004929, 0.0004726, 0.0005365, 0.0006397, 0.0007277, 0.0009945, 0.0012999, 0.0019237", \
                        "0.0009750, 0.0008953, 0.0007905, 0.0008190, 0.0010879, 0.0010004, 0.0013531, 0.0016098, 0.0017813", \
                        "0.0016735, 0.0014364, 0.0015216, 0.0014213, 0.0011056, 0.0015719, 0.0013093, 0.0019198, 0.0019923");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0963567, 0.1149823, 0.1541651, 0.2367928, 0.4130219, 0.7928821, 1.6155548", \
                        "0.0995123, 0.1178365, 0.1568889, 0.2399374, 0.4170404, 0.7977114, 1.6208948", \
                        "0.1119420, 0.1299446, 0.1684549, 0.2510651, 0.4284408, 0.8100120, 1.6340878", \
                        "0.1426337, 0.1604193, 0.1985326, 0.2804985, 0.4572547, 0.8389562, 1.6639462", \
                        "0.2068222, 0.2277319, 0.2680562, 0.3497398, 0.5259050, 0.9068811, 1.7319458", \
                        "0.3246834, 0.3542186, 0.4085781, 0.5060991, 0.6861828, 1.0671002, 1.8915474", \
                        "0.4354678, 0.4746691, 0.5451044, 0.6648722, 0.8688230, 1.2527777, 2.0775585", \
                        "0.5333983, 0.5808269, 0.6655915, 0.8071247, 1.0381508, 1.4384143, 2.2637189");
                }
                cell_fall ("del_13_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0149386, 0.0171726, 0.0217495, 0.0265072, 0.0311465, 0.0410448, 0.0508169, 0.0718609, 0.0928114, 0.1381542, 0.1834270", \
                        "0.0200669, 0.0221972, 0.0266936, 0.0314337, 0.0360711, 0.0459748, 0.0557483, 0.0768043, 0.0977539, 0.1431027, 0.1883760", \
                        "0.0290148, 0.0321138, 0.0377805, 0.0429378, 0.0475753, 0.0574209, 0.0671747, 0.0882304, 0.1091834, 0.1545325, 0.1998017", \
                        "0.0353989, 0.0394667, 0.0469064, 0.0536633, 0.0596096, 0.0706477, 0.0804249, 0.1014512, 0.1223796, 0.1677112, 0.2129778", \
                        "0.0398066, 0.0446879, 0.0536192, 0.0617392, 0.0688745, 0.0820995, 0.0934379, 0.1147331, 0.1356728, 0.1809638, 0.2262019", \
                        "0.0459368, 0.0524017, 0.0642991, 0.0750466, 0.0844980, 0.1019285, 0.1167854, 0.1437379, 0.1664194, 0.2115651, 0.2567349", \
                        "0.0489824, 0.0568095, 0.0711608, 0.0841535, 0.0955604, 0.1165317, 0.1344185, 0.1666528, 0.1937401, 0.2424595, 0.2875188", \
                        "0.0492281, 0.0597036, 0.0789160, 0.0962892, 0.1115706, 0.1395341, 0.1632886, 0.2059571, 0.2415495, 0.3049894, 0.3576084", \
                        "0.0445533, 0.0572921, 0.0806794, 0.1017460, 0.1203323, 0.1541506, 0.1829258, 0.2343134, 0.2771629, 0.3531454, 0.4159799", \
                        "0.0346932, 0.0498355, 0.0775345, 0.1024644, 0.1244341, 0.1643681, 0.1982931, 0.2587236, 0.3089482, 0.3976795, 0.4709098", \
                        "0.0222385, 0.0395093, 0.0711876, 0.0995988, 0.1247190, 0.1700807, 0.2088204, 0.2772919, 0.3343645, 0.4346836, 0.5172178", \
                        "0.0071888, 0.0265348, 0.0618913, 0.0936443, 0.1217196, 0.1722470, 0.2152923, 0.2914539, 0.3547236, 0.4658091, 0.5571316", \
                        "-0.0091898, 0.0120104, 0.0508384, 0.0855690, 0.1163883, 0.1717322, 0.2190422, 0.3020759, 0.3714157, 0.4925225, 0.5920084");
                }
                rise_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0735446, 0.0962868, 0.1455389, 0.2521220, 0.4828817, 0.9828731, 2.0676050", \
                        "0.0735772, 0.0962963, 0.1455390, 0.2521389, 0.4828858, 0.9828621, 2.0676646", \
                        "0.0736141, 0.0963154, 0.1455646, 0.2521541, 0.4828685, 0.9828402, 2.0677452", \
                        "0.0743818, 0.0966522, 0.1456376, 0.2521688, 0.4829128, 0.9828917, 2.0676933", \
                        "0.0892541, 0.1086578, 0.1527132, 0.2536056, 0.4829051, 0.9829743, 2.0678413", \
                        "0.1282675, 0.1501195, 0.1943005, 0.2828400, 0.4920630, 0.9830936, 2.0678900", \
                        "0.1727756, 0.1971022, 0.2445237, 0.3367221, 0.5273418, 0.9906362, 2.0680273", \
                        "0.2139965, 0.2410829, 0.2929060, 0.3901328, 0.5787281, 1.0143025, 2.0683013");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0095237, 0.0120851, 0.0175360, 0.0291875, 0.0417821, 0.0544168, 0.1092956, 0.1688243, 0.2284720", \
                        "0.0099505, 0.0122657, 0.0174574, 0.0291374, 0.0417828, 0.0544214, 0.1092910, 0.1690242, 0.2285024", \
                        "0.0149128, 0.0172932, 0.0216035, 0.0311838, 0.0425733, 0.0546009, 0.1092969, 0.1689081, 0.2285053", \
                        "0.0198696, 0.0228985, 0.0284013, 0.0376436, 0.0474250, 0.0579950, 0.1095017, 0.1689286, 0.2285045", \
                        "0.0243253, 0.0278859, 0.0343145, 0.0452410, 0.0547283, 0.0641743, 0.1115766, 0.1689651, 0.2284947", \
                        "0.0336049, 0.0382418, 0.0464694, 0.0603290, 0.0722461, 0.0825511, 0.1231035, 0.1744938, 0.2300171", \
                        "0.0418135, 0.0473549, 0.0571952, 0.0734882, 0.0875151, 0.0993613, 0.1402154, 0.1860075, 0.2374966", \
                        "0.0591217, 0.0665086, 0.0795091, 0.1005532, 0.1184394, 0.1332816, 0.1836301, 0.2256988, 0.2690465", \
                        "0.0744702, 0.0835391, 0.0992146, 0.1244144, 0.1453923, 0.1631722, 0.2220937, 0.2709031, 0.3122344", \
                        "0.1067041, 0.1191200, 0.1403292, 0.1736983, 0.2013753, 0.2238392, 0.2989876, 0.3605064, 0.4121635", \
                        "0.1358686, 0.1513088, 0.1776028, 0.2181769, 0.2513082, 0.2782026, 0.3666362, 0.4385608, 0.4988704");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0013826, 0.0017268, 0.0023769, 0.0038038, 0.0068682, 0.0134819, 0.0279210", \
                        "0.0013686, 0.0016791, 0.0023643, 0.0037812, 0.0068768, 0.0135108, 0.0279210", \
                        "0.0014328, 0.0017425, 0.0023707, 0.0037852, 0.0068845, 0.0135465, 0.0279243", \
                        "0.0018062, 0.0020799, 0.0026945, 0.0040724, 0.0070841, 0.0137002, 0.0280126", \
                        "0.0035204, 0.0035893, 0.0036426, 0.0048471, 0.0077325, 0.0141667, 0.0285667", \
                        "0.0078334, 0.0078217, 0.0078523, 0.0081266, 0.0097556, 0.0158267, 0.0297419", \
                        "0.0126130, 0.0126471, 0.0127165, 0.0128400, 0.0134199, 0.0182047, 0.0315526", \
                        "0.0170425, 0.0171894, 0.0173675, 0.0175519, 0.0180150, 0.0208557, 0.0335760");
                }
                ocv_sigma_cell_fall ("del_13_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006782, 0.0007713, 0.0009626, 0.0011630, 0.0013611, 0.0017867, 0.0022101, 0.0031293, 0.0040454, 0.0060315, 0.0080244", \
                        "0.0008056, 0.0009208, 0.0011332, 0.0013412, 0.0015436, 0.0019739, 0.0023968, 0.0033199, 0.0042328, 0.0062235, 0.0082108", \
                        "0.0017721, 0.0017898, 0.0018100, 0.0018207, 0.0019409, 0.0023861, 0.0028195, 0.0037454, 0.0046661, 0.0066609, 0.0086524", \
                        "0.0028595, 0.0028757, 0.0029026, 0.0029265, 0.0029534, 0.0029882, 0.0032866, 0.0042339, 0.0051540, 0.0071519, 0.0091423", \
                        "0.0039185, 0.0039364, 0.0039750, 0.0040142, 0.0040383, 0.0040937, 0.0041441, 0.0047081, 0.0056515, 0.0076404, 0.0096383", \
                        "0.0063562, 0.0063912, 0.0064474, 0.0064926, 0.0065389, 0.0066184, 0.0066662, 0.0067735, 0.0068699, 0.0087774, 0.0107687", \
                        "0.0087673, 0.0087893, 0.0088939, 0.0089354, 0.0089846, 0.0090799, 0.0091733, 0.0092946, 0.0094039, 0.0098653, 0.0119249", \
                        "0.0142222, 0.0142981, 0.0144386, 0.0145132, 0.0145905, 0.0147601, 0.0148504, 0.0149966, 0.0151520, 0.0154723, 0.0157157", \
                        "0.0195717, 0.0196868, 0.0198888, 0.0200467, 0.0201269, 0.0203658, 0.0204790, 0.0207581, 0.0208895, 0.0212753, 0.0214982", \
                        "0.0256117, 0.0258006, 0.0261023, 0.0263270, 0.0264888, 0.0267161, 0.0269367, 0.0272892, 0.0274360, 0.0278493, 0.0281502", \
                        "0.0315533, 0.0317883, 0.0321848, 0.0324673, 0.0327102, 0.0330416, 0.0333533, 0.0337114, 0.0340371, 0.0344789, 0.0347567", \
                        "0.0373875, 0.0377068, 0.0382490, 0.0386726, 0.0389364, 0.0393881, 0.0396787, 0.0401784, 0.0404827, 0.0410034, 0.0413063", \
                        "0.0430708, 0.0434777, 0.0441462, 0.0446269, 0.0449961, 0.0455885, 0.0459738, 0.0465792, 0.0470148, 0.0476884, 0.0480813");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0008838, 0.0012332, 0.0019199, 0.0035194, 0.0072781, 0.0152149, 0.0334629", \
                        "0.0008614, 0.0011649, 0.0019227, 0.0035466, 0.0073677, 0.0157534, 0.0332775", \
                        "0.0008433, 0.0012104, 0.0019329, 0.0035483, 0.0072809, 0.0156218, 0.0330202", \
                        "0.0007462, 0.0011539, 0.0019180, 0.0036949, 0.0073887, 0.0155718, 0.0328425", \
                        "0.0006013, 0.0007689, 0.0015222, 0.0033218, 0.0074657, 0.0152744, 0.0332113", \
                        "0.0008045, 0.0006242, 0.0010504, 0.0025682, 0.0067140, 0.0153582, 0.0331439", \
                        "0.0011987, 0.0009898, 0.0009152, 0.0019838, 0.0054860, 0.0148439, 0.0332584", \
                        "0.0016638, 0.0015343, 0.0013110, 0.0016532, 0.0044092, 0.0133624, 0.0334201");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004241, 0.0005237, 0.0007517, 0.0012681, 0.0018098, 0.0023464, 0.0047817, 0.0074666, 0.0100362", \
                        "0.0002040, 0.0003605, 0.0006817, 0.0012559, 0.0017985, 0.0023509, 0.0047771, 0.0074491, 0.0099465", \
                        "0.0000685, 0.0000629, 0.0001337, 0.0007841, 0.0015096, 0.0021808, 0.0047993, 0.0073463, 0.0100636", \
                        "0.0000862, 0.0001015, 0.0001303, 0.0001866, 0.0008759, 0.0016012, 0.0046157, 0.0074530, 0.0099736", \
                        "0.0001053, 0.0001181, 0.0001806, 0.0001702, 0.0003008, 0.0009877, 0.0040160, 0.0073064, 0.0101155", \
                        "0.0001931, 0.0001297, 0.0002064, 0.0002267, 0.0003007, 0.0003897, 0.0027150, 0.0058227, 0.0092309", \
                        "0.0002354, 0.0002177, 0.0002274, 0.0002744, 0.0003553, 0.0004536, 0.0013452, 0.0045006, 0.0078143", \
                        "0.0004760, 0.0003831, 0.0004111, 0.0004240, 0.0004366, 0.0006278, 0.0009133, 0.0013435, 0.0047152", \
                        "0.0006503, 0.0005962, 0.0005229, 0.0006304, 0.0006773, 0.0006781, 0.0008100, 0.0012094, 0.0018079", \
                        "0.0012454, 0.0012829, 0.0012914, 0.0010752, 0.0009977, 0.0010642, 0.0011853, 0.0014577, 0.0018726", \
                        "0.0021209, 0.0020231, 0.0022151, 0.0018190, 0.0018018, 0.0015334, 0.0012013, 0.0017759, 0.0021323");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_10_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0624863, 0.0814956, 0.1212379, 0.2043671, 0.2929479, 0.3809456, 0.7610045, 1.5837647", \
                        "0.0646447, 0.0832544, 0.1228300, 0.2064870, 0.2956068, 0.3841154, 0.7651443, 1.5885216", \
                        "0.0755821, 0.0935760, 0.1324434, 0.2155931, 0.3048252, 0.3936072, 0.7757153, 1.6001172", \
                        "0.1064257, 0.1230570, 0.1608277, 0.2430414, 0.3317310, 0.4202523, 0.8025153, 1.6280176", \
                        "0.1400761, 0.1589638, 0.1958737, 0.2772194, 0.3654555, 0.4537094, 0.8353348, 1.6610311", \
                        "0.1689961, 0.1912713, 0.2317636, 0.3122279, 0.4000809, 0.4881038, 0.8691744, 1.6946089", \
                        "0.2262530, 0.2549795, 0.3064028, 0.3944676, 0.4848144, 0.5688569, 0.9488930, 1.7734400", \
                        "0.2761539, 0.3101129, 0.3709333, 0.4729657, 0.5673339, 0.6505870, 1.0294945, 1.8531085", \
                        "0.3759842, 0.4192693, 0.4973866, 0.6287588, 0.7437390, 0.8437701, 1.2186095, 2.0391432", \
                        "0.4688954, 0.5197438, 0.6114629, 0.7655808, 0.8972591, 1.0107583, 1.4082286, 2.2271480");
                }
                cell_fall ("del_14_13") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0123211, 0.0143845, 0.0165467, 0.0186607, 0.0209306, 0.0231937, 0.0276725, 0.0373276, 0.0469673, 0.0678436, 0.0886911, 0.1340105, 0.1792343", \
                        "0.0168608, 0.0192629, 0.0214487, 0.0235890, 0.0258838, 0.0281466, 0.0326597, 0.0423883, 0.0520144, 0.0729438, 0.0937814, 0.1392031, 0.1843325", \
                        "0.0228801, 0.0267409, 0.0302696, 0.0333915, 0.0364247, 0.0391776, 0.0441596, 0.0538552, 0.0635250, 0.0844236, 0.1053231, 0.1506597, 0.1958664", \
                        "0.0266011, 0.0317924, 0.0364792, 0.0406522, 0.0446623, 0.0483492, 0.0549430, 0.0667607, 0.0768394, 0.0977138, 0.1185169, 0.1636940, 0.2090540", \
                        "0.0287422, 0.0350177, 0.0407256, 0.0458025, 0.0506723, 0.0550680, 0.0629952, 0.0773328, 0.0892175, 0.1110336, 0.1318106, 0.1770732, 0.2222877", \
                        "0.0303159, 0.0387701, 0.0464980, 0.0532311, 0.0597850, 0.0657474, 0.0762707, 0.0952176, 0.1108740, 0.1392095, 0.1625310, 0.2076310, 0.2528390", \
                        "0.0295237, 0.0397945, 0.0492053, 0.0574248, 0.0653710, 0.0725457, 0.0853363, 0.1082739, 0.1271935, 0.1608934, 0.1888183, 0.2386558, 0.2835293", \
                        "0.0263705, 0.0385384, 0.0496386, 0.0594702, 0.0689470, 0.0773438, 0.0924320, 0.1193207, 0.1416922, 0.1811477, 0.2137413, 0.2713016, 0.3191760", \
                        "0.0220007, 0.0358912, 0.0485361, 0.0596982, 0.0705788, 0.0802294, 0.0973270, 0.1279725, 0.1532329, 0.1981211, 0.2347112, 0.2996714, 0.3527586", \
                        "0.0107669, 0.0278503, 0.0432474, 0.0569634, 0.0700471, 0.0818195, 0.1027071, 0.1397742, 0.1706782, 0.2247247, 0.2687332, 0.3463181, 0.4105899", \
                        "-0.0059281, 0.0144489, 0.0328637, 0.0490610, 0.0646736, 0.0785413, 0.1034052, 0.1471256, 0.1835501, 0.2471609, 0.2986338, 0.3897757, 0.4643477", \
                        "-0.0245141, -0.0011286, 0.0199202, 0.0385321, 0.0563595, 0.0720909, 0.1003732, 0.1502281, 0.1919779, 0.2637011, 0.3229663, 0.4253334, 0.5095974", \
                        "-0.0451156, -0.0189862, 0.0044447, 0.0252992, 0.0451679, 0.0628466, 0.0946886, 0.1502325, 0.1963534, 0.2766284, 0.3423635, 0.4556504, 0.5481983", \
                        "-0.0668650, -0.0380990, -0.0121372, 0.0106708, 0.0324696, 0.0520449, 0.0867168, 0.1477809, 0.1981968, 0.2857917, 0.3575127, 0.4819384, 0.5827542");
                }
                rise_transition ("del_11_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0724959, 0.0958031, 0.1454513, 0.2521345, 0.4828506, 0.9828945, 2.0676691", \
                        "0.0718652, 0.0954515, 0.1453815, 0.2521188, 0.4828344, 0.9828577, 2.0676599", \
                        "0.0702842, 0.0944592, 0.1451191, 0.2521565, 0.4828634, 0.9829091, 2.0676366", \
                        "0.0705753, 0.0929938, 0.1431130, 0.2522603, 0.4827027, 0.9833074, 2.0672265", \
                        "0.0731561, 0.0945944, 0.1436508, 0.2519741, 0.4828799, 0.9828976, 2.0677764", \
                        "0.0851187, 0.1034740, 0.1473081, 0.2512342, 0.4829094, 0.9829251, 2.0677040", \
                        "0.0965756, 0.1164667, 0.1563423, 0.2534891, 0.4827465, 0.9829492, 2.0678821", \
                        "0.1196266, 0.1426274, 0.1856681, 0.2713761, 0.4845635, 0.9830669, 2.0678747", \
                        "0.1417753, 0.1668709, 0.2139240, 0.2991003, 0.4959656, 0.9830600, 2.0678964", \
                        "0.1852766, 0.2168175, 0.2738647, 0.3712466, 0.5574219, 0.9947325, 2.0621685", \
                        "0.2231939, 0.2599550, 0.3250765, 0.4346428, 0.6206133, 1.0306811, 2.0687305");
                }
                fall_transition ("del_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0066414, 0.0091166, 0.0144869, 0.0261470, 0.0388228, 0.0514490, 0.0788759, 0.1063371, 0.1659267, 0.2255622", \
                        "0.0082655, 0.0101673, 0.0148659, 0.0261492, 0.0387877, 0.0514452, 0.0788369, 0.1063479, 0.1658264, 0.2255380", \
                        "0.0134918, 0.0159542, 0.0204666, 0.0292451, 0.0401809, 0.0519519, 0.0789395, 0.1063576, 0.1660615, 0.2255504", \
                        "0.0186009, 0.0216689, 0.0272354, 0.0368504, 0.0458809, 0.0561145, 0.0804988, 0.1066273, 0.1659373, 0.2256033", \
                        "0.0231837, 0.0268023, 0.0333069, 0.0443355, 0.0540224, 0.0628753, 0.0849532, 0.1092101, 0.1660751, 0.2254981", \
                        "0.0329277, 0.0375591, 0.0457966, 0.0596574, 0.0715831, 0.0816354, 0.1009920, 0.1215813, 0.1723115, 0.2274898", \
                        "0.0416661, 0.0472539, 0.0569922, 0.0731095, 0.0870153, 0.0988273, 0.1204428, 0.1393574, 0.1843239, 0.2352865", \
                        "0.0601562, 0.0675309, 0.0802564, 0.1009097, 0.1182916, 0.1332615, 0.1605872, 0.1833720, 0.2257022, 0.2679664", \
                        "0.0768727, 0.0858252, 0.1010665, 0.1254688, 0.1462197, 0.1635066, 0.1952006, 0.2221106, 0.2703305, 0.3119094", \
                        "0.1119663, 0.1240556, 0.1442517, 0.1763144, 0.2031115, 0.2248498, 0.2660535, 0.2994997, 0.3612590, 0.4123399", \
                        "0.1439291, 0.1587978, 0.1836195, 0.2221437, 0.2539553, 0.2805219, 0.3282105, 0.3674970, 0.4393635, 0.4995559");
                }
                ocv_sigma_cell_rise ("del_10_8") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0012133, 0.0015318, 0.0022055, 0.0036161, 0.0051591, 0.0066691, 0.0132938, 0.0276416", \
                        "0.0012382, 0.0015719, 0.0021906, 0.0036067, 0.0051481, 0.0066949, 0.0133270, 0.0277217", \
                        "0.0013312, 0.0016431, 0.0022713, 0.0036788, 0.0052179, 0.0067625, 0.0134092, 0.0278797", \
                        "0.0014654, 0.0018781, 0.0025870, 0.0039706, 0.0054863, 0.0070328, 0.0136399, 0.0280276", \
                        "0.0023688, 0.0024147, 0.0029085, 0.0043674, 0.0058894, 0.0074465, 0.0139761, 0.0282485", \
                        "0.0031667, 0.0033042, 0.0033818, 0.0047410, 0.0062515, 0.0077332, 0.0144396, 0.0288213", \
                        "0.0051544, 0.0051785, 0.0053873, 0.0055149, 0.0071410, 0.0086195, 0.0152876, 0.0293802", \
                        "0.0071250, 0.0071477, 0.0072207, 0.0074875, 0.0080005, 0.0096106, 0.0161191, 0.0302461", \
                        "0.0121566, 0.0118490, 0.0118917, 0.0119800, 0.0122280, 0.0125549, 0.0181925, 0.0324973", \
                        "0.0175709, 0.0169977, 0.0164522, 0.0166059, 0.0167670, 0.0169829, 0.0203008, 0.0342794");
                }
                ocv_sigma_cell_fall ("del_14_13") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004831, 0.0005785, 0.0006794, 0.0007733, 0.0008689, 0.0009700, 0.0011734, 0.0015844, 0.0020063, 0.0029361, 0.0038246, 0.0058967, 0.0077529", \
                        "0.0007813, 0.0007807, 0.0008447, 0.0009417, 0.0010527, 0.0011536, 0.0013440, 0.0017818, 0.0021904, 0.0031263, 0.0040363, 0.0060561, 0.0079956", \
                        "0.0016924, 0.0017227, 0.0017567, 0.0017785, 0.0017813, 0.0017873, 0.0018208, 0.0021870, 0.0026124, 0.0035654, 0.0044721, 0.0064531, 0.0084732", \
                        "0.0027357, 0.0027827, 0.0028131, 0.0028457, 0.0028658, 0.0028850, 0.0028909, 0.0030175, 0.0031003, 0.0040570, 0.0049642, 0.0069772, 0.0089526", \
                        "0.0037590, 0.0038192, 0.0038513, 0.0039080, 0.0039455, 0.0039468, 0.0039787, 0.0040457, 0.0041438, 0.0045191, 0.0054482, 0.0074609, 0.0095536", \
                        "0.0061138, 0.0061748, 0.0062461, 0.0063154, 0.0063139, 0.0063500, 0.0064395, 0.0065613, 0.0066357, 0.0067610, 0.0068721, 0.0085452, 0.0106422", \
                        "0.0084173, 0.0085516, 0.0086154, 0.0087099, 0.0087681, 0.0088068, 0.0088949, 0.0089815, 0.0091022, 0.0091684, 0.0093670, 0.0097470, 0.0117216", \
                        "0.0110494, 0.0112021, 0.0113076, 0.0114162, 0.0115033, 0.0115706, 0.0116835, 0.0118518, 0.0118952, 0.0121162, 0.0121535, 0.0125880, 0.0130096", \
                        "0.0136148, 0.0138399, 0.0139865, 0.0141168, 0.0141933, 0.0142658, 0.0144189, 0.0145640, 0.0147338, 0.0149507, 0.0151892, 0.0154410, 0.0156716", \
                        "0.0186523, 0.0189580, 0.0192303, 0.0194406, 0.0196137, 0.0197223, 0.0199656, 0.0202433, 0.0204185, 0.0205550, 0.0208497, 0.0213353, 0.0216981", \
                        "0.0243216, 0.0247867, 0.0251591, 0.0254492, 0.0257246, 0.0258103, 0.0260354, 0.0264505, 0.0268560, 0.0271047, 0.0273461, 0.0276776, 0.0281526", \
                        "0.0298379, 0.0305159, 0.0309807, 0.0313712, 0.0316301, 0.0318008, 0.0321885, 0.0327919, 0.0332035, 0.0338010, 0.0339786, 0.0346386, 0.0345069", \
                        "0.0353259, 0.0361617, 0.0367116, 0.0371720, 0.0374548, 0.0378679, 0.0383456, 0.0389159, 0.0393435, 0.0398218, 0.0405804, 0.0406691, 0.0414520", \
                        "0.0406203, 0.0415277, 0.0423110, 0.0427326, 0.0432685, 0.0436958, 0.0442054, 0.0450292, 0.0455346, 0.0464384, 0.0465000, 0.0474416, 0.0478131");
                }
                ocv_sigma_rise_transition ("del_11_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0009275, 0.0012338, 0.0019447, 0.0036238, 0.0073155, 0.0153669, 0.0327854", \
                        "0.0008506, 0.0011886, 0.0019129, 0.0035862, 0.0073383, 0.0155213, 0.0331962", \
                        "0.0008849, 0.0012120, 0.0019647, 0.0036001, 0.0073585, 0.0155213, 0.0334065", \
                        "0.0007188, 0.0012097, 0.0020187, 0.0036350, 0.0074225, 0.0155289, 0.0331964", \
                        "0.0006903, 0.0010589, 0.0019642, 0.0036404, 0.0072939, 0.0156419, 0.0329364", \
                        "0.0006684, 0.0007964, 0.0015994, 0.0035616, 0.0073609, 0.0154141, 0.0330615", \
                        "0.0006595, 0.0007987, 0.0012851, 0.0033291, 0.0074331, 0.0156232, 0.0330665", \
                        "0.0011004, 0.0011632, 0.0011095, 0.0026652, 0.0069226, 0.0155417, 0.0329757", \
                        "0.0020282, 0.0018703, 0.0015591, 0.0019889, 0.0061193, 0.0154038, 0.0333020", \
                        "0.0047810, 0.0045231, 0.0037350, 0.0024639, 0.0041988, 0.0142829, 0.0329201", \
                        "0.0073366, 0.0073864, 0.0065017, 0.0047246, 0.0042317, 0.0119976, 0.0334676");
                }
                ocv_sigma_fall_transition ("del_11_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0002737, 0.0003841, 0.0006255, 0.0011331, 0.0017044, 0.0022594, 0.0034718, 0.0046830, 0.0073607, 0.0100126", \
                        "0.0000179, 0.0001578, 0.0004652, 0.0011230, 0.0017009, 0.0022538, 0.0034794, 0.0046931, 0.0072697, 0.0099016", \
                        "0.0000453, 0.0000561, 0.0000829, 0.0006056, 0.0013075, 0.0019946, 0.0034674, 0.0046591, 0.0072851, 0.0099288", \
                        "0.0000793, 0.0000823, 0.0001041, 0.0000911, 0.0007049, 0.0014113, 0.0028841, 0.0044568, 0.0073088, 0.0099032", \
                        "0.0001170, 0.0001064, 0.0001397, 0.0001669, 0.0002070, 0.0008425, 0.0022914, 0.0038528, 0.0071311, 0.0099536", \
                        "0.0002164, 0.0002066, 0.0002218, 0.0002013, 0.0002996, 0.0004315, 0.0010229, 0.0024308, 0.0055769, 0.0091582", \
                        "0.0003221, 0.0003207, 0.0002470, 0.0003675, 0.0002584, 0.0004280, 0.0005228, 0.0011714, 0.0042887, 0.0076433", \
                        "0.0006492, 0.0005822, 0.0006082, 0.0004603, 0.0004822, 0.0005295, 0.0005813, 0.0009144, 0.0014476, 0.0043214", \
                        "0.0010370, 0.0009868, 0.0007743, 0.0007470, 0.0007543, 0.0009088, 0.0010243, 0.0010134, 0.0012797, 0.0019680", \
                        "0.0018940, 0.0016455, 0.0015491, 0.0015744, 0.0011444, 0.0013188, 0.0014178, 0.0016161, 0.0018653, 0.0014579", \
                        "0.0026736, 0.0025308, 0.0025642, 0.0022437, 0.0019704, 0.0019848, 0.0014243, 0.0017486, 0.0018141, 0.0022167");
                }
            }
        }
    }
}
