/* Written by dodrift 0.1.0 (dodrift characterise) from its own ngspice runs of the kit's netlists at the ten_year_harsh corner. Generated file; edit the generator, not this file. */
library ("dodrift_sky130_fd_sc_hd__mux2i_1__ten_year_harsh") {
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
    lu_table_template ("del_11_11") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.0096000;
        cell_footprint : "sky130_fd_sc_hd__mux2i";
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
        pin ("A0") {
            direction : input;
            capacitance : 0.0020040;
            rise_capacitance : 0.0020040;
            fall_capacitance : 0.0020041;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.0020039;
            rise_capacitance : 0.0020040;
            fall_capacitance : 0.0020039;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.0039246;
            rise_capacitance : 0.0039310;
            fall_capacitance : 0.0039182;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("Y") {
            direction : output;
            function : "(!A0&!S) | (!A1&S)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            max_transition : 1.5000000;
            max_capacitance : 0.0553174;
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0854595, 0.0982431, 0.1267786, 0.1907046, 0.3349156, 0.6616993, 1.4034616", \
                        "0.0909593, 0.1038542, 0.1326131, 0.1968691, 0.3413908, 0.6683793, 1.4102830", \
                        "0.1053569, 0.1182087, 0.1469917, 0.2114633, 0.3563780, 0.6837224, 1.4258056", \
                        "0.1378789, 0.1506395, 0.1792741, 0.2436308, 0.3887121, 0.7164874, 1.4589969", \
                        "0.2078401, 0.2222977, 0.2524160, 0.3165814, 0.4615171, 0.7895119, 1.5324684", \
                        "0.3399745, 0.3603667, 0.4012040, 0.4794489, 0.6296257, 0.9575157, 1.7009986", \
                        "0.4672048, 0.4942884, 0.5472719, 0.6444023, 0.8183931, 1.1516203, 1.8954528", \
                        "0.5800333, 0.6132154, 0.6775793, 0.7930911, 0.9919619, 1.3458863, 2.0899308");
                }
                cell_fall ("del_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0042198000, 0.0058598000, 0.0095851000, 0.0133103000, 0.0217720000, 0.0302337000, 0.0494541000, 0.0686745000");
                    values("0.0260160, 0.0298837, 0.0382437, 0.0474220, 0.0564510, 0.0767261, 0.0968507, 0.1423706, 0.1877710, 0.2907677, 0.3936824", \
                        "0.0301881, 0.0340632, 0.0424411, 0.0516371, 0.0606691, 0.0809594, 0.1010855, 0.1466134, 0.1920183, 0.2950199, 0.3979405", \
                        "0.0388378, 0.0429798, 0.0514868, 0.0607074, 0.0697636, 0.0900997, 0.1102498, 0.1558149, 0.2012379, 0.3042631, 0.4072023", \
                        "0.0527049, 0.0581829, 0.0689925, 0.0798004, 0.0898095, 0.1108110, 0.1310998, 0.1767983, 0.2222817, 0.3253934, 0.4283570", \
                        "0.0626086, 0.0696630, 0.0833405, 0.0965481, 0.1084235, 0.1324147, 0.1543328, 0.2007558, 0.2464338, 0.3497000, 0.4527351", \
                        "0.0689910, 0.0774611, 0.0938196, 0.1094525, 0.1232898, 0.1505263, 0.1747108, 0.2241794, 0.2703209, 0.3739276, 0.4770742", \
                        "0.0759313, 0.0872489, 0.1090568, 0.1297145, 0.1478662, 0.1827106, 0.2126130, 0.2706508, 0.3222086, 0.4288939, 0.5326402", \
                        "0.0769283, 0.0907463, 0.1172933, 0.1423345, 0.1642477, 0.2060929, 0.2416061, 0.3087932, 0.3664852, 0.4818352, 0.5873301", \
                        "0.0727039, 0.0891781, 0.1207742, 0.1504404, 0.1764094, 0.2255983, 0.2671922, 0.3447354, 0.4100307, 0.5361195, 0.6485584", \
                        "0.0654433, 0.0843553, 0.1205512, 0.1544202, 0.1840742, 0.2399277, 0.2871522, 0.3744997, 0.4473031, 0.5847569, 0.7044246", \
                        "0.0429196, 0.0663176, 0.1110552, 0.1526606, 0.1891679, 0.2572922, 0.3148386, 0.4201459, 0.5072881, 0.6678324, 0.8029966");
                }
                rise_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0621455, 0.0788416, 0.1166380, 0.2021361, 0.3959144, 0.8352770, 1.8332617", \
                        "0.0621505, 0.0788491, 0.1166457, 0.2021358, 0.3959214, 0.8352884, 1.8332923", \
                        "0.0621833, 0.0788715, 0.1167004, 0.2021185, 0.3959424, 0.8354457, 1.8334796", \
                        "0.0626533, 0.0790495, 0.1166656, 0.2022179, 0.3959804, 0.8356369, 1.8334699", \
                        "0.0751599, 0.0898015, 0.1234643, 0.2040805, 0.3959428, 0.8355408, 1.8331581", \
                        "0.1110203, 0.1274991, 0.1620427, 0.2341691, 0.4071906, 0.8353218, 1.8336396", \
                        "0.1512750, 0.1700719, 0.2081814, 0.2845001, 0.4445910, 0.8460141, 1.8334676", \
                        "0.1891256, 0.2103133, 0.2524087, 0.3337779, 0.4956376, 0.8729004, 1.8339286");
                }
                fall_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0170839, 0.0216689, 0.0319787, 0.0553768, 0.1086925, 0.2299744, 0.5055857", \
                        "0.0170036, 0.0216154, 0.0319586, 0.0553988, 0.1086972, 0.2299461, 0.5054396", \
                        "0.0188613, 0.0230026, 0.0327386, 0.0554973, 0.1087224, 0.2299820, 0.5055607", \
                        "0.0263755, 0.0307888, 0.0402547, 0.0606300, 0.1103249, 0.2300812, 0.5056433", \
                        "0.0427688, 0.0485335, 0.0600680, 0.0824158, 0.1277870, 0.2362935, 0.5054571", \
                        "0.0744570, 0.0830223, 0.0994882, 0.1290873, 0.1816690, 0.2835456, 0.5234569", \
                        "0.1063491, 0.1175330, 0.1387257, 0.1757700, 0.2383699, 0.3489349, 0.5744432", \
                        "0.1356977, 0.1491418, 0.1744654, 0.2180770, 0.2899172, 0.4113880, 0.6412694");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0016226, 0.0018759, 0.0024581, 0.0038017, 0.0068667, 0.0138469, 0.0295775", \
                        "0.0016276, 0.0018867, 0.0024726, 0.0038155, 0.0068750, 0.0138532, 0.0297252", \
                        "0.0017259, 0.0019642, 0.0025480, 0.0039000, 0.0069683, 0.0139456, 0.0298152", \
                        "0.0020739, 0.0023086, 0.0028556, 0.0041674, 0.0072072, 0.0141521, 0.0301115", \
                        "0.0035656, 0.0036377, 0.0037747, 0.0049482, 0.0078348, 0.0146993, 0.0304071", \
                        "0.0077698, 0.0077585, 0.0078401, 0.0081200, 0.0098014, 0.0161913, 0.0316462", \
                        "0.0126420, 0.0126684, 0.0126553, 0.0128237, 0.0135275, 0.0184575, 0.0332318", \
                        "0.0173927, 0.0174822, 0.0174905, 0.0175965, 0.0181316, 0.0208675, 0.0352042");
                }
                ocv_sigma_cell_fall ("del_11_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0042198000, 0.0058598000, 0.0095851000, 0.0133103000, 0.0217720000, 0.0302337000, 0.0494541000, 0.0686745000");
                    values("0.0009739, 0.0011159, 0.0014358, 0.0017955, 0.0021575, 0.0029784, 0.0038020, 0.0056736, 0.0075474, 0.0117998, 0.0160533", \
                        "0.0011726, 0.0013031, 0.0016089, 0.0019543, 0.0023064, 0.0031128, 0.0039282, 0.0057861, 0.0076516, 0.0118946, 0.0161421", \
                        "0.0019005, 0.0019580, 0.0021124, 0.0024115, 0.0027284, 0.0034729, 0.0042486, 0.0060560, 0.0078950, 0.0121122, 0.0163503", \
                        "0.0040425, 0.0040675, 0.0041237, 0.0042203, 0.0043321, 0.0048089, 0.0053484, 0.0069575, 0.0086716, 0.0127363, 0.0168938", \
                        "0.0065404, 0.0065586, 0.0065982, 0.0066721, 0.0067511, 0.0070472, 0.0073833, 0.0085687, 0.0099098, 0.0137239, 0.0177357", \
                        "0.0090399, 0.0090525, 0.0090814, 0.0091470, 0.0092140, 0.0093845, 0.0095771, 0.0104020, 0.0113845, 0.0149262, 0.0187602", \
                        "0.0146860, 0.0147043, 0.0147631, 0.0148359, 0.0149094, 0.0150669, 0.0152314, 0.0157730, 0.0163921, 0.0188404, 0.0216772", \
                        "0.0203326, 0.0203568, 0.0204457, 0.0205269, 0.0206085, 0.0207669, 0.0209272, 0.0212915, 0.0216896, 0.0232312, 0.0251337", \
                        "0.0266868, 0.0267363, 0.0268700, 0.0269842, 0.0270987, 0.0272828, 0.0274680, 0.0278260, 0.0281997, 0.0293890, 0.0308231", \
                        "0.0330413, 0.0331161, 0.0332947, 0.0334419, 0.0335894, 0.0337995, 0.0340105, 0.0343723, 0.0347407, 0.0356708, 0.0367621", \
                        "0.0454072, 0.0455931, 0.0459132, 0.0461591, 0.0464055, 0.0466922, 0.0469797, 0.0473970, 0.0478174, 0.0486643, 0.0495719");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0013030, 0.0016131, 0.0023000, 0.0040352, 0.0075646, 0.0158213, 0.0367252", \
                        "0.0013107, 0.0016185, 0.0022843, 0.0038874, 0.0080699, 0.0171443, 0.0367344", \
                        "0.0013022, 0.0016117, 0.0023060, 0.0038710, 0.0077240, 0.0166863, 0.0363440", \
                        "0.0012535, 0.0016215, 0.0022882, 0.0038777, 0.0076492, 0.0172454, 0.0370371", \
                        "0.0009665, 0.0011737, 0.0018846, 0.0036485, 0.0077596, 0.0164115, 0.0366326", \
                        "0.0010519, 0.0010607, 0.0013927, 0.0027396, 0.0066154, 0.0167689, 0.0359361", \
                        "0.0013894, 0.0012460, 0.0012727, 0.0022912, 0.0057471, 0.0153175, 0.0363406", \
                        "0.0016925, 0.0015443, 0.0011486, 0.0019620, 0.0048352, 0.0143308, 0.0372394");
                }
                ocv_sigma_fall_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0005708, 0.0007337, 0.0011436, 0.0020513, 0.0040183, 0.0087052, 0.0195135", \
                        "0.0005817, 0.0007292, 0.0011644, 0.0020635, 0.0041097, 0.0086966, 0.0196521", \
                        "0.0003137, 0.0005531, 0.0009987, 0.0019628, 0.0041886, 0.0087850, 0.0192339", \
                        "0.0001476, 0.0002283, 0.0005571, 0.0014940, 0.0038505, 0.0086699, 0.0193572", \
                        "0.0003828, 0.0003008, 0.0002511, 0.0007536, 0.0025722, 0.0078749, 0.0196057", \
                        "0.0007795, 0.0006669, 0.0005100, 0.0004561, 0.0013886, 0.0053256, 0.0176948", \
                        "0.0011652, 0.0010207, 0.0008469, 0.0006918, 0.0009040, 0.0032958, 0.0134096", \
                        "0.0016197, 0.0014360, 0.0012154, 0.0010202, 0.0011439, 0.0030235, 0.0106847");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.1015194, 0.1143745, 0.1429855, 0.2069301, 0.3510820, 0.6777522, 1.4193280", \
                        "0.1060766, 0.1189778, 0.1476773, 0.2117432, 0.3559680, 0.6826620, 1.4242265", \
                        "0.1151425, 0.1280769, 0.1569050, 0.2212377, 0.3657628, 0.6926584, 1.4343705", \
                        "0.1277041, 0.1406226, 0.1694779, 0.2339635, 0.3788037, 0.7059990, 1.4478974", \
                        "0.1412972, 0.1542185, 0.1831266, 0.2478241, 0.3928292, 0.7203546, 1.4625029", \
                        "0.1464307, 0.1593006, 0.1881099, 0.2526778, 0.3979469, 0.7257428, 1.4682462", \
                        "0.1329901, 0.1458798, 0.1746191, 0.2390682, 0.3842333, 0.7121167, 1.4547840", \
                        "0.1119984, 0.1250170, 0.1538484, 0.2182607, 0.3633648, 0.6913227, 1.4341818");
                }
                cell_fall ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0681990, 0.0723241, 0.0810475, 0.0996075, 0.1401879, 0.2311756, 0.4371270", \
                        "0.0740544, 0.0781820, 0.0869077, 0.1054717, 0.1460592, 0.2370635, 0.4430470", \
                        "0.0891056, 0.0932412, 0.1019832, 0.1205618, 0.1611625, 0.2521762, 0.4581695", \
                        "0.1245029, 0.1286737, 0.1374725, 0.1561193, 0.1967706, 0.2878144, 0.4938253", \
                        "0.1931647, 0.1975497, 0.2066951, 0.2257806, 0.2667550, 0.3578865, 0.5639347", \
                        "0.3151029, 0.3200961, 0.3300996, 0.3501368, 0.3918350, 0.4833666, 0.6896133", \
                        "0.5332529, 0.5397478, 0.5522313, 0.5752222, 0.6192268, 0.7115729, 0.9179796");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0621825, 0.0789088, 0.1167012, 0.2021786, 0.3958701, 0.8349567, 1.8320493", \
                        "0.0622143, 0.0789513, 0.1167554, 0.2022186, 0.3958471, 0.8350567, 1.8322043", \
                        "0.0623064, 0.0790396, 0.1168318, 0.2023280, 0.3959572, 0.8352490, 1.8321759", \
                        "0.0624955, 0.0791961, 0.1169091, 0.2024012, 0.3960401, 0.8351752, 1.8323457", \
                        "0.0626698, 0.0793995, 0.1172664, 0.2026965, 0.3961549, 0.8354796, 1.8323612", \
                        "0.0630601, 0.0796615, 0.1173440, 0.2028181, 0.3964138, 0.8354783, 1.8326056", \
                        "0.0658439, 0.0818202, 0.1185293, 0.2031484, 0.3967066, 0.8357621, 1.8326000");
                }
                fall_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0185012, 0.0230073, 0.0331405, 0.0561896, 0.1090617, 0.2301618, 0.5057559", \
                        "0.0185086, 0.0230129, 0.0331533, 0.0561901, 0.1091046, 0.2302109, 0.5058022", \
                        "0.0185187, 0.0230245, 0.0331573, 0.0561933, 0.1090804, 0.2302174, 0.5058406", \
                        "0.0186399, 0.0231189, 0.0332343, 0.0562254, 0.1090866, 0.2302425, 0.5058222", \
                        "0.0200779, 0.0244694, 0.0344194, 0.0571468, 0.1095262, 0.2303023, 0.5056502", \
                        "0.0243380, 0.0285231, 0.0379088, 0.0596394, 0.1109169, 0.2308367, 0.5061533", \
                        "0.0335009, 0.0379364, 0.0473187, 0.0675659, 0.1154753, 0.2324106, 0.5065106");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0018167, 0.0020566, 0.0025954, 0.0039029, 0.0069269, 0.0138673, 0.0296914", \
                        "0.0019134, 0.0021369, 0.0026799, 0.0039439, 0.0069525, 0.0138772, 0.0297017", \
                        "0.0024254, 0.0025813, 0.0030549, 0.0042169, 0.0071099, 0.0139780, 0.0297306", \
                        "0.0042758, 0.0043678, 0.0046449, 0.0054787, 0.0079338, 0.0144089, 0.0299461", \
                        "0.0089627, 0.0090082, 0.0091361, 0.0096116, 0.0111832, 0.0164584, 0.0309866", \
                        "0.0197104, 0.0197234, 0.0197860, 0.0200133, 0.0208311, 0.0240729, 0.0356750", \
                        "0.0314292, 0.0314351, 0.0314714, 0.0316230, 0.0321319, 0.0343521, 0.0432879", \
                        "0.0431622, 0.0431658, 0.0431888, 0.0433073, 0.0436589, 0.0453506, 0.0524307");
                }
                ocv_sigma_cell_fall ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0017180, 0.0018168, 0.0020457, 0.0026251, 0.0041084, 0.0077404, 0.0161796", \
                        "0.0017341, 0.0018332, 0.0020647, 0.0026382, 0.0041233, 0.0077473, 0.0161934", \
                        "0.0017967, 0.0018857, 0.0021156, 0.0026786, 0.0041484, 0.0077618, 0.0161914", \
                        "0.0021054, 0.0021872, 0.0023780, 0.0028970, 0.0042999, 0.0078494, 0.0162524", \
                        "0.0037402, 0.0037998, 0.0039187, 0.0042663, 0.0053242, 0.0084944, 0.0166009", \
                        "0.0077231, 0.0077539, 0.0078156, 0.0079676, 0.0086199, 0.0109176, 0.0180273", \
                        "0.0168666, 0.0168670, 0.0168718, 0.0169350, 0.0172238, 0.0185005, 0.0234896");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0013281, 0.0016082, 0.0023091, 0.0039905, 0.0076452, 0.0169608, 0.0375061", \
                        "0.0013225, 0.0015928, 0.0023043, 0.0039076, 0.0078034, 0.0168249, 0.0366871", \
                        "0.0013208, 0.0015831, 0.0023241, 0.0039847, 0.0078744, 0.0164763, 0.0366181", \
                        "0.0013103, 0.0015876, 0.0022822, 0.0040222, 0.0078887, 0.0163592, 0.0367925", \
                        "0.0013263, 0.0015811, 0.0023327, 0.0039353, 0.0079673, 0.0165871, 0.0360765", \
                        "0.0013002, 0.0015827, 0.0022857, 0.0039337, 0.0076794, 0.0161622, 0.0369051", \
                        "0.0012246, 0.0014835, 0.0022587, 0.0039920, 0.0077764, 0.0164781, 0.0364781");
                }
                ocv_sigma_fall_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0005161, 0.0006874, 0.0010773, 0.0019929, 0.0041734, 0.0086930, 0.0195127", \
                        "0.0005048, 0.0006804, 0.0011045, 0.0020358, 0.0042479, 0.0088254, 0.0195434", \
                        "0.0005498, 0.0006788, 0.0010890, 0.0019985, 0.0041199, 0.0087846, 0.0194457", \
                        "0.0005109, 0.0006996, 0.0010682, 0.0019794, 0.0041556, 0.0087642, 0.0192407", \
                        "0.0003937, 0.0005894, 0.0010142, 0.0019544, 0.0041383, 0.0087320, 0.0191710", \
                        "0.0001744, 0.0002751, 0.0007665, 0.0017744, 0.0039027, 0.0090446, 0.0197355", \
                        "0.0005712, 0.0005539, 0.0005593, 0.0014144, 0.0036400, 0.0088292, 0.0198854");
                }
            }
        }
    }
}
