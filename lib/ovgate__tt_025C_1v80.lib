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
            capacitance : 0.007381;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.007358;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.007404;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.06996, 0.02203, -0.1705, -0.8872, -3.173", \
                        "0.06948, 0.02133, -0.1712, -0.8877, -3.173", \
                        "0.07307, 0.02375, -0.1703, -0.8867, -3.172", \
                        "0.08524, 0.03066, -0.1652, -0.8811, -3.166", \
                        "0.1318, 0.07377, -0.1291, -0.8503, -3.136");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.08446, 0.1351, 0.3344, 1.053, 3.34", \
                        "0.084, 0.1345, 0.3337, 1.052, 3.34", \
                        "0.09064, 0.1393, 0.3358, 1.053, 3.341", \
                        "0.09062, 0.1386, 0.3359, 1.055, 3.343", \
                        "0.1289, 0.1732, 0.3637, 1.075, 3.365");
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
                    values("0.09412, 0.1129, 0.162, 0.3044, 0.7406", \
                        "0.1045, 0.1235, 0.1726, 0.315, 0.7513", \
                        "0.1478, 0.166, 0.215, 0.3575, 0.7938", \
                        "0.2327, 0.2688, 0.3213, 0.468, 0.9038", \
                        "0.4114, 0.4297, 0.5021, 0.657, 1.094");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.0746, 0.09599, 0.1606, 0.379, 1.067", \
                        "0.0837, 0.105, 0.1696, 0.3881, 1.076", \
                        "0.1152, 0.1363, 0.201, 0.4188, 1.107", \
                        "0.1423, 0.1676, 0.2392, 0.4562, 1.145", \
                        "0.1411, 0.1808, 0.262, 0.482, 1.17");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.03002, 0.04437, 0.09345, 0.2848, 0.9055", \
                        "0.0303, 0.04457, 0.0934, 0.2849, 0.9051", \
                        "0.02969, 0.04425, 0.09393, 0.2849, 0.9053", \
                        "0.098, 0.1005, 0.1164, 0.2883, 0.9056", \
                        "0.1115, 0.09517, 0.1499, 0.3015, 0.9074");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.0299, 0.05229, 0.138, 0.4658, 1.516", \
                        "0.0302, 0.05225, 0.1379, 0.4664, 1.516", \
                        "0.04308, 0.05717, 0.1389, 0.4662, 1.516", \
                        "0.08656, 0.08848, 0.1494, 0.4664, 1.515", \
                        "0.1073, 0.1151, 0.1754, 0.4751, 1.517");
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
            capacitance : 0.002502;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002494;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00251;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.01906, 0.007152, -0.04103, -0.2202, -0.7916", \
                        "0.01889, 0.00688, -0.04125, -0.2204, -0.7918", \
                        "0.01961, 0.007423, -0.0411, -0.2202, -0.7916", \
                        "0.02247, 0.008975, -0.03991, -0.2189, -0.7901", \
                        "0.03426, 0.01934, -0.0313, -0.2116, -0.7832");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.0214, 0.03404, 0.08391, 0.2637, 0.8356", \
                        "0.02127, 0.03389, 0.08373, 0.2636, 0.8354", \
                        "0.02215, 0.03442, 0.08378, 0.2634, 0.8353", \
                        "0.02369, 0.0354, 0.08439, 0.264, 0.8359", \
                        "0.03176, 0.04272, 0.09072, 0.2688, 0.8413");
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
                    values("0.09111, 0.1081, 0.154, 0.2865, 0.6943", \
                        "0.1017, 0.1189, 0.1648, 0.2973, 0.7052", \
                        "0.1444, 0.1612, 0.2075, 0.3401, 0.748", \
                        "0.2248, 0.2636, 0.3132, 0.453, 0.8601", \
                        "0.3991, 0.4214, 0.4906, 0.6382, 1.046");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.0746, 0.09396, 0.1541, 0.3607, 1.015", \
                        "0.084, 0.1033, 0.1634, 0.37, 1.024", \
                        "0.1161, 0.1359, 0.1964, 0.4027, 1.057", \
                        "0.154, 0.177, 0.2458, 0.4507, 1.105", \
                        "0.1739, 0.2002, 0.2827, 0.4922, 1.147");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.02915, 0.03971, 0.08316, 0.2508, 0.8038", \
                        "0.0288, 0.0403, 0.08298, 0.2506, 0.8035", \
                        "0.02895, 0.03915, 0.08324, 0.2507, 0.8036", \
                        "0.09207, 0.1015, 0.1101, 0.2541, 0.8037", \
                        "0.1227, 0.1019, 0.1384, 0.27, 0.8059");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.0275, 0.04867, 0.129, 0.4456, 1.45", \
                        "0.02729, 0.04863, 0.1286, 0.4455, 1.45", \
                        "0.04195, 0.05264, 0.13, 0.4456, 1.45", \
                        "0.07869, 0.08134, 0.14, 0.4437, 1.45", \
                        "0.1059, 0.107, 0.1671, 0.4522, 1.451");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__clkbuf_16") {
        leakage_power () {
            value : 4.898;
            when : "!A";
        }
        leakage_power () {
            value : 1.256;
            when : "A";
        }
        area : 37.54;
        cell_footprint : "ovgate__clkbuf";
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
            capacitance : 0.007381;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.007358;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.007404;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.06996, 0.02203, -0.1705, -0.8872, -3.173", \
                        "0.06948, 0.02133, -0.1712, -0.8877, -3.173", \
                        "0.07307, 0.02375, -0.1703, -0.8867, -3.172", \
                        "0.08524, 0.03066, -0.1652, -0.8811, -3.166", \
                        "0.1318, 0.07377, -0.1291, -0.8503, -3.136");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.08446, 0.1351, 0.3344, 1.053, 3.34", \
                        "0.084, 0.1345, 0.3337, 1.052, 3.34", \
                        "0.09064, 0.1393, 0.3358, 1.053, 3.341", \
                        "0.09062, 0.1386, 0.3359, 1.055, 3.343", \
                        "0.1289, 0.1732, 0.3637, 1.075, 3.365");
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
                    values("0.09412, 0.1129, 0.162, 0.3044, 0.7406", \
                        "0.1045, 0.1235, 0.1726, 0.315, 0.7513", \
                        "0.1478, 0.166, 0.215, 0.3575, 0.7938", \
                        "0.2327, 0.2688, 0.3213, 0.468, 0.9038", \
                        "0.4114, 0.4297, 0.5021, 0.657, 1.094");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.0746, 0.09599, 0.1606, 0.379, 1.067", \
                        "0.0837, 0.105, 0.1696, 0.3881, 1.076", \
                        "0.1152, 0.1363, 0.201, 0.4188, 1.107", \
                        "0.1423, 0.1676, 0.2392, 0.4562, 1.145", \
                        "0.1411, 0.1808, 0.262, 0.482, 1.17");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.03002, 0.04437, 0.09345, 0.2848, 0.9055", \
                        "0.0303, 0.04457, 0.0934, 0.2849, 0.9051", \
                        "0.02969, 0.04425, 0.09393, 0.2849, 0.9053", \
                        "0.098, 0.1005, 0.1164, 0.2883, 0.9056", \
                        "0.1115, 0.09517, 0.1499, 0.3015, 0.9074");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.0299, 0.05229, 0.138, 0.4658, 1.516", \
                        "0.0302, 0.05225, 0.1379, 0.4664, 1.516", \
                        "0.04308, 0.05717, 0.1389, 0.4662, 1.516", \
                        "0.08656, 0.08848, 0.1494, 0.4664, 1.515", \
                        "0.1073, 0.1151, 0.1754, 0.4751, 1.517");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__decap_8") {
        area : 20.02;
        cell_footprint : "ovgate__decap";
        cell_leakage_power : 4.834e-06;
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
            capacitance : 0.02993;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.02988;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.02997;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("-0.03707, -0.08318, -0.2771, -0.9948, -3.281", \
                        "-0.04041, -0.08612, -0.2783, -0.9951, -3.281", \
                        "-0.0312, -0.08245, -0.2784, -0.9953, -3.281", \
                        "0.001025, -0.06055, -0.2706, -0.9928, -3.279", \
                        "0.1267, 0.04992, -0.1994, -0.9623, -3.265");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.09562, 0.1482, 0.347, 1.066, 3.352", \
                        "0.09461, 0.1457, 0.345, 1.065, 3.351", \
                        "0.1033, 0.1508, 0.3457, 1.065, 3.352", \
                        "0.1439, 0.1839, 0.3653, 1.07, 3.351", \
                        "0.2794, 0.3118, 0.4646, 1.135, 3.387");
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
                    values("0.02472, 0.03531, 0.07341, 0.2106, 0.6458", \
                        "0.02993, 0.04229, 0.08079, 0.218, 0.6533", \
                        "0.03744, 0.0555, 0.1135, 0.2516, 0.6868", \
                        "0.0152, 0.06328, 0.1581, 0.3609, 0.7997", \
                        "-0.04229, 0.01372, 0.1733, 0.5114, 1.121");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.03141, 0.04792, 0.1082, 0.3248, 1.013", \
                        "0.03987, 0.05662, 0.1169, 0.3338, 1.022", \
                        "0.0656, 0.09012, 0.1585, 0.3744, 1.063", \
                        "0.1088, 0.1589, 0.2716, 0.5133, 1.199", \
                        "0.2207, 0.2854, 0.4582, 0.8553, 1.598");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.01381, 0.02608, 0.07979, 0.278, 0.9", \
                        "0.01856, 0.0284, 0.08, 0.278, 0.9013", \
                        "0.05029, 0.07018, 0.09733, 0.2782, 0.9001", \
                        "0.1052, 0.1294, 0.1733, 0.3297, 0.9015", \
                        "0.1774, 0.2235, 0.3118, 0.5464, 1.047");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.0214, 0.04362, 0.1317, 0.4637, 1.512", \
                        "0.02493, 0.04457, 0.1318, 0.4635, 1.512", \
                        "0.06301, 0.07106, 0.1386, 0.4638, 1.512", \
                        "0.102, 0.1474, 0.2194, 0.4843, 1.512", \
                        "0.2084, 0.24, 0.379, 0.7009, 1.56");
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
            capacitance : 0.004091;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.004086;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004095;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("-0.003399, -0.00929, -0.03362, -0.1234, -0.4091", \
                        "-0.003786, -0.009658, -0.03379, -0.1234, -0.4091", \
                        "-0.003479, -0.009615, -0.03398, -0.1236, -0.4092", \
                        "0.0008712, -0.006734, -0.03299, -0.1234, -0.4092", \
                        "0.01664, 0.007145, -0.02404, -0.1196, -0.4077");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.01385, 0.02035, 0.04511, 0.1349, 0.4206", \
                        "0.01342, 0.01975, 0.04469, 0.1347, 0.4205", \
                        "0.01453, 0.02046, 0.04473, 0.1346, 0.4205", \
                        "0.01901, 0.02419, 0.04709, 0.1351, 0.4201", \
                        "0.03619, 0.04052, 0.05987, 0.1435, 0.4245");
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
                    values("0.01647, 0.0257, 0.06065, 0.1881, 0.5932", \
                        "0.02406, 0.03461, 0.06973, 0.1973, 0.6024", \
                        "0.03183, 0.04605, 0.1024, 0.2321, 0.6372", \
                        "0.01034, 0.05521, 0.1463, 0.3412, 0.7516", \
                        "-0.04722, 0.005652, 0.1591, 0.4851, 1.072");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.02398, 0.03863, 0.09429, 0.2955, 0.9362", \
                        "0.03477, 0.04917, 0.1048, 0.3064, 0.9472", \
                        "0.06288, 0.08395, 0.1478, 0.3484, 0.9891", \
                        "0.1051, 0.1494, 0.2605, 0.4891, 1.126", \
                        "0.2185, 0.2799, 0.4453, 0.8273, 1.53");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.01329, 0.02374, 0.07044, 0.2434, 0.7886", \
                        "0.02233, 0.02715, 0.07046, 0.2434, 0.789", \
                        "0.05339, 0.06612, 0.0942, 0.2434, 0.7885", \
                        "0.1004, 0.1303, 0.1678, 0.3015, 0.7879", \
                        "0.1801, 0.224, 0.3067, 0.5238, 0.9463");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.01995, 0.04079, 0.1235, 0.4301, 1.391", \
                        "0.02483, 0.04178, 0.1237, 0.4302, 1.391", \
                        "0.06548, 0.07064, 0.1335, 0.4303, 1.391", \
                        "0.1125, 0.1489, 0.2201, 0.456, 1.39", \
                        "0.2105, 0.2407, 0.3749, 0.6752, 1.446");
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
            capacitance : 0.007715;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.007701;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.007729;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("-0.008989, -0.02073, -0.06939, -0.2489, -0.8204", \
                        "-0.009732, -0.02142, -0.0697, -0.249, -0.8204", \
                        "-0.008655, -0.02106, -0.06993, -0.2492, -0.8206", \
                        "0.0008221, -0.01491, -0.06784, -0.2487, -0.8204", \
                        "0.03273, 0.01323, -0.04976, -0.2412, -0.8174");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.02461, 0.03771, 0.0873, 0.2669, 0.8384", \
                        "0.02405, 0.0367, 0.08656, 0.2665, 0.8382", \
                        "0.02639, 0.03817, 0.08668, 0.2664, 0.8382", \
                        "0.03571, 0.04585, 0.09147, 0.2673, 0.8373", \
                        "0.07031, 0.07885, 0.117, 0.284, 0.846");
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
                    values("0.01564, 0.02492, 0.05999, 0.1882, 0.5956", \
                        "0.02189, 0.03362, 0.06897, 0.1972, 0.6046", \
                        "0.02956, 0.04382, 0.1013, 0.232, 0.6393", \
                        "0.004258, 0.04848, 0.1439, 0.3407, 0.7536", \
                        "-0.06209, -0.00281, 0.1543, 0.4833, 1.073");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.02257, 0.03732, 0.09431, 0.2999, 0.9541", \
                        "0.03278, 0.04786, 0.1047, 0.3106, 0.9649", \
                        "0.05826, 0.08146, 0.1474, 0.3523, 1.007", \
                        "0.0997, 0.1429, 0.2588, 0.4923, 1.144", \
                        "0.2081, 0.2723, 0.4413, 0.8288, 1.545");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.01155, 0.02168, 0.0696, 0.2455, 0.7998", \
                        "0.02189, 0.0264, 0.06965, 0.2455, 0.8006", \
                        "0.05535, 0.06291, 0.09412, 0.2455, 0.7997", \
                        "0.0874, 0.1293, 0.1664, 0.3042, 0.799", \
                        "0.1782, 0.2197, 0.3047, 0.5244, 0.9584");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.01755, 0.03901, 0.1252, 0.4453, 1.448", \
                        "0.02182, 0.04009, 0.1253, 0.4452, 1.448", \
                        "0.0652, 0.0698, 0.1354, 0.4453, 1.448", \
                        "0.1148, 0.146, 0.2215, 0.4694, 1.448", \
                        "0.1989, 0.2329, 0.3728, 0.6865, 1.503");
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
        cell_leakage_power : 6.401e-08;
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
