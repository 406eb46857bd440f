/* ovgate tt_025C_0v50: characterized by ovgate.char.liberty on Magic RC extractions
   (ngspice, kit models sky130A tt). Delay and slew thresholds as the kit's
   sky130_fd_sc_hd Liberty. Internal energy per transition = supply energy - C*V^2/2. */
library ("ovgate__tt_025C_0v50") {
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
    default_max_transition : 1500;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_025C_0v50";
    operating_conditions ("tt_025C_0v50") {
        voltage : 0.5;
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
    voltage_map("VPB", 0.5);
    voltage_map("VPWR", 0.5);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25;
    nom_voltage : 0.5;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("ovgate__buf_16") {
        leakage_power () {
            value : 0.03444;
            when : "!A";
        }
        leakage_power () {
            value : 0.01028;
            when : "A";
        }
        area : 37.54;
        cell_footprint : "ovgate__buf";
        cell_leakage_power : 0.02236;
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
            capacitance : 0.005546;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005506;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005586;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.004082, 0.0003977, -0.01462, -0.07002, -0.2464", \
                        "0.004036, 0.0003609, -0.01461, -0.07001, -0.2464", \
                        "0.004082, 0.0003884, -0.01469, -0.07006, -0.2465", \
                        "0.003927, 0.000247, -0.01475, -0.07009, -0.2465", \
                        "0.00422, 0.0002879, -0.01479, -0.07011, -0.2464");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.005566, 0.009411, 0.02456, 0.08, 0.2564", \
                        "0.005586, 0.009344, 0.02453, 0.07998, 0.2564", \
                        "0.00535, 0.009236, 0.02447, 0.07985, 0.2563", \
                        "0.005118, 0.008731, 0.02369, 0.07913, 0.2556", \
                        "0.005981, 0.009058, 0.02449, 0.08, 0.2564");
                }
            }
            max_capacitance : 2.016;
            max_transition : 1500;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("145.1, 159.9, 205.4, 350.3, 811.1", \
                        "161.7, 178.6, 223.5, 368, 828.6", \
                        "225.2, 243.9, 288.2, 433.4, 894.4", \
                        "435.6, 453.5, 497.9, 643.6, 1105", \
                        "876.1, 913.9, 981.9, 1132, 1589");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("84.12, 106, 187.5, 490.3, 1453", \
                        "103.2, 124.8, 206.8, 509.5, 1472", \
                        "178.8, 200, 282.8, 584.9, 1548", \
                        "417.8, 439.6, 521, 823.6, 1786", \
                        "973.7, 1013, 1104, 1403, 2363");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("52.78, 54.57, 101.2, 306.5, 978.4", \
                        "56.55, 55.84, 99.83, 306.1, 978.3", \
                        "49.2, 53.43, 99.11, 306.4, 978.5", \
                        "41.92, 49.4, 97.93, 306, 978.5", \
                        "103.9, 110.6, 139.3, 315.6, 979.1");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("36.1, 61.12, 185.3, 649.5, 2126", \
                        "34.6, 60.8, 185.4, 649.5, 2126", \
                        "33.78, 63.31, 185.8, 649.7, 2126", \
                        "49.73, 63.65, 185.7, 649.3, 2126", \
                        "95.18, 109.1, 198.9, 650, 2126");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__buf_4") {
        leakage_power () {
            value : 0.00861;
            when : "!A";
        }
        leakage_power () {
            value : 0.004567;
            when : "A";
        }
        area : 20.02;
        cell_footprint : "ovgate__buf";
        cell_leakage_power : 0.006588;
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
            capacitance : 0.002045;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002025;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002064;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.001142, 0.0002262, -0.00353, -0.01738, -0.06149", \
                        "0.001161, 0.0002323, -0.003531, -0.01738, -0.06148", \
                        "0.001113, 0.0001911, -0.003551, -0.0174, -0.0615", \
                        "0.001096, 0.0001763, -0.003561, -0.01739, -0.06148", \
                        "0.001156, 0.000185, -0.00355, -0.01739, -0.06148");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.001415, 0.00238, 0.00619, 0.02003, 0.06413", \
                        "0.001426, 0.002378, 0.006183, 0.02002, 0.06413", \
                        "0.00138, 0.002328, 0.006158, 0.01999, 0.0641", \
                        "0.001323, 0.002258, 0.006044, 0.01989, 0.064", \
                        "0.00138, 0.002257, 0.006037, 0.01995, 0.06405");
                }
            }
            max_capacitance : 0.504;
            max_transition : 1500;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("109.9, 123.8, 167, 310.6, 771.4", \
                        "129.7, 141.6, 184.8, 327.8, 788.5", \
                        "193.5, 208.8, 250.6, 394.4, 855.3", \
                        "393.5, 414.7, 457.2, 602.2, 1063", \
                        "762.4, 800, 867, 1017, 1474");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("99.84, 122.1, 204.3, 506.5, 1469", \
                        "118.5, 141.1, 223.1, 525.3, 1488", \
                        "193.3, 215.8, 298.1, 600.4, 1563", \
                        "433.6, 456.6, 538.5, 840.5, 1803", \
                        "1017, 1057, 1148, 1447, 2408");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("37.59, 55.25, 94.23, 302.3, 974.2", \
                        "43.32, 48.16, 93.66, 302, 974.1", \
                        "43.12, 45.21, 92.13, 301.8, 974.2", \
                        "45.18, 55.47, 93.62, 301.7, 974.2", \
                        "102.5, 108.2, 134.4, 312.8, 975.4");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("36.54, 64.79, 185.9, 649.9, 2126", \
                        "38.9, 64.95, 185.8, 649.9, 2126", \
                        "38.23, 64.81, 186.4, 649.7, 2126", \
                        "43.56, 67.64, 185.6, 650, 2126", \
                        "95.65, 108.3, 197.2, 650, 2126");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__clkbuf_16") {
        leakage_power () {
            value : 0.03423;
            when : "!A";
        }
        leakage_power () {
            value : 0.009454;
            when : "A";
        }
        area : 37.54;
        cell_footprint : "ovgate__clkbuf";
        cell_leakage_power : 0.02184;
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
            capacitance : 0.004694;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.004661;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004726;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.00322, 0.0001207, -0.01252, -0.05913, -0.2076", \
                        "0.003202, 9.999e-05, -0.01252, -0.05913, -0.2075", \
                        "0.003211, 0.0001119, -0.01256, -0.05915, -0.2076", \
                        "0.003073, -1.078e-05, -0.01262, -0.05918, -0.2076", \
                        "0.003215, 9.122e-05, -0.01262, -0.05922, -0.2076");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.004591, 0.007843, 0.02054, 0.06719, 0.2156", \
                        "0.004489, 0.007879, 0.02053, 0.06718, 0.2156", \
                        "0.00458, 0.007685, 0.02053, 0.0671, 0.2155", \
                        "0.004412, 0.007637, 0.0203, 0.06698, 0.2154", \
                        "0.004453, 0.008383, 0.02051, 0.06748, 0.2159");
                }
            }
            max_capacitance : 1.696;
            max_transition : 1500;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("133.1, 156.4, 229.7, 498, 1352", \
                        "149.4, 174.5, 246.8, 515.3, 1369", \
                        "215.2, 238.9, 311.9, 580.4, 1434", \
                        "423.3, 445.6, 520.2, 789, 1643", \
                        "835.9, 878.7, 966.8, 1234, 2085");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("121.1, 143.1, 213.3, 467.5, 1277", \
                        "139.8, 162.2, 232.2, 486.4, 1296", \
                        "214.1, 237.2, 306.3, 561, 1371", \
                        "456.9, 480.8, 550.7, 804.7, 1614", \
                        "1074, 1113, 1196, 1447, 2256");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("55.36, 65.44, 158.5, 540.9, 1758", \
                        "54.24, 64.43, 158.3, 541, 1758", \
                        "41.73, 61.23, 158.1, 541, 1758", \
                        "49.6, 60.33, 160, 541.1, 1758", \
                        "98.54, 109.1, 181.4, 544.3, 1758");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("41.6, 62.58, 158, 548, 1790", \
                        "41.46, 61.39, 157.8, 548, 1790", \
                        "48.25, 59.63, 159, 547.9, 1790", \
                        "42.96, 63, 157.6, 548.1, 1790", \
                        "96.02, 106.1, 172.2, 548, 1790");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__decap_8") {
        area : 20.02;
        cell_footprint : "ovgate__decap";
        cell_leakage_power : 3.15e-07;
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
            value : 0.001777;
            when : "!A";
        }
        leakage_power () {
            value : 0.03399;
            when : "A";
        }
        area : 27.53;
        cell_footprint : "ovgate__inv";
        cell_leakage_power : 0.01788;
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
            capacitance : 0.02218;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.02187;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.02248;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("-0.00182, -0.005563, -0.02066, -0.07609, -0.2525", \
                        "-0.001956, -0.005636, -0.02069, -0.07611, -0.2525", \
                        "-0.002221, -0.005889, -0.02083, -0.07617, -0.2526", \
                        "-0.002165, -0.00586, -0.02097, -0.07627, -0.2526", \
                        "-0.001865, -0.005768, -0.02096, -0.07639, -0.2527");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.006067, 0.009898, 0.02505, 0.08047, 0.2569", \
                        "0.006064, 0.009903, 0.02507, 0.08051, 0.2569", \
                        "0.005929, 0.00962, 0.02471, 0.08014, 0.2566", \
                        "0.006083, 0.01017, 0.02498, 0.08033, 0.2567", \
                        "0.0067, 0.01027, 0.02533, 0.08059, 0.257");
                }
            }
            max_capacitance : 2.016;
            max_transition : 1500;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("15.85, 25.84, 65.41, 210.3, 671.2", \
                        "35.01, 44.76, 84.36, 229.3, 690.2", \
                        "102.9, 118.4, 159.4, 304.1, 765", \
                        "271.9, 322.9, 401.8, 548.7, 1009", \
                        "614.6, 758.1, 984.9, 1243, 1704");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("25.65, 46.5, 129.1, 431.6, 1394", \
                        "42.58, 63.77, 146.2, 448.4, 1411", \
                        "101.8, 128.7, 210.9, 512.9, 1475", \
                        "208.5, 290.3, 422.3, 724.3, 1687", \
                        "303.9, 519.3, 885.2, 1325, 2287");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("12.88, 27.83, 83.86, 295.5, 967.6", \
                        "14.55, 27.11, 83.5, 295.5, 967.6", \
                        "45.42, 40.67, 85.14, 295.3, 967.7", \
                        "104, 110.1, 121.6, 295.6, 967.6", \
                        "280.2, 304.2, 324.5, 377.6, 967.7");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("26.79, 58.42, 183.1, 647, 2124", \
                        "26.87, 59.14, 182.8, 646.9, 2124", \
                        "58.67, 72.09, 183.2, 647.2, 2124", \
                        "165.1, 182, 225.4, 647.3, 2124", \
                        "421.4, 490.1, 557.3, 745.8, 2124");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__inv_2") {
        leakage_power () {
            value : 0.0002221;
            when : "!A";
        }
        leakage_power () {
            value : 0.004249;
            when : "A";
        }
        area : 10.01;
        cell_footprint : "ovgate__inv";
        cell_leakage_power : 0.002235;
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
            capacitance : 0.003183;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.003168;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003198;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("-0.0001468, -0.0006152, -0.002503, -0.009432, -0.03148", \
                        "-0.0001675, -0.0006255, -0.002507, -0.009434, -0.03149", \
                        "-0.0002056, -0.0006594, -0.002527, -0.009443, -0.03149", \
                        "-0.0001815, -0.0006553, -0.002545, -0.009456, -0.0315", \
                        "-0.0001636, -0.0006486, -0.002542, -0.009471, -0.03151");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.0008801, 0.001358, 0.003252, 0.01018, 0.03223", \
                        "0.0008783, 0.001359, 0.003255, 0.01019, 0.03224", \
                        "0.0008591, 0.001323, 0.00321, 0.01014, 0.03219", \
                        "0.0008981, 0.001379, 0.003243, 0.01016, 0.03221", \
                        "0.0009476, 0.001401, 0.003283, 0.01019, 0.03225");
                }
            }
            max_capacitance : 0.252;
            max_transition : 1500;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("17.93, 27.85, 67.47, 212.4, 673.2", \
                        "37.16, 47.05, 86.45, 231.3, 692.1", \
                        "106.7, 121.5, 161.6, 306.2, 767", \
                        "285.8, 329.7, 404.8, 550.8, 1011", \
                        "654.1, 779.4, 991.8, 1245, 1706");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("30.13, 50.77, 133.3, 435.9, 1398", \
                        "47.24, 68.26, 150.5, 452.8, 1415", \
                        "108.5, 133.1, 215.3, 517.2, 1479", \
                        "230.2, 303.2, 426.7, 728.8, 1691", \
                        "361.1, 551, 896.9, 1329, 2291");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("14.79, 29.77, 86.44, 298.3, 970.2", \
                        "16.56, 29.9, 86.79, 298.3, 970.2", \
                        "43.49, 39.02, 87.77, 298.1, 970.3", \
                        "108.8, 112.6, 123, 298.4, 970.2", \
                        "286.1, 306.6, 324.7, 379.1, 970.3");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("31.35, 63.25, 189.2, 653.4, 2130", \
                        "34.27, 64.48, 189.3, 653.2, 2130", \
                        "61.03, 76.18, 189.5, 653.6, 2130", \
                        "169.3, 183.3, 228.6, 653.7, 2130", \
                        "442.1, 498.1, 558.2, 750, 2130");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__inv_4") {
        leakage_power () {
            value : 0.0004437;
            when : "!A";
        }
        leakage_power () {
            value : 0.008497;
            when : "A";
        }
        area : 12.51;
        cell_footprint : "ovgate__inv";
        cell_leakage_power : 0.00447;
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
            capacitance : 0.005788;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005709;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005867;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("-0.0004646, -0.001401, -0.005174, -0.01903, -0.06314", \
                        "-0.0005007, -0.001418, -0.005183, -0.01904, -0.06314", \
                        "-0.0005662, -0.001482, -0.005219, -0.01905, -0.06315", \
                        "-0.0005524, -0.001476, -0.005253, -0.01908, -0.06316", \
                        "-0.0004782, -0.001453, -0.00525, -0.01911, -0.06319");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.001534, 0.002492, 0.00628, 0.02014, 0.06424", \
                        "0.001534, 0.002494, 0.006286, 0.02015, 0.06425", \
                        "0.0015, 0.002423, 0.006195, 0.02005, 0.06416", \
                        "0.001539, 0.002559, 0.006263, 0.0201, 0.0642", \
                        "0.001693, 0.002587, 0.006351, 0.02017, 0.06427");
                }
            }
            max_capacitance : 0.504;
            max_transition : 1500;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("15.88, 25.87, 65.43, 210.3, 671.1", \
                        "35.05, 44.79, 84.39, 229.2, 690", \
                        "103, 118.5, 159.5, 304.1, 764.9", \
                        "272.2, 323, 401.9, 548.7, 1009", \
                        "615.5, 758.5, 985, 1243, 1704");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("25.74, 46.59, 129.2, 431.6, 1394", \
                        "42.67, 63.87, 146.3, 448.4, 1411", \
                        "102, 128.8, 211, 512.9, 1475", \
                        "209, 290.6, 422.3, 724.3, 1687", \
                        "305.1, 520, 885.4, 1325, 2287");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("12.9, 27.85, 83.87, 295.5, 967.3", \
                        "14.46, 27.14, 83.51, 295.5, 967.3", \
                        "45.35, 40.58, 85.15, 295.3, 967.5", \
                        "104.2, 110.2, 121.6, 295.6, 967.3", \
                        "280.3, 304.1, 324.5, 377.6, 967.5");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("26.84, 58.49, 183.1, 647, 2124", \
                        "27.08, 59.22, 182.9, 646.9, 2123", \
                        "58.67, 72.14, 183.3, 647.2, 2124", \
                        "165.2, 182, 225.4, 647.3, 2123", \
                        "421.7, 490.2, 557.2, 745.8, 2123");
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
