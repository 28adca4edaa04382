/* Written by dodrift 0.1.0 (dodrift characterise) from its own ngspice runs of the kit's netlists at the ten_year_harsh corner. Generated file; edit the generator, not this file. */
library ("dodrift_sky130_fd_sc_hd__xor2_1__ten_year_harsh") {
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
            capacitance : 0.0037237;
            rise_capacitance : 0.0037326;
            fall_capacitance : 0.0037148;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0032308;
            rise_capacitance : 0.0032135;
            fall_capacitance : 0.0032482;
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
            max_capacitance : 0.0549659;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_9_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0622190, 0.0767479, 0.1087956, 0.1798259, 0.3403051, 0.7088939, 1.5604307", \
                        "0.0670308, 0.0814721, 0.1133688, 0.1843678, 0.3450299, 0.7136601, 1.5652314", \
                        "0.0771864, 0.0913848, 0.1230272, 0.1940546, 0.3550921, 0.7241702, 1.5760050", \
                        "0.0933693, 0.1073392, 0.1387239, 0.2095868, 0.3708226, 0.7404580, 1.5928550", \
                        "0.1131625, 0.1269621, 0.1581227, 0.2286382, 0.3898276, 0.7596009, 1.6127433", \
                        "0.1239758, 0.1375939, 0.1685178, 0.2389504, 0.3999136, 0.7695169, 1.6237507", \
                        "0.1286821, 0.1422587, 0.1730500, 0.2433265, 0.4041016, 0.7740969, 1.6276582", \
                        "0.1248911, 0.1386494, 0.1690626, 0.2390805, 0.3996748, 0.7694051, 1.6233099", \
                        "0.1107651, 0.1251181, 0.1556252, 0.2252594, 0.3856570, 0.7551792, 1.6084116");
                }
                cell_fall ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.1061669, 0.1117313, 0.1216771, 0.1390533, 0.1709398, 0.2347115, 0.3756036", \
                        "0.1113136, 0.1168532, 0.1267792, 0.1441608, 0.1760689, 0.2398491, 0.3807385", \
                        "0.1257563, 0.1312637, 0.1411551, 0.1585296, 0.1904350, 0.2542122, 0.3951193", \
                        "0.1584799, 0.1639505, 0.1738139, 0.1912170, 0.2231651, 0.2869624, 0.4278353", \
                        "0.2292668, 0.2349875, 0.2452340, 0.2631166, 0.2954132, 0.3593960, 0.5002850", \
                        "0.3628350, 0.3696046, 0.3815056, 0.4017634, 0.4370110, 0.5035068, 0.6452359", \
                        "0.6039995, 0.6129596, 0.6283474, 0.6535751, 0.6951403, 0.7672032, 0.9112810");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0391750, 0.0567274, 0.0969955, 0.1895460, 0.4032956, 0.8976682, 2.0420951", \
                        "0.0391537, 0.0567214, 0.0969918, 0.1895298, 0.4032459, 0.8975636, 2.0420803", \
                        "0.0391173, 0.0566915, 0.0969868, 0.1895560, 0.4032892, 0.8974800, 2.0421050", \
                        "0.0390710, 0.0566388, 0.0969588, 0.1895427, 0.4033420, 0.8977287, 2.0422153", \
                        "0.0393159, 0.0567665, 0.0970618, 0.1895736, 0.4033314, 0.8977843, 2.0424794", \
                        "0.0410139, 0.0577152, 0.0974716, 0.1899973, 0.4032212, 0.8979876, 2.0428561", \
                        "0.0483233, 0.0628461, 0.0996090, 0.1906819, 0.4042462, 0.8978929, 2.0427079");
                }
                fall_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0173076, 0.0207575, 0.0280602, 0.0434533, 0.0762189, 0.1514316, 0.3326764", \
                        "0.0173046, 0.0207543, 0.0280636, 0.0434594, 0.0762252, 0.1514680, 0.3326706", \
                        "0.0173097, 0.0207624, 0.0280736, 0.0434644, 0.0762016, 0.1514654, 0.3327370", \
                        "0.0173379, 0.0208058, 0.0281205, 0.0434762, 0.0762162, 0.1514658, 0.3327446", \
                        "0.0188900, 0.0222880, 0.0293981, 0.0443697, 0.0766561, 0.1516160, 0.3327872", \
                        "0.0242900, 0.0279180, 0.0352890, 0.0505110, 0.0825873, 0.1558604, 0.3342159", \
                        "0.0308413, 0.0348722, 0.0426784, 0.0581102, 0.0897245, 0.1610263, 0.3370613", \
                        "0.0362479, 0.0404758, 0.0486556, 0.0647479, 0.0966603, 0.1663352, 0.3392347");
                }
                ocv_sigma_cell_rise ("del_9_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0013182, 0.0014944, 0.0020571, 0.0034144, 0.0067216, 0.0143710, 0.0324333", \
                        "0.0014588, 0.0016368, 0.0021690, 0.0034735, 0.0067498, 0.0144569, 0.0323567", \
                        "0.0020571, 0.0021960, 0.0026021, 0.0037888, 0.0068544, 0.0144629, 0.0323314", \
                        "0.0041460, 0.0042064, 0.0044469, 0.0052538, 0.0077551, 0.0149551, 0.0323427", \
                        "0.0090103, 0.0090348, 0.0091306, 0.0095002, 0.0111253, 0.0170279, 0.0334945", \
                        "0.0145675, 0.0145861, 0.0146720, 0.0149225, 0.0159752, 0.0204546, 0.0350908", \
                        "0.0200344, 0.0200605, 0.0201188, 0.0203156, 0.0210867, 0.0243765, 0.0380080", \
                        "0.0323977, 0.0324245, 0.0324464, 0.0326164, 0.0330785, 0.0356249, 0.0463977", \
                        "0.0444092, 0.0444448, 0.0444878, 0.0445384, 0.0449510, 0.0469710, 0.0558116");
                }
                ocv_sigma_cell_fall ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0024498, 0.0025547, 0.0027801, 0.0032366, 0.0041912, 0.0065147, 0.0124463", \
                        "0.0024453, 0.0025496, 0.0027774, 0.0032322, 0.0041892, 0.0065202, 0.0124515", \
                        "0.0025115, 0.0026167, 0.0028280, 0.0032909, 0.0042369, 0.0065478, 0.0124401", \
                        "0.0027748, 0.0028720, 0.0030816, 0.0035033, 0.0044111, 0.0066699, 0.0125543", \
                        "0.0040849, 0.0041364, 0.0042291, 0.0045190, 0.0052737, 0.0073152, 0.0129978", \
                        "0.0082144, 0.0082337, 0.0082720, 0.0084736, 0.0089334, 0.0103362, 0.0150133", \
                        "0.0178447, 0.0178112, 0.0178230, 0.0179488, 0.0181992, 0.0190002, 0.0220889");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0005972, 0.0009645, 0.0016827, 0.0035265, 0.0076985, 0.0174131, 0.0406873", \
                        "0.0005938, 0.0009560, 0.0017101, 0.0035177, 0.0077303, 0.0178869, 0.0404651", \
                        "0.0005946, 0.0009186, 0.0017361, 0.0034637, 0.0077802, 0.0171512, 0.0402078", \
                        "0.0005907, 0.0009536, 0.0017010, 0.0034914, 0.0076413, 0.0172793, 0.0395706", \
                        "0.0005761, 0.0008943, 0.0017189, 0.0034645, 0.0078098, 0.0176532, 0.0404754", \
                        "0.0004963, 0.0008847, 0.0017394, 0.0035272, 0.0076845, 0.0175938, 0.0401560", \
                        "0.0003875, 0.0006621, 0.0015642, 0.0034930, 0.0076481, 0.0170599, 0.0404701");
                }
                ocv_sigma_fall_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0002626, 0.0003608, 0.0006494, 0.0012733, 0.0026545, 0.0061678, 0.0146199", \
                        "0.0002663, 0.0003581, 0.0006534, 0.0012612, 0.0026552, 0.0061096, 0.0145447", \
                        "0.0002601, 0.0003571, 0.0006567, 0.0012647, 0.0026429, 0.0061311, 0.0144899", \
                        "0.0002550, 0.0003529, 0.0006450, 0.0012561, 0.0026506, 0.0061696, 0.0145895", \
                        "0.0001683, 0.0002016, 0.0005062, 0.0011645, 0.0025704, 0.0060959, 0.0145056", \
                        "0.0002291, 0.0001099, 0.0003433, 0.0010241, 0.0024344, 0.0058938, 0.0144842", \
                        "0.0003605, 0.0002751, 0.0001447, 0.0008374, 0.0022330, 0.0056313, 0.0142636", \
                        "0.0005294, 0.0004495, 0.0002086, 0.0007420, 0.0019851, 0.0053502, 0.0140852");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0849802, 0.0984690, 0.1289959, 0.1984631, 0.3579500, 0.7260962, 1.5775854", \
                        "0.0904119, 0.1039914, 0.1347540, 0.2045756, 0.3643815, 0.7327293, 1.5843320", \
                        "0.1048950, 0.1184112, 0.1491634, 0.2192054, 0.3794201, 0.7481278, 1.5999540", \
                        "0.1378317, 0.1512175, 0.1817748, 0.2516558, 0.4120317, 0.7811647, 1.6333557", \
                        "0.2078460, 0.2230969, 0.2552003, 0.3247758, 0.4849568, 0.8542836, 1.7069321", \
                        "0.3392449, 0.3607280, 0.4041836, 0.4882439, 0.6526041, 1.0219202, 1.8750070", \
                        "0.4625038, 0.4916027, 0.5488668, 0.6538805, 0.8441896, 1.2183807, 2.0691065", \
                        "0.5768067, 0.6119213, 0.6804430, 0.8038850, 1.0186301, 1.4095172, 2.2629860");
                }
                cell_fall ("del_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0044402000, 0.0062013800, 0.0102780000, 0.0143547000, 0.0237912000, 0.0332277000, 0.0550710000, 0.0769143000");
                    values("0.0242817, 0.0285014, 0.0375803, 0.0475977, 0.0573862, 0.0796956, 0.1017779, 0.1526256, 0.2033033, 0.3204261, 0.4374279", \
                        "0.0284754, 0.0326864, 0.0417759, 0.0518100, 0.0616012, 0.0839192, 0.1060086, 0.1568608, 0.2075439, 0.3246721, 0.4416732", \
                        "0.0371402, 0.0416590, 0.0508806, 0.0609215, 0.0707369, 0.0931011, 0.1152057, 0.1660870, 0.2167864, 0.3339476, 0.4509639", \
                        "0.0507333, 0.0566984, 0.0684038, 0.0801218, 0.0909094, 0.1138979, 0.1361668, 0.1871932, 0.2379395, 0.3551360, 0.4721705", \
                        "0.0603172, 0.0679791, 0.0827379, 0.0970266, 0.1097345, 0.1358161, 0.1595818, 0.2111656, 0.2620834, 0.3794518, 0.4965641", \
                        "0.0664378, 0.0755903, 0.0932262, 0.1100864, 0.1248760, 0.1543064, 0.1803938, 0.2347681, 0.2860124, 0.4036515, 0.5208817", \
                        "0.0728431, 0.0850413, 0.1084616, 0.1307094, 0.1500122, 0.1874957, 0.2194722, 0.2826567, 0.3389322, 0.4588191, 0.5765210", \
                        "0.0733983, 0.0882202, 0.1166825, 0.1435895, 0.1669234, 0.2118200, 0.2497036, 0.3223433, 0.3848470, 0.5127117, 0.6313263", \
                        "0.0687208, 0.0863697, 0.1201787, 0.1520179, 0.1796380, 0.2323715, 0.2766280, 0.3601983, 0.4303597, 0.5692900, 0.6938174", \
                        "0.0610402, 0.0812384, 0.1199260, 0.1562403, 0.1877896, 0.2476030, 0.2978464, 0.3918273, 0.4698193, 0.6201574, 0.7520915", \
                        "0.0377466, 0.0626891, 0.1104548, 0.1549709, 0.1937471, 0.2666451, 0.3277601, 0.4409190, 0.5339228, 0.7082893, 0.8556438");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0564022, 0.0740297, 0.1145074, 0.2073647, 0.4214141, 0.9161271, 2.0592395", \
                        "0.0563949, 0.0740319, 0.1144824, 0.2073178, 0.4214562, 0.9159535, 2.0594147", \
                        "0.0563969, 0.0740432, 0.1145117, 0.2073413, 0.4214630, 0.9159128, 2.0593952", \
                        "0.0567630, 0.0740828, 0.1144270, 0.2073231, 0.4214624, 0.9159274, 2.0597169", \
                        "0.0685174, 0.0841846, 0.1205712, 0.2085965, 0.4212860, 0.9161475, 2.0599605", \
                        "0.1017758, 0.1198740, 0.1576996, 0.2367148, 0.4301140, 0.9155802, 2.0595927", \
                        "0.1760286, 0.1993012, 0.2456324, 0.3348931, 0.5139098, 0.9454000, 2.0588425");
                }
                fall_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0162595, 0.0209999, 0.0318652, 0.0569412, 0.1151856, 0.2504665, 0.5635078", \
                        "0.0160584, 0.0208617, 0.0318141, 0.0569212, 0.1151925, 0.2504789, 0.5637697", \
                        "0.0180946, 0.0223035, 0.0325246, 0.0569206, 0.1152019, 0.2504551, 0.5634905", \
                        "0.0254926, 0.0300915, 0.0400499, 0.0618758, 0.1165155, 0.2504632, 0.5637663", \
                        "0.0413478, 0.0474107, 0.0596072, 0.0836117, 0.1330402, 0.2555209, 0.5631729", \
                        "0.0718244, 0.0809381, 0.0985930, 0.1303519, 0.1872902, 0.3003229, 0.5774342", \
                        "0.1024630, 0.1144939, 0.1373661, 0.1770746, 0.2446140, 0.3663242, 0.6227508", \
                        "0.1307706, 0.1453598, 0.1727321, 0.2198454, 0.2970818, 0.4295188, 0.6876963");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0015609, 0.0018103, 0.0024301, 0.0038595, 0.0071933, 0.0149205, 0.0328050", \
                        "0.0015615, 0.0018198, 0.0024305, 0.0038739, 0.0072127, 0.0149303, 0.0328269", \
                        "0.0016476, 0.0019001, 0.0025088, 0.0039507, 0.0072882, 0.0150136, 0.0329011", \
                        "0.0020159, 0.0022571, 0.0028331, 0.0042268, 0.0075352, 0.0152525, 0.0331495", \
                        "0.0035304, 0.0035920, 0.0037590, 0.0049978, 0.0081449, 0.0157203, 0.0335988", \
                        "0.0077445, 0.0077275, 0.0078111, 0.0080911, 0.0100530, 0.0172178, 0.0347309", \
                        "0.0126549, 0.0126392, 0.0126385, 0.0127696, 0.0135923, 0.0193312, 0.0363093", \
                        "0.0174034, 0.0174294, 0.0174719, 0.0175635, 0.0181165, 0.0217859, 0.0381278");
                }
                ocv_sigma_cell_fall ("del_11_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0044402000, 0.0062013800, 0.0102780000, 0.0143547000, 0.0237912000, 0.0332277000, 0.0550710000, 0.0769143000");
                    values("0.0009046, 0.0010493, 0.0013743, 0.0017479, 0.0021208, 0.0029852, 0.0038495, 0.0058523, 0.0078545, 0.0124891, 0.0171207", \
                        "0.0011011, 0.0012375, 0.0015503, 0.0019080, 0.0022711, 0.0031203, 0.0039748, 0.0059638, 0.0079590, 0.0125891, 0.0172157", \
                        "0.0018741, 0.0019280, 0.0020676, 0.0023748, 0.0026943, 0.0034770, 0.0042942, 0.0062283, 0.0081968, 0.0127927, 0.0174131", \
                        "0.0040135, 0.0040370, 0.0041061, 0.0041947, 0.0043082, 0.0047173, 0.0053950, 0.0071102, 0.0089605, 0.0133975, 0.0179389", \
                        "0.0065088, 0.0065301, 0.0065760, 0.0066431, 0.0067147, 0.0069393, 0.0072267, 0.0085253, 0.0101633, 0.0143502, 0.0187571", \
                        "0.0089847, 0.0090043, 0.0090590, 0.0091230, 0.0091837, 0.0093543, 0.0095705, 0.0102403, 0.0116463, 0.0155145, 0.0197529", \
                        "0.0146342, 0.0146665, 0.0147386, 0.0148157, 0.0148812, 0.0150359, 0.0152013, 0.0156504, 0.0162430, 0.0188653, 0.0226327", \
                        "0.0202092, 0.0202588, 0.0203645, 0.0204588, 0.0205493, 0.0207283, 0.0208954, 0.0212691, 0.0217328, 0.0231771, 0.0260657", \
                        "0.0265411, 0.0266260, 0.0267771, 0.0269223, 0.0270419, 0.0272489, 0.0274323, 0.0278115, 0.0282305, 0.0294034, 0.0309602", \
                        "0.0327627, 0.0328857, 0.0331323, 0.0333445, 0.0334973, 0.0337377, 0.0339320, 0.0343669, 0.0347629, 0.0357613, 0.0370853", \
                        "0.0449232, 0.0451715, 0.0455776, 0.0459078, 0.0461601, 0.0465772, 0.0468668, 0.0474068, 0.0478223, 0.0487446, 0.0497623");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0011986, 0.0014795, 0.0022445, 0.0039629, 0.0081923, 0.0179172, 0.0398859", \
                        "0.0012187, 0.0015035, 0.0022357, 0.0039417, 0.0080432, 0.0178827, 0.0406198", \
                        "0.0012071, 0.0014818, 0.0022211, 0.0040253, 0.0081951, 0.0179325, 0.0413238", \
                        "0.0011472, 0.0014846, 0.0022129, 0.0039901, 0.0080350, 0.0178781, 0.0408869", \
                        "0.0009411, 0.0011253, 0.0018652, 0.0037246, 0.0079375, 0.0179010, 0.0401857", \
                        "0.0011234, 0.0009078, 0.0012421, 0.0028118, 0.0073464, 0.0179497, 0.0410434", \
                        "0.0018435, 0.0015363, 0.0013489, 0.0018775, 0.0052874, 0.0157828, 0.0407554");
                }
                ocv_sigma_fall_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0005154, 0.0006800, 0.0010792, 0.0019803, 0.0041971, 0.0091430, 0.0209316", \
                        "0.0005288, 0.0007025, 0.0010982, 0.0020147, 0.0041482, 0.0092025, 0.0208132", \
                        "0.0002572, 0.0004671, 0.0009415, 0.0019537, 0.0041554, 0.0091344, 0.0205680", \
                        "0.0001730, 0.0001709, 0.0004960, 0.0014826, 0.0038865, 0.0092418, 0.0208830", \
                        "0.0003890, 0.0003499, 0.0002192, 0.0007645, 0.0026503, 0.0085511, 0.0203996", \
                        "0.0009175, 0.0007759, 0.0005256, 0.0004609, 0.0013236, 0.0054692, 0.0188300", \
                        "0.0010920, 0.0011605, 0.0009842, 0.0008521, 0.0010258, 0.0039331, 0.0155690", \
                        "0.0017534, 0.0015657, 0.0012196, 0.0010464, 0.0011316, 0.0030797, 0.0125427");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_9_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0812086, 0.0939062, 0.1224542, 0.1881062, 0.3427551, 0.7068826, 1.5558857", \
                        "0.0836400, 0.0964809, 0.1256263, 0.1924193, 0.3479706, 0.7122648, 1.5610977", \
                        "0.0881911, 0.1014848, 0.1315771, 0.2000038, 0.3573134, 0.7224922, 1.5714217", \
                        "0.0972735, 0.1104795, 0.1411526, 0.2106755, 0.3695735, 0.7361123, 1.5855224", \
                        "0.1087785, 0.1225024, 0.1535046, 0.2230704, 0.3823744, 0.7503138, 1.6006677", \
                        "0.1132838, 0.1268789, 0.1577708, 0.2277527, 0.3884173, 0.7555690, 1.6066812", \
                        "0.1132053, 0.1268085, 0.1576131, 0.2278499, 0.3885942, 0.7558191, 1.6074646", \
                        "0.1013262, 0.1151435, 0.1455005, 0.2153741, 0.3759207, 0.7452374, 1.5954146", \
                        "0.0807197, 0.0952215, 0.1258659, 0.1954363, 0.3557902, 0.7254957, 1.5757047");
                }
                cell_fall ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0922774, 0.0979150, 0.1078538, 0.1251589, 0.1569639, 0.2207419, 0.3615839", \
                        "0.0956501, 0.1012380, 0.1111498, 0.1284783, 0.1603253, 0.2241293, 0.3649785", \
                        "0.1080991, 0.1135856, 0.1234088, 0.1407079, 0.1725547, 0.2363647, 0.3772117", \
                        "0.1402550, 0.1456637, 0.1554382, 0.1727636, 0.2046796, 0.2684582, 0.4093082", \
                        "0.2116063, 0.2174754, 0.2277882, 0.2457437, 0.2783129, 0.3423831, 0.4832221", \
                        "0.3375594, 0.3452197, 0.3582345, 0.3790146, 0.4136683, 0.4799261, 0.6223894", \
                        "0.5575593, 0.5679206, 0.5853870, 0.6126688, 0.6541905, 0.7237562, 0.8666040");
                }
                rise_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0563797, 0.0740215, 0.1145095, 0.2073503, 0.4214484, 0.9160381, 2.0594734", \
                        "0.0563506, 0.0740255, 0.1144774, 0.2073647, 0.4214649, 0.9161062, 2.0593114", \
                        "0.0562222, 0.0739688, 0.1144841, 0.2073930, 0.4213670, 0.9160482, 2.0595313", \
                        "0.0509722, 0.0694589, 0.1117971, 0.2074165, 0.4214940, 0.9159324, 2.0598492", \
                        "0.0466395, 0.0647644, 0.1068636, 0.2022777, 0.4204635, 0.9162936, 2.0596258", \
                        "0.0445951, 0.0625072, 0.1038048, 0.1992089, 0.4177351, 0.9162078, 2.0597124", \
                        "0.0438478, 0.0609092, 0.1009710, 0.1939922, 0.4097646, 0.9090526, 2.0598362", \
                        "0.0508800, 0.0658498, 0.1026178, 0.1934907, 0.4071938, 0.9029679, 2.0507352");
                }
                fall_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0173223, 0.0208236, 0.0282595, 0.0437578, 0.0765058, 0.1515946, 0.3327456", \
                        "0.0173318, 0.0208295, 0.0282643, 0.0437539, 0.0764943, 0.1515995, 0.3327253", \
                        "0.0173443, 0.0208493, 0.0282794, 0.0437303, 0.0764696, 0.1515884, 0.3327475", \
                        "0.0174409, 0.0209519, 0.0283244, 0.0436971, 0.0764138, 0.1515442, 0.3327229", \
                        "0.0204738, 0.0236947, 0.0305265, 0.0453505, 0.0774997, 0.1520274, 0.3328218", \
                        "0.0296630, 0.0332852, 0.0399901, 0.0530560, 0.0831624, 0.1569189, 0.3354834", \
                        "0.0378585, 0.0420434, 0.0495750, 0.0629510, 0.0906468, 0.1604881, 0.3379630", \
                        "0.0445510, 0.0491432, 0.0573730, 0.0715490, 0.0983745, 0.1646924, 0.3393395");
                }
                ocv_sigma_cell_rise ("del_9_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0018839, 0.0021178, 0.0026383, 0.0038488, 0.0069139, 0.0144719, 0.0322864", \
                        "0.0022660, 0.0024503, 0.0028852, 0.0039941, 0.0069949, 0.0145077, 0.0322946", \
                        "0.0029018, 0.0030285, 0.0033923, 0.0044022, 0.0072536, 0.0146413, 0.0323438", \
                        "0.0046315, 0.0049407, 0.0051998, 0.0059410, 0.0083137, 0.0151984, 0.0326170", \
                        "0.0096318, 0.0096752, 0.0098071, 0.0098592, 0.0118279, 0.0174158, 0.0337069", \
                        "0.0150035, 0.0150484, 0.0151307, 0.0154394, 0.0160845, 0.0209652, 0.0356848", \
                        "0.0202903, 0.0203145, 0.0203884, 0.0206124, 0.0215260, 0.0251300, 0.0383175", \
                        "0.0321285, 0.0321449, 0.0321912, 0.0323653, 0.0329826, 0.0355522, 0.0458808", \
                        "0.0435619, 0.0435554, 0.0435908, 0.0436754, 0.0441269, 0.0461111, 0.0545664");
                }
                ocv_sigma_cell_fall ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0023914, 0.0025024, 0.0027172, 0.0031648, 0.0041219, 0.0064580, 0.0124025", \
                        "0.0024051, 0.0025142, 0.0027332, 0.0031664, 0.0041269, 0.0064577, 0.0124113", \
                        "0.0024661, 0.0025646, 0.0027753, 0.0032229, 0.0041598, 0.0064854, 0.0124072", \
                        "0.0026651, 0.0027474, 0.0029540, 0.0033676, 0.0042794, 0.0065576, 0.0125080", \
                        "0.0040099, 0.0040456, 0.0041363, 0.0044185, 0.0051274, 0.0072019, 0.0129118", \
                        "0.0080818, 0.0080821, 0.0080849, 0.0081394, 0.0085693, 0.0101317, 0.0148834", \
                        "0.0175642, 0.0175275, 0.0174350, 0.0174465, 0.0174988, 0.0182409, 0.0215418");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0011951, 0.0014863, 0.0022441, 0.0039910, 0.0082531, 0.0178094, 0.0409961", \
                        "0.0012166, 0.0014640, 0.0022061, 0.0040325, 0.0080964, 0.0180270, 0.0402099", \
                        "0.0012449, 0.0015029, 0.0022041, 0.0040003, 0.0080909, 0.0181645, 0.0405588", \
                        "0.0013970, 0.0016704, 0.0024139, 0.0039352, 0.0081887, 0.0178672, 0.0404107", \
                        "0.0011957, 0.0015212, 0.0022435, 0.0040667, 0.0081493, 0.0180549, 0.0407142", \
                        "0.0010114, 0.0013469, 0.0020692, 0.0040098, 0.0082932, 0.0181312, 0.0399790", \
                        "0.0006003, 0.0010261, 0.0018270, 0.0036824, 0.0080517, 0.0178469, 0.0404069", \
                        "0.0004394, 0.0006666, 0.0016250, 0.0036120, 0.0077691, 0.0174946, 0.0399299");
                }
                ocv_sigma_fall_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011573800, 0.0026790600, 0.0062013800, 0.0143547000, 0.0332277000, 0.0769143000");
                    values("0.0002649, 0.0003480, 0.0006511, 0.0012577, 0.0026502, 0.0061504, 0.0144912", \
                        "0.0002632, 0.0003414, 0.0006440, 0.0012591, 0.0026796, 0.0061125, 0.0144163", \
                        "0.0002612, 0.0003479, 0.0006510, 0.0012657, 0.0026743, 0.0061211, 0.0146342", \
                        "0.0002409, 0.0003550, 0.0006528, 0.0012591, 0.0026663, 0.0061316, 0.0145210", \
                        "0.0001781, 0.0000969, 0.0003888, 0.0010761, 0.0025085, 0.0060549, 0.0145470", \
                        "0.0004315, 0.0004324, 0.0003210, 0.0004459, 0.0021737, 0.0059934, 0.0142469", \
                        "0.0007034, 0.0007328, 0.0007543, 0.0005966, 0.0015272, 0.0055893, 0.0143911", \
                        "0.0010132, 0.0010650, 0.0011644, 0.0010290, 0.0011474, 0.0051067, 0.0142993");
                }
            }
        }
    }
}
