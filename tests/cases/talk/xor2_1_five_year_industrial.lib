/* Written by dodrift 0.1.0 (dodrift characterise) from its own ngspice runs of the kit's netlists at the five_year_industrial corner. Generated file; edit the generator, not this file. This proof library holds every arc of the cell that passed, for the project's own proofs of the arcs it times; a cell that lost an arc is left out of every library that a user reads, so never hand this file to a user. */
library ("dodrift_sky130_fd_sc_hd__xor2_1__five_year_industrial__proof") {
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
    lu_table_template ("del_9_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
    cell ("sky130_fd_sc_hd__xor2_1") {
        area : 8.7584000;
        cell_footprint : "sky130_fd_sc_hd__xor2";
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
            capacitance : 0.0037815;
            rise_capacitance : 0.0037910;
            fall_capacitance : 0.0037721;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0032841;
            rise_capacitance : 0.0032669;
            fall_capacitance : 0.0033014;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("X") {
            direction : output;
            function : "(A&!B) | (!A&B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            max_transition : 1.5000000;
            max_capacitance : 0.0615691;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_9_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0578236, 0.0706700, 0.0989930, 0.1616910, 0.3032451, 0.6282714, 1.3791174", \
                        "0.0626354, 0.0753766, 0.1035675, 0.1662763, 0.3079494, 0.6331238, 1.3840183", \
                        "0.0728721, 0.0854151, 0.1133637, 0.1760193, 0.3180878, 0.6436476, 1.3947953", \
                        "0.0892285, 0.1015564, 0.1292141, 0.1917897, 0.3340514, 0.6599821, 1.4113859", \
                        "0.1094262, 0.1215424, 0.1490032, 0.2112474, 0.3533402, 0.6795560, 1.4315662", \
                        "0.1208910, 0.1329118, 0.1601241, 0.2222186, 0.3641335, 0.6900152, 1.4432262", \
                        "0.1262489, 0.1383142, 0.1653820, 0.2272538, 0.3690288, 0.6951384, 1.4477862", \
                        "0.1249969, 0.1375088, 0.1644342, 0.2260228, 0.3675841, 0.6934858, 1.4463170", \
                        "0.1134100, 0.1267815, 0.1540363, 0.2152168, 0.3565484, 0.6822992, 1.4342978");
                }
                cell_fall ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0978563, 0.1032393, 0.1129428, 0.1299976, 0.1614306, 0.2248070, 0.3655651", \
                        "0.1028140, 0.1081776, 0.1178739, 0.1349306, 0.1663776, 0.2297722, 0.3705523", \
                        "0.1161357, 0.1214676, 0.1311338, 0.1481814, 0.1796366, 0.2430346, 0.3838051", \
                        "0.1459075, 0.1512004, 0.1608423, 0.1779584, 0.2094845, 0.2729222, 0.4137412", \
                        "0.2070777, 0.2127599, 0.2230104, 0.2409599, 0.2732821, 0.3370866, 0.4779327", \
                        "0.3172357, 0.3240177, 0.3360214, 0.3564874, 0.3918733, 0.4583407, 0.6003186", \
                        "0.5106687, 0.5195149, 0.5349425, 0.5605473, 0.6023258, 0.6743146, 0.8182771");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0358972, 0.0516010, 0.0875177, 0.1700430, 0.3606384, 0.8010150, 1.8212906", \
                        "0.0359118, 0.0515921, 0.0875132, 0.1700529, 0.3606251, 0.8010521, 1.8212413", \
                        "0.0358248, 0.0515574, 0.0875049, 0.1700514, 0.3606424, 0.8012446, 1.8214753", \
                        "0.0358352, 0.0515244, 0.0874473, 0.1700584, 0.3606645, 0.8011599, 1.8216490", \
                        "0.0362616, 0.0517247, 0.0875757, 0.1700406, 0.3606283, 0.8012883, 1.8218527", \
                        "0.0386762, 0.0531355, 0.0881053, 0.1704460, 0.3606273, 0.8014194, 1.8217864", \
                        "0.0467231, 0.0595238, 0.0911365, 0.1712907, 0.3613659, 0.8017915, 1.8208961");
                }
                fall_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0164316, 0.0198882, 0.0271902, 0.0424939, 0.0751399, 0.1506721, 0.3323586", \
                        "0.0164304, 0.0198882, 0.0271955, 0.0425016, 0.0751523, 0.1506744, 0.3324352", \
                        "0.0164352, 0.0198997, 0.0272033, 0.0425111, 0.0751750, 0.1506795, 0.3324029", \
                        "0.0165052, 0.0199856, 0.0272815, 0.0425200, 0.0751348, 0.1506659, 0.3323748", \
                        "0.0186145, 0.0221020, 0.0293195, 0.0443196, 0.0763828, 0.1511782, 0.3324520", \
                        "0.0242991, 0.0280774, 0.0356568, 0.0508765, 0.0826705, 0.1557908, 0.3343070", \
                        "0.0305201, 0.0347992, 0.0429793, 0.0586123, 0.0899034, 0.1608578, 0.3369378", \
                        "0.0355964, 0.0401705, 0.0488895, 0.0653865, 0.0969349, 0.1660677, 0.3388965");
                }
                ocv_sigma_cell_rise ("del_9_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0012380, 0.0013691, 0.0017830, 0.0028775, 0.0055319, 0.0117706, 0.0265221", \
                        "0.0013769, 0.0015277, 0.0019331, 0.0029656, 0.0055150, 0.0118362, 0.0265852", \
                        "0.0019914, 0.0020857, 0.0023503, 0.0032621, 0.0057365, 0.0119727, 0.0265185", \
                        "0.0040893, 0.0041197, 0.0043112, 0.0048847, 0.0066681, 0.0124653, 0.0265692", \
                        "0.0089317, 0.0089540, 0.0090468, 0.0092871, 0.0104745, 0.0147331, 0.0276984", \
                        "0.0143830, 0.0144006, 0.0144659, 0.0145980, 0.0154117, 0.0186583, 0.0297999", \
                        "0.0197071, 0.0197264, 0.0197578, 0.0198928, 0.0205656, 0.0229562, 0.0329523", \
                        "0.0315625, 0.0315946, 0.0316254, 0.0317055, 0.0320726, 0.0338869, 0.0411094", \
                        "0.0429424, 0.0430108, 0.0430479, 0.0431399, 0.0432748, 0.0447059, 0.0507022");
                }
                ocv_sigma_cell_fall ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0022031, 0.0023142, 0.0025525, 0.0030176, 0.0039887, 0.0063754, 0.0123061", \
                        "0.0022024, 0.0023156, 0.0025620, 0.0030234, 0.0039922, 0.0063652, 0.0124299", \
                        "0.0022778, 0.0023898, 0.0026240, 0.0030843, 0.0040451, 0.0064113, 0.0123796", \
                        "0.0025452, 0.0026468, 0.0028627, 0.0032876, 0.0042124, 0.0065159, 0.0124230", \
                        "0.0040341, 0.0040904, 0.0042239, 0.0045094, 0.0052248, 0.0072559, 0.0129439", \
                        "0.0081227, 0.0081277, 0.0082032, 0.0084167, 0.0088633, 0.0102954, 0.0150290", \
                        "0.0171021, 0.0170976, 0.0171479, 0.0172965, 0.0175445, 0.0183630, 0.0215837");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0004693, 0.0007498, 0.0013754, 0.0028634, 0.0062040, 0.0142668, 0.0324349", \
                        "0.0004827, 0.0007452, 0.0013139, 0.0028465, 0.0062389, 0.0138701, 0.0327944", \
                        "0.0004812, 0.0007545, 0.0013869, 0.0028730, 0.0063674, 0.0144310, 0.0329471", \
                        "0.0004863, 0.0007478, 0.0013835, 0.0029080, 0.0062589, 0.0139553, 0.0328077", \
                        "0.0004371, 0.0007192, 0.0013648, 0.0028837, 0.0063936, 0.0140991, 0.0327471", \
                        "0.0003606, 0.0006461, 0.0013826, 0.0029080, 0.0062713, 0.0139968, 0.0322945", \
                        "0.0004149, 0.0005132, 0.0011758, 0.0028297, 0.0062414, 0.0139949, 0.0328807");
                }
                ocv_sigma_fall_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0002573, 0.0003728, 0.0006676, 0.0012738, 0.0026223, 0.0061717, 0.0144895", \
                        "0.0002597, 0.0003775, 0.0006732, 0.0012783, 0.0026535, 0.0061577, 0.0145378", \
                        "0.0002574, 0.0003735, 0.0006766, 0.0012746, 0.0026299, 0.0061789, 0.0145764", \
                        "0.0002452, 0.0003660, 0.0006680, 0.0012663, 0.0026256, 0.0061496, 0.0145834", \
                        "0.0001401, 0.0002417, 0.0005599, 0.0011474, 0.0025275, 0.0061211, 0.0145406", \
                        "0.0001355, 0.0000506, 0.0004055, 0.0010262, 0.0023906, 0.0058811, 0.0143898", \
                        "0.0002432, 0.0001719, 0.0002881, 0.0008395, 0.0021460, 0.0056040, 0.0142137", \
                        "0.0004544, 0.0004612, 0.0004717, 0.0009068, 0.0019190, 0.0052986, 0.0140127");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0761378, 0.0880605, 0.1150089, 0.1762881, 0.3169169, 0.6414823, 1.3921243", \
                        "0.0813570, 0.0933655, 0.1205176, 0.1821107, 0.3230246, 0.6477744, 1.3985074", \
                        "0.0948065, 0.1067500, 0.1338960, 0.1956749, 0.3369427, 0.6620133, 1.4129266", \
                        "0.1248025, 0.1366680, 0.1636505, 0.2252907, 0.3667052, 0.6921432, 1.4433786", \
                        "0.1846159, 0.1990098, 0.2291489, 0.2921784, 0.4334912, 0.7591273, 1.5107892", \
                        "0.2915275, 0.3124351, 0.3543397, 0.4341847, 0.5863376, 0.9126738, 1.6649115", \
                        "0.3893074, 0.4172533, 0.4722975, 0.5728823, 0.7520605, 1.0913824, 1.8428854", \
                        "0.4781314, 0.5115155, 0.5771484, 0.6959480, 0.9006384, 1.2647669, 2.0206393");
                }
                cell_fall ("del_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0044402000, 0.0062013800, 0.0102780000, 0.0143547000, 0.0237912000, 0.0332277000, 0.0550710000, 0.0769143000");
                    values("0.0249974, 0.0292214, 0.0383109, 0.0483371, 0.0581343, 0.0804554, 0.1025493, 0.1534035, 0.2040877, 0.3212101, 0.4382115", \
                        "0.0291358, 0.0333660, 0.0424759, 0.0525249, 0.0623310, 0.0846640, 0.1067685, 0.1576285, 0.2083196, 0.3254497, 0.4424529", \
                        "0.0378123, 0.0423189, 0.0515378, 0.0615989, 0.0714346, 0.0938198, 0.1159454, 0.1668388, 0.2175501, 0.3347107, 0.4517263", \
                        "0.0516093, 0.0575005, 0.0691442, 0.0808434, 0.0916120, 0.1146031, 0.1368747, 0.1879152, 0.2386756, 0.3558793, 0.4729209", \
                        "0.0614942, 0.0690357, 0.0836564, 0.0978806, 0.1105241, 0.1365816, 0.1603231, 0.2119096, 0.2628302, 0.3801909, 0.4972957", \
                        "0.0679157, 0.0769016, 0.0943227, 0.1110730, 0.1257527, 0.1551321, 0.1811684, 0.2355341, 0.2867698, 0.4043866, 0.5215944", \
                        "0.0752339, 0.0871408, 0.1101623, 0.1321958, 0.1512843, 0.1886172, 0.2204430, 0.2835569, 0.3397617, 0.4596026, 0.5772585", \
                        "0.0767020, 0.0911077, 0.1189873, 0.1455756, 0.1685908, 0.2132372, 0.2508706, 0.3233776, 0.3857486, 0.5135435, 0.6320885", \
                        "0.0736197, 0.0906497, 0.1235729, 0.1549064, 0.1820209, 0.2343343, 0.2781707, 0.3615021, 0.4314245, 0.5702541, 0.6946807", \
                        "0.0675343, 0.0869108, 0.1244096, 0.1600312, 0.1908879, 0.2501113, 0.2997648, 0.3934006, 0.4710474, 0.6212536, 0.7530558", \
                        "0.0486092, 0.0722442, 0.1179757, 0.1613064, 0.1988971, 0.2707633, 0.3308465, 0.4433257, 0.5356498, 0.7097186, 0.8567753");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0512084, 0.0669048, 0.1029305, 0.1856743, 0.3764517, 0.8169216, 1.8364580", \
                        "0.0511954, 0.0669105, 0.1029344, 0.1856814, 0.3763941, 0.8169284, 1.8363816", \
                        "0.0512223, 0.0669184, 0.1029082, 0.1856961, 0.3763910, 0.8169674, 1.8363407", \
                        "0.0528822, 0.0679614, 0.1031638, 0.1856860, 0.3763727, 0.8171220, 1.8366403", \
                        "0.0671678, 0.0815092, 0.1134463, 0.1899641, 0.3765364, 0.8170043, 1.8363632", \
                        "0.1031910, 0.1197554, 0.1543354, 0.2263532, 0.3941336, 0.8186025, 1.8365130", \
                        "0.1772883, 0.1995891, 0.2432985, 0.3275543, 0.4924936, 0.8691981, 1.8415388");
                }
                fall_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0169089, 0.0216444, 0.0325360, 0.0576282, 0.1159212, 0.2511328, 0.5643984", \
                        "0.0167186, 0.0215290, 0.0324924, 0.0576224, 0.1159048, 0.2511487, 0.5642305", \
                        "0.0186737, 0.0229132, 0.0331698, 0.0576093, 0.1159145, 0.2511719, 0.5643770", \
                        "0.0262742, 0.0308291, 0.0407582, 0.0625936, 0.1172304, 0.2511476, 0.5641415", \
                        "0.0425684, 0.0485536, 0.0606597, 0.0844146, 0.1337109, 0.2561499, 0.5641656", \
                        "0.0736906, 0.0825920, 0.0999885, 0.1313954, 0.1882880, 0.3008402, 0.5783621", \
                        "0.1044398, 0.1161764, 0.1385715, 0.1782173, 0.2455415, 0.3669382, 0.6236615", \
                        "0.1322918, 0.1464489, 0.1733673, 0.2202476, 0.2977871, 0.4300812, 0.6883611");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0012932, 0.0015021, 0.0019979, 0.0031636, 0.0058782, 0.0121712, 0.0267528", \
                        "0.0013047, 0.0015190, 0.0020123, 0.0031817, 0.0058977, 0.0122071, 0.0267568", \
                        "0.0014142, 0.0016184, 0.0021077, 0.0032761, 0.0059951, 0.0122995, 0.0268766", \
                        "0.0018031, 0.0019947, 0.0024445, 0.0035596, 0.0062414, 0.0125322, 0.0270980", \
                        "0.0034800, 0.0035222, 0.0036852, 0.0043955, 0.0068953, 0.0130441, 0.0275415", \
                        "0.0076709, 0.0076698, 0.0077236, 0.0079433, 0.0090173, 0.0146272, 0.0287740", \
                        "0.0122763, 0.0123222, 0.0124125, 0.0125876, 0.0131851, 0.0169379, 0.0304717", \
                        "0.0166388, 0.0167240, 0.0168945, 0.0171580, 0.0177327, 0.0198744, 0.0323966");
                }
                ocv_sigma_cell_fall ("del_11_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0044402000, 0.0062013800, 0.0102780000, 0.0143547000, 0.0237912000, 0.0332277000, 0.0550710000, 0.0769143000");
                    values("0.0009372, 0.0010825, 0.0014046, 0.0017780, 0.0021529, 0.0030183, 0.0038821, 0.0058854, 0.0078867, 0.0125185, 0.0171515", \
                        "0.0011293, 0.0012683, 0.0015755, 0.0019384, 0.0022996, 0.0031490, 0.0040056, 0.0059951, 0.0079932, 0.0126177, 0.0172484", \
                        "0.0018825, 0.0019373, 0.0020878, 0.0023987, 0.0027208, 0.0035056, 0.0043216, 0.0062584, 0.0082299, 0.0128251, 0.0174434", \
                        "0.0040155, 0.0040415, 0.0041120, 0.0042017, 0.0043258, 0.0047479, 0.0054164, 0.0071458, 0.0089888, 0.0134353, 0.0179787", \
                        "0.0065022, 0.0065216, 0.0065785, 0.0066399, 0.0067174, 0.0069456, 0.0072335, 0.0085456, 0.0102019, 0.0143827, 0.0187803", \
                        "0.0089606, 0.0089815, 0.0090477, 0.0091153, 0.0091786, 0.0093559, 0.0095775, 0.0102640, 0.0116808, 0.0155667, 0.0197975", \
                        "0.0145232, 0.0145791, 0.0146711, 0.0147609, 0.0148468, 0.0150158, 0.0151819, 0.0156505, 0.0162571, 0.0189149, 0.0226562", \
                        "0.0199529, 0.0200447, 0.0201956, 0.0203393, 0.0204547, 0.0206655, 0.0208484, 0.0212478, 0.0217205, 0.0231746, 0.0260974", \
                        "0.0260364, 0.0261865, 0.0264439, 0.0266581, 0.0268222, 0.0271009, 0.0273231, 0.0277552, 0.0281814, 0.0293867, 0.0309512", \
                        "0.0319343, 0.0321718, 0.0325758, 0.0328778, 0.0330891, 0.0334768, 0.0337610, 0.0342658, 0.0346821, 0.0357314, 0.0370450", \
                        "0.0432906, 0.0437098, 0.0444077, 0.0449793, 0.0453847, 0.0460207, 0.0464421, 0.0471281, 0.0476539, 0.0486307, 0.0497176");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0010190, 0.0012275, 0.0018111, 0.0032338, 0.0066599, 0.0149103, 0.0333074", \
                        "0.0010035, 0.0012502, 0.0018082, 0.0031951, 0.0065799, 0.0145657, 0.0324376", \
                        "0.0010049, 0.0012160, 0.0018187, 0.0032736, 0.0067268, 0.0149351, 0.0322913", \
                        "0.0008827, 0.0011007, 0.0017838, 0.0031609, 0.0066272, 0.0148187, 0.0328503", \
                        "0.0008122, 0.0008923, 0.0013263, 0.0028315, 0.0066888, 0.0146050, 0.0331066", \
                        "0.0011775, 0.0008862, 0.0010629, 0.0020030, 0.0056874, 0.0143136, 0.0327996", \
                        "0.0023851, 0.0020446, 0.0020073, 0.0016043, 0.0042210, 0.0125372, 0.0321474");
                }
                ocv_sigma_fall_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0005219, 0.0007051, 0.0011131, 0.0020358, 0.0042083, 0.0092474, 0.0207717", \
                        "0.0005388, 0.0007243, 0.0011140, 0.0020044, 0.0042519, 0.0091768, 0.0208073", \
                        "0.0002855, 0.0005167, 0.0009597, 0.0019772, 0.0042128, 0.0092465, 0.0207528", \
                        "0.0001491, 0.0001814, 0.0005145, 0.0015285, 0.0039028, 0.0092390, 0.0208707", \
                        "0.0004273, 0.0003523, 0.0002293, 0.0007240, 0.0027191, 0.0084989, 0.0204503", \
                        "0.0009113, 0.0007514, 0.0006240, 0.0005863, 0.0013939, 0.0052737, 0.0187649", \
                        "0.0014014, 0.0011962, 0.0011078, 0.0010282, 0.0011935, 0.0040229, 0.0158088", \
                        "0.0020120, 0.0019540, 0.0019312, 0.0016850, 0.0013666, 0.0029765, 0.0124142");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_9_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0739640, 0.0852238, 0.1104771, 0.1684136, 0.3047703, 0.6257574, 1.3742151", \
                        "0.0766397, 0.0880056, 0.1137573, 0.1726890, 0.3098563, 0.6310071, 1.3793201", \
                        "0.0816457, 0.0934027, 0.1199866, 0.1803606, 0.3190891, 0.6410474, 1.3894143", \
                        "0.0911812, 0.1028953, 0.1298107, 0.1911569, 0.3312809, 0.6544578, 1.4032658", \
                        "0.1029363, 0.1150354, 0.1423670, 0.2039860, 0.3442306, 0.6686183, 1.4182654", \
                        "0.1080824, 0.1201120, 0.1473309, 0.2091403, 0.3507553, 0.6743938, 1.4246847", \
                        "0.1086448, 0.1207417, 0.1478708, 0.2097097, 0.3514140, 0.6751642, 1.4258739", \
                        "0.0990412, 0.1116894, 0.1386999, 0.2002106, 0.3416901, 0.6673078, 1.4167304", \
                        "0.0807104, 0.0943800, 0.1220071, 0.1832496, 0.3245093, 0.6502913, 1.3999269");
                }
                cell_fall ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0848688, 0.0903144, 0.1000063, 0.1169695, 0.1483166, 0.2116789, 0.3524013", \
                        "0.0882359, 0.0936301, 0.1032927, 0.1202776, 0.1516661, 0.2150518, 0.3558146", \
                        "0.1001789, 0.1054793, 0.1150611, 0.1320325, 0.1634241, 0.2267979, 0.3675670", \
                        "0.1308283, 0.1360535, 0.1455942, 0.1626197, 0.1940979, 0.2574940, 0.3982254", \
                        "0.1945893, 0.2004112, 0.2106404, 0.2284845, 0.2610451, 0.3249945, 0.4657562", \
                        "0.3022924, 0.3098149, 0.3226863, 0.3432123, 0.3775406, 0.4434183, 0.5861843", \
                        "0.4871320, 0.4970352, 0.5139566, 0.5405509, 0.5810758, 0.6498915, 0.7924916");
                }
                rise_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0511356, 0.0668888, 0.1029153, 0.1856998, 0.3764646, 0.8168464, 1.8363987", \
                        "0.0511221, 0.0668697, 0.1029150, 0.1856606, 0.3764157, 0.8169250, 1.8363859", \
                        "0.0509781, 0.0667933, 0.1029134, 0.1856299, 0.3764295, 0.8170057, 1.8363889", \
                        "0.0459238, 0.0623986, 0.0999367, 0.1853710, 0.3764411, 0.8171704, 1.8365543", \
                        "0.0421825, 0.0582760, 0.0956406, 0.1806255, 0.3752293, 0.8173277, 1.8364227", \
                        "0.0407296, 0.0565908, 0.0932194, 0.1779499, 0.3723195, 0.8170380, 1.8366011", \
                        "0.0410873, 0.0559412, 0.0911936, 0.1738718, 0.3656177, 0.8102561, 1.8364423", \
                        "0.0494012, 0.0626891, 0.0943259, 0.1739767, 0.3640781, 0.8054117, 1.8279560");
                }
                fall_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0164515, 0.0199556, 0.0273680, 0.0427644, 0.0754152, 0.1508054, 0.3324096", \
                        "0.0164580, 0.0199645, 0.0273882, 0.0427801, 0.0754357, 0.1507892, 0.3324366", \
                        "0.0164765, 0.0199948, 0.0273922, 0.0427610, 0.0754108, 0.1507946, 0.3323650", \
                        "0.0166390, 0.0201622, 0.0275136, 0.0427673, 0.0753391, 0.1507759, 0.3323963", \
                        "0.0203689, 0.0235933, 0.0303349, 0.0450993, 0.0772805, 0.1516995, 0.3325281", \
                        "0.0291103, 0.0328221, 0.0395455, 0.0524520, 0.0824372, 0.1563170, 0.3357315", \
                        "0.0365331, 0.0408422, 0.0484026, 0.0616515, 0.0892345, 0.1594224, 0.3377571", \
                        "0.0424528, 0.0472039, 0.0554727, 0.0695539, 0.0962753, 0.1631627, 0.3386796");
                }
                ocv_sigma_cell_rise ("del_9_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0016560, 0.0018460, 0.0022609, 0.0032223, 0.0056798, 0.0118135, 0.0263316", \
                        "0.0020357, 0.0021740, 0.0025096, 0.0033722, 0.0057643, 0.0118583, 0.0263406", \
                        "0.0027075, 0.0027987, 0.0030632, 0.0038265, 0.0060542, 0.0120035, 0.0263794", \
                        "0.0046064, 0.0046247, 0.0049435, 0.0054689, 0.0072389, 0.0126379, 0.0267232", \
                        "0.0093984, 0.0094328, 0.0095278, 0.0097267, 0.0109689, 0.0151224, 0.0280117", \
                        "0.0146386, 0.0146509, 0.0147238, 0.0149547, 0.0155660, 0.0189487, 0.0302521", \
                        "0.0197300, 0.0197470, 0.0197994, 0.0199663, 0.0206110, 0.0231841, 0.0330962", \
                        "0.0310623, 0.0310569, 0.0311105, 0.0311811, 0.0316137, 0.0334105, 0.0410011", \
                        "0.0419205, 0.0419189, 0.0419491, 0.0419985, 0.0422773, 0.0437547, 0.0497808");
                }
                ocv_sigma_cell_fall ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0021616, 0.0022722, 0.0025059, 0.0029553, 0.0039204, 0.0063155, 0.0123450", \
                        "0.0021751, 0.0022759, 0.0025150, 0.0029736, 0.0039278, 0.0063169, 0.0122877", \
                        "0.0022304, 0.0023356, 0.0025670, 0.0030089, 0.0039623, 0.0063382, 0.0122994", \
                        "0.0024198, 0.0025259, 0.0027335, 0.0031610, 0.0040892, 0.0064057, 0.0124050", \
                        "0.0039452, 0.0039632, 0.0040485, 0.0043752, 0.0050839, 0.0071352, 0.0129268", \
                        "0.0079502, 0.0079377, 0.0079498, 0.0079966, 0.0084517, 0.0100260, 0.0148694", \
                        "0.0180844, 0.0180560, 0.0179464, 0.0178543, 0.0177887, 0.0185063, 0.0217457");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0010137, 0.0012354, 0.0018103, 0.0032739, 0.0068267, 0.0142918, 0.0335288", \
                        "0.0010099, 0.0012503, 0.0018396, 0.0031817, 0.0066433, 0.0147463, 0.0335380", \
                        "0.0010188, 0.0012331, 0.0017808, 0.0032243, 0.0065800, 0.0140789, 0.0329176", \
                        "0.0011654, 0.0013758, 0.0018967, 0.0032317, 0.0066241, 0.0144610, 0.0333578", \
                        "0.0009951, 0.0012294, 0.0018434, 0.0033022, 0.0068390, 0.0147341, 0.0325147", \
                        "0.0007970, 0.0010744, 0.0017080, 0.0032048, 0.0068130, 0.0146544, 0.0325073", \
                        "0.0004121, 0.0007683, 0.0014599, 0.0029958, 0.0064506, 0.0147036, 0.0330797", \
                        "0.0004571, 0.0005260, 0.0011765, 0.0028192, 0.0063881, 0.0144762, 0.0326153");
                }
                ocv_sigma_fall_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0002460, 0.0003659, 0.0006631, 0.0012685, 0.0026383, 0.0061759, 0.0145177", \
                        "0.0002497, 0.0003807, 0.0006583, 0.0012760, 0.0026513, 0.0061667, 0.0145586", \
                        "0.0002527, 0.0003752, 0.0006660, 0.0012661, 0.0026411, 0.0061699, 0.0145542", \
                        "0.0002432, 0.0003508, 0.0006621, 0.0012658, 0.0026493, 0.0061587, 0.0145908", \
                        "0.0001803, 0.0001017, 0.0003549, 0.0011110, 0.0025367, 0.0060554, 0.0144995", \
                        "0.0004321, 0.0004629, 0.0004270, 0.0004482, 0.0022431, 0.0060186, 0.0143807", \
                        "0.0007303, 0.0008220, 0.0008588, 0.0008131, 0.0015837, 0.0056168, 0.0145190", \
                        "0.0011169, 0.0011926, 0.0012508, 0.0013228, 0.0015359, 0.0051885, 0.0143715");
                }
            }
        }
    }
}
