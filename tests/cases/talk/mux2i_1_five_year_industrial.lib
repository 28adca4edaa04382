/* Written by dodrift 0.1.0 (dodrift characterise) from its own ngspice runs of the kit's netlists at the five_year_industrial corner. Generated file; edit the generator, not this file. This proof library holds every arc of the cell that passed, for the project's own proofs of the arcs it times; a cell that lost an arc is left out of every library that a user reads, so never hand this file to a user. */
library ("dodrift_sky130_fd_sc_hd__mux2i_1__five_year_industrial__proof") {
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
            capacitance : 0.0020309;
            rise_capacitance : 0.0020313;
            fall_capacitance : 0.0020306;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.0020307;
            rise_capacitance : 0.0020310;
            fall_capacitance : 0.0020305;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.0039833;
            rise_capacitance : 0.0039895;
            fall_capacitance : 0.0039770;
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
            max_capacitance : 0.0618348;
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0767540, 0.0881036, 0.1134006, 0.1700302, 0.2977421, 0.5871214, 1.2439966", \
                        "0.0820425, 0.0934890, 0.1189881, 0.1759086, 0.3038948, 0.5934589, 1.2503938", \
                        "0.0953375, 0.1067449, 0.1322610, 0.1893745, 0.3177124, 0.6076071, 1.2647767", \
                        "0.1249523, 0.1362885, 0.1616801, 0.2187062, 0.3472072, 0.6375286, 1.2950821", \
                        "0.1848053, 0.1984928, 0.2268592, 0.2853194, 0.4137779, 0.7043031, 1.3623375", \
                        "0.2927370, 0.3125801, 0.3520015, 0.4264850, 0.5664215, 0.8580468, 1.5166476", \
                        "0.3922675, 0.4186510, 0.4702896, 0.5643364, 0.7300447, 1.0374908, 1.6949463", \
                        "0.4831391, 0.5145249, 0.5759157, 0.6868307, 0.8768340, 1.2088288, 1.8730251");
                }
                cell_fall ("del_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0042198000, 0.0058598000, 0.0095851000, 0.0133103000, 0.0217720000, 0.0302337000, 0.0494541000, 0.0686745000");
                    values("0.0266469, 0.0305183, 0.0388814, 0.0480660, 0.0571012, 0.0773834, 0.0975151, 0.1430405, 0.1884465, 0.2914434, 0.3943583", \
                        "0.0307732, 0.0346590, 0.0430484, 0.0522550, 0.0612975, 0.0815988, 0.1017359, 0.1472713, 0.1926836, 0.2956865, 0.3986084", \
                        "0.0394123, 0.0435480, 0.0520514, 0.0612918, 0.0703677, 0.0907207, 0.1108878, 0.1564640, 0.2018981, 0.3049285, 0.4078729", \
                        "0.0534189, 0.0588492, 0.0696155, 0.0804073, 0.0904002, 0.1114119, 0.1317109, 0.1774260, 0.2229262, 0.3260449, 0.4290156", \
                        "0.0635685, 0.0705415, 0.0841194, 0.0972726, 0.1090935, 0.1330671, 0.1549677, 0.2013949, 0.2470772, 0.3503485, 0.4533889", \
                        "0.0701969, 0.0785516, 0.0947545, 0.1102945, 0.1240390, 0.1512303, 0.1753695, 0.2248298, 0.2709631, 0.3745731, 0.4777231", \
                        "0.0779470, 0.0890445, 0.1105355, 0.1310118, 0.1489821, 0.1836892, 0.2134542, 0.2714275, 0.3229208, 0.4295806, 0.5333013", \
                        "0.0797539, 0.0932468, 0.1193160, 0.1440871, 0.1657302, 0.2073461, 0.2426299, 0.3096963, 0.3672676, 0.4825630, 0.5880035", \
                        "0.0770285, 0.0929998, 0.1238463, 0.1530671, 0.1785909, 0.2273987, 0.2686114, 0.3459205, 0.4109817, 0.5369737, 0.6493158", \
                        "0.0712668, 0.0894981, 0.1246726, 0.1579211, 0.1869546, 0.2422753, 0.2889669, 0.3759668, 0.4484228, 0.5857374, 0.7052661", \
                        "0.0529348, 0.0752082, 0.1181731, 0.1586882, 0.1941052, 0.2612553, 0.3178273, 0.4224780, 0.5089637, 0.6692018, 0.8040599");
                }
                rise_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0565348, 0.0714349, 0.1051706, 0.1815890, 0.3550097, 0.7482089, 1.6412432", \
                        "0.0565357, 0.0714365, 0.1051754, 0.1815984, 0.3550432, 0.7481513, 1.6410722", \
                        "0.0565722, 0.0714831, 0.1052105, 0.1816660, 0.3550563, 0.7480559, 1.6409804", \
                        "0.0584292, 0.0726959, 0.1056434, 0.1817562, 0.3551784, 0.7482829, 1.6407800", \
                        "0.0735572, 0.0868784, 0.1165654, 0.1867150, 0.3555493, 0.7486051, 1.6413215", \
                        "0.1116867, 0.1269257, 0.1586737, 0.2245396, 0.3753954, 0.7510734, 1.6410769", \
                        "0.1530624, 0.1707840, 0.2067672, 0.2774238, 0.4250626, 0.7719725, 1.6383307", \
                        "0.1880982, 0.2084163, 0.2487956, 0.3260739, 0.4762958, 0.8087376, 1.6496146");
                }
                fall_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0176034, 0.0221938, 0.0325265, 0.0559586, 0.1093074, 0.2305851, 0.5060067", \
                        "0.0175261, 0.0221486, 0.0325126, 0.0559526, 0.1093170, 0.2306126, 0.5061154", \
                        "0.0193483, 0.0235061, 0.0332672, 0.0560655, 0.1093305, 0.2306501, 0.5061512", \
                        "0.0270328, 0.0314224, 0.0408465, 0.0612102, 0.1109116, 0.2305766, 0.5060709", \
                        "0.0438304, 0.0495197, 0.0608963, 0.0831055, 0.1283577, 0.2368396, 0.5060410", \
                        "0.0759626, 0.0843725, 0.1006269, 0.1300025, 0.1824038, 0.2843362, 0.5239583", \
                        "0.1077425, 0.1186919, 0.1396084, 0.1764715, 0.2389174, 0.3498440, 0.5744717", \
                        "0.1364549, 0.1496157, 0.1745864, 0.2180770, 0.2899642, 0.4115865, 0.6414434");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0013219, 0.0015221, 0.0019887, 0.0030662, 0.0055256, 0.0111198, 0.0238021", \
                        "0.0013353, 0.0015321, 0.0020014, 0.0030839, 0.0055463, 0.0111485, 0.0238131", \
                        "0.0014446, 0.0016429, 0.0021048, 0.0031823, 0.0056432, 0.0112444, 0.0240245", \
                        "0.0018212, 0.0020044, 0.0024310, 0.0034644, 0.0058945, 0.0114651, 0.0241598", \
                        "0.0034898, 0.0035292, 0.0036803, 0.0043091, 0.0065633, 0.0119998, 0.0246021", \
                        "0.0076340, 0.0076483, 0.0076938, 0.0078922, 0.0087143, 0.0136602, 0.0259092", \
                        "0.0121820, 0.0122329, 0.0123332, 0.0125167, 0.0131149, 0.0160489, 0.0277500", \
                        "0.0165516, 0.0165823, 0.0167669, 0.0170563, 0.0176098, 0.0194060, 0.0298111");
                }
                ocv_sigma_cell_fall ("del_11_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0042198000, 0.0058598000, 0.0095851000, 0.0133103000, 0.0217720000, 0.0302337000, 0.0494541000, 0.0686745000");
                    values("0.0009657, 0.0010999, 0.0014039, 0.0017507, 0.0020969, 0.0028855, 0.0036740, 0.0054672, 0.0072601, 0.0113349, 0.0154079", \
                        "0.0011638, 0.0012900, 0.0015783, 0.0019124, 0.0022456, 0.0030206, 0.0037980, 0.0055816, 0.0073676, 0.0114368, 0.0155075", \
                        "0.0018941, 0.0019471, 0.0020892, 0.0023770, 0.0026765, 0.0033872, 0.0041260, 0.0058561, 0.0076148, 0.0116511, 0.0157053", \
                        "0.0040275, 0.0040530, 0.0041043, 0.0041966, 0.0043048, 0.0046419, 0.0052475, 0.0067778, 0.0084114, 0.0122949, 0.0162665", \
                        "0.0065195, 0.0065395, 0.0065799, 0.0066440, 0.0067092, 0.0069099, 0.0071666, 0.0082249, 0.0096782, 0.0133058, 0.0171273", \
                        "0.0089851, 0.0090027, 0.0090483, 0.0091105, 0.0091737, 0.0093291, 0.0095285, 0.0101091, 0.0112018, 0.0145236, 0.0181753", \
                        "0.0145629, 0.0146015, 0.0146847, 0.0147674, 0.0148432, 0.0149979, 0.0151469, 0.0155435, 0.0160745, 0.0180144, 0.0212107", \
                        "0.0199963, 0.0200710, 0.0202103, 0.0203412, 0.0204469, 0.0206392, 0.0208104, 0.0211669, 0.0215698, 0.0227641, 0.0247464", \
                        "0.0260900, 0.0262178, 0.0264499, 0.0266524, 0.0268071, 0.0270696, 0.0272821, 0.0276854, 0.0280362, 0.0290247, 0.0302998", \
                        "0.0319981, 0.0322091, 0.0325600, 0.0328413, 0.0330692, 0.0334336, 0.0337013, 0.0341469, 0.0345291, 0.0354069, 0.0365224", \
                        "0.0433664, 0.0437425, 0.0443985, 0.0449268, 0.0453169, 0.0459318, 0.0463564, 0.0470100, 0.0474715, 0.0483477, 0.0492587");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0010761, 0.0012878, 0.0018219, 0.0031931, 0.0062660, 0.0132655, 0.0303167", \
                        "0.0010756, 0.0012947, 0.0018674, 0.0031989, 0.0061563, 0.0135470, 0.0291321", \
                        "0.0010654, 0.0012950, 0.0018296, 0.0031719, 0.0061282, 0.0132624, 0.0295003", \
                        "0.0009524, 0.0011729, 0.0018382, 0.0031483, 0.0062864, 0.0131697, 0.0289179", \
                        "0.0008341, 0.0009227, 0.0014151, 0.0027585, 0.0061632, 0.0130369, 0.0289519", \
                        "0.0010133, 0.0009431, 0.0010076, 0.0019376, 0.0052216, 0.0128131, 0.0293588", \
                        "0.0014727, 0.0012856, 0.0011221, 0.0016065, 0.0039962, 0.0117712, 0.0298112", \
                        "0.0028128, 0.0025434, 0.0020528, 0.0016358, 0.0035135, 0.0106679, 0.0279524");
                }
                ocv_sigma_fall_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0005533, 0.0007267, 0.0011042, 0.0019845, 0.0038993, 0.0084609, 0.0186104", \
                        "0.0005680, 0.0007314, 0.0011077, 0.0019787, 0.0039739, 0.0084872, 0.0186382", \
                        "0.0003259, 0.0005568, 0.0009660, 0.0019255, 0.0039828, 0.0083980, 0.0186465", \
                        "0.0001344, 0.0002279, 0.0005281, 0.0014269, 0.0036989, 0.0084312, 0.0187361", \
                        "0.0003747, 0.0003096, 0.0002402, 0.0006888, 0.0023893, 0.0077136, 0.0189389", \
                        "0.0007936, 0.0006878, 0.0005445, 0.0005133, 0.0012856, 0.0048756, 0.0164044", \
                        "0.0012896, 0.0011924, 0.0010702, 0.0009286, 0.0011882, 0.0035094, 0.0123998", \
                        "0.0019432, 0.0018807, 0.0017467, 0.0015310, 0.0015587, 0.0030479, 0.0105847");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0925499, 0.1039625, 0.1293285, 0.1859744, 0.3136182, 0.6028790, 1.2596214", \
                        "0.0972029, 0.1086532, 0.1341078, 0.1908800, 0.3186296, 0.6079488, 1.2647166", \
                        "0.1062383, 0.1177190, 0.1432843, 0.2003007, 0.3283367, 0.6178942, 1.2748055", \
                        "0.1187231, 0.1301992, 0.1557868, 0.2129361, 0.3412448, 0.6310814, 1.2881911", \
                        "0.1323797, 0.1438470, 0.1694807, 0.2268096, 0.3553039, 0.6453896, 1.3027355", \
                        "0.1387671, 0.1502092, 0.1757651, 0.2329885, 0.3616616, 0.6520371, 1.3096417", \
                        "0.1288913, 0.1404307, 0.1659960, 0.2231376, 0.3517273, 0.6421546, 1.2999183", \
                        "0.1114646, 0.1232101, 0.1489469, 0.2060886, 0.3346380, 0.6251040, 1.2830550");
                }
                cell_fall ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0652486, 0.0693490, 0.0780381, 0.0965621, 0.1371317, 0.2281275, 0.4340829", \
                        "0.0708105, 0.0749144, 0.0836081, 0.1021367, 0.1427158, 0.2337284, 0.4397160", \
                        "0.0850577, 0.0891725, 0.0978826, 0.1164357, 0.1570323, 0.2480583, 0.4540584", \
                        "0.1174353, 0.1216014, 0.1303988, 0.1490452, 0.1897085, 0.2807741, 0.4867940", \
                        "0.1763704, 0.1807400, 0.1898894, 0.2089736, 0.2500123, 0.3412045, 0.5472727", \
                        "0.2777704, 0.2826915, 0.2926053, 0.3125719, 0.3542145, 0.4457531, 0.6520916", \
                        "0.4555056, 0.4617666, 0.4738655, 0.4963853, 0.5400422, 0.6322221, 0.8386305");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0564169, 0.0713581, 0.1051420, 0.1816376, 0.3548968, 0.7479888, 1.6404555", \
                        "0.0565240, 0.0714775, 0.1052558, 0.1817549, 0.3550045, 0.7479845, 1.6403326", \
                        "0.0566036, 0.0715563, 0.1053756, 0.1818594, 0.3551770, 0.7480617, 1.6403616", \
                        "0.0568275, 0.0717539, 0.1054754, 0.1818875, 0.3552648, 0.7483553, 1.6404151", \
                        "0.0569932, 0.0719349, 0.1057404, 0.1822430, 0.3553939, 0.7482545, 1.6405653", \
                        "0.0576599, 0.0724022, 0.1059233, 0.1823139, 0.3556217, 0.7485858, 1.6405162", \
                        "0.0613372, 0.0753804, 0.1077551, 0.1829776, 0.3557748, 0.7488480, 1.6411118");
                }
                fall_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0188808, 0.0233909, 0.0335584, 0.0566382, 0.1096050, 0.2308369, 0.5064569", \
                        "0.0188830, 0.0233976, 0.0335622, 0.0566572, 0.1096268, 0.2308801, 0.5065412", \
                        "0.0188999, 0.0234035, 0.0335746, 0.0566717, 0.1096557, 0.2308885, 0.5065434", \
                        "0.0191621, 0.0236400, 0.0337421, 0.0567504, 0.1096845, 0.2308733, 0.5065659", \
                        "0.0206208, 0.0250236, 0.0349904, 0.0577361, 0.1102276, 0.2310290, 0.5064643", \
                        "0.0247933, 0.0289540, 0.0383281, 0.0600670, 0.1114215, 0.2315574, 0.5068620", \
                        "0.0333964, 0.0377713, 0.0470034, 0.0671860, 0.1154201, 0.2327449, 0.5072980");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0015263, 0.0017109, 0.0021420, 0.0031706, 0.0055844, 0.0111464, 0.0238264", \
                        "0.0016358, 0.0018082, 0.0022202, 0.0032254, 0.0056184, 0.0111725, 0.0238696", \
                        "0.0022045, 0.0023376, 0.0026732, 0.0035570, 0.0058183, 0.0112736, 0.0239297", \
                        "0.0041125, 0.0041828, 0.0043782, 0.0049707, 0.0067770, 0.0118002, 0.0241547", \
                        "0.0087357, 0.0087682, 0.0088671, 0.0091765, 0.0102624, 0.0141208, 0.0254084", \
                        "0.0189443, 0.0189672, 0.0190042, 0.0191550, 0.0197088, 0.0219673, 0.0305699", \
                        "0.0299937, 0.0300060, 0.0300204, 0.0301108, 0.0304578, 0.0319922, 0.0383619", \
                        "0.0404186, 0.0404382, 0.0404720, 0.0405118, 0.0407531, 0.0419270, 0.0469934");
                }
                ocv_sigma_cell_fall ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0015757, 0.0016728, 0.0019014, 0.0024737, 0.0039238, 0.0074200, 0.0155167", \
                        "0.0015972, 0.0016903, 0.0019167, 0.0024870, 0.0039336, 0.0074247, 0.0155215", \
                        "0.0016524, 0.0017441, 0.0019661, 0.0025239, 0.0039582, 0.0074359, 0.0155278", \
                        "0.0020637, 0.0021385, 0.0023256, 0.0028220, 0.0041638, 0.0075649, 0.0156068", \
                        "0.0036784, 0.0037220, 0.0038382, 0.0041705, 0.0051932, 0.0082002, 0.0159604", \
                        "0.0075567, 0.0075672, 0.0076170, 0.0077905, 0.0083991, 0.0105883, 0.0173676", \
                        "0.0173022, 0.0172747, 0.0172360, 0.0172324, 0.0174605, 0.0186182, 0.0232539");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0010827, 0.0013097, 0.0018481, 0.0031498, 0.0062036, 0.0131697, 0.0296604", \
                        "0.0010791, 0.0013145, 0.0018408, 0.0031653, 0.0062369, 0.0133664, 0.0293818", \
                        "0.0010998, 0.0012972, 0.0018575, 0.0031623, 0.0061943, 0.0132028, 0.0294939", \
                        "0.0010953, 0.0013172, 0.0018471, 0.0031259, 0.0062189, 0.0132173, 0.0296585", \
                        "0.0010892, 0.0012860, 0.0018471, 0.0031591, 0.0062720, 0.0132777, 0.0296603", \
                        "0.0010476, 0.0012794, 0.0018481, 0.0031401, 0.0061747, 0.0133613, 0.0293929", \
                        "0.0009724, 0.0011720, 0.0017656, 0.0030962, 0.0062721, 0.0132924, 0.0294416");
                }
                ocv_sigma_fall_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0005082, 0.0006860, 0.0010603, 0.0019486, 0.0039534, 0.0083926, 0.0185487", \
                        "0.0005023, 0.0006876, 0.0010687, 0.0019412, 0.0039548, 0.0084326, 0.0186020", \
                        "0.0005205, 0.0006742, 0.0010703, 0.0019547, 0.0039575, 0.0084428, 0.0187764", \
                        "0.0004781, 0.0006581, 0.0010373, 0.0019408, 0.0039784, 0.0084084, 0.0183917", \
                        "0.0003849, 0.0005900, 0.0009840, 0.0019068, 0.0039166, 0.0084612, 0.0184146", \
                        "0.0002161, 0.0003269, 0.0006960, 0.0017046, 0.0038701, 0.0083737, 0.0184648", \
                        "0.0007603, 0.0007514, 0.0007400, 0.0013225, 0.0034347, 0.0082813, 0.0184833");
                }
            }
        }
    }
}
