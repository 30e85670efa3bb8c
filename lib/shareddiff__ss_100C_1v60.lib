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
            capacitance : 0.00295437;
            rise_capacitance : 0.00295491;
            fall_capacitance : 0.00295383;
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
                    values("0.0238948, 0.0315073, 0.0548935, 0.129573, 0.374915", "0.0333674, 0.0406496, 0.064064, 0.139192, 0.384845", "0.0557939, 0.0688556, 0.099182, 0.174077, 0.419984", "0.0897714, 0.114024, 0.173491, 0.293554, 0.545093", "0.151263, 0.190488, 0.291922, 0.519136, 0.951557");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0194096, 0.0294435, 0.0627664, 0.173072, 0.538027", "0.0209001, 0.0296497, 0.0627795, 0.173079, 0.538035", "0.0420871, 0.0510735, 0.073919, 0.173204, 0.538054", "0.0836126, 0.101948, 0.14415, 0.228398, 0.541414", "0.176083, 0.207215, 0.288098, 0.456868, 0.756582");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0181715, 0.0230303, 0.0379537, 0.0857811, 0.243108", "0.0265173, 0.0317373, 0.0469166, 0.0950886, 0.252585", "0.0413175, 0.051456, 0.0759503, 0.128229, 0.285961", "0.0597644, 0.0786614, 0.124504, 0.220396, 0.403966", "0.0675793, 0.101881, 0.186044, 0.36405, 0.707417");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.011354, 0.0171423, 0.0364541, 0.100582, 0.312884", "0.0137654, 0.018391, 0.0364618, 0.100594, 0.312891", "0.0290011, 0.0355796, 0.0518959, 0.103825, 0.312909", "0.0622771, 0.0743646, 0.103732, 0.166947, 0.331474", "0.150325, 0.171933, 0.224323, 0.335584, 0.559363");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.00682664, 0.00698804, 0.00717646, 0.00728416, 0.00732494", "0.00657777, 0.00669081, 0.00692122, 0.00715732, 0.00727823", "0.00668107, 0.00667777, 0.00672083, 0.00692491, 0.00715149", "0.00788066, 0.0077359, 0.00747227, 0.00718671, 0.00712154", "0.013315, 0.0128763, 0.0119677, 0.0105706, 0.00898087");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("-0.000819439, -0.000688429, -0.000545281, -0.000469791, -0.000443657", "-0.00120145, -0.00104042, -0.000777285, -0.000566718, -0.000475746", "-0.0013806, -0.00131172, -0.00111579, -0.000794562, -0.000567335", "-0.000468328, -0.000637077, -0.000853963, -0.000886366, -0.000685558", "0.00477482, 0.0042097, 0.00299856, 0.00136465, 0.000235583");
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
