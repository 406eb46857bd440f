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
            capacitance : 0.005194;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.004978;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00541;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.005013, 0.001284, -0.01365, -0.06909, -0.2455", \
                        "0.004848, 0.00116, -0.01367, -0.06909, -0.2455", \
                        "0.004835, 0.001128, -0.01371, -0.06911, -0.2455", \
                        "0.004859, 0.001167, -0.01395, -0.06929, -0.2456", \
                        "0.004815, 0.001108, -0.01389, -0.06921, -0.2455");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.00613, 0.009752, 0.02512, 0.07931, 0.2568", \
                        "0.006337, 0.01003, 0.02519, 0.07955, 0.2568", \
                        "0.006151, 0.009969, 0.02508, 0.07948, 0.2567", \
                        "0.00589, 0.009382, 0.02472, 0.07893, 0.2564", \
                        "0.005886, 0.009609, 0.02471, 0.07877, 0.2565");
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
                    values("145.3, 160, 205.8, 350.8, 811.6", \
                        "160.5, 176.8, 221.8, 366.5, 827.3", \
                        "222.8, 239.4, 284.1, 429.1, 890.1", \
                        "416.4, 438.6, 486.5, 631.5, 1093", \
                        "866.4, 906.5, 975.3, 1141, 1595");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("84.12, 106, 187.6, 490.7, 1453", \
                        "102.3, 123.4, 206.2, 509.3, 1471", \
                        "175.1, 196.5, 279.2, 583.5, 1545", \
                        "375.7, 423.5, 503.1, 803.4, 1765", \
                        "936.3, 990.6, 1106, 1403, 2362");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("49.83, 55.33, 101.5, 306.9, 978.4", \
                        "54.4, 54.63, 100.2, 306.7, 978.3", \
                        "52.1, 53.75, 99.93, 306.9, 978.3", \
                        "102.9, 96.78, 104.4, 306.2, 979.4", \
                        "223.6, 189, 197.6, 335.7, 980.1");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("36.1, 61.12, 185.2, 648.9, 2125", \
                        "32.97, 63.45, 186.4, 651.1, 2126", \
                        "33.22, 62.76, 186, 651.3, 2126", \
                        "101.2, 115, 187.8, 649.1, 2125", \
                        "130.6, 201.4, 241.1, 653.3, 2126");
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
            capacitance : 0.001937;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001837;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002036;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.001333, 0.000449, -0.003303, -0.01715, -0.06125", \
                        "0.001409, 0.0004879, -0.003297, -0.01714, -0.06124", \
                        "0.001418, 0.0004856, -0.003305, -0.01714, -0.06125", \
                        "0.001355, 0.0004217, -0.00335, -0.01719, -0.06128", \
                        "0.001362, 0.0004058, -0.003336, -0.01715, -0.06123");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.001665, 0.002571, 0.00637, 0.01993, 0.06428", \
                        "0.001494, 0.002598, 0.006362, 0.01998, 0.06427", \
                        "0.001464, 0.002578, 0.006337, 0.01997, 0.06426", \
                        "0.001572, 0.002455, 0.006258, 0.01983, 0.06418", \
                        "0.001577, 0.0025, 0.006271, 0.01983, 0.06423");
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
                    values("108.7, 123.8, 166.5, 310.4, 771.2", \
                        "128.3, 140.3, 183.3, 326.5, 787.2", \
                        "192.1, 203.9, 246.5, 389.9, 850.7", \
                        "357.6, 381.9, 446.9, 589.8, 1051", \
                        "741.2, 763.7, 868.7, 1026, 1477");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("99.84, 122.1, 204.3, 506.1, 1470", \
                        "116.6, 139, 221.3, 525.4, 1487", \
                        "189.2, 211.3, 293.6, 598.7, 1560", \
                        "397.4, 436.3, 516.7, 817, 1780", \
                        "981.1, 1049, 1152, 1450, 2409");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("35.28, 55.64, 93.4, 302.5, 974.9", \
                        "43.32, 48.58, 93.7, 302, 974.9", \
                        "41.37, 46.06, 93.03, 302.3, 974.9", \
                        "85.82, 102.9, 129.1, 302.4, 974.4", \
                        "142.2, 153.9, 232.6, 327.9, 973.7");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("36.54, 64.55, 186.9, 649.1, 2126", \
                        "36.2, 63.64, 187.2, 651.6, 2126", \
                        "35.91, 62.98, 186.5, 651.8, 2126", \
                        "104.6, 114.1, 186.6, 650.4, 2126", \
                        "191.2, 198.2, 226.5, 649.3, 2126");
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
            capacitance : 0.004378;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00413;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004627;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.003961, 0.0009661, -0.01163, -0.05825, -0.2067", \
                        "0.003998, 0.0009309, -0.01162, -0.05823, -0.2067", \
                        "0.003995, 0.0009159, -0.01165, -0.05824, -0.2067", \
                        "0.003986, 0.0009086, -0.01177, -0.05834, -0.2067", \
                        "0.003898, 0.0007947, -0.01179, -0.05832, -0.2067");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("0.004536, 0.008562, 0.02112, 0.06632, 0.2159", \
                        "0.005054, 0.008356, 0.02115, 0.06614, 0.2159", \
                        "0.005206, 0.008253, 0.02111, 0.0661, 0.2159", \
                        "0.004298, 0.008316, 0.02085, 0.06602, 0.2157", \
                        "0.00509, 0.008188, 0.02092, 0.06621, 0.2158");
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
                    values("134.3, 155.9, 229.3, 497.6, 1351", \
                        "148.3, 173, 245.7, 514.1, 1368", \
                        "211.6, 235.9, 308.9, 577.3, 1431", \
                        "388.5, 431.8, 507, 775, 1629", \
                        "794.8, 870.8, 966.3, 1236, 2085");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("121.1, 143.1, 213.2, 469, 1278", \
                        "137.6, 160.9, 230, 484.4, 1295", \
                        "210, 233, 302.5, 558.8, 1368", \
                        "436.2, 462.2, 533, 787.4, 1597", \
                        "1064, 1095, 1203, 1452, 2259");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("54.47, 64.73, 158.5, 541.3, 1758", \
                        "53.2, 63.52, 158, 541.4, 1758", \
                        "50.73, 62.3, 158.5, 541.4, 1758", \
                        "102.9, 110.6, 162.2, 543.4, 1759", \
                        "207.5, 225.7, 223.9, 549.4, 1759");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00848, 0.03392, 0.1357, 0.5088, 1.696");
                    values("41.6, 62.22, 158.8, 547.2, 1790", \
                        "48.13, 64.71, 160.3, 547.8, 1789", \
                        "46.53, 65.88, 159.6, 547.9, 1789", \
                        "96.63, 75.42, 159, 547.4, 1790", \
                        "179.7, 134.8, 210, 548.1, 1790");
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
            capacitance : 0.02079;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.01934;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.02225;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("-0.0009468, -0.004581, -0.01964, -0.07508, -0.2515", \
                        "-0.001136, -0.004859, -0.01981, -0.07521, -0.2516", \
                        "-0.001157, -0.005019, -0.01992, -0.07526, -0.2516", \
                        "-0.001476, -0.005146, -0.02012, -0.07539, -0.2517", \
                        "-0.0008942, -0.004901, -0.02011, -0.07552, -0.2518");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("0.006161, 0.01013, 0.02521, 0.08065, 0.2569", \
                        "0.006337, 0.01016, 0.02528, 0.08074, 0.2571", \
                        "0.006346, 0.01013, 0.02527, 0.08076, 0.2571", \
                        "0.006118, 0.009595, 0.02412, 0.07933, 0.2556", \
                        "0.007078, 0.0108, 0.02529, 0.08041, 0.2566");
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
                    values("15.85, 25.84, 65.41, 210.3, 670.9", \
                        "34.1, 43.58, 82.68, 227.2, 688.3", \
                        "86.74, 112.7, 155.5, 299.7, 760.4", \
                        "225, 307.6, 375.2, 531.7, 990.1", \
                        "597, 737.3, 968.7, 1236, 1697");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("25.65, 46.5, 128.9, 431.6, 1394", \
                        "41.79, 62.64, 144.9, 446.9, 1410", \
                        "91.35, 124.6, 206.1, 507.3, 1470", \
                        "178.1, 279.1, 412.5, 711.8, 1673", \
                        "297.3, 510, 878.5, 1322, 2284");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("12.88, 27.83, 83.86, 296.3, 968.1", \
                        "18.44, 28.22, 84.08, 299.5, 970.2", \
                        "68.29, 63.79, 87.8, 298.5, 970.2", \
                        "192.3, 193.4, 142.8, 306.5, 968.7", \
                        "328.1, 352.4, 361.4, 383.7, 970.6");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.01008, 0.04032, 0.1613, 0.6048, 2.016");
                    values("26.79, 58.42, 183.1, 647, 2124", \
                        "29.06, 59.31, 182.9, 647.1, 2124", \
                        "76.1, 89.17, 183.4, 647.2, 2124", \
                        "176.6, 231.7, 234.5, 648.6, 2124", \
                        "441.7, 515.9, 571.8, 757, 2124");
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
            capacitance : 0.002968;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002792;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003144;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("-4.311e-06, -0.0005166, -0.002392, -0.009321, -0.03137", \
                        "-2.362e-05, -0.0005293, -0.002399, -0.009323, -0.03137", \
                        "-5.954e-05, -0.0005479, -0.002412, -0.009328, -0.03138", \
                        "-0.000121, -0.0005738, -0.002442, -0.009347, -0.03139", \
                        "-4.57e-05, -0.0005411, -0.00244, -0.009364, -0.0314");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("0.000907, 0.001397, 0.003285, 0.01022, 0.03225", \
                        "0.0009049, 0.00139, 0.00328, 0.01021, 0.03225", \
                        "0.0009049, 0.001388, 0.00328, 0.01022, 0.03226", \
                        "0.0008779, 0.001317, 0.003137, 0.01004, 0.03207", \
                        "0.001024, 0.001453, 0.003281, 0.01017, 0.0322");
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
                    values("17.93, 27.85, 67.47, 212.4, 672.9", \
                        "36.17, 45.54, 84.87, 229.4, 690.2", \
                        "98.89, 115.8, 157.7, 301.8, 762.3", \
                        "249.1, 314, 378.7, 533.8, 992.1", \
                        "647.4, 757.6, 976.9, 1239, 1699");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("30.13, 50.77, 133.3, 435.9, 1399", \
                        "46.31, 67.05, 149.1, 451.2, 1414", \
                        "104.2, 129.1, 210.3, 511.6, 1474", \
                        "200, 292.1, 418, 716.2, 1677", \
                        "351.5, 540.6, 889.4, 1326, 2288");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("14.79, 29.77, 86.44, 300.1, 971", \
                        "19.58, 29.59, 86.89, 302.4, 972.9", \
                        "66.82, 62.82, 90.11, 301.2, 973", \
                        "203.8, 186.6, 144.8, 309.6, 971.6", \
                        "318.6, 357.2, 358.8, 385.2, 973.3");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00126, 0.00504, 0.02016, 0.0756, 0.252");
                    values("31.35, 63.25, 189.2, 653.3, 2130", \
                        "34.62, 64.47, 189.3, 653.4, 2130", \
                        "78.45, 90.82, 189.6, 653.5, 2130", \
                        "206.5, 229.5, 239.4, 654.6, 2130", \
                        "465.8, 510.6, 572.9, 761.2, 2130");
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
            capacitance : 0.005424;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005044;
            max_transition : 1500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005805;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("-0.0002786, -0.001188, -0.004952, -0.01881, -0.06291", \
                        "-0.0002962, -0.001229, -0.004966, -0.01882, -0.06292", \
                        "-0.0003006, -0.001267, -0.00499, -0.01883, -0.06292", \
                        "-0.0003799, -0.001297, -0.005042, -0.01886, -0.06294", \
                        "-0.0002358, -0.001237, -0.005039, -0.01889, -0.06297");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("0.001583, 0.002577, 0.006345, 0.02021, 0.06428", \
                        "0.0016, 0.002555, 0.006336, 0.0202, 0.06428", \
                        "0.001605, 0.002549, 0.006337, 0.02021, 0.06429", \
                        "0.001547, 0.002417, 0.006049, 0.01985, 0.06391", \
                        "0.001789, 0.002719, 0.00634, 0.02012, 0.06418");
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
                    values("15.88, 25.87, 65.43, 210.3, 670.8", \
                        "34.14, 43.6, 82.7, 227.2, 688.1", \
                        "86.98, 112.8, 155.5, 299.7, 760.3", \
                        "225.5, 307.8, 375.3, 531.7, 989.9", \
                        "598, 737.7, 968.9, 1237, 1697");
                }
                cell_rise ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("25.74, 46.59, 129, 431.6, 1394", \
                        "41.88, 62.73, 144.9, 447, 1410", \
                        "91.66, 124.8, 206.1, 507.3, 1470", \
                        "178.5, 279.6, 412.6, 711.9, 1673", \
                        "298.4, 510.6, 878.7, 1322, 2283");
                }
                fall_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("12.9, 27.85, 83.87, 296.2, 967.9", \
                        "18.44, 28.22, 84.09, 299.4, 969.9", \
                        "68.25, 63.71, 87.8, 298.4, 970", \
                        "192.7, 193.3, 142.8, 306.5, 968.5", \
                        "327.6, 352.5, 361.3, 383.6, 970.3");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("10, 40, 150, 500, 1500");
                    index_2("0.00252, 0.01008, 0.04032, 0.1512, 0.504");
                    values("26.84, 58.49, 183.2, 647, 2124", \
                        "29.2, 59.38, 183, 647.1, 2124", \
                        "76.1, 89.15, 183.4, 647.2, 2124", \
                        "176.8, 231.6, 234.6, 648.6, 2124", \
                        "442.6, 515.7, 571.7, 757, 2124");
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
