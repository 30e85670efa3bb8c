/* Written by `make char` (shareddiff/char/) from build/extracted/ and cells/. */
library ("shareddiff__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
        index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
        index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
    }
    cell ("fill_1") {
        area : 1.5984;
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : "pwell";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : "nwell";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
            related_bias_pin : "VPB";
        }
    }
    cell ("inv_1") {
        area : 3.1968;
        cell_leakage_power : 1.44751;
        leakage_power () {
            when : "!A";
            value : 0.0295691;
        }
        leakage_power () {
            when : "A";
            value : 2.86546;
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : "pwell";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : "nwell";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00296532;
            rise_capacitance : 0.00296588;
            fall_capacitance : 0.00296476;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 0.06;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.023966, 0.0315826, 0.054972, 0.129653, 0.374996", "0.0334295, 0.0407145, 0.0641344, 0.139267, 0.384923", "0.0558733, 0.0689276, 0.0992481, 0.174146, 0.420059", "0.0898548, 0.114106, 0.173567, 0.293621, 0.545162", "0.151359, 0.190578, 0.292004, 0.519212, 0.951626");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0194269, 0.0294611, 0.0627858, 0.173091, 0.538047", "0.0209073, 0.0296634, 0.0627995, 0.173099, 0.538055", "0.042121, 0.051093, 0.0739216, 0.173219, 0.538074", "0.0836499, 0.101995, 0.144178, 0.228405, 0.541431", "0.176144, 0.207273, 0.288145, 0.456898, 0.756594");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0181836, 0.0230433, 0.037969, 0.0857981, 0.243126", "0.0265308, 0.0317488, 0.0469305, 0.0951047, 0.252603", "0.0413391, 0.0514751, 0.0759659, 0.128243, 0.285977", "0.0598033, 0.0786935, 0.124528, 0.220414, 0.40398", "0.0676481, 0.101939, 0.186085, 0.364077, 0.707436");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0113606, 0.0171488, 0.0364603, 0.100588, 0.31289", "0.0137691, 0.018393, 0.0364679, 0.1006, 0.312897", "0.0290056, 0.0355818, 0.0518951, 0.103827, 0.312915", "0.0622846, 0.0743711, 0.103735, 0.166946, 0.331475", "0.15035, 0.171952, 0.224334, 0.335587, 0.559362");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.00683807, 0.00700016, 0.00718918, 0.00729709, 0.00733814", "0.00658698, 0.00670069, 0.00693233, 0.00716956, 0.00728983", "0.00668933, 0.00668617, 0.00673005, 0.00693573, 0.00716311", "0.00788781, 0.00774337, 0.0074802, 0.0071956, 0.00713314", "0.013321, 0.0128826, 0.0119747, 0.0105785, 0.00898927");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("-0.000820044, -0.000688578, -0.000544709, -0.000468713, -0.000442386", "-0.00120251, -0.0010413, -0.000777283, -0.000565957, -0.000474643", "-0.00138254, -0.00131339, -0.0011168, -0.000794528, -0.000566536", "-0.000470553, -0.000639174, -0.000855829, -0.000887512, -0.000685537", "0.00477197, 0.00420708, 0.00299624, 0.00136269, 0.000234363");
                }
            }
        }
    }
    cell ("tap_1") {
        area : 1.5984;
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
        }
    }
}
