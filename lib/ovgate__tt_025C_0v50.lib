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
            capacitance : 0.005532;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005478;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005587;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.005064, 0.001356, -0.01369, -0.06908, -0.2455", \
                        "0.005018, 0.001336, -0.01368, -0.06908, -0.2455", \
                        "0.004983, 0.00128, -0.01375, -0.06913, -0.2455", \
                        "0.004857, 0.001205, -0.01382, -0.06916, -0.2455", \
                        "0.004913, 0.001308, -0.01386, -0.06918, -0.2455");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.006064, 0.009909, 0.02506, 0.0805, 0.2569", \
                        "0.006087, 0.009838, 0.02503, 0.08047, 0.2569", \
                        "0.005845, 0.009734, 0.02497, 0.08035, 0.2568", \
                        "0.005614, 0.009232, 0.02419, 0.07963, 0.2561", \
                        "0.00648, 0.009556, 0.02499, 0.08049, 0.2569");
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
            value : 0.004566;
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
            capacitance : 0.002046;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002027;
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
                    values("0.001384, 0.0004783, -0.003277, -0.01713, -0.06124", \
                        "0.001393, 0.0004733, -0.003283, -0.01713, -0.06124", \
                        "0.00138, 0.0004528, -0.003304, -0.01715, -0.06125", \
                        "0.001341, 0.0004247, -0.003313, -0.01714, -0.06123", \
                        "0.00137, 0.0004945, -0.003298, -0.01714, -0.06123");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.00159, 0.002555, 0.006365, 0.0202, 0.06431", \
                        "0.001601, 0.002553, 0.006358, 0.0202, 0.0643", \
                        "0.001555, 0.002503, 0.006333, 0.02017, 0.06428", \
                        "0.001498, 0.002433, 0.006219, 0.02006, 0.06417", \
                        "0.001555, 0.002431, 0.006212, 0.02012, 0.06423");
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
            value : 0.009456;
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
            capacitance : 0.004676;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.004627;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004725;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.004186, 0.001067, -0.01159, -0.0582, -0.2066", \
                        "0.004153, 0.001051, -0.01159, -0.0582, -0.2066", \
                        "0.004134, 0.001014, -0.01164, -0.05823, -0.2066", \
                        "0.003988, 0.0009193, -0.0117, -0.05825, -0.2066", \
                        "0.004204, 0.0009095, -0.0117, -0.05829, -0.2067");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.005068, 0.008321, 0.02102, 0.06767, 0.2161", \
                        "0.00496, 0.008361, 0.02101, 0.06765, 0.2161", \
                        "0.00506, 0.00816, 0.02101, 0.06758, 0.216", \
                        "0.004893, 0.008112, 0.02078, 0.06746, 0.2159", \
                        "0.00493, 0.00886, 0.02099, 0.06796, 0.2164");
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
        cell_leakage_power : -4.604e-07;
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
            value : 0.001778;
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
            capacitance : 0.02232;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.02216;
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
                    values("-0.0009575, -0.0047, -0.01979, -0.07523, -0.2516", \
                        "-0.001096, -0.004772, -0.01983, -0.07525, -0.2517", \
                        "-0.001359, -0.005026, -0.01997, -0.07531, -0.2517", \
                        "-0.001303, -0.004998, -0.02011, -0.07541, -0.2517", \
                        "-0.001003, -0.004905, -0.02009, -0.07553, -0.2518");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.006394, 0.01019, 0.02536, 0.08078, 0.2572", \
                        "0.006313, 0.01017, 0.02535, 0.08079, 0.2572", \
                        "0.006203, 0.009896, 0.02499, 0.08042, 0.2568", \
                        "0.006366, 0.01045, 0.02526, 0.08062, 0.257", \
                        "0.006983, 0.01058, 0.02561, 0.08086, 0.2573");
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
            value : 0.0002224;
            when : "!A";
        }
        leakage_power () {
            value : 0.004249;
            when : "A";
        }
        area : 10.01;
        cell_footprint : "ovgate__inv";
        cell_leakage_power : 0.002236;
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
            capacitance : 0.003162;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.003126;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003199;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("-3.901e-05, -0.0005074, -0.002395, -0.009325, -0.03138", \
                        "-5.976e-05, -0.0005177, -0.002399, -0.009326, -0.03138", \
                        "-9.785e-05, -0.0005516, -0.002419, -0.009335, -0.03138", \
                        "-7.373e-05, -0.0005474, -0.002437, -0.009348, -0.03139", \
                        "-5.582e-05, -0.0005408, -0.002435, -0.009364, -0.0314");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.0009176, 0.001392, 0.003288, 0.01022, 0.03227", \
                        "0.0009117, 0.001392, 0.00329, 0.01022, 0.03227", \
                        "0.0008941, 0.001359, 0.003246, 0.01017, 0.03223", \
                        "0.0009334, 0.001414, 0.003278, 0.0102, 0.03225", \
                        "0.0009829, 0.001446, 0.003318, 0.01023, 0.03228");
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
            value : 0.0004442;
            when : "!A";
        }
        leakage_power () {
            value : 0.008497;
            when : "A";
        }
        area : 12.51;
        cell_footprint : "ovgate__inv";
        cell_leakage_power : 0.004471;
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
            capacitance : 0.005824;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00578;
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
                    values("-0.000249, -0.001185, -0.004959, -0.01882, -0.06292", \
                        "-0.0002852, -0.001202, -0.004968, -0.01882, -0.06292", \
                        "-0.0003506, -0.001267, -0.005003, -0.01884, -0.06293", \
                        "-0.0003369, -0.001261, -0.005037, -0.01886, -0.06295", \
                        "-0.0002626, -0.001238, -0.005035, -0.01889, -0.06297");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.00161, 0.002559, 0.006352, 0.02021, 0.06431", \
                        "0.001596, 0.00256, 0.006356, 0.02022, 0.06432", \
                        "0.001569, 0.002492, 0.006266, 0.02012, 0.06423", \
                        "0.00161, 0.00263, 0.006333, 0.02017, 0.06427", \
                        "0.001764, 0.002663, 0.006421, 0.02023, 0.06433");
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
        cell_leakage_power : 3.903e-09;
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
