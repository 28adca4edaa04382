/* Written by dodrift 0.1.0 (dodrift characterise) from its own ngspice runs of the kit's netlists at the ten_year_harsh corner. Generated file; edit the generator, not this file. */
library ("dodrift_sky130_fd_sc_hd__o211ai_2__ten_year_harsh") {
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
    lu_table_template ("del_8_8") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("del_10_9") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("del_10_10") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
    cell ("sky130_fd_sc_hd__o211ai_2") {
        area : 12.5120000;
        cell_footprint : "sky130_fd_sc_hd__o211ai";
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
        pin ("A1") {
            direction : input;
            capacitance : 0.0038328;
            rise_capacitance : 0.0038485;
            fall_capacitance : 0.0038172;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.0038966;
            rise_capacitance : 0.0039268;
            fall_capacitance : 0.0038665;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.0039078;
            rise_capacitance : 0.0039337;
            fall_capacitance : 0.0038819;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("C1") {
            direction : input;
            capacitance : 0.0040023;
            rise_capacitance : 0.0040028;
            fall_capacitance : 0.0040017;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000;
        }
        pin ("Y") {
            direction : output;
            function : "(!A1&!A2) | (!B1) | (!C1)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            max_transition : 1.5000000;
            max_capacitance : 0.1095446;
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_8_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.1026709, 0.1107246, 0.1306618, 0.1798899, 0.3022716, 0.6098457, 1.3878362", \
                        "0.1083345, 0.1164380, 0.1365009, 0.1859117, 0.3084643, 0.6161469, 1.3941722", \
                        "0.1226662, 0.1308088, 0.1509595, 0.2005777, 0.3234387, 0.6313703, 1.4095310", \
                        "0.1548574, 0.1629557, 0.1830622, 0.2326730, 0.3557388, 0.6640129, 1.4424230", \
                        "0.2270883, 0.2356943, 0.2561753, 0.3053574, 0.4283692, 0.7368936, 1.5156521", \
                        "0.3665004, 0.3780700, 0.4052680, 0.4658500, 0.5955621, 0.9038679, 1.6832346", \
                        "0.4985674, 0.5137443, 0.5490238, 0.6250314, 0.7789835, 1.1022702, 1.8765556", \
                        "0.6193533, 0.6375196, 0.6795036, 0.7690697, 0.9457859, 1.2894786, 2.0694466");
                }
                cell_fall ("del_10_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.1336770000");
                    values("0.0388101, 0.0421384, 0.0502370, 0.0699029, 0.0942663, 0.1183982, 0.1793041, 0.2400170, 0.5475294", \
                        "0.0429565, 0.0463056, 0.0544396, 0.0741446, 0.0985297, 0.1226688, 0.1835873, 0.2443039, 0.5518322", \
                        "0.0509947, 0.0543603, 0.0625368, 0.0823281, 0.1067755, 0.1309403, 0.1919044, 0.2526346, 0.5601855", \
                        "0.0642611, 0.0681648, 0.0773729, 0.0985113, 0.1232750, 0.1475347, 0.2085939, 0.2693562, 0.5769803", \
                        "0.0825631, 0.0878628, 0.0999394, 0.1259853, 0.1549215, 0.1817657, 0.2451698, 0.3062228, 0.6141230", \
                        "0.0921441, 0.0990991, 0.1148109, 0.1475632, 0.1818134, 0.2124355, 0.2823965, 0.3470815, 0.6565281", \
                        "0.0952244, 0.1036796, 0.1227424, 0.1621140, 0.2022612, 0.2370413, 0.3135902, 0.3828242, 0.6985141", \
                        "0.0927803, 0.1028745, 0.1255702, 0.1721775, 0.2190972, 0.2591038, 0.3439666, 0.4185223, 0.7465671", \
                        "0.0868223, 0.0984185, 0.1244940, 0.1778159, 0.2310861, 0.2762344, 0.3700469, 0.4502805, 0.7929020", \
                        "0.0681421, 0.0824844, 0.1146586, 0.1801598, 0.2450661, 0.2997894, 0.4112796, 0.5036367, 0.8756700");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0742778, 0.0845329, 0.1103088, 0.1750921, 0.3383656, 0.7512863, 1.7981741", \
                        "0.0742536, 0.0845256, 0.1103117, 0.1750875, 0.3383777, 0.7513553, 1.7983488", \
                        "0.0742665, 0.0845243, 0.1103016, 0.1751153, 0.3383987, 0.7514358, 1.7979551", \
                        "0.0739933, 0.0842456, 0.1101914, 0.1751085, 0.3383937, 0.7514093, 1.7981024", \
                        "0.0835865, 0.0925996, 0.1160872, 0.1771658, 0.3380311, 0.7514280, 1.7981155", \
                        "0.1194694, 0.1295220, 0.1537475, 0.2097849, 0.3526754, 0.7510639, 1.7980261", \
                        "0.1995512, 0.2123664, 0.2423826, 0.3083159, 0.4501109, 0.7968269, 1.7973841");
                }
                fall_transition ("del_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0233620, 0.0273045, 0.0373015, 0.0626361, 0.1268529, 0.2899536, 0.7033407", \
                        "0.0233421, 0.0272947, 0.0372937, 0.0626361, 0.1268457, 0.2899418, 0.7031502", \
                        "0.0237861, 0.0276388, 0.0374178, 0.0626379, 0.1268494, 0.2899592, 0.7031884", \
                        "0.0284072, 0.0322038, 0.0417194, 0.0653882, 0.1275953, 0.2899959, 0.7035862", \
                        "0.0416419, 0.0456986, 0.0556256, 0.0796760, 0.1383443, 0.2930456, 0.7039075", \
                        "0.0722003, 0.0775505, 0.0900582, 0.1175246, 0.1777901, 0.3226251, 0.7113131", \
                        "0.1340961, 0.1421427, 0.1604023, 0.1983176, 0.2717966, 0.4220352, 0.7822367");
                }
                ocv_sigma_cell_rise ("del_8_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0015661, 0.0016578, 0.0019068, 0.0025770, 0.0043519, 0.0089080, 0.0204710", \
                        "0.0015739, 0.0016657, 0.0019112, 0.0025860, 0.0043601, 0.0089170, 0.0204936", \
                        "0.0016241, 0.0017198, 0.0019699, 0.0026438, 0.0044222, 0.0089750, 0.0205584", \
                        "0.0018441, 0.0019321, 0.0021701, 0.0028348, 0.0045949, 0.0091456, 0.0207153", \
                        "0.0026679, 0.0027019, 0.0027779, 0.0033856, 0.0050526, 0.0095105, 0.0210430", \
                        "0.0055390, 0.0055309, 0.0055592, 0.0056802, 0.0064950, 0.0106079, 0.0218764", \
                        "0.0089755, 0.0089627, 0.0089528, 0.0090131, 0.0093674, 0.0122054, 0.0230344", \
                        "0.0123242, 0.0123359, 0.0123267, 0.0123866, 0.0126133, 0.0141733, 0.0243868");
                }
                ocv_sigma_cell_fall ("del_10_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.1336770000");
                    values("0.0008432, 0.0009165, 0.0011024, 0.0015749, 0.0021776, 0.0027805, 0.0043163, 0.0058521, 0.0136549", \
                        "0.0009782, 0.0010474, 0.0012227, 0.0016778, 0.0022674, 0.0028642, 0.0043899, 0.0059213, 0.0137173", \
                        "0.0014279, 0.0014766, 0.0016246, 0.0020242, 0.0025663, 0.0031311, 0.0046128, 0.0061215, 0.0138752", \
                        "0.0028973, 0.0029182, 0.0029782, 0.0031587, 0.0034901, 0.0039541, 0.0052701, 0.0066783, 0.0142547", \
                        "0.0063877, 0.0063973, 0.0064282, 0.0065234, 0.0066760, 0.0068723, 0.0074979, 0.0085942, 0.0154454", \
                        "0.0104140, 0.0104218, 0.0104503, 0.0105256, 0.0106367, 0.0107708, 0.0112088, 0.0117629, 0.0173871", \
                        "0.0144004, 0.0144186, 0.0144511, 0.0145333, 0.0146380, 0.0147493, 0.0151017, 0.0155368, 0.0198028", \
                        "0.0189642, 0.0189798, 0.0190276, 0.0191308, 0.0192470, 0.0193529, 0.0196458, 0.0200226, 0.0230369", \
                        "0.0234875, 0.0235080, 0.0235678, 0.0237002, 0.0238335, 0.0239565, 0.0242553, 0.0245826, 0.0270880", \
                        "0.0323667, 0.0324214, 0.0325322, 0.0327419, 0.0329420, 0.0331069, 0.0334418, 0.0337517, 0.0357619");
                }
                ocv_sigma_rise_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0013234, 0.0014206, 0.0017092, 0.0025266, 0.0047106, 0.0103949, 0.0251497", \
                        "0.0013201, 0.0014288, 0.0017022, 0.0025288, 0.0047170, 0.0104362, 0.0248969", \
                        "0.0013264, 0.0014175, 0.0017100, 0.0025311, 0.0047480, 0.0104688, 0.0252050", \
                        "0.0013326, 0.0014219, 0.0017162, 0.0025186, 0.0047193, 0.0104096, 0.0249677", \
                        "0.0011064, 0.0012123, 0.0014712, 0.0023693, 0.0047401, 0.0105245, 0.0252380", \
                        "0.0012954, 0.0012707, 0.0013086, 0.0016925, 0.0041276, 0.0104327, 0.0250596", \
                        "0.0018196, 0.0017243, 0.0015438, 0.0012617, 0.0027999, 0.0088376, 0.0251405");
                }
                ocv_sigma_fall_transition ("del_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0004046, 0.0004872, 0.0007128, 0.0012777, 0.0027701, 0.0065010, 0.0153897", \
                        "0.0003958, 0.0004823, 0.0007039, 0.0012772, 0.0027469, 0.0064336, 0.0156145", \
                        "0.0003431, 0.0004322, 0.0006606, 0.0012569, 0.0027363, 0.0064311, 0.0160163", \
                        "0.0002520, 0.0003084, 0.0004966, 0.0011025, 0.0026315, 0.0065120, 0.0155604", \
                        "0.0004535, 0.0003838, 0.0003185, 0.0006708, 0.0022078, 0.0062252, 0.0155994", \
                        "0.0009081, 0.0008437, 0.0006809, 0.0004031, 0.0013508, 0.0049008, 0.0150024", \
                        "0.0016477, 0.0014777, 0.0012915, 0.0011422, 0.0008989, 0.0028638, 0.0122790");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_10_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0352916, 0.0391139, 0.0485127, 0.0715902, 0.1003743, 0.1290069, 0.2014055, 0.2736771, 0.4569627, 0.6401894", \
                        "0.0409494, 0.0448304, 0.0543833, 0.0777493, 0.1067223, 0.1354720, 0.2080096, 0.2803446, 0.4637042, 0.6469529", \
                        "0.0555880, 0.0594272, 0.0689353, 0.0924159, 0.1215727, 0.1504783, 0.2232358, 0.2956932, 0.4791899, 0.6625116", \
                        "0.0899097, 0.0944542, 0.1045408, 0.1276771, 0.1567708, 0.1857084, 0.2586569, 0.3312664, 0.5149810, 0.6984187", \
                        "0.1231012, 0.1291524, 0.1425232, 0.1692683, 0.2001939, 0.2269846, 0.2998517, 0.3724973, 0.5562938, 0.7398543", \
                        "0.1522300, 0.1596116, 0.1758852, 0.2082177, 0.2410681, 0.2686675, 0.3413517, 0.4139263, 0.5977336, 0.7813589", \
                        "0.2108484, 0.2208833, 0.2429604, 0.2865874, 0.3290358, 0.3636419, 0.4377412, 0.5100388, 0.6938503, 0.8772192", \
                        "0.2625116, 0.2748151, 0.3019016, 0.3553720, 0.4066664, 0.4491779, 0.5341609, 0.6066238, 0.7902160, 0.9733011", \
                        "0.3675854, 0.3842337, 0.4210146, 0.4938411, 0.5620703, 0.6211499, 0.7351341, 0.8251899, 1.0252350, 1.1957410", \
                        "0.4617312, 0.4819056, 0.5267045, 0.6159029, 0.7007602, 0.7721356, 0.9114717, 1.0209696, 1.2421221, 1.4189786");
                }
                cell_fall ("del_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0349664, 0.0383798, 0.0466228, 0.0664467, 0.0908928, 0.1150529, 0.1760051, 0.2367284, 0.3905700, 0.5442677", \
                        "0.0389553, 0.0423950, 0.0506959, 0.0706278, 0.0951482, 0.1193431, 0.1803490, 0.2410869, 0.3949603, 0.5486627", \
                        "0.0477809, 0.0512083, 0.0594857, 0.0795127, 0.1041469, 0.1284074, 0.1895159, 0.2502935, 0.4042400, 0.5579575", \
                        "0.0628635, 0.0672392, 0.0773063, 0.0995694, 0.1245979, 0.1490623, 0.2103860, 0.2712696, 0.4253414, 0.5791002", \
                        "0.0743991, 0.0798889, 0.0922892, 0.1184149, 0.1466409, 0.1724288, 0.2341627, 0.2952445, 0.4495216, 0.6033807", \
                        "0.0820483, 0.0885831, 0.1032937, 0.1337644, 0.1653979, 0.1935754, 0.2577334, 0.3191354, 0.4736388, 0.6276251", \
                        "0.0909918, 0.0996244, 0.1189914, 0.1587183, 0.1988517, 0.2332332, 0.3071829, 0.3729456, 0.5288252, 0.6831987", \
                        "0.0934784, 0.1038921, 0.1272541, 0.1750141, 0.2229216, 0.2635850, 0.3484254, 0.4209698, 0.5832116, 0.7381883", \
                        "0.0904542, 0.1027655, 0.1303454, 0.1865958, 0.2426205, 0.2900202, 0.3874307, 0.4686991, 0.6435629, 0.8013626", \
                        "0.0842748, 0.0982759, 0.1296587, 0.1935275, 0.2568875, 0.3104635, 0.4197960, 0.5099485, 0.6982311, 0.8633398", \
                        "0.0635027, 0.0805942, 0.1188955, 0.1966425, 0.2732789, 0.3382092, 0.4691689, 0.5764045, 0.7933730, 0.9757906");
                }
                rise_transition ("del_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0317912, 0.0371150, 0.0505637, 0.0841927, 0.1669599, 0.2695666, 0.3714603, 0.6298926, 0.8878428", \
                        "0.0317877, 0.0371148, 0.0505680, 0.0841884, 0.1669532, 0.2695834, 0.3714533, 0.6297547, 0.8877111", \
                        "0.0321005, 0.0371911, 0.0505237, 0.0841979, 0.1669428, 0.2695632, 0.3714685, 0.6294479, 0.8878063", \
                        "0.0357990, 0.0402653, 0.0522609, 0.0836957, 0.1667766, 0.2695331, 0.3714076, 0.6297204, 0.8879882", \
                        "0.0417967, 0.0456617, 0.0561719, 0.0858025, 0.1669105, 0.2696090, 0.3714447, 0.6297369, 0.8877730", \
                        "0.0580130, 0.0617329, 0.0704383, 0.0949676, 0.1685148, 0.2694605, 0.3715137, 0.6297818, 0.8879759", \
                        "0.0734051, 0.0775221, 0.0870088, 0.1088937, 0.1749149, 0.2704434, 0.3713028, 0.6288490, 0.8877981", \
                        "0.1058882, 0.1107757, 0.1222116, 0.1466649, 0.2012818, 0.2841202, 0.3766350, 0.6254903, 0.8878546", \
                        "0.1347433, 0.1404515, 0.1537000, 0.1820143, 0.2371539, 0.3087180, 0.3922426, 0.6296734, 0.8873681", \
                        "0.1917345, 0.1995079, 0.2172423, 0.2537479, 0.3215687, 0.3883834, 0.4558172, 0.6649817, 0.8983641", \
                        "0.2403427, 0.2499582, 0.2718523, 0.3164200, 0.3978523, 0.4741226, 0.5398605, 0.7298752, 0.9339878");
                }
                fall_transition ("del_8_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0233535, 0.0273079, 0.0373081, 0.0626310, 0.0947602, 0.1268542, 0.2899831, 0.7033421", \
                        "0.0233358, 0.0272916, 0.0372956, 0.0626198, 0.0947453, 0.1268564, 0.2900334, 0.7031028", \
                        "0.0243963, 0.0281083, 0.0376738, 0.0626235, 0.0948918, 0.1269256, 0.2899680, 0.7031980", \
                        "0.0316501, 0.0355053, 0.0448939, 0.0670213, 0.0968522, 0.1278268, 0.2899338, 0.7033877", \
                        "0.0485898, 0.0533083, 0.0643539, 0.0886902, 0.1167201, 0.1435764, 0.2934505, 0.7035071", \
                        "0.0822632, 0.0892276, 0.1046572, 0.1363763, 0.1697938, 0.1995674, 0.3353183, 0.7112295", \
                        "0.1185315, 0.1272211, 0.1465095, 0.1852582, 0.2257165, 0.2591735, 0.4044612, 0.7493350", \
                        "0.1520292, 0.1619960, 0.1845330, 0.2299262, 0.2754815, 0.3140559, 0.4714173, 0.8089054");
                }
                ocv_sigma_cell_rise ("del_10_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0005969, 0.0006620, 0.0008268, 0.0012468, 0.0017768, 0.0023066, 0.0036511, 0.0049897, 0.0084058, 0.0118155", \
                        "0.0006155, 0.0006808, 0.0008493, 0.0012728, 0.0018084, 0.0023394, 0.0036873, 0.0050309, 0.0084419, 0.0118541", \
                        "0.0006764, 0.0007438, 0.0009132, 0.0013405, 0.0018796, 0.0024142, 0.0037654, 0.0051156, 0.0085220, 0.0119441", \
                        "0.0010646, 0.0010706, 0.0010846, 0.0015149, 0.0020583, 0.0025947, 0.0039543, 0.0053035, 0.0087198, 0.0121371", \
                        "0.0016758, 0.0016829, 0.0017051, 0.0017547, 0.0022691, 0.0028090, 0.0041678, 0.0055193, 0.0089443, 0.0123578", \
                        "0.0022891, 0.0022985, 0.0023180, 0.0023784, 0.0024930, 0.0030269, 0.0043872, 0.0057432, 0.0091691, 0.0125841", \
                        "0.0036929, 0.0037010, 0.0037273, 0.0037911, 0.0038722, 0.0039547, 0.0048924, 0.0062529, 0.0096974, 0.0131005", \
                        "0.0050754, 0.0050941, 0.0051297, 0.0052072, 0.0052872, 0.0053592, 0.0055829, 0.0067492, 0.0102064, 0.0136304", \
                        "0.0082771, 0.0082822, 0.0083303, 0.0084366, 0.0085403, 0.0086268, 0.0088342, 0.0090457, 0.0113941, 0.0148353", \
                        "0.0115105, 0.0115024, 0.0115256, 0.0116395, 0.0117701, 0.0118735, 0.0120931, 0.0123015, 0.0128426, 0.0160344");
                }
                ocv_sigma_cell_fall ("del_11_10") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0008249, 0.0009034, 0.0010970, 0.0015803, 0.0021892, 0.0027957, 0.0043355, 0.0058741, 0.0097732, 0.0136399", \
                        "0.0009380, 0.0010136, 0.0012018, 0.0016763, 0.0022784, 0.0028817, 0.0044162, 0.0059514, 0.0098472, 0.0137187", \
                        "0.0013190, 0.0013574, 0.0015192, 0.0019492, 0.0025145, 0.0030928, 0.0045966, 0.0061118, 0.0099872, 0.0138505", \
                        "0.0028449, 0.0028580, 0.0028967, 0.0030345, 0.0033374, 0.0038294, 0.0051866, 0.0066229, 0.0104014, 0.0142192", \
                        "0.0045962, 0.0046061, 0.0046286, 0.0047088, 0.0048595, 0.0050070, 0.0061248, 0.0074344, 0.0110257, 0.0147608", \
                        "0.0063397, 0.0063503, 0.0063729, 0.0064381, 0.0065456, 0.0066881, 0.0072479, 0.0084306, 0.0118087, 0.0154050", \
                        "0.0103169, 0.0103291, 0.0103656, 0.0104440, 0.0105372, 0.0106343, 0.0109453, 0.0113860, 0.0140313, 0.0172845", \
                        "0.0142287, 0.0142530, 0.0143103, 0.0144188, 0.0145263, 0.0146244, 0.0148754, 0.0151964, 0.0166085, 0.0195518", \
                        "0.0186552, 0.0187017, 0.0187905, 0.0189536, 0.0190976, 0.0192177, 0.0194785, 0.0197365, 0.0206884, 0.0225764", \
                        "0.0229918, 0.0230642, 0.0232078, 0.0234455, 0.0236293, 0.0237740, 0.0240719, 0.0243224, 0.0251045, 0.0261841", \
                        "0.0314031, 0.0315454, 0.0318145, 0.0322547, 0.0325773, 0.0328084, 0.0332113, 0.0334950, 0.0341674, 0.0349829");
                }
                ocv_sigma_rise_transition ("del_11_9") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878035000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0207505000, 0.0367090000, 0.0526674000, 0.0931722000, 0.1336770000");
                    values("0.0006929, 0.0008039, 0.0010396, 0.0016397, 0.0030495, 0.0048324, 0.0066686, 0.0112821, 0.0158046", \
                        "0.0007030, 0.0007983, 0.0010306, 0.0016399, 0.0030474, 0.0048331, 0.0066240, 0.0112410, 0.0159906", \
                        "0.0006343, 0.0007692, 0.0010331, 0.0016406, 0.0030603, 0.0048344, 0.0066452, 0.0112510, 0.0158903", \
                        "0.0004932, 0.0006152, 0.0008742, 0.0016378, 0.0030509, 0.0048231, 0.0066453, 0.0112544, 0.0159729", \
                        "0.0004063, 0.0004926, 0.0007697, 0.0014580, 0.0030481, 0.0048202, 0.0066481, 0.0113127, 0.0159588", \
                        "0.0005635, 0.0005151, 0.0004797, 0.0010259, 0.0027548, 0.0048299, 0.0066633, 0.0113107, 0.0158879", \
                        "0.0007261, 0.0006646, 0.0005755, 0.0006908, 0.0024218, 0.0045635, 0.0066430, 0.0112580, 0.0159732", \
                        "0.0011358, 0.0010493, 0.0008758, 0.0006450, 0.0014976, 0.0038095, 0.0060006, 0.0113355, 0.0159372", \
                        "0.0013795, 0.0012710, 0.0010788, 0.0007584, 0.0007201, 0.0028099, 0.0051014, 0.0108230, 0.0159516", \
                        "0.0027867, 0.0024633, 0.0019073, 0.0015064, 0.0008417, 0.0012195, 0.0026759, 0.0088687, 0.0146430", \
                        "0.0045513, 0.0040405, 0.0033351, 0.0023372, 0.0011860, 0.0008770, 0.0013735, 0.0062082, 0.0126878");
                }
                ocv_sigma_fall_transition ("del_8_8") {
                    sigma_type : "early_and_late";
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012690700, 0.0032210600, 0.0081754800, 0.0144630000, 0.0207505000, 0.0526674000, 0.1336770000");
                    values("0.0004063, 0.0004885, 0.0007124, 0.0012776, 0.0020082, 0.0027812, 0.0064343, 0.0152919", \
                        "0.0004055, 0.0004852, 0.0007106, 0.0012820, 0.0020031, 0.0027800, 0.0064142, 0.0153936", \
                        "0.0002978, 0.0003809, 0.0006034, 0.0012703, 0.0020057, 0.0027176, 0.0065082, 0.0157641", \
                        "0.0002543, 0.0002703, 0.0003908, 0.0009726, 0.0017732, 0.0026043, 0.0064375, 0.0153267", \
                        "0.0004349, 0.0003965, 0.0003628, 0.0005659, 0.0010641, 0.0017420, 0.0059691, 0.0156769", \
                        "0.0007707, 0.0007291, 0.0006126, 0.0005080, 0.0007480, 0.0010582, 0.0037656, 0.0146545", \
                        "0.0011923, 0.0011187, 0.0010208, 0.0008749, 0.0009666, 0.0008416, 0.0027636, 0.0120909", \
                        "0.0015627, 0.0015913, 0.0014345, 0.0011467, 0.0011739, 0.0012994, 0.0021324, 0.0098093");
                }
            }
        }
    }
}
