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
            value : 0.03443;
            when : "!A";
        }
        leakage_power () {
            value : 0.01027;
            when : "A";
        }
        area : 37.54;
        cell_footprint : "ovgate__buf";
        cell_leakage_power : 0.02235;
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
            capacitance : 0.005446;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005185;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005707;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.004898, 0.001298, -0.01366, -0.06909, -0.2455", \
                        "0.00499, 0.001309, -0.01371, -0.06911, -0.2455", \
                        "0.005009, 0.001303, -0.01373, -0.06911, -0.2455", \
                        "0.004816, 0.001112, -0.01389, -0.06923, -0.2456", \
                        "0.004845, 0.001121, -0.01389, -0.06921, -0.2455");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.006058, 0.009906, 0.02508, 0.07974, 0.2568", \
                        "0.006268, 0.01001, 0.02517, 0.08009, 0.2569", \
                        "0.005873, 0.009831, 0.02492, 0.07968, 0.2567", \
                        "0.005822, 0.009579, 0.02468, 0.0798, 0.2564", \
                        "0.005951, 0.0096, 0.02473, 0.07932, 0.2565");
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
                    values("145.2, 160, 205.8, 350.8, 811.6", \
                        "160.5, 176.8, 221.8, 366.5, 827.2", \
                        "225, 240.1, 285, 430.2, 891.3", \
                        "420.3, 441.4, 489.5, 634.5, 1095", \
                        "859.8, 913.7, 977.6, 1140, 1594");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("84.12, 106, 187.5, 491.7, 1453", \
                        "102.3, 123.4, 206.2, 509.2, 1470", \
                        "174.4, 195.2, 277.9, 580.8, 1543", \
                        "379.9, 425.5, 505.7, 807.8, 1768", \
                        "946.3, 1004, 1109, 1406, 2366");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("49.49, 55.53, 101.6, 308.7, 980.2", \
                        "54.41, 54.64, 100.2, 308.6, 979.7", \
                        "49.96, 53.85, 100.3, 309.4, 980.4", \
                        "98.44, 88.85, 104.8, 308.7, 980.4", \
                        "194.6, 184.5, 178.5, 332.7, 979.6");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("36.09, 61.12, 185.2, 649.2, 2126", \
                        "32.97, 63.45, 186.3, 650.8, 2125", \
                        "34.72, 64.21, 186, 649.2, 2126", \
                        "99.72, 115.8, 188.2, 650.2, 2125", \
                        "119.7, 185.7, 225.1, 651.1, 2126");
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
        cell_leakage_power : 0.006589;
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
            capacitance : 0.001993;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001917;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002069;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.001387, 0.0004528, -0.0033, -0.01715, -0.06125", \
                        "0.001388, 0.0004668, -0.003289, -0.01714, -0.06124", \
                        "0.001391, 0.0004644, -0.003294, -0.01714, -0.06124", \
                        "0.001398, 0.0004305, -0.003332, -0.01717, -0.06126", \
                        "0.001413, 0.0004346, -0.003325, -0.01714, -0.06122");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.001591, 0.002553, 0.006349, 0.02003, 0.06429", \
                        "0.001543, 0.002589, 0.00636, 0.02011, 0.06428", \
                        "0.001607, 0.002509, 0.006315, 0.02003, 0.06427", \
                        "0.001517, 0.002454, 0.006228, 0.02003, 0.06416", \
                        "0.00157, 0.002484, 0.006295, 0.01998, 0.06424");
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
                    values("108.7, 123.9, 166.5, 310.4, 771.6", \
                        "128.3, 140.2, 183.3, 326.5, 787.9", \
                        "192.5, 204.8, 247.2, 391.1, 852", \
                        "362.4, 388.5, 449.6, 592.6, 1053", \
                        "762.3, 787.3, 870.4, 1027, 1481");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("99.84, 122.1, 204.3, 507.2, 1469", \
                        "116.6, 139, 221.4, 525.4, 1486", \
                        "187.8, 210.1, 292.3, 594.4, 1557", \
                        "405, 438.7, 519.9, 822.9, 1783", \
                        "1003, 1056, 1162, 1456, 2416");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("34.84, 55.64, 93.38, 303.1, 974.5", \
                        "43.33, 48.58, 93.7, 303, 974.4", \
                        "38.31, 49.19, 93.6, 302.3, 975.3", \
                        "81.56, 97.75, 123.7, 302.6, 975.1", \
                        "172.8, 128.1, 206.4, 319.2, 975.4");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("36.54, 64.77, 186.9, 649.4, 2126", \
                        "36.2, 63.64, 187.2, 651.4, 2125", \
                        "38.93, 64.86, 187.9, 649.1, 2126", \
                        "104.1, 109.8, 188.4, 650.7, 2126", \
                        "181.5, 168.9, 224.5, 648.2, 2126");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__clkbuf_16") {
        leakage_power () {
            value : 0.03443;
            when : "!A";
        }
        leakage_power () {
            value : 0.01027;
            when : "A";
        }
        area : 37.54;
        cell_footprint : "ovgate__clkbuf";
        cell_leakage_power : 0.02235;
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
            capacitance : 0.005446;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005185;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005707;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.004898, 0.001298, -0.01366, -0.06909, -0.2455", \
                        "0.00499, 0.001309, -0.01371, -0.06911, -0.2455", \
                        "0.005009, 0.001303, -0.01373, -0.06911, -0.2455", \
                        "0.004816, 0.001112, -0.01389, -0.06923, -0.2456", \
                        "0.004845, 0.001121, -0.01389, -0.06921, -0.2455");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.006058, 0.009906, 0.02508, 0.07974, 0.2568", \
                        "0.006268, 0.01001, 0.02517, 0.08009, 0.2569", \
                        "0.005873, 0.009831, 0.02492, 0.07968, 0.2567", \
                        "0.005822, 0.009579, 0.02468, 0.0798, 0.2564", \
                        "0.005951, 0.0096, 0.02473, 0.07932, 0.2565");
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
                    values("145.2, 160, 205.8, 350.8, 811.6", \
                        "160.5, 176.8, 221.8, 366.5, 827.2", \
                        "225, 240.1, 285, 430.2, 891.3", \
                        "420.3, 441.4, 489.5, 634.5, 1095", \
                        "859.8, 913.7, 977.6, 1140, 1594");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("84.12, 106, 187.5, 491.7, 1453", \
                        "102.3, 123.4, 206.2, 509.2, 1470", \
                        "174.4, 195.2, 277.9, 580.8, 1543", \
                        "379.9, 425.5, 505.7, 807.8, 1768", \
                        "946.3, 1004, 1109, 1406, 2366");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("49.49, 55.53, 101.6, 308.7, 980.2", \
                        "54.41, 54.64, 100.2, 308.6, 979.7", \
                        "49.96, 53.85, 100.3, 309.4, 980.4", \
                        "98.44, 88.85, 104.8, 308.7, 980.4", \
                        "194.6, 184.5, 178.5, 332.7, 979.6");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("36.09, 61.12, 185.2, 649.2, 2126", \
                        "32.97, 63.45, 186.3, 650.8, 2125", \
                        "34.72, 64.21, 186, 649.2, 2126", \
                        "99.72, 115.8, 188.2, 650.2, 2125", \
                        "119.7, 185.7, 225.1, 651.1, 2126");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("ovgate__decap_8") {
        area : 20.02;
        cell_footprint : "ovgate__decap";
        cell_leakage_power : -4.165e-07;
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
            value : 0.001775;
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
            capacitance : 0.02216;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.02118;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.02314;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("-0.0009659, -0.004696, -0.01979, -0.07523, -0.2516", \
                        "-0.001191, -0.004838, -0.01981, -0.07521, -0.2516", \
                        "-0.001181, -0.004858, -0.01994, -0.07531, -0.2517", \
                        "-0.00146, -0.005117, -0.02012, -0.07541, -0.2517", \
                        "-0.000884, -0.0049, -0.02012, -0.07553, -0.2519");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.0062, 0.01014, 0.02523, 0.08014, 0.257", \
                        "0.006218, 0.01007, 0.02526, 0.08027, 0.257", \
                        "0.006329, 0.01012, 0.02532, 0.08005, 0.2571", \
                        "0.006203, 0.009938, 0.0246, 0.07931, 0.2562", \
                        "0.006837, 0.0109, 0.02539, 0.07994, 0.2568");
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
                    values("15.85, 25.84, 65.41, 210.3, 671.4", \
                        "34.1, 43.57, 82.68, 227.2, 688.3", \
                        "93.99, 108, 153, 296.4, 756.6", \
                        "242.9, 314.9, 379.7, 534.2, 993", \
                        "603.8, 748.5, 975.4, 1238, 1699");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("25.64, 46.48, 128.8, 431.6, 1395", \
                        "41.78, 62.63, 144.8, 446.9, 1410", \
                        "93.66, 126, 207, 508.2, 1471", \
                        "191.8, 282, 416.3, 715.4, 1677", \
                        "299.1, 513.6, 882.6, 1323, 2284");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("12.88, 27.83, 83.85, 294.9, 967.7", \
                        "18.44, 28.22, 84.08, 299.5, 969.6", \
                        "42.93, 51.96, 92.78, 296.9, 968.5", \
                        "171.7, 169.5, 139.4, 307.2, 969.1", \
                        "304.9, 315.1, 345.6, 383.2, 969.6");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("26.76, 58.39, 183.1, 646.8, 2124", \
                        "29.06, 59.31, 182.9, 646.6, 2124", \
                        "63.73, 78.36, 183.3, 647.3, 2124", \
                        "187.5, 210.8, 230, 647.3, 2124", \
                        "435.1, 497.5, 562.7, 754.1, 2124");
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
            capacitance : 0.003095;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002973;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003217;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("-3.89e-05, -0.0005077, -0.002395, -0.009324, -0.03138", \
                        "-3.212e-05, -0.0005268, -0.002399, -0.009323, -0.03137", \
                        "-6.077e-05, -0.0005275, -0.002413, -0.009334, -0.03138", \
                        "-0.0001119, -0.0005655, -0.002439, -0.009349, -0.03139", \
                        "-4.367e-05, -0.00054, -0.00244, -0.009364, -0.0314");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.0009088, 0.001396, 0.003286, 0.01014, 0.03225", \
                        "0.0008995, 0.00138, 0.003279, 0.01015, 0.03225", \
                        "0.000907, 0.001386, 0.003286, 0.01013, 0.03226", \
                        "0.0008925, 0.001363, 0.003197, 0.01003, 0.03214", \
                        "0.0009901, 0.001465, 0.003294, 0.01012, 0.03223");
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
                    values("17.93, 27.84, 67.47, 212.4, 673.3", \
                        "36.17, 45.54, 84.87, 229.3, 690.3", \
                        "96.18, 111.6, 155.2, 298.4, 758.5", \
                        "265.5, 320.6, 383.1, 536.4, 994.9", \
                        "641.6, 767, 983.7, 1240, 1701");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("30.13, 50.78, 133.3, 435.9, 1399", \
                        "46.3, 67.04, 149.1, 451.2, 1414", \
                        "101.1, 130.4, 211.2, 512.5, 1475", \
                        "211.7, 296.8, 420.9, 719.7, 1681", \
                        "356, 548.3, 893.3, 1327, 2289");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("14.79, 29.77, 86.44, 299, 970.5", \
                        "19.58, 29.58, 86.89, 302.5, 972.2", \
                        "43.63, 54.08, 95.08, 300.9, 971.3", \
                        "180.4, 163.1, 141, 309.3, 971.7", \
                        "324.3, 330.6, 344.4, 384.7, 972.2");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("31.34, 63.22, 189.2, 653.3, 2130", \
                        "34.61, 64.48, 189.3, 653, 2130", \
                        "59.32, 82.48, 189.6, 653.6, 2130", \
                        "191, 209.6, 234.8, 653.7, 2130", \
                        "445.3, 507.4, 561.8, 758.4, 2130");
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
            capacitance : 0.005774;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00552;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.006028;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("-0.0002523, -0.001185, -0.004958, -0.01882, -0.06292", \
                        "-0.0003099, -0.001223, -0.004965, -0.01882, -0.06292", \
                        "-0.0003067, -0.001224, -0.004996, -0.01884, -0.06293", \
                        "-0.0003758, -0.00129, -0.005041, -0.01886, -0.06295", \
                        "-0.0002333, -0.001237, -0.005041, -0.01889, -0.06297");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.001588, 0.002575, 0.006346, 0.02007, 0.06428", \
                        "0.001572, 0.002536, 0.006334, 0.02009, 0.06428", \
                        "0.0016, 0.002548, 0.006349, 0.02003, 0.0643", \
                        "0.001568, 0.002503, 0.006169, 0.01985, 0.06406", \
                        "0.001728, 0.002744, 0.006367, 0.02, 0.06423");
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
                    values("15.88, 25.87, 65.42, 210.3, 671.2", \
                        "34.14, 43.6, 82.7, 227.2, 688.2", \
                        "94.05, 108, 153, 296.3, 756.4", \
                        "243.4, 315.1, 379.8, 534.2, 992.8", \
                        "604.6, 748.9, 975.6, 1238, 1699");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("25.72, 46.57, 128.9, 431.6, 1394", \
                        "41.87, 62.72, 144.9, 446.9, 1410", \
                        "93.83, 126.1, 207.1, 508.2, 1471", \
                        "192.2, 282.4, 416.4, 715.5, 1677", \
                        "300.2, 514.3, 882.8, 1323, 2284");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("12.9, 27.84, 83.87, 294.8, 967.4", \
                        "18.44, 28.22, 84.09, 299.4, 969.4", \
                        "42.91, 51.96, 92.78, 296.9, 968.3", \
                        "171.9, 169.3, 139.4, 307.1, 968.9", \
                        "305.7, 315.4, 345.6, 383.1, 969.3");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("26.82, 58.45, 183.2, 646.8, 2124", \
                        "29.2, 59.38, 183, 646.7, 2124", \
                        "63.5, 78.41, 183.4, 647.4, 2124", \
                        "187.3, 210.7, 230, 647.4, 2124", \
                        "435, 497.5, 562.6, 754.1, 2124");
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
        cell_leakage_power : 4.77e-09;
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
