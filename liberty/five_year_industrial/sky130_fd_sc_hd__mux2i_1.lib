/* Written by dodrift 0.1.0 (dodrift characterise) from its own ngspice runs of the kit's netlists at the five_year_industrial corner. Generated file; edit the generator, not this file. */
library ("dodrift_sky130_fd_sc_hd__mux2i_1__five_year_industrial") {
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
                        "0.3936188, 0.4197798, 0.4710186, 0.5645499, 0.7296599, 1.0355455, 1.6948890", \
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
                        "0.1521364, 0.1698676, 0.2057898, 0.2766753, 0.4222202, 0.7718954, 1.6414830", \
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
                    values("0.0013613, 0.0015688, 0.0020415, 0.0031444, 0.0056638, 0.0114183, 0.0243597", \
                        "0.0013749, 0.0015762, 0.0020541, 0.0031630, 0.0056846, 0.0114529, 0.0243731", \
                        "0.0014849, 0.0016835, 0.0021535, 0.0032628, 0.0057807, 0.0115197, 0.0245999", \
                        "0.0018567, 0.0020411, 0.0024783, 0.0035430, 0.0060192, 0.0117403, 0.0248236", \
                        "0.0035182, 0.0035650, 0.0037193, 0.0043797, 0.0066978, 0.0122881, 0.0252300", \
                        "0.0076676, 0.0077033, 0.0077523, 0.0079535, 0.0088338, 0.0139494, 0.0265314", \
                        "0.0122801, 0.0123195, 0.0124033, 0.0126091, 0.0132375, 0.0162875, 0.0282883", \
                        "0.0165415, 0.0165904, 0.0168514, 0.0171686, 0.0177115, 0.0194437, 0.0303652");
                }
                ocv_sigma_cell_fall ("del_11_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0042198000, 0.0058598000, 0.0095851000, 0.0133103000, 0.0217720000, 0.0302337000, 0.0494541000, 0.0686745000");
                    values("0.0010013, 0.0011407, 0.0014595, 0.0018209, 0.0021847, 0.0030061, 0.0038302, 0.0057011, 0.0075741, 0.0118271, 0.0160814", \
                        "0.0011948, 0.0013275, 0.0016327, 0.0019792, 0.0023322, 0.0031401, 0.0039566, 0.0058145, 0.0076798, 0.0119264, 0.0161774", \
                        "0.0019078, 0.0019667, 0.0021275, 0.0024300, 0.0027496, 0.0034949, 0.0042705, 0.0060792, 0.0079191, 0.0121348, 0.0163712", \
                        "0.0040395, 0.0040756, 0.0041300, 0.0042289, 0.0043424, 0.0048244, 0.0053686, 0.0069810, 0.0086973, 0.0127605, 0.0169158", \
                        "0.0065275, 0.0065496, 0.0066053, 0.0066769, 0.0067533, 0.0070528, 0.0073927, 0.0085850, 0.0099321, 0.0137376, 0.0177395", \
                        "0.0090172, 0.0090269, 0.0090899, 0.0091493, 0.0092099, 0.0093822, 0.0095771, 0.0104118, 0.0114037, 0.0149300, 0.0187464", \
                        "0.0145674, 0.0145999, 0.0146950, 0.0147802, 0.0148660, 0.0150347, 0.0152104, 0.0157633, 0.0163945, 0.0188498, 0.0216910", \
                        "0.0201184, 0.0201736, 0.0203013, 0.0204134, 0.0205259, 0.0207054, 0.0208865, 0.0212639, 0.0216760, 0.0232444, 0.0251728", \
                        "0.0262171, 0.0263290, 0.0265541, 0.0267250, 0.0268963, 0.0271283, 0.0273616, 0.0277493, 0.0281531, 0.0293802, 0.0308529", \
                        "0.0323164, 0.0324850, 0.0328074, 0.0330370, 0.0332672, 0.0335522, 0.0338382, 0.0342468, 0.0346620, 0.0356408, 0.0367822", \
                        "0.0439070, 0.0442325, 0.0448148, 0.0452379, 0.0456618, 0.0461263, 0.0465918, 0.0471175, 0.0476464, 0.0485417, 0.0494979");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0010887, 0.0013361, 0.0018284, 0.0033302, 0.0064369, 0.0136878, 0.0320674", \
                        "0.0010990, 0.0013419, 0.0019235, 0.0033298, 0.0061300, 0.0139869, 0.0289422", \
                        "0.0010972, 0.0012918, 0.0018542, 0.0032644, 0.0061374, 0.0137793, 0.0308223", \
                        "0.0009883, 0.0011889, 0.0018952, 0.0032175, 0.0063501, 0.0130352, 0.0303978", \
                        "0.0008472, 0.0009365, 0.0015037, 0.0028101, 0.0064498, 0.0134933, 0.0299385", \
                        "0.0009838, 0.0009541, 0.0010633, 0.0019887, 0.0053891, 0.0137172, 0.0309608", \
                        "0.0013878, 0.0012401, 0.0010906, 0.0016778, 0.0041371, 0.0115927, 0.0316563", \
                        "0.0024452, 0.0021992, 0.0017434, 0.0014765, 0.0035013, 0.0097220, 0.0288833");
                }
                ocv_sigma_fall_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0005836, 0.0007355, 0.0011442, 0.0020440, 0.0040305, 0.0090282, 0.0194158", \
                        "0.0006040, 0.0007585, 0.0011890, 0.0021209, 0.0042055, 0.0090674, 0.0193228", \
                        "0.0003559, 0.0005929, 0.0010115, 0.0020131, 0.0042415, 0.0085647, 0.0197735", \
                        "0.0001464, 0.0002600, 0.0005989, 0.0015191, 0.0038744, 0.0091147, 0.0200517", \
                        "0.0003710, 0.0002901, 0.0002315, 0.0007610, 0.0025637, 0.0078968, 0.0199671", \
                        "0.0007679, 0.0006751, 0.0005184, 0.0005458, 0.0013995, 0.0053471, 0.0173642", \
                        "0.0012526, 0.0011385, 0.0009942, 0.0008766, 0.0012101, 0.0040060, 0.0127045", \
                        "0.0019168, 0.0018175, 0.0016384, 0.0014259, 0.0015024, 0.0033937, 0.0118612");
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
                    values("0.0015730, 0.0017645, 0.0021985, 0.0032550, 0.0057257, 0.0114208, 0.0244266", \
                        "0.0016815, 0.0018601, 0.0022735, 0.0033082, 0.0057589, 0.0114459, 0.0244826", \
                        "0.0022368, 0.0023731, 0.0027079, 0.0036363, 0.0059560, 0.0115544, 0.0245164", \
                        "0.0041515, 0.0042183, 0.0044150, 0.0050393, 0.0068982, 0.0120586, 0.0247440", \
                        "0.0087871, 0.0088274, 0.0089278, 0.0092517, 0.0103778, 0.0143952, 0.0259876", \
                        "0.0191421, 0.0191596, 0.0191999, 0.0193482, 0.0199338, 0.0222764, 0.0311063", \
                        "0.0300675, 0.0300876, 0.0301235, 0.0302023, 0.0305686, 0.0321627, 0.0388206", \
                        "0.0410067, 0.0410321, 0.0410729, 0.0411107, 0.0413619, 0.0425719, 0.0478087");
                }
                ocv_sigma_cell_fall ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0016224, 0.0017194, 0.0019657, 0.0025710, 0.0040858, 0.0077506, 0.0161947", \
                        "0.0016425, 0.0017445, 0.0019818, 0.0025798, 0.0040968, 0.0077471, 0.0162037", \
                        "0.0017000, 0.0018012, 0.0020299, 0.0026216, 0.0041249, 0.0077567, 0.0162139", \
                        "0.0020960, 0.0021821, 0.0023810, 0.0029078, 0.0043185, 0.0078808, 0.0162765", \
                        "0.0037117, 0.0037614, 0.0038851, 0.0042468, 0.0053297, 0.0085143, 0.0166291", \
                        "0.0075527, 0.0075663, 0.0076261, 0.0078207, 0.0084808, 0.0108145, 0.0179843", \
                        "0.0169897, 0.0169689, 0.0169386, 0.0169563, 0.0172296, 0.0185025, 0.0235243");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0010943, 0.0013468, 0.0019243, 0.0032155, 0.0064738, 0.0134846, 0.0305317", \
                        "0.0010973, 0.0013551, 0.0018648, 0.0032635, 0.0064234, 0.0136887, 0.0295725", \
                        "0.0011054, 0.0013429, 0.0018707, 0.0032801, 0.0063666, 0.0138767, 0.0300268", \
                        "0.0010953, 0.0013688, 0.0019141, 0.0031817, 0.0065848, 0.0134795, 0.0304567", \
                        "0.0010753, 0.0013004, 0.0019006, 0.0032654, 0.0064076, 0.0139069, 0.0304549", \
                        "0.0010400, 0.0013052, 0.0018530, 0.0032298, 0.0064118, 0.0136586, 0.0301921", \
                        "0.0009801, 0.0011879, 0.0017652, 0.0031626, 0.0064310, 0.0136370, 0.0298873");
                }
                ocv_sigma_fall_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0005708, 0.0007051, 0.0011128, 0.0020758, 0.0042606, 0.0089861, 0.0198476", \
                        "0.0005494, 0.0007244, 0.0011340, 0.0020063, 0.0042278, 0.0087372, 0.0194384", \
                        "0.0005421, 0.0007166, 0.0011198, 0.0020660, 0.0042147, 0.0089546, 0.0193214", \
                        "0.0005020, 0.0007101, 0.0010758, 0.0020728, 0.0041608, 0.0087693, 0.0193345", \
                        "0.0003948, 0.0006154, 0.0010659, 0.0020053, 0.0040739, 0.0088179, 0.0196052", \
                        "0.0002070, 0.0003551, 0.0007546, 0.0018437, 0.0040898, 0.0087633, 0.0193120", \
                        "0.0007415, 0.0007305, 0.0006438, 0.0014301, 0.0036861, 0.0088386, 0.0194039");
                }
            }
        }
    }
}
