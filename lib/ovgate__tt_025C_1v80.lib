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
            capacitance : 0.007455;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.007417;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.007493;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.06988, 0.02195, -0.1706, -0.8873, -3.173", \
                        "0.06975, 0.02156, -0.1712, -0.8877, -3.173", \
                        "0.07308, 0.0237, -0.1703, -0.8868, -3.172", \
                        "0.08597, 0.03312, -0.1637, -0.8802, -3.165", \
                        "0.1252, 0.06632, -0.1357, -0.8536, -3.135");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.08436, 0.1351, 0.3329, 1.054, 3.341", \
                        "0.08413, 0.1346, 0.3324, 1.054, 3.34", \
                        "0.08702, 0.136, 0.3319, 1.053, 3.34", \
                        "0.09595, 0.1427, 0.3371, 1.057, 3.344", \
                        "0.1346, 0.1755, 0.3614, 1.079, 3.363");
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
                    values("0.09412, 0.1129, 0.162, 0.3044, 0.7401", \
                        "0.106, 0.1233, 0.1727, 0.315, 0.7509", \
                        "0.1474, 0.1658, 0.215, 0.3575, 0.7933", \
                        "0.24, 0.2656, 0.3197, 0.4652, 0.9007", \
                        "0.4074, 0.4321, 0.5013, 0.6568, 1.094");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.0746, 0.09599, 0.161, 0.3783, 1.067", \
                        "0.08362, 0.1049, 0.1699, 0.3872, 1.076", \
                        "0.1132, 0.1348, 0.1996, 0.4169, 1.105", \
                        "0.1509, 0.173, 0.2417, 0.459, 1.147", \
                        "0.1492, 0.1823, 0.2606, 0.4821, 1.171");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.03001, 0.04437, 0.09345, 0.2833, 0.9043", \
                        "0.03375, 0.04324, 0.09244, 0.2823, 0.9043", \
                        "0.02893, 0.04397, 0.09347, 0.283, 0.9045", \
                        "0.0506, 0.06418, 0.1036, 0.2861, 0.9048", \
                        "0.06779, 0.08343, 0.1266, 0.2962, 0.907");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.0299, 0.0516, 0.1368, 0.4651, 1.515", \
                        "0.03024, 0.05208, 0.1368, 0.4652, 1.515", \
                        "0.03626, 0.05644, 0.1376, 0.465, 1.515", \
                        "0.05819, 0.06806, 0.1467, 0.4653, 1.515", \
                        "0.07209, 0.09079, 0.1647, 0.4711, 1.516");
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
            capacitance : 0.002516;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002514;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002518;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.01904, 0.007134, -0.04105, -0.2202, -0.7916", \
                        "0.01898, 0.007, -0.04124, -0.2204, -0.7918", \
                        "0.01964, 0.007422, -0.04109, -0.2203, -0.7916", \
                        "0.02287, 0.009726, -0.03957, -0.2188, -0.79", \
                        "0.03247, 0.01784, -0.03274, -0.2124, -0.783");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.02135, 0.03401, 0.08356, 0.2639, 0.8357", \
                        "0.02129, 0.0339, 0.08342, 0.2638, 0.8356", \
                        "0.02241, 0.03446, 0.08326, 0.2635, 0.8353", \
                        "0.02342, 0.03529, 0.08408, 0.264, 0.836", \
                        "0.03317, 0.04351, 0.08972, 0.2692, 0.8403");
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
                    values("0.09112, 0.1081, 0.154, 0.2865, 0.6941", \
                        "0.1016, 0.1184, 0.1648, 0.2974, 0.7051", \
                        "0.1443, 0.1615, 0.2074, 0.3401, 0.7478", \
                        "0.2364, 0.2616, 0.3135, 0.4497, 0.8571", \
                        "0.3941, 0.4224, 0.4901, 0.638, 1.047");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.0746, 0.09396, 0.154, 0.3602, 1.014", \
                        "0.08388, 0.1031, 0.163, 0.3694, 1.024", \
                        "0.1175, 0.1362, 0.1961, 0.4018, 1.056", \
                        "0.1589, 0.1824, 0.2474, 0.4533, 1.108", \
                        "0.1795, 0.2064, 0.2839, 0.4932, 1.147");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.02916, 0.0397, 0.08316, 0.2509, 0.8014", \
                        "0.03271, 0.04171, 0.08307, 0.2494, 0.8014", \
                        "0.02726, 0.03998, 0.08302, 0.2496, 0.8011", \
                        "0.04406, 0.06284, 0.09578, 0.2544, 0.8013", \
                        "0.06598, 0.08043, 0.1201, 0.2647, 0.8041");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.0275, 0.04805, 0.1293, 0.4429, 1.449", \
                        "0.02731, 0.0485, 0.1294, 0.4427, 1.449", \
                        "0.03468, 0.05212, 0.1297, 0.4433, 1.449", \
                        "0.05376, 0.06697, 0.1381, 0.4439, 1.449", \
                        "0.07218, 0.09201, 0.1574, 0.4493, 1.45");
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
            capacitance : 0.006275;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.006255;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.006295;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.05242, 0.01342, -0.1477, -0.7501, -2.673", \
                        "0.05233, 0.01313, -0.148, -0.7504, -2.673", \
                        "0.05497, 0.01472, -0.1476, -0.7498, -2.672", \
                        "0.06079, 0.0186, -0.1447, -0.7462, -2.668", \
                        "0.08791, 0.04199, -0.1254, -0.7284, -2.649");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.07426, 0.1159, 0.2811, 0.8873, 2.811", \
                        "0.0738, 0.1155, 0.2807, 0.8869, 2.811", \
                        "0.07479, 0.1158, 0.2798, 0.8862, 2.81", \
                        "0.08176, 0.1207, 0.2837, 0.8884, 2.813", \
                        "0.1061, 0.1421, 0.3, 0.9057, 2.828");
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
                    values("0.09535, 0.1183, 0.186, 0.4092, 1.112", \
                        "0.1074, 0.1294, 0.1968, 0.4199, 1.123", \
                        "0.1475, 0.1703, 0.2381, 0.4613, 1.165", \
                        "0.2324, 0.2612, 0.3332, 0.5573, 1.261", \
                        "0.3639, 0.3947, 0.4814, 0.7098, 1.414");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.09353, 0.1152, 0.1752, 0.3601, 0.9391", \
                        "0.1021, 0.1239, 0.1838, 0.3687, 0.9477", \
                        "0.1362, 0.158, 0.218, 0.4028, 0.9821", \
                        "0.1948, 0.2204, 0.2855, 0.4718, 1.051", \
                        "0.2463, 0.2802, 0.3585, 0.5532, 1.132");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.03314, 0.05168, 0.1309, 0.4392, 1.431", \
                        "0.0352, 0.05219, 0.1321, 0.4391, 1.431", \
                        "0.03256, 0.05231, 0.1316, 0.4394, 1.431", \
                        "0.04881, 0.0704, 0.1383, 0.4395, 1.431", \
                        "0.07213, 0.09015, 0.1558, 0.4448, 1.432");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.03478, 0.05279, 0.1231, 0.3942, 1.276", \
                        "0.03524, 0.05317, 0.123, 0.3941, 1.276", \
                        "0.03718, 0.05305, 0.1239, 0.3942, 1.276", \
                        "0.05463, 0.06853, 0.1335, 0.3958, 1.276", \
                        "0.07688, 0.09249, 0.1575, 0.4039, 1.277");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__decap_8") {
        area : 20.02;
        cell_footprint : "ovgate__decap";
        cell_leakage_power : 7.444e-06;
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
            value : 0.03337;
            when : "!A";
        }
        leakage_power () {
            value : 4.89;
            when : "A";
        }
        area : 27.53;
        cell_footprint : "ovgate__inv";
        cell_leakage_power : 2.461;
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
            capacitance : 0.03007;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.03005;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.03009;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("-0.0372, -0.08331, -0.2772, -0.995, -3.281", \
                        "-0.04009, -0.08597, -0.2783, -0.9952, -3.281", \
                        "-0.03093, -0.08256, -0.2785, -0.9953, -3.281", \
                        "-0.001177, -0.06294, -0.2714, -0.9933, -3.279", \
                        "0.1268, 0.05131, -0.2002, -0.9632, -3.265");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.09559, 0.1482, 0.3467, 1.066, 3.352", \
                        "0.09551, 0.1461, 0.3453, 1.065, 3.352", \
                        "0.1033, 0.1508, 0.3455, 1.065, 3.352", \
                        "0.1449, 0.1884, 0.3663, 1.073, 3.355", \
                        "0.2784, 0.3065, 0.4638, 1.138, 3.384");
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
                    values("0.02472, 0.03531, 0.07341, 0.2104, 0.6456", \
                        "0.0301, 0.04232, 0.08081, 0.2179, 0.6531", \
                        "0.03225, 0.05951, 0.1133, 0.2519, 0.6869", \
                        "0.0243, 0.06311, 0.1602, 0.3622, 0.8011", \
                        "-0.04473, 0.01656, 0.1746, 0.512, 1.121");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.03141, 0.04792, 0.1082, 0.3247, 1.013", \
                        "0.04015, 0.05699, 0.1173, 0.3338, 1.022", \
                        "0.06559, 0.09005, 0.1583, 0.3744, 1.062", \
                        "0.1141, 0.1567, 0.2715, 0.5141, 1.2", \
                        "0.2223, 0.2849, 0.459, 0.8556, 1.598");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.01381, 0.02608, 0.07945, 0.2749, 0.8998", \
                        "0.02032, 0.02813, 0.07995, 0.2754, 0.8999", \
                        "0.04834, 0.06274, 0.09692, 0.2756, 0.8996", \
                        "0.07884, 0.1016, 0.1683, 0.3279, 0.9001", \
                        "0.1662, 0.2051, 0.306, 0.5404, 1.045");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.0214, 0.04362, 0.1317, 0.4619, 1.511", \
                        "0.02602, 0.04386, 0.1319, 0.4625, 1.512", \
                        "0.0637, 0.07069, 0.1391, 0.4624, 1.512", \
                        "0.09014, 0.1283, 0.2152, 0.481, 1.511", \
                        "0.1776, 0.2281, 0.3731, 0.697, 1.557");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__inv_2") {
        leakage_power () {
            value : 0.004171;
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
            capacitance : 0.004128;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.004116;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00414;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("-0.003418, -0.009303, -0.03364, -0.1234, -0.4091", \
                        "-0.003655, -0.009578, -0.03377, -0.1234, -0.4091", \
                        "-0.003074, -0.009407, -0.03391, -0.1236, -0.4092", \
                        "0.0004218, -0.007199, -0.03319, -0.1234, -0.4092", \
                        "0.01664, 0.007313, -0.02413, -0.1197, -0.4077");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.01384, 0.02035, 0.04509, 0.1349, 0.4208", \
                        "0.01346, 0.01981, 0.04475, 0.1347, 0.4207", \
                        "0.01457, 0.02048, 0.04473, 0.1346, 0.4207", \
                        "0.0193, 0.02496, 0.04729, 0.1355, 0.4207", \
                        "0.03603, 0.0398, 0.05975, 0.1439, 0.4245");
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
                    values("0.01647, 0.0257, 0.06065, 0.1881, 0.5931", \
                        "0.02337, 0.03452, 0.06956, 0.1971, 0.6022", \
                        "0.02662, 0.05096, 0.1028, 0.2324, 0.6374", \
                        "0.01935, 0.05492, 0.1483, 0.3428, 0.7528", \
                        "-0.04891, 0.008138, 0.1592, 0.4856, 1.073");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.02398, 0.03863, 0.09429, 0.2955, 0.9359", \
                        "0.03482, 0.04916, 0.1046, 0.3064, 0.9469", \
                        "0.06294, 0.08405, 0.1477, 0.3484, 0.9888", \
                        "0.1104, 0.1502, 0.2604, 0.4898, 1.128", \
                        "0.2196, 0.2789, 0.4464, 0.828, 1.53");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.01329, 0.02374, 0.07044, 0.2415, 0.7855", \
                        "0.02208, 0.0286, 0.07044, 0.2415, 0.7854", \
                        "0.0436, 0.06377, 0.08858, 0.2429, 0.7859", \
                        "0.08099, 0.1017, 0.1612, 0.2992, 0.7865", \
                        "0.1683, 0.2057, 0.3009, 0.5184, 0.9454");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.01995, 0.04079, 0.1235, 0.4262, 1.389", \
                        "0.02518, 0.04283, 0.1238, 0.4271, 1.389", \
                        "0.06595, 0.07034, 0.1339, 0.427, 1.389", \
                        "0.09307, 0.1282, 0.2113, 0.4495, 1.389", \
                        "0.1811, 0.2296, 0.3691, 0.6723, 1.445");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__inv_4") {
        leakage_power () {
            value : 0.008339;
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
            capacitance : 0.00779;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.007757;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.007822;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("-0.009058, -0.02074, -0.06941, -0.2489, -0.8204", \
                        "-0.00942, -0.02124, -0.06965, -0.249, -0.8204", \
                        "-0.007652, -0.02059, -0.0698, -0.2492, -0.8206", \
                        "-0.000274, -0.01594, -0.06824, -0.2489, -0.8205", \
                        "0.03279, 0.01359, -0.04992, -0.2414, -0.8175");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.02461, 0.03771, 0.08725, 0.2668, 0.8386", \
                        "0.02412, 0.03681, 0.08666, 0.2666, 0.8384", \
                        "0.02647, 0.03821, 0.08667, 0.2665, 0.8384", \
                        "0.03611, 0.04735, 0.09187, 0.2682, 0.8384", \
                        "0.07022, 0.07736, 0.1168, 0.2849, 0.8456");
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
                    values("0.01564, 0.02492, 0.05999, 0.1881, 0.5955", \
                        "0.02079, 0.03352, 0.0688, 0.197, 0.6044", \
                        "0.02439, 0.04747, 0.1017, 0.2323, 0.6395", \
                        "0.01285, 0.04915, 0.1459, 0.3423, 0.7547", \
                        "-0.06096, -0.0007663, 0.1542, 0.4839, 1.074");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.02257, 0.03732, 0.09431, 0.2999, 0.954", \
                        "0.03287, 0.04775, 0.1045, 0.3105, 0.9649", \
                        "0.05812, 0.0816, 0.1474, 0.3523, 1.007", \
                        "0.1017, 0.1446, 0.2584, 0.493, 1.145", \
                        "0.2087, 0.2711, 0.4423, 0.8294, 1.545");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.01155, 0.02168, 0.0696, 0.244, 0.7979", \
                        "0.02123, 0.0278, 0.06963, 0.2435, 0.7978", \
                        "0.04217, 0.06282, 0.08824, 0.2452, 0.798", \
                        "0.07869, 0.0998, 0.1598, 0.3019, 0.7989", \
                        "0.1634, 0.2006, 0.2982, 0.519, 0.9563");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.01756, 0.03901, 0.1252, 0.4419, 1.447", \
                        "0.02336, 0.0413, 0.1253, 0.4415, 1.447", \
                        "0.06552, 0.07066, 0.1357, 0.4418, 1.447", \
                        "0.09031, 0.1251, 0.212, 0.4634, 1.447", \
                        "0.1743, 0.2226, 0.3668, 0.683, 1.5");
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
        cell_leakage_power : 0;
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
