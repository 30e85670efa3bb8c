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
            capacitance : 0.00299607;
            rise_capacitance : 0.00299844;
            fall_capacitance : 0.00299369;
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
                    values("0.0187103, 0.0248557, 0.0438109, 0.103813, 0.30018", "0.028133, 0.0340499, 0.052562, 0.112809, 0.309547", "0.0470203, 0.0583293, 0.0853277, 0.146542, 0.343016", "0.0895087, 0.107106, 0.153125, 0.255571, 0.464459", "0.207814, 0.234644, 0.305016, 0.472429, 0.832868");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0146765, 0.0227937, 0.0496975, 0.13868, 0.433038", "0.0181636, 0.0245046, 0.0497062, 0.138688, 0.433047", "0.0358427, 0.0447339, 0.0655412, 0.1407, 0.433056", "0.0682814, 0.0831515, 0.122197, 0.204192, 0.444965", "0.160336, 0.180091, 0.237495, 0.38226, 0.674068");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0128413, 0.0161893, 0.0264168, 0.0590319, 0.166197", "0.0180922, 0.0228629, 0.0341611, 0.0669677, 0.174249", "0.0205478, 0.0293693, 0.050825, 0.0950407, 0.202704", "0.00649393, 0.0217895, 0.0596425, 0.14118, 0.299653", "-0.0800089, -0.0541583, 0.01104, 0.154073, 0.442306");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.00730278, 0.0112301, 0.0242593, 0.0674599, 0.210483", "0.0119696, 0.015181, 0.0255779, 0.0674793, 0.210492", "0.024921, 0.0312268, 0.0452586, 0.0783114, 0.210554", "0.0567575, 0.0665883, 0.0908179, 0.145154, 0.257855", "0.147368, 0.163309, 0.204698, 0.295776, 0.48604");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.00824448, 0.00847675, 0.00882093, 0.00906261, 0.00916349", "0.0080765, 0.008163, 0.00841462, 0.00879807, 0.00905473", "0.00877844, 0.00870257, 0.00855371, 0.00858296, 0.00884879", "0.0125271, 0.012137, 0.0114047, 0.0103656, 0.00947759", "0.0277561, 0.0268269, 0.024729, 0.0213846, 0.0170108");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("-0.00136543, -0.00118863, -0.000981082, -0.000865985, -0.000823017", "-0.00177221, -0.00160595, -0.00128862, -0.00100389, -0.00087049", "-0.00163463, -0.00164908, -0.00156314, -0.00125486, -0.000982188", "0.00174172, 0.00114668, 7.36266e-05, -0.00074944, -0.000889795", "0.0167939, 0.0155532, 0.0125278, 0.0072377, 0.00260256");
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
