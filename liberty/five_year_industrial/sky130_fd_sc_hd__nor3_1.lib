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
            max_capacitance : 0.0407875;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0979755, 0.1145853, 0.1494752, 0.2230533, 0.3799258, 0.7179549, 1.4499603", \
                        "0.1022616, 0.1186161, 0.1533976, 0.2273157, 0.3849520, 0.7237245, 1.4561609", \
                        "0.1152228, 0.1312756, 0.1655744, 0.2391218, 0.3969900, 0.7365655, 1.4697104", \
                        "0.1440304, 0.1598812, 0.1938305, 0.2667777, 0.4241251, 0.7637646, 1.4979574", \
                        "0.2002870, 0.2180246, 0.2538737, 0.3269808, 0.4836965, 0.8226655, 1.5569488", \
                        "0.2998018, 0.3229126, 0.3676200, 0.4525573, 0.6157310, 0.9544305, 1.6880212", \
                        "0.4720904, 0.5078674, 0.5734861, 0.6882521, 0.8886502, 1.2541090, 1.9898447");
                }
                cell_fall ("del_12_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0141733, 0.0166404, 0.0217040, 0.0269301, 0.0319697, 0.0425357, 0.0527924, 0.0745148, 0.0958770, 0.1417173, 0.1872665", \
                        "0.0197909, 0.0220233, 0.0268243, 0.0319185, 0.0368777, 0.0473651, 0.0575891, 0.0792868, 0.1006382, 0.1464782, 0.1920269", \
                        "0.0298559, 0.0330002, 0.0387470, 0.0439959, 0.0487075, 0.0588938, 0.0689931, 0.0905956, 0.1119276, 0.1577524, 0.2032970", \
                        "0.0376552, 0.0416734, 0.0489898, 0.0556895, 0.0615831, 0.0725824, 0.0824586, 0.1038562, 0.1251135, 0.1708912, 0.2164196", \
                        "0.0434603, 0.0481510, 0.0568186, 0.0647554, 0.0717210, 0.0847160, 0.0958849, 0.1172895, 0.1384231, 0.1840983, 0.2295748", \
                        "0.0526494, 0.0587099, 0.0698910, 0.0801692, 0.0892179, 0.1061173, 0.1206012, 0.1470780, 0.1694065, 0.2147997, 0.2601911", \
                        "0.0584225, 0.0655965, 0.0789236, 0.0911735, 0.1019876, 0.1221506, 0.1394172, 0.1709747, 0.1975628, 0.2457887, 0.2909760", \
                        "0.0646746, 0.0740103, 0.0914196, 0.1074862, 0.1216952, 0.1482078, 0.1709180, 0.2123107, 0.2469966, 0.3094681, 0.3615625", \
                        "0.0651892, 0.0763607, 0.0972433, 0.1164947, 0.1335976, 0.1655044, 0.1928131, 0.2424925, 0.2840391, 0.3588069, 0.4207431", \
                        "0.0614534, 0.0744743, 0.0988769, 0.1215104, 0.1414767, 0.1788742, 0.2108555, 0.2689909, 0.3176899, 0.4046997, 0.4768574", \
                        "0.0546306, 0.0693175, 0.0968625, 0.1224459, 0.1451053, 0.1874466, 0.2236751, 0.2895108, 0.3445574, 0.4426881, 0.5240128", \
                        "0.0345156, 0.0522221, 0.0854608, 0.1164155, 0.1437577, 0.1950119, 0.2387565, 0.3182824, 0.3846426, 0.5030210, 0.6007049");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0681215, 0.0885420, 0.1329393, 0.2286831, 0.4363892, 0.8860341, 1.8625708", \
                        "0.0682591, 0.0886682, 0.1328972, 0.2288022, 0.4364591, 0.8861135, 1.8621401", \
                        "0.0682657, 0.0886144, 0.1329257, 0.2287871, 0.4362399, 0.8861084, 1.8610840", \
                        "0.0688533, 0.0889670, 0.1330048, 0.2287707, 0.4364438, 0.8858648, 1.8625353", \
                        "0.0793043, 0.0979216, 0.1388777, 0.2309041, 0.4363482, 0.8859606, 1.8624561", \
                        "0.1079839, 0.1277982, 0.1693245, 0.2562554, 0.4482185, 0.8874975, 1.8616435", \
                        "0.1789370, 0.2007436, 0.2461149, 0.3364550, 0.5219226, 0.9270495, 1.8679725");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0109171, 0.0139568, 0.0201340, 0.0325863, 0.0583158, 0.0857246, 0.1130612, 0.1724673, 0.2319086", \
                        "0.0116739, 0.0142142, 0.0198156, 0.0322071, 0.0581386, 0.0856289, 0.1130079, 0.1724817, 0.2318960", \
                        "0.0175074, 0.0197876, 0.0239865, 0.0339434, 0.0579556, 0.0854430, 0.1129680, 0.1724427, 0.2319200", \
                        "0.0231425, 0.0260331, 0.0312646, 0.0402230, 0.0610291, 0.0862504, 0.1128973, 0.1723645, 0.2317980", \
                        "0.0280779, 0.0314472, 0.0375376, 0.0479717, 0.0667584, 0.0897943, 0.1147062, 0.1722331, 0.2318960", \
                        "0.0378804, 0.0422341, 0.0500859, 0.0633087, 0.0847496, 0.1042496, 0.1257294, 0.1775302, 0.2331454", \
                        "0.0464600, 0.0517359, 0.0610769, 0.0766744, 0.1017567, 0.1232465, 0.1422264, 0.1888150, 0.2402118", \
                        "0.0639558, 0.0708440, 0.0832392, 0.1036378, 0.1357574, 0.1628019, 0.1855454, 0.2276900, 0.2711849", \
                        "0.0795239, 0.0879527, 0.1028101, 0.1272222, 0.1654675, 0.1974029, 0.2238188, 0.2727062, 0.3138960", \
                        "0.1113203, 0.1227865, 0.1428270, 0.1753841, 0.2253111, 0.2660190, 0.3004602, 0.3620578, 0.4135345", \
                        "0.1398639, 0.1539919, 0.1785423, 0.2179401, 0.2783668, 0.3270207, 0.3675143, 0.4399053, 0.4998722");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0869951, 0.1035950, 0.1384829, 0.2120218, 0.3688645, 0.7069085, 1.4389442", \
                        "0.0901890, 0.1065251, 0.1413172, 0.2152178, 0.3728329, 0.7116067, 1.4440811", \
                        "0.1020012, 0.1180338, 0.1523427, 0.2258669, 0.3837590, 0.7233458, 1.4564625", \
                        "0.1302406, 0.1462006, 0.1801495, 0.2531031, 0.4103860, 0.7500366, 1.4842184", \
                        "0.1851333, 0.2048706, 0.2430629, 0.3171568, 0.4739857, 0.8129852, 1.5472834", \
                        "0.2813581, 0.3100845, 0.3626076, 0.4552461, 0.6220309, 0.9611712, 1.6950822", \
                        "0.3702151, 0.4076701, 0.4754246, 0.5905577, 0.7835876, 1.1331328, 1.8671355", \
                        "0.4505290, 0.4947015, 0.5747203, 0.7099724, 0.9302037, 1.3036210, 2.0394439");
                }
                cell_fall ("del_13_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0152723, 0.0175177, 0.0221087, 0.0268704, 0.0315161, 0.0414183, 0.0511968, 0.0722446, 0.0932002, 0.1385456, 0.1838244", \
                        "0.0203515, 0.0225049, 0.0270260, 0.0317746, 0.0364268, 0.0463373, 0.0561201, 0.0771819, 0.0981374, 0.1434875, 0.1887667", \
                        "0.0294322, 0.0325046, 0.0381362, 0.0432840, 0.0478949, 0.0577515, 0.0675255, 0.0885893, 0.1095468, 0.1549021, 0.2001829", \
                        "0.0359364, 0.0399604, 0.0473322, 0.0540722, 0.0599920, 0.0710487, 0.0808040, 0.1018177, 0.1227509, 0.1680772, 0.2133511", \
                        "0.0404666, 0.0452873, 0.0541249, 0.0622195, 0.0693086, 0.0825049, 0.0938051, 0.1151073, 0.1360292, 0.1813269, 0.2265588", \
                        "0.0469532, 0.0532999, 0.0650481, 0.0757306, 0.0850907, 0.1024649, 0.1172529, 0.1441969, 0.1668357, 0.2119688, 0.2571393", \
                        "0.0503112, 0.0579729, 0.0721192, 0.0850202, 0.0962965, 0.1172063, 0.1349740, 0.1671776, 0.1941633, 0.2428890, 0.2878943", \
                        "0.0517595, 0.0619296, 0.0807095, 0.0978903, 0.1128789, 0.1406835, 0.1641844, 0.2067192, 0.2421825, 0.3055421, 0.3580757", \
                        "0.0481211, 0.0604090, 0.0831614, 0.1039346, 0.1221044, 0.1556883, 0.1840796, 0.2353331, 0.2779324, 0.3538284, 0.4165128", \
                        "0.0400747, 0.0545763, 0.0813420, 0.1058102, 0.1271243, 0.1667004, 0.2000075, 0.2601807, 0.3100180, 0.3985621, 0.4715381", \
                        "0.0292703, 0.0457116, 0.0761907, 0.1039719, 0.1282141, 0.1730820, 0.2109949, 0.2791683, 0.3356422, 0.4357737, 0.5179588", \
                        "0.0163917, 0.0346884, 0.0685416, 0.0994906, 0.1264652, 0.1763010, 0.2182512, 0.2939538, 0.3564050, 0.4672056, 0.5580172", \
                        "0.0020229, 0.0220111, 0.0590239, 0.0927954, 0.1223072, 0.1767554, 0.2227504, 0.3051474, 0.3734604, 0.4942051, 0.5930930");
                }
                rise_transition ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0681253, 0.0885328, 0.1329305, 0.2289121, 0.4361806, 0.8861881, 1.8625301", \
                        "0.0682199, 0.0886344, 0.1329860, 0.2288055, 0.4360955, 0.8860442, 1.8625689", \
                        "0.0682362, 0.0886914, 0.1329367, 0.2288135, 0.4362699, 0.8862133, 1.8616830", \
                        "0.0703732, 0.0898829, 0.1332245, 0.2287605, 0.4361953, 0.8862043, 1.8625397", \
                        "0.0882659, 0.1061030, 0.1443315, 0.2330629, 0.4362855, 0.8857164, 1.8622757", \
                        "0.1292694, 0.1495490, 0.1901393, 0.2712721, 0.4532324, 0.8872074, 1.8618234", \
                        "0.1739345, 0.1965055, 0.2411386, 0.3270705, 0.4990505, 0.9044086, 1.8621792", \
                        "0.2123493, 0.2381170, 0.2876242, 0.3793886, 0.5559002, 0.9382015, 1.8677565");
                }
                fall_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0097686, 0.0123326, 0.0177776, 0.0294768, 0.0420732, 0.0547257, 0.1095968, 0.1691653, 0.2288418", \
                        "0.0101443, 0.0124862, 0.0177084, 0.0293964, 0.0420620, 0.0547214, 0.1095942, 0.1693189, 0.2286537", \
                        "0.0151704, 0.0174970, 0.0217690, 0.0314113, 0.0428669, 0.0549244, 0.1095971, 0.1692052, 0.2288193", \
                        "0.0202338, 0.0232151, 0.0286505, 0.0379332, 0.0477047, 0.0582795, 0.1097809, 0.1691986, 0.2288100", \
                        "0.0248103, 0.0283081, 0.0346559, 0.0455324, 0.0549972, 0.0643566, 0.1118207, 0.1692154, 0.2288111", \
                        "0.0342081, 0.0387555, 0.0469018, 0.0606349, 0.0725430, 0.0827595, 0.1234176, 0.1747170, 0.2303393", \
                        "0.0425714, 0.0480204, 0.0577987, 0.0739165, 0.0878360, 0.0995812, 0.1404351, 0.1862082, 0.2378150", \
                        "0.0597944, 0.0670797, 0.0799605, 0.1008986, 0.1187512, 0.1335351, 0.1839104, 0.2261034, 0.2695703", \
                        "0.0752322, 0.0841455, 0.0996540, 0.1248073, 0.1458735, 0.1635941, 0.2224460, 0.2713760, 0.3127380", \
                        "0.1069194, 0.1191490, 0.1401373, 0.1734702, 0.2008371, 0.2237984, 0.2989626, 0.3606229, 0.4128923", \
                        "0.1354404, 0.1505495, 0.1763307, 0.2169034, 0.2500685, 0.2770925, 0.3662577, 0.4385857, 0.4993844");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_10_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0556919, 0.0726553, 0.1080716, 0.1820658, 0.2609690, 0.3392308, 0.6774233, 1.4095365", \
                        "0.0580375, 0.0745742, 0.1098321, 0.1843307, 0.2637464, 0.3424846, 0.6814387, 1.4141858", \
                        "0.0688137, 0.0846994, 0.1192343, 0.1932544, 0.2727534, 0.3517198, 0.6917274, 1.4253819", \
                        "0.0983962, 0.1135263, 0.1466226, 0.2196533, 0.2986051, 0.3773365, 0.7174170, 1.4519361", \
                        "0.1279574, 0.1462639, 0.1807091, 0.2524661, 0.3309122, 0.4093355, 0.7489352, 1.4837100", \
                        "0.1530983, 0.1745306, 0.2135433, 0.2861354, 0.3641544, 0.4422749, 0.7812503, 1.5156947", \
                        "0.2022289, 0.2297074, 0.2792138, 0.3635768, 0.4423102, 0.5198884, 0.8574394, 1.5908857", \
                        "0.2448342, 0.2770377, 0.3352599, 0.4334040, 0.5196910, 0.5982652, 0.9346134, 1.6671921", \
                        "0.3315152, 0.3719118, 0.4454228, 0.5703671, 0.6784869, 0.7712417, 1.1154664, 1.8451530", \
                        "0.4098229, 0.4564587, 0.5415865, 0.6873797, 0.8144358, 0.9224790, 1.2973891, 2.0247992");
                }
                cell_fall ("del_14_13") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.2876858000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0017196000, 0.0023542700, 0.0030428000, 0.0037314000, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0124022, 0.0144767, 0.0166542, 0.0187797, 0.0210552, 0.0233173, 0.0278038, 0.0374760, 0.0471298, 0.0680032, 0.0888396, 0.1341801, 0.1794268", \
                        "0.0169479, 0.0193413, 0.0215372, 0.0236800, 0.0259898, 0.0282532, 0.0327833, 0.0425073, 0.0521539, 0.0730806, 0.0939257, 0.1392694, 0.1844447", \
                        "0.0229999, 0.0268427, 0.0303722, 0.0335056, 0.0365261, 0.0392815, 0.0442664, 0.0539685, 0.0636515, 0.0845714, 0.1054816, 0.1508100, 0.1960624", \
                        "0.0267692, 0.0319265, 0.0366164, 0.0407932, 0.0447950, 0.0484609, 0.0550246, 0.0668660, 0.0769572, 0.0978314, 0.1186435, 0.1638740, 0.2092582", \
                        "0.0289515, 0.0351711, 0.0408703, 0.0459422, 0.0508363, 0.0551846, 0.0630951, 0.0773957, 0.0893149, 0.1111352, 0.1318930, 0.1772213, 0.2224178", \
                        "0.0308014, 0.0391439, 0.0468386, 0.0535013, 0.0600185, 0.0659489, 0.0764030, 0.0953935, 0.1110894, 0.1393067, 0.1626063, 0.2077755, 0.2529663", \
                        "0.0302059, 0.0402871, 0.0496465, 0.0577519, 0.0656253, 0.0727723, 0.0855277, 0.1085363, 0.1274241, 0.1611038, 0.1889030, 0.2387767, 0.2836333", \
                        "0.0276872, 0.0396044, 0.0505722, 0.0602074, 0.0695081, 0.0778866, 0.0928857, 0.1197724, 0.1420261, 0.1814453, 0.2138767, 0.2715018, 0.3193682", \
                        "0.0238873, 0.0374357, 0.0498981, 0.0607868, 0.0713961, 0.0810205, 0.0979818, 0.1285344, 0.1536299, 0.1984379, 0.2349687, 0.2998618, 0.3528325", \
                        "0.0136227, 0.0301608, 0.0452902, 0.0586179, 0.0712982, 0.0829501, 0.1036176, 0.1405304, 0.1711609, 0.2250947, 0.2689881, 0.3466360, 0.4108602", \
                        "-0.0012365, 0.0183484, 0.0363264, 0.0519108, 0.0670980, 0.0807856, 0.1051429, 0.1485883, 0.1844871, 0.2480402, 0.2992747, 0.3903251, 0.4646565", \
                        "-0.0181481, 0.0041789, 0.0246000, 0.0424711, 0.0597479, 0.0752694, 0.1028606, 0.1523151, 0.1932472, 0.2648917, 0.3236994, 0.4260213, 0.5100273", \
                        "-0.0366540, -0.0118064, 0.0109071, 0.0308023, 0.0499589, 0.0673011, 0.0982496, 0.1530946, 0.1983472, 0.2781770, 0.3434888, 0.4566472, 0.5490572", \
                        "-0.0563258, -0.0291214, -0.0041321, 0.0175635, 0.0385280, 0.0576189, 0.0911955, 0.1514283, 0.2007850, 0.2877993, 0.3587182, 0.4828816, 0.5836857");
                }
                rise_transition ("del_11_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0669388, 0.0879597, 0.1328156, 0.2289115, 0.4362100, 0.8860150, 1.8619878", \
                        "0.0662307, 0.0875502, 0.1326791, 0.2288183, 0.4364305, 0.8859857, 1.8618074", \
                        "0.0645821, 0.0863729, 0.1322591, 0.2288136, 0.4364054, 0.8859338, 1.8625882", \
                        "0.0661063, 0.0862660, 0.1312032, 0.2286952, 0.4362351, 0.8862666, 1.8616965", \
                        "0.0702137, 0.0888780, 0.1315245, 0.2283660, 0.4364494, 0.8860209, 1.8611414", \
                        "0.0833818, 0.1002400, 0.1381144, 0.2287301, 0.4363709, 0.8861354, 1.8620338", \
                        "0.0933856, 0.1131804, 0.1493387, 0.2336509, 0.4357063, 0.8861789, 1.8619367", \
                        "0.1152766, 0.1376844, 0.1795963, 0.2570061, 0.4425135, 0.8863073, 1.8623559", \
                        "0.1355643, 0.1605063, 0.2063532, 0.2887666, 0.4596942, 0.8869492, 1.8621012", \
                        "0.1754242, 0.2061478, 0.2616358, 0.3569899, 0.5245433, 0.9109976, 1.8619369", \
                        "0.2091158, 0.2447201, 0.3088922, 0.4176998, 0.5988339, 0.9592415, 1.8686373");
                }
                fall_transition ("del_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0080969000, 0.0110852000, 0.0175696000, 0.0240539000, 0.0381244000, 0.0521950000");
                    values("0.0066450, 0.0091170, 0.0144847, 0.0261452, 0.0388159, 0.0514382, 0.0788756, 0.1063578, 0.1658307, 0.2254983", \
                        "0.0082303, 0.0101358, 0.0148401, 0.0261597, 0.0388004, 0.0514668, 0.0788574, 0.1064001, 0.1658755, 0.2256000", \
                        "0.0134646, 0.0159316, 0.0204250, 0.0291903, 0.0401569, 0.0519418, 0.0789191, 0.1063384, 0.1660308, 0.2254719", \
                        "0.0185390, 0.0216379, 0.0271998, 0.0367588, 0.0458230, 0.0560506, 0.0804392, 0.1066561, 0.1659184, 0.2255335", \
                        "0.0231140, 0.0267749, 0.0332733, 0.0442425, 0.0538745, 0.0627325, 0.0848820, 0.1092487, 0.1660361, 0.2254034", \
                        "0.0326812, 0.0373821, 0.0456728, 0.0594926, 0.0714613, 0.0816122, 0.1009239, 0.1215580, 0.1721912, 0.2274977", \
                        "0.0413127, 0.0470103, 0.0568384, 0.0729922, 0.0869765, 0.0987556, 0.1204411, 0.1392580, 0.1842881, 0.2352626", \
                        "0.0593087, 0.0668059, 0.0796625, 0.1004724, 0.1179603, 0.1330111, 0.1603014, 0.1832693, 0.2256798, 0.2678370", \
                        "0.0755850, 0.0846610, 0.1001112, 0.1248563, 0.1455984, 0.1630466, 0.1949525, 0.2220808, 0.2701312, 0.3117299", \
                        "0.1094895, 0.1217389, 0.1421461, 0.1747226, 0.2016445, 0.2239260, 0.2650578, 0.2988255, 0.3605918, 0.4120164", \
                        "0.1405923, 0.1553867, 0.1804250, 0.2195616, 0.2516566, 0.2785469, 0.3265994, 0.3666088, 0.4386456, 0.4992350");
                }
            }
        }
    }
}
