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
        area : 12.7872;
        cell_leakage_power : 2.06591;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 2.44251;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 2.46734;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 2.93682;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 2.46615;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 1.79618;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 0.286465;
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
            capacitance : 0.00283591;
            rise_capacitance : 0.00288069;
            fall_capacitance : 0.00279113;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00312257;
            rise_capacitance : 0.00313647;
            fall_capacitance : 0.00310866;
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
                    values("0.164987, 0.177384, 0.216746, 0.339483, 0.727796", "0.173178, 0.185541, 0.22479, 0.347293, 0.73537", "0.198549, 0.210743, 0.249557, 0.371542, 0.759872", "0.261733, 0.27389, 0.312364, 0.433338, 0.821617", "0.357269, 0.370118, 0.409778, 0.531001, 0.918852");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.110685, 0.125657, 0.175813, 0.344304, 0.905646", "0.110495, 0.125445, 0.175551, 0.343978, 0.905342", "0.110556, 0.125569, 0.175542, 0.343836, 0.905083", "0.115215, 0.129604, 0.178379, 0.344736, 0.905017", "0.132141, 0.145335, 0.190567, 0.351403, 0.907901");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.213665, 0.219005, 0.23446, 0.27496, 0.377903", "0.224023, 0.229365, 0.244833, 0.285329, 0.388248", "0.255448, 0.260849, 0.276417, 0.31708, 0.420097", "0.373034, 0.378716, 0.395174, 0.437199, 0.54125", "0.719514, 0.727397, 0.749841, 0.805407, 0.930093");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0594819, 0.062691, 0.0730499, 0.105034, 0.202475", "0.0594932, 0.0626983, 0.0730711, 0.105042, 0.202446", "0.0598558, 0.0630641, 0.0732236, 0.105179, 0.20256", "0.0625025, 0.0658618, 0.0756712, 0.106754, 0.203112", "0.08341, 0.086625, 0.0969377, 0.128392, 0.222283");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.168253, 0.180705, 0.220274, 0.34348, 0.731688", "0.177566, 0.189987, 0.229475, 0.352707, 0.741072", "0.209314, 0.221499, 0.26031, 0.382548, 0.771661", "0.285006, 0.297074, 0.335486, 0.456602, 0.845098", "0.39496, 0.407397, 0.446052, 0.566049, 0.953727");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.110816, 0.125791, 0.17595, 0.344431, 0.905726", "0.110642, 0.125606, 0.175747, 0.344225, 0.905587", "0.110631, 0.125524, 0.17557, 0.343902, 0.905242", "0.114935, 0.129721, 0.178789, 0.345181, 0.904983", "0.132899, 0.145516, 0.190175, 0.351172, 0.908946");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.210997, 0.216313, 0.231675, 0.27202, 0.374999", "0.219125, 0.224433, 0.239761, 0.28, 0.38284", "0.250814, 0.256197, 0.271737, 0.312198, 0.415032", "0.392112, 0.397705, 0.414077, 0.456087, 0.559982", "0.838615, 0.847094, 0.870938, 0.928365, 1.05381");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0595203, 0.0627255, 0.073087, 0.105096, 0.202585", "0.0595014, 0.0627077, 0.073064, 0.105054, 0.202498", "0.0597709, 0.0629158, 0.0734423, 0.105304, 0.202527", "0.0611346, 0.0644041, 0.0746216, 0.106187, 0.202939", "0.0876315, 0.0902764, 0.0991859, 0.127259, 0.21886");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0177953, 0.0179912, 0.0185511, 0.019795, 0.0219943", "0.0174985, 0.0176924, 0.0182459, 0.0194795, 0.0216785", "0.0173222, 0.0174898, 0.017975, 0.0191477, 0.0214256", "0.0176834, 0.0178089, 0.0181813, 0.0191859, 0.0215334", "0.0195983, 0.0196868, 0.0199605, 0.0207465, 0.0228897");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0335408, 0.0337981, 0.0345001, 0.0360541, 0.0392537", "0.0334775, 0.0337349, 0.0344373, 0.0359908, 0.0391887", "0.033629, 0.0338904, 0.0345941, 0.0361724, 0.039399", "0.0361212, 0.0363758, 0.037123, 0.0388511, 0.042312", "0.047255, 0.0475168, 0.0483128, 0.0504157, 0.0549252");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0197181, 0.0199211, 0.0205104, 0.0218199, 0.0239888", "0.0197023, 0.0199039, 0.0204885, 0.0218204, 0.0240311", "0.0195969, 0.0197657, 0.020253, 0.0214617, 0.0238547", "0.0198294, 0.0199466, 0.0202986, 0.0212742, 0.0236702", "0.0218678, 0.0219469, 0.0221935, 0.0229208, 0.0249972");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.033137, 0.0333933, 0.0340812, 0.0355812, 0.0387211", "0.033045, 0.033304, 0.0339985, 0.0354935, 0.0386128", "0.0330552, 0.0333163, 0.0340324, 0.035582, 0.0387293", "0.0364305, 0.0366692, 0.0373776, 0.0391109, 0.0425838", "0.0522715, 0.0525426, 0.0533623, 0.055517, 0.0600976");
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
