/* ovgate tt_025C_1v80: characterized by ovgate.char.liberty on Magic RC extractions
   (ngspice, kit models sky130A tt). Delay and slew thresholds as the kit's
   sky130_fd_sc_hd Liberty. Internal energy per transition = supply energy - C*V^2/2. */
library ("ovgate__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0000000000;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }
    lu_table_template ("del_1_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("ovgate__buf_16") {
        leakage_power () {
            value : 4.898;
            when : "!A";
        }
        leakage_power () {
            value : 1.256;
            when : "A";
        }
        area : 37.54;
        cell_footprint : "ovgate__buf";
        cell_leakage_power : 3.077;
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
            capacitance : 0.007226;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.007258;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.007194;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.06999, 0.02204, -0.1705, -0.8872, -3.173", \
                        "0.06799, 0.02047, -0.1717, -0.8878, -3.173", \
                        "0.07373, 0.02418, -0.1702, -0.887, -3.172", \
                        "0.09739, 0.0461, -0.1534, -0.8741, -3.161", \
                        "0.121, 0.0647, -0.1387, -0.8547, -3.138");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.08438, 0.1353, 0.3344, 1.053, 3.337", \
                        "0.08397, 0.1345, 0.3336, 1.053, 3.337", \
                        "0.09333, 0.1419, 0.3378, 1.055, 3.34", \
                        "0.08886, 0.1384, 0.336, 1.056, 3.341", \
                        "0.1348, 0.1817, 0.3726, 1.085, 3.364");
                }
            }
            max_capacitance : 2.016;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.09417, 0.1129, 0.162, 0.3044, 0.7403", \
                        "0.1045, 0.1235, 0.1726, 0.315, 0.7509", \
                        "0.1465, 0.1649, 0.2141, 0.3567, 0.7926", \
                        "0.2494, 0.2609, 0.3315, 0.4727, 0.908", \
                        "0.3617, 0.3817, 0.4943, 0.6574, 1.092");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.0746, 0.09599, 0.161, 0.3781, 1.068", \
                        "0.08289, 0.1042, 0.1687, 0.387, 1.075", \
                        "0.1159, 0.1368, 0.2014, 0.4184, 1.107", \
                        "0.1236, 0.1584, 0.2388, 0.4542, 1.143", \
                        "0.1351, 0.1686, 0.2589, 0.4803, 1.166");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.02997, 0.04436, 0.09348, 0.2837, 0.9064", \
                        "0.03029, 0.04457, 0.0934, 0.2835, 0.9051", \
                        "0.03106, 0.04494, 0.09442, 0.2838, 0.9077", \
                        "0.0774, 0.09584, 0.1387, 0.2898, 0.9064", \
                        "0.132, 0.1658, 0.2156, 0.3183, 0.9101");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.0299, 0.0516, 0.1368, 0.4669, 1.518", \
                        "0.0303, 0.05325, 0.1378, 0.466, 1.518", \
                        "0.04425, 0.05938, 0.1381, 0.4672, 1.519", \
                        "0.09329, 0.1213, 0.16, 0.4655, 1.52", \
                        "0.1053, 0.1416, 0.1862, 0.4769, 1.517");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__buf_4") {
        leakage_power () {
            value : 1.224;
            when : "!A";
        }
        leakage_power () {
            value : 0.3884;
            when : "A";
        }
        area : 20.02;
        cell_footprint : "ovgate__buf";
        cell_leakage_power : 0.8062;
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
            capacitance : 0.002444;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002455;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002432;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.01907, 0.007155, -0.04103, -0.2202, -0.7916", \
                        "0.01835, 0.006765, -0.04135, -0.2204, -0.7918", \
                        "0.0197, 0.007482, -0.04109, -0.2203, -0.7917", \
                        "0.02634, 0.01339, -0.03679, -0.2172, -0.7891", \
                        "0.03004, 0.01674, -0.03351, -0.2125, -0.7834");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.0215, 0.03415, 0.08399, 0.2639, 0.8347", \
                        "0.02127, 0.03389, 0.08372, 0.2638, 0.8347", \
                        "0.02266, 0.03495, 0.08421, 0.2639, 0.835", \
                        "0.02195, 0.03435, 0.0838, 0.264, 0.8351", \
                        "0.03026, 0.04218, 0.09087, 0.2703, 0.8407");
                }
            }
            max_capacitance : 0.504;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.09116, 0.1081, 0.154, 0.2865, 0.6945", \
                        "0.1017, 0.1189, 0.1648, 0.2973, 0.7054", \
                        "0.1419, 0.1597, 0.2063, 0.339, 0.7469", \
                        "0.2476, 0.2564, 0.3235, 0.4565, 0.8633", \
                        "0.3589, 0.3725, 0.4815, 0.6384, 1.046");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.0746, 0.09396, 0.154, 0.3605, 1.015", \
                        "0.08319, 0.1025, 0.1625, 0.3694, 1.024", \
                        "0.117, 0.1365, 0.1968, 0.4025, 1.057", \
                        "0.1245, 0.1613, 0.2385, 0.4423, 1.096", \
                        "0.1426, 0.195, 0.2787, 0.4894, 1.142");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.02928, 0.0396, 0.08314, 0.2509, 0.8021", \
                        "0.02883, 0.04029, 0.08298, 0.2505, 0.8035", \
                        "0.03115, 0.04115, 0.08387, 0.2511, 0.8032", \
                        "0.07657, 0.0866, 0.1357, 0.2575, 0.8049", \
                        "0.1289, 0.1452, 0.2147, 0.2881, 0.8107");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.02751, 0.04806, 0.1293, 0.4432, 1.452", \
                        "0.02832, 0.0492, 0.1294, 0.4457, 1.453", \
                        "0.04341, 0.05566, 0.13, 0.4439, 1.45", \
                        "0.09432, 0.1215, 0.1527, 0.4448, 1.451", \
                        "0.1151, 0.1447, 0.1706, 0.4561, 1.45");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__clkbuf_16") {
        leakage_power () {
            value : 4.893;
            when : "!A";
        }
        leakage_power () {
            value : 1.235;
            when : "A";
        }
        area : 37.54;
        cell_footprint : "ovgate__clkbuf";
        cell_leakage_power : 3.064;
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
            capacitance : 0.006088;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.006125;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.006051;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.05252, 0.0135, -0.1475, -0.75, -2.673", \
                        "0.0515, 0.01245, -0.1482, -0.7502, -2.673", \
                        "0.05277, 0.01299, -0.1486, -0.7505, -2.673", \
                        "0.0829, 0.03759, -0.1331, -0.7407, -2.665", \
                        "0.08387, 0.04211, -0.1233, -0.7267, -2.648");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.07484, 0.1157, 0.2829, 0.8876, 2.806", \
                        "0.0739, 0.1156, 0.2822, 0.8873, 2.806", \
                        "0.07518, 0.1167, 0.2827, 0.8873, 2.807", \
                        "0.08336, 0.1219, 0.2858, 0.8898, 2.808", \
                        "0.1188, 0.1548, 0.3111, 0.9094, 2.826");
                }
            }
            max_capacitance : 1.696;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.09539, 0.1183, 0.186, 0.4092, 1.113", \
                        "0.1059, 0.129, 0.1968, 0.4201, 1.123", \
                        "0.1462, 0.1696, 0.2376, 0.461, 1.165", \
                        "0.246, 0.2615, 0.3431, 0.5615, 1.264", \
                        "0.3594, 0.376, 0.4898, 0.7148, 1.418");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.09354, 0.1152, 0.1752, 0.3604, 0.9396", \
                        "0.1014, 0.1234, 0.1832, 0.3686, 0.9471", \
                        "0.1349, 0.1571, 0.2174, 0.4025, 0.9819", \
                        "0.1771, 0.2039, 0.2769, 0.4628, 1.042", \
                        "0.2397, 0.2795, 0.3564, 0.5505, 1.129");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.03317, 0.05157, 0.1309, 0.4385, 1.436", \
                        "0.0331, 0.05202, 0.1305, 0.4396, 1.435", \
                        "0.03427, 0.05238, 0.1314, 0.4391, 1.437", \
                        "0.08454, 0.1076, 0.1632, 0.4408, 1.434", \
                        "0.1324, 0.1543, 0.2298, 0.4547, 1.433");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.03478, 0.0528, 0.1231, 0.396, 1.278", \
                        "0.03253, 0.05434, 0.1231, 0.3948, 1.281", \
                        "0.04201, 0.05452, 0.1243, 0.3954, 1.276", \
                        "0.117, 0.1136, 0.1451, 0.3973, 1.281", \
                        "0.09034, 0.1204, 0.1641, 0.4146, 1.278");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__decap_8") {
        area : 20.02;
        cell_footprint : "ovgate__decap";
        cell_leakage_power : -3.726e-06;
        dont_use : true;
        is_physical_only : true;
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
    }

    cell ("ovgate__fill_1") {
        area : 2.502;
        cell_footprint : "ovgate__fill";
        cell_leakage_power : 0;
        dont_use : true;
        is_physical_only : true;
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
    }

    cell ("ovgate__fill_2") {
        area : 5.005;
        cell_footprint : "ovgate__fill";
        cell_leakage_power : 0;
        dont_use : true;
        is_physical_only : true;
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
    }

    cell ("ovgate__fill_4") {
        area : 10.01;
        cell_footprint : "ovgate__fill";
        cell_leakage_power : 0;
        dont_use : true;
        is_physical_only : true;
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
    }

    cell ("ovgate__inv_16") {
        leakage_power () {
            value : 0.0334;
            when : "!A";
        }
        leakage_power () {
            value : 4.89;
            when : "A";
        }
        area : 27.53;
        cell_footprint : "ovgate__inv";
        cell_leakage_power : 2.462;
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
            capacitance : 0.02942;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.02954;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.02931;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("-0.03583, -0.08229, -0.2766, -0.9944, -3.28", \
                        "-0.03544, -0.08299, -0.2769, -0.9945, -3.28", \
                        "-0.02704, -0.07889, -0.2761, -0.9939, -3.28", \
                        "-0.001098, -0.06422, -0.2716, -0.9918, -3.278", \
                        "0.1352, 0.06019, -0.1917, -0.9597, -3.264");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.09561, 0.1482, 0.347, 1.066, 3.349", \
                        "0.0952, 0.1457, 0.345, 1.065, 3.349", \
                        "0.1046, 0.1524, 0.3463, 1.065, 3.348", \
                        "0.1579, 0.198, 0.3767, 1.079, 3.356", \
                        "0.2817, 0.3079, 0.4626, 1.134, 3.38");
                }
            }
            max_capacitance : 2.016;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.02472, 0.03531, 0.07341, 0.2104, 0.6458", \
                        "0.02939, 0.04177, 0.08009, 0.2171, 0.6524", \
                        "0.03664, 0.05412, 0.1128, 0.2509, 0.6862", \
                        "-0.00623, 0.0577, 0.1524, 0.3591, 0.7981", \
                        "-0.05197, 0.008655, 0.1695, 0.5091, 1.119");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.03142, 0.04793, 0.1082, 0.3248, 1.013", \
                        "0.03987, 0.05663, 0.1169, 0.3338, 1.022", \
                        "0.0622, 0.0935, 0.1589, 0.3746, 1.063", \
                        "0.115, 0.1538, 0.2702, 0.5122, 1.197", \
                        "0.2172, 0.2902, 0.4596, 0.8543, 1.598");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.01381, 0.02608, 0.07945, 0.276, 0.9018", \
                        "0.02012, 0.03031, 0.07985, 0.2781, 0.9042", \
                        "0.05305, 0.07395, 0.0991, 0.2753, 0.9032", \
                        "0.1486, 0.178, 0.1803, 0.3334, 0.9031", \
                        "0.1843, 0.252, 0.333, 0.5512, 1.051");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.02141, 0.04363, 0.1317, 0.4638, 1.516", \
                        "0.02494, 0.04457, 0.1318, 0.4644, 1.515", \
                        "0.06031, 0.07671, 0.141, 0.4642, 1.516", \
                        "0.1214, 0.174, 0.2381, 0.4838, 1.513", \
                        "0.266, 0.2881, 0.3888, 0.7033, 1.562");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__inv_2") {
        leakage_power () {
            value : 0.004174;
            when : "!A";
        }
        leakage_power () {
            value : 0.6112;
            when : "A";
        }
        area : 10.01;
        cell_footprint : "ovgate__inv";
        cell_leakage_power : 0.3077;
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
            capacitance : 0.004009;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.004036;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003982;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("-0.00326, -0.009173, -0.03354, -0.1233, -0.4091", \
                        "-0.003869, -0.009665, -0.03376, -0.1234, -0.4091", \
                        "-0.002787, -0.009022, -0.03362, -0.1234, -0.4091", \
                        "0.0003926, -0.007276, -0.03315, -0.1232, -0.4091", \
                        "0.01766, 0.008393, -0.02297, -0.1193, -0.4075");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.01385, 0.02035, 0.04511, 0.135, 0.4202", \
                        "0.0134, 0.01971, 0.04468, 0.1348, 0.4201", \
                        "0.01409, 0.02018, 0.04462, 0.1346, 0.42", \
                        "0.02084, 0.02611, 0.04868, 0.1364, 0.4207", \
                        "0.03664, 0.04015, 0.05969, 0.1434, 0.4235");
                }
            }
            max_capacitance : 0.252;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.01647, 0.0257, 0.06065, 0.1881, 0.5933", \
                        "0.02304, 0.03407, 0.06913, 0.1966, 0.6018", \
                        "0.03071, 0.04457, 0.1013, 0.2314, 0.6363", \
                        "-0.01101, 0.04751, 0.1381, 0.3393, 0.7499", \
                        "-0.05737, -0.001687, 0.1537, 0.4822, 1.071");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.02399, 0.03863, 0.0943, 0.2955, 0.936", \
                        "0.03478, 0.04918, 0.1049, 0.3064, 0.9472", \
                        "0.05726, 0.0858, 0.1479, 0.3485, 0.989", \
                        "0.1109, 0.146, 0.2589, 0.4881, 1.125", \
                        "0.2162, 0.2857, 0.4471, 0.8265, 1.53");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.01329, 0.02374, 0.07044, 0.2415, 0.7883", \
                        "0.02129, 0.02889, 0.07068, 0.243, 0.7891", \
                        "0.05663, 0.06931, 0.09588, 0.2429, 0.7896", \
                        "0.1393, 0.1783, 0.1736, 0.3018, 0.7889", \
                        "0.1895, 0.2515, 0.3285, 0.5222, 0.9543");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.01992, 0.04081, 0.1235, 0.428, 1.392", \
                        "0.02483, 0.04178, 0.1237, 0.4274, 1.39", \
                        "0.06017, 0.07775, 0.1329, 0.4279, 1.393", \
                        "0.1272, 0.1735, 0.2376, 0.4549, 1.392", \
                        "0.2669, 0.289, 0.3872, 0.6779, 1.45");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__inv_4") {
        leakage_power () {
            value : 0.008346;
            when : "!A";
        }
        leakage_power () {
            value : 1.222;
            when : "A";
        }
        area : 12.51;
        cell_footprint : "ovgate__inv";
        cell_leakage_power : 0.6154;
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
            capacitance : 0.007565;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.007613;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.007518;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("-0.008765, -0.02054, -0.06935, -0.2489, -0.8204", \
                        "-0.009806, -0.02135, -0.0696, -0.2489, -0.8204", \
                        "-0.007259, -0.01988, -0.06922, -0.2488, -0.8203", \
                        "-0.0003347, -0.01612, -0.0682, -0.2484, -0.8202", \
                        "0.03472, 0.01582, -0.04756, -0.2405, -0.8171");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.02461, 0.03772, 0.0873, 0.2671, 0.8376", \
                        "0.02398, 0.03662, 0.08654, 0.2667, 0.8375", \
                        "0.02557, 0.03768, 0.08651, 0.2664, 0.8372", \
                        "0.0394, 0.04974, 0.09464, 0.2699, 0.8387", \
                        "0.07147, 0.07797, 0.1166, 0.2839, 0.8441");
                }
            }
            max_capacitance : 0.504;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.01565, 0.02492, 0.05999, 0.1881, 0.5957", \
                        "0.02166, 0.03294, 0.06827, 0.1964, 0.604", \
                        "0.02862, 0.04247, 0.1003, 0.2312, 0.6384", \
                        "-0.01869, 0.0379, 0.1352, 0.3388, 0.7519", \
                        "-0.06499, -0.01179, 0.1484, 0.4804, 1.072");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.02258, 0.03732, 0.09432, 0.2999, 0.9545", \
                        "0.03278, 0.04787, 0.1047, 0.3106, 0.9654", \
                        "0.05356, 0.08287, 0.1476, 0.3525, 1.007", \
                        "0.1072, 0.1404, 0.2575, 0.4913, 1.142", \
                        "0.2019, 0.2786, 0.4425, 0.828, 1.544");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.01155, 0.02167, 0.0696, 0.2441, 0.8014", \
                        "0.02295, 0.02764, 0.06976, 0.245, 0.8003", \
                        "0.05693, 0.06594, 0.09596, 0.2453, 0.8022", \
                        "0.1199, 0.1775, 0.1726, 0.304, 0.7997", \
                        "0.198, 0.2465, 0.3258, 0.5232, 0.9648");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.01757, 0.03903, 0.1252, 0.4419, 1.45", \
                        "0.02183, 0.0401, 0.1253, 0.4409, 1.451", \
                        "0.05598, 0.07676, 0.1347, 0.4416, 1.448", \
                        "0.1249, 0.1678, 0.2386, 0.4698, 1.452", \
                        "0.2577, 0.2874, 0.3865, 0.6877, 1.503");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__tap_1") {
        area : 5.005;
        cell_footprint : "ovgate__tap";
        cell_leakage_power : 0;
        is_physical_only : true;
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
    }

    cell ("ovgate__tie_1") {
        area : 10.01;
        cell_footprint : "ovgate__tie";
        cell_leakage_power : 5.152e-08;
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
        pin ("HI") {
            direction : "output";
            function : "1";
            power_down_function : "!VPWR";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            power_down_function : "VGND";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

}
