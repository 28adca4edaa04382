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
                        "0.4643334, 0.4918896, 0.5457227, 0.6439485, 0.8192108, 1.1557540, 1.8955747", \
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
                        "0.1532429, 0.1720192, 0.2102582, 0.2860905, 0.4506311, 0.8461781, 1.8267691", \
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
                    values("0.0015772, 0.0018240, 0.0023945, 0.0037029, 0.0066882, 0.0134801, 0.0288745", \
                        "0.0015798, 0.0018317, 0.0024010, 0.0037165, 0.0067055, 0.0134967, 0.0289346", \
                        "0.0016748, 0.0019148, 0.0024861, 0.0037991, 0.0067922, 0.0135781, 0.0290711", \
                        "0.0020328, 0.0022603, 0.0027963, 0.0040710, 0.0070362, 0.0138135, 0.0292044", \
                        "0.0035329, 0.0035997, 0.0037242, 0.0048565, 0.0076617, 0.0143055, 0.0296606", \
                        "0.0077255, 0.0077237, 0.0077802, 0.0080511, 0.0096445, 0.0158544, 0.0308930", \
                        "0.0125987, 0.0125864, 0.0125949, 0.0127395, 0.0134143, 0.0180849, 0.0325755", \
                        "0.0172984, 0.0173326, 0.0173841, 0.0175005, 0.0179808, 0.0206328, 0.0345048");
                }
                ocv_sigma_cell_fall ("del_11_11") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0042198000, 0.0058598000, 0.0095851000, 0.0133103000, 0.0217720000, 0.0302337000, 0.0494541000, 0.0686745000");
                    values("0.0009395, 0.0010732, 0.0013791, 0.0017235, 0.0020700, 0.0028575, 0.0036459, 0.0054390, 0.0072323, 0.0113055, 0.0153796", \
                        "0.0011423, 0.0012683, 0.0015560, 0.0018866, 0.0022212, 0.0029941, 0.0037736, 0.0055545, 0.0073406, 0.0114084, 0.0154825", \
                        "0.0018887, 0.0019385, 0.0020744, 0.0023584, 0.0026557, 0.0033632, 0.0041026, 0.0058295, 0.0075893, 0.0116230, 0.0156824", \
                        "0.0040276, 0.0040503, 0.0041048, 0.0041872, 0.0042968, 0.0046221, 0.0052305, 0.0067556, 0.0083896, 0.0122698, 0.0162402", \
                        "0.0065312, 0.0065410, 0.0065824, 0.0066431, 0.0067063, 0.0069057, 0.0071620, 0.0082114, 0.0096651, 0.0132776, 0.0171052", \
                        "0.0090150, 0.0090278, 0.0090651, 0.0091241, 0.0091830, 0.0093348, 0.0095268, 0.0101009, 0.0111931, 0.0145090, 0.0181536", \
                        "0.0146740, 0.0146966, 0.0147551, 0.0148182, 0.0148898, 0.0150249, 0.0151775, 0.0155575, 0.0160610, 0.0179921, 0.0212060", \
                        "0.0202649, 0.0202991, 0.0203851, 0.0204685, 0.0205478, 0.0207148, 0.0208651, 0.0212012, 0.0215847, 0.0227645, 0.0247745", \
                        "0.0265996, 0.0266738, 0.0268000, 0.0269237, 0.0270423, 0.0272418, 0.0274037, 0.0277362, 0.0280921, 0.0290589, 0.0303254", \
                        "0.0328388, 0.0329515, 0.0331474, 0.0333199, 0.0334551, 0.0337041, 0.0339147, 0.0342818, 0.0346219, 0.0354545, 0.0365315", \
                        "0.0450231, 0.0452482, 0.0456114, 0.0459156, 0.0461552, 0.0465348, 0.0468201, 0.0472930, 0.0476790, 0.0484811, 0.0493354");
                }
                ocv_sigma_rise_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0012850, 0.0015495, 0.0022277, 0.0038018, 0.0075727, 0.0161259, 0.0357097", \
                        "0.0012881, 0.0015449, 0.0022306, 0.0038097, 0.0076521, 0.0160755, 0.0358633", \
                        "0.0012836, 0.0015609, 0.0022349, 0.0037974, 0.0075567, 0.0162915, 0.0356847", \
                        "0.0012164, 0.0015388, 0.0022178, 0.0038412, 0.0075973, 0.0161109, 0.0362589", \
                        "0.0009424, 0.0011520, 0.0018388, 0.0035622, 0.0077137, 0.0163073, 0.0364000", \
                        "0.0010610, 0.0010635, 0.0013490, 0.0026322, 0.0066641, 0.0163514, 0.0354773", \
                        "0.0013752, 0.0012317, 0.0012079, 0.0022099, 0.0055138, 0.0150290, 0.0354026", \
                        "0.0017289, 0.0015394, 0.0012255, 0.0017679, 0.0046362, 0.0140268, 0.0356496");
                }
                ocv_sigma_fall_transition ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0005431, 0.0007064, 0.0010939, 0.0019654, 0.0039211, 0.0084508, 0.0186790", \
                        "0.0005517, 0.0007083, 0.0010786, 0.0019526, 0.0039610, 0.0084591, 0.0184735", \
                        "0.0003011, 0.0005272, 0.0009635, 0.0018880, 0.0039458, 0.0084525, 0.0184699", \
                        "0.0001375, 0.0001980, 0.0005286, 0.0013956, 0.0037015, 0.0083286, 0.0186350", \
                        "0.0003822, 0.0003090, 0.0002222, 0.0007072, 0.0023880, 0.0075373, 0.0188023", \
                        "0.0007863, 0.0006725, 0.0005198, 0.0004532, 0.0012997, 0.0047948, 0.0165084", \
                        "0.0012001, 0.0010714, 0.0008838, 0.0007185, 0.0010067, 0.0033185, 0.0127808", \
                        "0.0016627, 0.0015092, 0.0013176, 0.0010817, 0.0011818, 0.0027667, 0.0102636");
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
                    values("0.0017625, 0.0019952, 0.0025334, 0.0037990, 0.0067453, 0.0135073, 0.0289126", \
                        "0.0018620, 0.0020794, 0.0026018, 0.0038438, 0.0067719, 0.0135203, 0.0289364", \
                        "0.0023725, 0.0025487, 0.0029922, 0.0041226, 0.0069345, 0.0136090, 0.0289752", \
                        "0.0042370, 0.0043356, 0.0046043, 0.0054134, 0.0077807, 0.0140654, 0.0291821", \
                        "0.0089126, 0.0089570, 0.0090878, 0.0095411, 0.0110389, 0.0161100, 0.0302512", \
                        "0.0195600, 0.0195801, 0.0196487, 0.0198473, 0.0206309, 0.0237387, 0.0349495", \
                        "0.0313564, 0.0313730, 0.0314056, 0.0315329, 0.0320401, 0.0341698, 0.0427350", \
                        "0.0426613, 0.0426689, 0.0426896, 0.0427862, 0.0431363, 0.0447402, 0.0515560");
                }
                ocv_sigma_cell_fall ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0016709, 0.0017619, 0.0019782, 0.0025291, 0.0039465, 0.0074194, 0.0155001", \
                        "0.0016895, 0.0017810, 0.0019972, 0.0025424, 0.0039571, 0.0074272, 0.0155081", \
                        "0.0017501, 0.0018377, 0.0020492, 0.0025835, 0.0039845, 0.0074399, 0.0155142", \
                        "0.0020633, 0.0021381, 0.0023240, 0.0028154, 0.0041470, 0.0075365, 0.0155765", \
                        "0.0037161, 0.0037620, 0.0038733, 0.0041964, 0.0051899, 0.0081918, 0.0159393", \
                        "0.0077014, 0.0077211, 0.0077658, 0.0079245, 0.0085237, 0.0106760, 0.0174010", \
                        "0.0169711, 0.0169652, 0.0169614, 0.0170013, 0.0172502, 0.0184245, 0.0230913");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0012972, 0.0015641, 0.0022339, 0.0038321, 0.0075429, 0.0161687, 0.0357750", \
                        "0.0012883, 0.0015599, 0.0022359, 0.0038493, 0.0076437, 0.0164173, 0.0358394", \
                        "0.0012961, 0.0015553, 0.0022472, 0.0038840, 0.0076471, 0.0161464, 0.0357147", \
                        "0.0012835, 0.0015566, 0.0022254, 0.0038704, 0.0076583, 0.0160893, 0.0358406", \
                        "0.0013061, 0.0015598, 0.0022607, 0.0038563, 0.0076679, 0.0162646, 0.0354885", \
                        "0.0012728, 0.0015424, 0.0022064, 0.0038531, 0.0075333, 0.0159864, 0.0358621", \
                        "0.0011723, 0.0014433, 0.0021614, 0.0038509, 0.0075993, 0.0160053, 0.0357718");
                }
                ocv_sigma_fall_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011357300, 0.0025797600, 0.0058598000, 0.0133103000, 0.0302337000, 0.0686745000");
                    values("0.0004940, 0.0006503, 0.0010407, 0.0019249, 0.0039423, 0.0083114, 0.0185714", \
                        "0.0004885, 0.0006637, 0.0010464, 0.0019210, 0.0039529, 0.0084051, 0.0186819", \
                        "0.0005065, 0.0006574, 0.0010537, 0.0019117, 0.0039191, 0.0083606, 0.0185412", \
                        "0.0004861, 0.0006576, 0.0010287, 0.0019043, 0.0039230, 0.0083496, 0.0184252", \
                        "0.0003663, 0.0005606, 0.0009587, 0.0018570, 0.0038740, 0.0083496, 0.0184394", \
                        "0.0001430, 0.0002270, 0.0006671, 0.0016727, 0.0037920, 0.0083307, 0.0185557", \
                        "0.0006128, 0.0005766, 0.0005859, 0.0012023, 0.0033518, 0.0082380, 0.0185815");
                }
            }
        }
    }
}
