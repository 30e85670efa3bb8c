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
    cell ("celem2_1") {
        area : 11.1888;
        cell_leakage_power : 1.77119;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 1.88596;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 1.91079;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 2.9039;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 1.90961;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 1.76335;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 0.253544;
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
            capacitance : 0.00283403;
            rise_capacitance : 0.00287905;
            fall_capacitance : 0.00278901;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00306923;
            rise_capacitance : 0.00308032;
            fall_capacitance : 0.00305814;
            max_transition : 1.5;
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            state_function : "IQ";
            max_capacitance : 0.06;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.153272, 0.16803, 0.21445, 0.358933, 0.82237", "0.161393, 0.176096, 0.222383, 0.366682, 0.829935", "0.185705, 0.200223, 0.246244, 0.390763, 0.85454", "0.24233, 0.256742, 0.30248, 0.447012, 0.911837", "0.321819, 0.337009, 0.383761, 0.528435, 0.994883");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.106062, 0.124189, 0.184886, 0.388147, 1.06347", "0.105867, 0.123967, 0.184601, 0.387797, 1.06317", "0.105978, 0.124047, 0.184533, 0.387624, 1.06291", "0.110506, 0.127764, 0.187079, 0.388357, 1.06283", "0.126405, 0.14218, 0.197132, 0.393266, 1.06518");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.227949, 0.236979, 0.262713, 0.331533, 0.524058", "0.238256, 0.247284, 0.273013, 0.341806, 0.534294", "0.270531, 0.279633, 0.305596, 0.374736, 0.56739", "0.400149, 0.409749, 0.437097, 0.508394, 0.702336", "0.813955, 0.826735, 0.862752, 0.952022, 1.16895");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0662372, 0.0724691, 0.0923153, 0.154193, 0.353764", "0.0662668, 0.0725014, 0.0923253, 0.154178, 0.353704", "0.0665249, 0.0729306, 0.0926332, 0.154265, 0.353749", "0.0680744, 0.074353, 0.0937449, 0.154921, 0.353894", "0.0841368, 0.0902851, 0.110357, 0.170719, 0.363807");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.156433, 0.171356, 0.218148, 0.362734, 0.825671", "0.165607, 0.180504, 0.22733, 0.372135, 0.834951", "0.195897, 0.210448, 0.256678, 0.401933, 0.866024", "0.262452, 0.276783, 0.322539, 0.467542, 0.93307", "0.352919, 0.367582, 0.413242, 0.556993, 1.02383");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.106191, 0.124322, 0.185031, 0.38828, 1.06354", "0.106026, 0.124144, 0.184832, 0.388093, 1.06343", "0.10605, 0.124109, 0.184632, 0.387749, 1.06308", "0.11026, 0.127706, 0.1876, 0.388867, 1.06278", "0.125963, 0.141391, 0.196183, 0.393329, 1.0663");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.223711, 0.232676, 0.258174, 0.326663, 0.519247", "0.231503, 0.240471, 0.265926, 0.334229, 0.526584", "0.264229, 0.273365, 0.299322, 0.368202, 0.560626", "0.420319, 0.429793, 0.457031, 0.528546, 0.722648", "0.957223, 0.969916, 1.00563, 1.09372, 1.30829");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0662859, 0.072517, 0.0923741, 0.154295, 0.353943", "0.0662786, 0.0725069, 0.0923331, 0.154212, 0.353798", "0.0665463, 0.0728734, 0.0925174, 0.154343, 0.353771", "0.0672526, 0.0735718, 0.093268, 0.154706, 0.353839", "0.0824383, 0.0882421, 0.106684, 0.166062, 0.359983");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0141872, 0.0144122, 0.0149688, 0.0160116, 0.0181277", "0.0138752, 0.0140973, 0.0146487, 0.0156934, 0.0178158", "0.0136208, 0.0138194, 0.0143481, 0.0154476, 0.0176756", "0.0138481, 0.0140053, 0.0144586, 0.0155797, 0.0180189", "0.0154979, 0.0156205, 0.0159858, 0.0169768, 0.0195131");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0315807, 0.0320236, 0.0331838, 0.0358462, 0.0424093", "0.031511, 0.0319539, 0.0331125, 0.0357721, 0.0423336", "0.0317686, 0.0322105, 0.0333902, 0.0360915, 0.0426874", "0.0355644, 0.0360216, 0.0372981, 0.0402584, 0.0471057", "0.0512948, 0.0518672, 0.0534711, 0.0573411, 0.0657806");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0161241, 0.0163702, 0.0169718, 0.0180102, 0.0200435", "0.0160889, 0.0163363, 0.0169541, 0.0180377, 0.020064", "0.0158392, 0.0160407, 0.0165962, 0.0177961, 0.0200469", "0.015902, 0.0160503, 0.0164869, 0.0176264, 0.020176", "0.0176445, 0.0177571, 0.0180959, 0.0190413, 0.0215577");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0309842, 0.0314206, 0.0325501, 0.0351443, 0.0416627", "0.0308449, 0.0312863, 0.0324191, 0.034999, 0.0414942", "0.0309727, 0.031422, 0.0326053, 0.0352731, 0.0418039", "0.0360236, 0.0364664, 0.0377114, 0.0406909, 0.047562", "0.0581211, 0.0586823, 0.0602788, 0.0640965, 0.0724213");
                }
            }
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, L H : - : N, H L : - : N, H H : - : H";
        }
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
