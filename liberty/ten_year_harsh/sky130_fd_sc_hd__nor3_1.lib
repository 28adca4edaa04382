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
                    values("0.0015170, 0.0018701, 0.0025078, 0.0039724, 0.0071971, 0.0139276, 0.0286749", \
                        "0.0014793, 0.0018069, 0.0024846, 0.0039114, 0.0070965, 0.0138836, 0.0286568", \
                        "0.0016102, 0.0019226, 0.0025858, 0.0039796, 0.0071509, 0.0139190, 0.0286427", \
                        "0.0020330, 0.0022978, 0.0028644, 0.0043128, 0.0073126, 0.0141152, 0.0288519", \
                        "0.0035533, 0.0035745, 0.0039155, 0.0050704, 0.0081250, 0.0145603, 0.0291559", \
                        "0.0077682, 0.0077821, 0.0078287, 0.0082864, 0.0101693, 0.0161944, 0.0307296", \
                        "0.0177957, 0.0176991, 0.0177646, 0.0177582, 0.0183270, 0.0212995, 0.0340789");
                }
                ocv_sigma_cell_fall ("del_12_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006897, 0.0008158, 0.0010638, 0.0012983, 0.0015329, 0.0019941, 0.0024555, 0.0034200, 0.0043849, 0.0064582, 0.0085318", \
                        "0.0007990, 0.0009391, 0.0012122, 0.0014524, 0.0016927, 0.0021585, 0.0026244, 0.0035963, 0.0045684, 0.0066425, 0.0087168", \
                        "0.0018091, 0.0018082, 0.0018299, 0.0019374, 0.0020450, 0.0025395, 0.0030341, 0.0040101, 0.0049863, 0.0070689, 0.0091517", \
                        "0.0028984, 0.0029075, 0.0029255, 0.0029951, 0.0030648, 0.0033304, 0.0035962, 0.0045331, 0.0054702, 0.0075606, 0.0096512", \
                        "0.0039878, 0.0040069, 0.0040213, 0.0040529, 0.0040846, 0.0041214, 0.0041583, 0.0050561, 0.0059541, 0.0080523, 0.0101507", \
                        "0.0064570, 0.0064794, 0.0065142, 0.0065501, 0.0065862, 0.0066396, 0.0066931, 0.0072097, 0.0077265, 0.0095040, 0.0112816", \
                        "0.0089266, 0.0089521, 0.0090073, 0.0090476, 0.0090879, 0.0091579, 0.0092280, 0.0093634, 0.0094989, 0.0109557, 0.0124125", \
                        "0.0144925, 0.0145322, 0.0146037, 0.0146805, 0.0147574, 0.0148492, 0.0149411, 0.0151252, 0.0153094, 0.0161657, 0.0170220", \
                        "0.0200588, 0.0201126, 0.0202002, 0.0203136, 0.0204270, 0.0205406, 0.0206544, 0.0208871, 0.0211200, 0.0213757, 0.0216315", \
                        "0.0263064, 0.0264047, 0.0265392, 0.0266735, 0.0268080, 0.0269862, 0.0271644, 0.0273938, 0.0276232, 0.0279724, 0.0283216", \
                        "0.0325544, 0.0326971, 0.0328784, 0.0330336, 0.0331891, 0.0334318, 0.0336746, 0.0339004, 0.0341264, 0.0345690, 0.0350116", \
                        "0.0446155, 0.0447870, 0.0452392, 0.0454909, 0.0457430, 0.0461287, 0.0465147, 0.0469578, 0.0474013, 0.0478509, 0.0483006");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0008669, 0.0013126, 0.0020044, 0.0038140, 0.0078182, 0.0160713, 0.0339440", \
                        "0.0008609, 0.0012450, 0.0020040, 0.0036486, 0.0075680, 0.0155148, 0.0339700", \
                        "0.0009312, 0.0011471, 0.0019910, 0.0037190, 0.0076338, 0.0156995, 0.0337749", \
                        "0.0008781, 0.0012037, 0.0019882, 0.0036659, 0.0074787, 0.0160192, 0.0332256", \
                        "0.0006245, 0.0010147, 0.0017506, 0.0037047, 0.0074543, 0.0160610, 0.0338991", \
                        "0.0006169, 0.0007935, 0.0014320, 0.0029222, 0.0072495, 0.0161471, 0.0332766", \
                        "0.0015182, 0.0013404, 0.0006764, 0.0014389, 0.0062655, 0.0147182, 0.0343707");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0006090, 0.0007253, 0.0009961, 0.0014962, 0.0026295, 0.0038829, 0.0051369, 0.0079008, 0.0106652", \
                        "0.0002940, 0.0004853, 0.0008750, 0.0015274, 0.0026584, 0.0038894, 0.0051220, 0.0078966, 0.0106714", \
                        "0.0000904, 0.0000789, 0.0002492, 0.0010046, 0.0025317, 0.0038768, 0.0052225, 0.0079248, 0.0106282", \
                        "0.0001118, 0.0001025, 0.0001814, 0.0006071, 0.0018914, 0.0033727, 0.0048557, 0.0077289, 0.0106027", \
                        "0.0001343, 0.0001334, 0.0001292, 0.0002195, 0.0012535, 0.0028688, 0.0044892, 0.0075331, 0.0105774", \
                        "0.0001714, 0.0001904, 0.0001521, 0.0002739, 0.0008549, 0.0019723, 0.0030922, 0.0063755, 0.0096599", \
                        "0.0002139, 0.0002597, 0.0001806, 0.0003289, 0.0004684, 0.0010786, 0.0016966, 0.0052187, 0.0087440", \
                        "0.0003561, 0.0003719, 0.0002996, 0.0003824, 0.0005368, 0.0009518, 0.0013716, 0.0034294, 0.0054905", \
                        "0.0005181, 0.0004927, 0.0004780, 0.0004388, 0.0006266, 0.0008304, 0.0010480, 0.0016442, 0.0022430", \
                        "0.0010423, 0.0008993, 0.0008956, 0.0005585, 0.0010991, 0.0009517, 0.0014460, 0.0015268, 0.0019712", \
                        "0.0014765, 0.0011604, 0.0015407, 0.0012776, 0.0012863, 0.0010916, 0.0009278, 0.0014118, 0.0019066");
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
                    values("0.0013981, 0.0017411, 0.0024384, 0.0039160, 0.0070448, 0.0138582, 0.0286695", \
                        "0.0014112, 0.0017715, 0.0024264, 0.0039296, 0.0070726, 0.0138330, 0.0286672", \
                        "0.0014196, 0.0017681, 0.0024383, 0.0038634, 0.0070575, 0.0138372, 0.0286708", \
                        "0.0018048, 0.0020913, 0.0027479, 0.0042896, 0.0071837, 0.0139881, 0.0287602", \
                        "0.0035473, 0.0036232, 0.0036987, 0.0049227, 0.0079442, 0.0144891, 0.0292974", \
                        "0.0078822, 0.0078587, 0.0078709, 0.0082040, 0.0098774, 0.0160857, 0.0307291", \
                        "0.0127158, 0.0127350, 0.0127993, 0.0129273, 0.0135913, 0.0184719, 0.0325142", \
                        "0.0171067, 0.0172997, 0.0174722, 0.0176885, 0.0180551, 0.0211189, 0.0343922");
                }
                ocv_sigma_cell_fall ("del_13_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0007016, 0.0008011, 0.0009981, 0.0012053, 0.0014127, 0.0018532, 0.0022939, 0.0032479, 0.0042020, 0.0062726, 0.0083433", \
                        "0.0008349, 0.0009496, 0.0011655, 0.0013796, 0.0015937, 0.0020391, 0.0024846, 0.0034399, 0.0043954, 0.0064638, 0.0085323", \
                        "0.0017744, 0.0017902, 0.0018272, 0.0019175, 0.0020078, 0.0024620, 0.0029162, 0.0038699, 0.0048235, 0.0068959, 0.0089683", \
                        "0.0028551, 0.0028674, 0.0029086, 0.0029637, 0.0030190, 0.0032835, 0.0035481, 0.0044318, 0.0053155, 0.0073931, 0.0094708", \
                        "0.0039358, 0.0039447, 0.0039900, 0.0040101, 0.0040302, 0.0041050, 0.0041800, 0.0049937, 0.0058075, 0.0078904, 0.0099733", \
                        "0.0063640, 0.0063745, 0.0064495, 0.0064850, 0.0065206, 0.0065974, 0.0066744, 0.0071629, 0.0076514, 0.0093846, 0.0111178", \
                        "0.0087924, 0.0088043, 0.0089091, 0.0089600, 0.0090111, 0.0090899, 0.0091688, 0.0093321, 0.0094954, 0.0108788, 0.0122623", \
                        "0.0142511, 0.0143114, 0.0144450, 0.0145241, 0.0146034, 0.0147359, 0.0148684, 0.0150404, 0.0152124, 0.0160553, 0.0168982", \
                        "0.0197101, 0.0198187, 0.0199810, 0.0200883, 0.0201958, 0.0203819, 0.0205680, 0.0207487, 0.0209295, 0.0212318, 0.0215342", \
                        "0.0257460, 0.0259289, 0.0261649, 0.0263570, 0.0265494, 0.0267857, 0.0270221, 0.0272683, 0.0275145, 0.0278753, 0.0282362", \
                        "0.0317823, 0.0320394, 0.0323489, 0.0326259, 0.0329031, 0.0331896, 0.0334763, 0.0337879, 0.0340995, 0.0345189, 0.0349382", \
                        "0.0376004, 0.0379238, 0.0384221, 0.0387773, 0.0391329, 0.0394859, 0.0398392, 0.0402356, 0.0406321, 0.0411097, 0.0415872", \
                        "0.0434189, 0.0438087, 0.0444957, 0.0449290, 0.0453628, 0.0457823, 0.0462022, 0.0466834, 0.0471647, 0.0477005, 0.0482363");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0008536, 0.0012969, 0.0019871, 0.0036753, 0.0074403, 0.0154323, 0.0343896", \
                        "0.0008945, 0.0012569, 0.0019769, 0.0038252, 0.0076053, 0.0158543, 0.0341685", \
                        "0.0008576, 0.0013136, 0.0020333, 0.0036107, 0.0074611, 0.0159089, 0.0338524", \
                        "0.0008581, 0.0011831, 0.0019778, 0.0037746, 0.0076696, 0.0160567, 0.0333652", \
                        "0.0005949, 0.0007328, 0.0014966, 0.0035098, 0.0075774, 0.0159014, 0.0344960", \
                        "0.0008099, 0.0006232, 0.0011774, 0.0029007, 0.0067154, 0.0158102, 0.0345405", \
                        "0.0010613, 0.0011064, 0.0011130, 0.0021904, 0.0063961, 0.0152405, 0.0338999", \
                        "0.0018480, 0.0012931, 0.0009901, 0.0019467, 0.0046942, 0.0135825, 0.0338315");
                }
                ocv_sigma_fall_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004366, 0.0005382, 0.0007774, 0.0013205, 0.0018948, 0.0024699, 0.0049521, 0.0076775, 0.0104033", \
                        "0.0002246, 0.0003950, 0.0007309, 0.0013166, 0.0018950, 0.0024742, 0.0049755, 0.0076388, 0.0103033", \
                        "0.0000770, 0.0000675, 0.0001678, 0.0008574, 0.0015983, 0.0023405, 0.0050203, 0.0078792, 0.0107397", \
                        "0.0000801, 0.0000841, 0.0001850, 0.0005355, 0.0011450, 0.0017561, 0.0045972, 0.0076019, 0.0106080", \
                        "0.0000931, 0.0001029, 0.0002079, 0.0002222, 0.0006935, 0.0011732, 0.0041768, 0.0073268, 0.0104792", \
                        "0.0001581, 0.0001543, 0.0002460, 0.0002354, 0.0005146, 0.0007984, 0.0028375, 0.0060510, 0.0092662", \
                        "0.0002263, 0.0002145, 0.0002991, 0.0002618, 0.0003467, 0.0004342, 0.0015003, 0.0047771, 0.0080562", \
                        "0.0004573, 0.0004310, 0.0004150, 0.0004011, 0.0004689, 0.0005408, 0.0012010, 0.0031778, 0.0051572", \
                        "0.0007122, 0.0006937, 0.0005351, 0.0005408, 0.0005920, 0.0006496, 0.0009057, 0.0015811, 0.0022603", \
                        "0.0013414, 0.0012513, 0.0014152, 0.0010764, 0.0009511, 0.0008921, 0.0011385, 0.0018054, 0.0020789", \
                        "0.0020715, 0.0020262, 0.0020421, 0.0015107, 0.0013137, 0.0011190, 0.0015317, 0.0020417, 0.0025598");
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
                        "0.3775270, 0.4210001, 0.4991169, 0.6297350, 0.7437390, 0.8390568, 1.2180065, 2.0395077", \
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
                        "0.0304158, 0.0388457, 0.0464980, 0.0533259, 0.0597850, 0.0657474, 0.0763057, 0.0952176, 0.1109966, 0.1392095, 0.1624708, 0.2076310, 0.2528018", \
                        "0.0295237, 0.0397945, 0.0492053, 0.0574248, 0.0653710, 0.0725457, 0.0853363, 0.1082739, 0.1271935, 0.1608934, 0.1888183, 0.2386558, 0.2835293", \
                        "0.0263705, 0.0385384, 0.0496386, 0.0594702, 0.0689470, 0.0773438, 0.0924320, 0.1193207, 0.1416922, 0.1811477, 0.2137413, 0.2713016, 0.3191760", \
                        "0.0222553, 0.0361900, 0.0485361, 0.0599993, 0.0705788, 0.0802294, 0.0975139, 0.1279725, 0.1535072, 0.1981211, 0.2347408, 0.2996714, 0.3530463", \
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
                        "0.1858956, 0.2170924, 0.2730625, 0.3700857, 0.5494387, 0.9944868, 2.0680787", \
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
                        "0.0328491, 0.0375331, 0.0457811, 0.0595627, 0.0715831, 0.0817967, 0.1009920, 0.1216085, 0.1723115, 0.2274183", \
                        "0.0416661, 0.0472539, 0.0569922, 0.0731095, 0.0870153, 0.0988273, 0.1204428, 0.1393574, 0.1843239, 0.2352865", \
                        "0.0600996, 0.0674616, 0.0801702, 0.1007322, 0.1182916, 0.1332022, 0.1605872, 0.1834677, 0.2257022, 0.2679408", \
                        "0.0768727, 0.0858252, 0.1010665, 0.1254688, 0.1462197, 0.1635066, 0.1952006, 0.2221106, 0.2703305, 0.3119094", \
                        "0.1119663, 0.1240556, 0.1442517, 0.1763144, 0.2031115, 0.2248498, 0.2660535, 0.2994997, 0.3612590, 0.4123399", \
                        "0.1439291, 0.1587978, 0.1836195, 0.2221437, 0.2539553, 0.2805219, 0.3282105, 0.3674970, 0.4393635, 0.4995559");
                }
                ocv_sigma_cell_rise ("del_10_8") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0012449, 0.0015628, 0.0022372, 0.0037262, 0.0052935, 0.0068628, 0.0136515, 0.0285033", \
                        "0.0012881, 0.0015728, 0.0022636, 0.0036972, 0.0052938, 0.0068955, 0.0136599, 0.0285568", \
                        "0.0013466, 0.0016735, 0.0022755, 0.0038057, 0.0053523, 0.0069055, 0.0137235, 0.0286063", \
                        "0.0015082, 0.0019120, 0.0026576, 0.0040994, 0.0056233, 0.0071611, 0.0139477, 0.0287426", \
                        "0.0023308, 0.0024425, 0.0029658, 0.0044235, 0.0059619, 0.0076801, 0.0143009, 0.0289642", \
                        "0.0031600, 0.0033625, 0.0034006, 0.0048288, 0.0063163, 0.0078259, 0.0147925, 0.0295686", \
                        "0.0050804, 0.0052506, 0.0054763, 0.0055840, 0.0074466, 0.0087973, 0.0158258, 0.0301497", \
                        "0.0069674, 0.0071376, 0.0073329, 0.0075579, 0.0086328, 0.0097499, 0.0165668, 0.0311420", \
                        "0.0117878, 0.0114568, 0.0120592, 0.0119790, 0.0126443, 0.0126643, 0.0185268, 0.0331359", \
                        "0.0171271, 0.0165988, 0.0162142, 0.0164221, 0.0167584, 0.0171932, 0.0206105, 0.0351228");
                }
                ocv_sigma_cell_fall ("del_14_13") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0004948, 0.0005979, 0.0006973, 0.0007968, 0.0009100, 0.0010133, 0.0012199, 0.0016538, 0.0020877, 0.0030189, 0.0039502, 0.0060771, 0.0082042", \
                        "0.0007886, 0.0007604, 0.0008656, 0.0009709, 0.0010720, 0.0011711, 0.0013693, 0.0018178, 0.0022663, 0.0032216, 0.0041771, 0.0062421, 0.0083080", \
                        "0.0016963, 0.0017386, 0.0017596, 0.0017806, 0.0017956, 0.0017989, 0.0018056, 0.0022329, 0.0026601, 0.0036620, 0.0046642, 0.0067065, 0.0087492", \
                        "0.0027335, 0.0027834, 0.0028206, 0.0028578, 0.0028865, 0.0028969, 0.0029180, 0.0031565, 0.0033952, 0.0042788, 0.0051628, 0.0072588, 0.0093552", \
                        "0.0037707, 0.0038281, 0.0038815, 0.0039350, 0.0039776, 0.0039952, 0.0040308, 0.0040803, 0.0041303, 0.0048956, 0.0056614, 0.0078110, 0.0099612", \
                        "0.0061543, 0.0062270, 0.0062724, 0.0062775, 0.0063977, 0.0064269, 0.0064711, 0.0065429, 0.0066972, 0.0070619, 0.0068386, 0.0092473, 0.0109396", \
                        "0.0084635, 0.0085655, 0.0086632, 0.0087611, 0.0088179, 0.0088587, 0.0089406, 0.0090057, 0.0090737, 0.0092285, 0.0093850, 0.0106835, 0.0119820", \
                        "0.0110400, 0.0112072, 0.0113278, 0.0114485, 0.0115440, 0.0116002, 0.0117129, 0.0118257, 0.0119397, 0.0121194, 0.0122998, 0.0133230, 0.0143463", \
                        "0.0137041, 0.0138731, 0.0139923, 0.0141219, 0.0142700, 0.0143419, 0.0144710, 0.0146458, 0.0147944, 0.0150105, 0.0153057, 0.0159626, 0.0159669", \
                        "0.0187705, 0.0191324, 0.0193216, 0.0195110, 0.0197222, 0.0198253, 0.0200317, 0.0202861, 0.0205421, 0.0207930, 0.0210441, 0.0212416, 0.0214391", \
                        "0.0244100, 0.0249695, 0.0252782, 0.0255874, 0.0257293, 0.0259127, 0.0262796, 0.0265970, 0.0269152, 0.0271518, 0.0273885, 0.0277862, 0.0281840", \
                        "0.0300504, 0.0308072, 0.0312352, 0.0316640, 0.0317366, 0.0320002, 0.0325277, 0.0329080, 0.0332886, 0.0335108, 0.0337330, 0.0343308, 0.0349290", \
                        "0.0355406, 0.0363976, 0.0368993, 0.0374023, 0.0377080, 0.0379839, 0.0385370, 0.0390805, 0.0396249, 0.0399482, 0.0402716, 0.0408893, 0.0415080", \
                        "0.0410313, 0.0419885, 0.0425639, 0.0431410, 0.0436799, 0.0439680, 0.0445462, 0.0452530, 0.0459612, 0.0463858, 0.0468104, 0.0474482, 0.0480877");
                }
                ocv_sigma_rise_transition ("del_11_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0009110, 0.0012468, 0.0019793, 0.0038155, 0.0075062, 0.0164204, 0.0345876", \
                        "0.0008884, 0.0012051, 0.0019207, 0.0035975, 0.0077093, 0.0156019, 0.0346027", \
                        "0.0009204, 0.0013277, 0.0019570, 0.0037683, 0.0075371, 0.0157747, 0.0341737", \
                        "0.0007895, 0.0011891, 0.0019790, 0.0037325, 0.0075696, 0.0157728, 0.0340382", \
                        "0.0007131, 0.0010841, 0.0020020, 0.0036979, 0.0076031, 0.0157710, 0.0339032", \
                        "0.0007047, 0.0008160, 0.0016988, 0.0035933, 0.0074938, 0.0154388, 0.0345283", \
                        "0.0006762, 0.0007928, 0.0013266, 0.0032081, 0.0078470, 0.0159674, 0.0345418", \
                        "0.0007920, 0.0010337, 0.0011188, 0.0028249, 0.0072230, 0.0161283, 0.0337874", \
                        "0.0017399, 0.0018570, 0.0014844, 0.0017634, 0.0065409, 0.0158636, 0.0337941", \
                        "0.0047964, 0.0043273, 0.0033036, 0.0022907, 0.0041568, 0.0148577, 0.0342805", \
                        "0.0074278, 0.0070843, 0.0064866, 0.0040537, 0.0048595, 0.0122156, 0.0340009");
                }
                ocv_sigma_fall_transition ("del_11_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175695000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0002809, 0.0004013, 0.0006545, 0.0011959, 0.0017650, 0.0023343, 0.0036426, 0.0049517, 0.0077166, 0.0104820", \
                        "0.0000224, 0.0001784, 0.0005114, 0.0011631, 0.0017643, 0.0023657, 0.0036534, 0.0049411, 0.0076011, 0.0102614", \
                        "0.0000479, 0.0000602, 0.0000401, 0.0006651, 0.0013958, 0.0021274, 0.0034690, 0.0048114, 0.0075883, 0.0103670", \
                        "0.0000889, 0.0000815, 0.0000907, 0.0004435, 0.0009919, 0.0015442, 0.0029852, 0.0044264, 0.0074035, 0.0103824", \
                        "0.0001310, 0.0001031, 0.0001420, 0.0002354, 0.0005890, 0.0009615, 0.0025023, 0.0040435, 0.0072196, 0.0103985", \
                        "0.0002368, 0.0001800, 0.0002093, 0.0002177, 0.0004992, 0.0006260, 0.0017421, 0.0026277, 0.0060758, 0.0099336", \
                        "0.0003024, 0.0003174, 0.0001986, 0.0004194, 0.0004169, 0.0004360, 0.0009886, 0.0015622, 0.0049338, 0.0083148", \
                        "0.0006737, 0.0006663, 0.0006003, 0.0005179, 0.0004998, 0.0005482, 0.0009381, 0.0008255, 0.0032761, 0.0049554", \
                        "0.0010204, 0.0009326, 0.0008431, 0.0006299, 0.0005997, 0.0006077, 0.0008932, 0.0011794, 0.0016246, 0.0020732", \
                        "0.0018741, 0.0017196, 0.0014600, 0.0014825, 0.0012711, 0.0016809, 0.0013200, 0.0018041, 0.0017995, 0.0020800", \
                        "0.0028545, 0.0026661, 0.0027026, 0.0023229, 0.0019633, 0.0016040, 0.0017641, 0.0019293, 0.0019784, 0.0021461");
                }
            }
        }
    }
}
