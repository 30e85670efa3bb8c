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
            capacitance : 0.00300821;
            rise_capacitance : 0.00301072;
            fall_capacitance : 0.00300571;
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
                    values("0.0187729, 0.0249216, 0.0438806, 0.103884, 0.300252", "0.0281906, 0.0341026, 0.0526208, 0.112874, 0.309616", "0.0470711, 0.0583803, 0.0853812, 0.146597, 0.34308", "0.0895405, 0.107143, 0.153171, 0.255623, 0.464515", "0.207842, 0.234672, 0.305046, 0.472471, 0.832919");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0146901, 0.0228073, 0.0497126, 0.138696, 0.433055", "0.0181751, 0.0245113, 0.049724, 0.138705, 0.433063", "0.0358672, 0.0447569, 0.065558, 0.140711, 0.433072", "0.0683203, 0.0831883, 0.122237, 0.204215, 0.44498", "0.160363, 0.180123, 0.23753, 0.382301, 0.674095");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0128189, 0.0161671, 0.0263962, 0.0590127, 0.166179", "0.0180734, 0.0228437, 0.0341415, 0.0669493, 0.174232", "0.0205366, 0.0293549, 0.0508081, 0.0950221, 0.202686", "0.00649365, 0.0217851, 0.0596322, 0.141164, 0.299635", "-0.0799957, -0.0541505, 0.0110397, 0.154064, 0.44229");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.00730232, 0.0112306, 0.0242594, 0.0674597, 0.210483", "0.0119691, 0.0151816, 0.0255758, 0.0674788, 0.210491", "0.0249255, 0.0312254, 0.0452571, 0.0783074, 0.210554", "0.056762, 0.066591, 0.0908163, 0.145151, 0.257851", "0.147377, 0.163316, 0.204702, 0.295776, 0.486036");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.00825906, 0.00849272, 0.008838, 0.0090801, 0.0091811", "0.00808637, 0.00817398, 0.00842771, 0.0088135, 0.00907233", "0.00878537, 0.00871074, 0.00856304, 0.008595, 0.00886282", "0.0125316, 0.0121424, 0.0114117, 0.0103744, 0.00948799", "0.0277582, 0.0268297, 0.0247333, 0.0213912, 0.0170194");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("-0.00136513, -0.00118814, -0.000979829, -0.000863925, -0.000820598", "-0.00177163, -0.00160541, -0.00128772, -0.00100214, -0.000868285", "-0.00163414, -0.00164889, -0.00156289, -0.00125388, -0.000980316", "0.00174211, 0.00114708, 7.38678e-05, -0.000749288, -0.000888758", "0.0167939, 0.0155534, 0.0125281, 0.00723795, 0.00260267");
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
