/* Written by `make char` (shareddiff/char/) from build/extracted/ and cells/. */
library ("shareddiff__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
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
        cell_leakage_power : 0.282998;
        leakage_power () {
            when : "!A";
            value : 0.00676393;
        }
        leakage_power () {
            when : "A";
            value : 0.559233;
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
            capacitance : 0.00299722;
            rise_capacitance : 0.00299969;
            fall_capacitance : 0.00299475;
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
                    values("0.0187131, 0.0248591, 0.0438143, 0.103816, 0.300182", "0.028134, 0.0340506, 0.0525636, 0.112811, 0.309549", "0.0470144, 0.0583259, 0.0853271, 0.146543, 0.343018", "0.0894918, 0.107093, 0.153118, 0.255569, 0.46446", "0.207787, 0.23462, 0.304998, 0.47242, 0.832865");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0146761, 0.0227936, 0.0496978, 0.13868, 0.433038", "0.0181632, 0.0245039, 0.0497066, 0.138688, 0.433047", "0.0358489, 0.0447388, 0.0655437, 0.1407, 0.433057", "0.0682823, 0.0831566, 0.122204, 0.204197, 0.444966", "0.16033, 0.180086, 0.237497, 0.382267, 0.674073");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0128152, 0.016163, 0.0263909, 0.0590061, 0.166171", "0.0180656, 0.0228371, 0.0341368, 0.0669433, 0.174225", "0.0205206, 0.0293422, 0.0507997, 0.0950165, 0.20268", "0.00646381, 0.0217617, 0.0596161, 0.141155, 0.299629", "-0.0800421, -0.0541893, 0.011011, 0.154046, 0.44228");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.00729774, 0.0112266, 0.0242557, 0.0674563, 0.21048", "0.0119644, 0.0151807, 0.0255743, 0.0674754, 0.210488", "0.0249258, 0.0312217, 0.045257, 0.0783078, 0.210551", "0.0567524, 0.0665832, 0.090811, 0.145151, 0.257853", "0.147356, 0.1633, 0.204693, 0.295771, 0.486037");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.00824585, 0.00847831, 0.00882241, 0.00906391, 0.00916462", "0.00807638, 0.00816316, 0.00841519, 0.00879882, 0.00905583", "0.00877737, 0.00870186, 0.00855323, 0.00858318, 0.00884811", "0.0125252, 0.0121355, 0.0114037, 0.0103651, 0.0094769", "0.0277535, 0.0268244, 0.0247271, 0.0213834, 0.0170101");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("-0.00136454, -0.00118789, -0.000980358, -0.000865166, -0.000822133", "-0.00177097, -0.00160486, -0.00128773, -0.00100302, -0.000869613", "-0.00163301, -0.00164782, -0.00156205, -0.00125393, -0.000981282", "0.00174369, 0.00114846, 7.51368e-05, -0.000748315, -0.000888826", "0.0167963, 0.0155555, 0.0125298, 0.00723928, 0.00260371");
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
