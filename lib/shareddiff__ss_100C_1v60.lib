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
            capacitance : 0.00295329;
            rise_capacitance : 0.00295379;
            fall_capacitance : 0.00295278;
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
                    values("0.0238901, 0.0315024, 0.0548889, 0.129569, 0.374912", "0.033365, 0.0406468, 0.0640606, 0.139188, 0.384841", "0.055793, 0.068854, 0.0991794, 0.174074, 0.419981", "0.0897779, 0.114028, 0.173492, 0.293552, 0.545091", "0.151279, 0.190501, 0.291929, 0.519138, 0.951556");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0194096, 0.0294432, 0.0627658, 0.173071, 0.538026", "0.0209017, 0.0296511, 0.0627788, 0.173078, 0.538034", "0.0420841, 0.0510714, 0.0739187, 0.173204, 0.538053", "0.0836055, 0.101942, 0.144145, 0.228396, 0.541414", "0.17608, 0.207211, 0.288091, 0.456862, 0.756579");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.018198, 0.0230565, 0.0379792, 0.0858064, 0.243133", "0.0265416, 0.0317609, 0.0469407, 0.0951121, 0.252609", "0.0413427, 0.0514812, 0.0759743, 0.128252, 0.285984", "0.059791, 0.0786874, 0.12453, 0.220421, 0.403989", "0.0676081, 0.10191, 0.186071, 0.364076, 0.707442");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0113566, 0.0171452, 0.0364573, 0.100585, 0.312888", "0.0137692, 0.0183914, 0.0364654, 0.100598, 0.312895", "0.0290035, 0.0355807, 0.051896, 0.103828, 0.312913", "0.0622809, 0.0743692, 0.103737, 0.16695, 0.331477", "0.150334, 0.171941, 0.224331, 0.335589, 0.559367");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.00682543, 0.00698683, 0.00717539, 0.00728341, 0.00732387", "0.00657745, 0.00669033, 0.00692049, 0.00715658, 0.00727717", "0.00668114, 0.00667777, 0.00672057, 0.00692449, 0.00715043", "0.00788108, 0.00773623, 0.00747233, 0.00718661, 0.00712207", "0.0133158, 0.012877, 0.0119681, 0.0105708, 0.00897981");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("-0.000819903, -0.000688905, -0.000545836, -0.000470378, -0.000444357", "-0.00120213, -0.00104108, -0.000777886, -0.000567376, -0.00047644", "-0.00138143, -0.00131224, -0.00111644, -0.000795207, -0.000568023", "-0.000469099, -0.000637819, -0.000854629, -0.000887001, -0.000686208", "0.0047739, 0.00420883, 0.00299776, 0.00136396, 0.000234955");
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
