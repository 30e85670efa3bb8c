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
    lu_table_template ("constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.01, 0.1225, 1.5");
        index_2("0.01, 0.1225, 1.5");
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
    cell ("celem2rn_1") {
        area : 14.3856;
        cell_leakage_power : 2.27895;
        leakage_power () {
            when : "!A&!B&!RN&!Q";
            value : 2.44078;
        }
        leakage_power () {
            when : "!A&!B&RN&!Q";
            value : 2.44242;
        }
        leakage_power () {
            when : "!A&B&!RN&!Q";
            value : 2.44887;
        }
        leakage_power () {
            when : "!A&B&RN&!Q";
            value : 2.46743;
        }
        leakage_power () {
            when : "!A&B&RN&Q";
            value : 3.13265;
        }
        leakage_power () {
            when : "A&!B&!RN&!Q";
            value : 2.4436;
        }
        leakage_power () {
            when : "A&!B&RN&!Q";
            value : 2.46643;
        }
        leakage_power () {
            when : "A&!B&RN&Q";
            value : 1.9922;
        }
        leakage_power () {
            when : "A&B&!RN&!Q";
            value : 2.4727;
        }
        leakage_power () {
            when : "A&B&RN&Q";
            value : 0.482389;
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
            capacitance : 0.00287555;
            rise_capacitance : 0.00292255;
            fall_capacitance : 0.00282855;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00313814;
            rise_capacitance : 0.00315407;
            fall_capacitance : 0.00312221;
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
                    values("0.207461, 0.220481, 0.26125, 0.386478, 0.779237", "0.215383, 0.228368, 0.269029, 0.393974, 0.786367", "0.241622, 0.254528, 0.294934, 0.419314, 0.811456", "0.317063, 0.330036, 0.370473, 0.493977, 0.885534", "0.448946, 0.4627, 0.504617, 0.629265, 1.0208");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.120785, 0.135515, 0.184758, 0.351307, 0.911738", "0.1205, 0.135198, 0.184387, 0.350848, 0.911311", "0.120566, 0.135266, 0.184358, 0.350654, 0.910945", "0.125208, 0.139543, 0.18753, 0.351876, 0.910862", "0.143486, 0.15655, 0.201391, 0.359797, 0.914487");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.23773, 0.243538, 0.260229, 0.303382, 0.411229", "0.247796, 0.253597, 0.270279, 0.313403, 0.421165", "0.279006, 0.284843, 0.30163, 0.344908, 0.452772", "0.397698, 0.403814, 0.421318, 0.465851, 0.574676", "0.762168, 0.770439, 0.794134, 0.85235, 0.982038");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0637281, 0.0670612, 0.0777646, 0.110527, 0.208983", "0.0637125, 0.0670306, 0.0777314, 0.110476, 0.20887", "0.0639198, 0.0673829, 0.0780568, 0.110685, 0.208953", "0.0657396, 0.0690087, 0.0794995, 0.111692, 0.20942", "0.086783, 0.0901294, 0.100619, 0.132809, 0.227784");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.209526, 0.222571, 0.26344, 0.389022, 0.781903", "0.218387, 0.231403, 0.272196, 0.397698, 0.790653", "0.249011, 0.261948, 0.302452, 0.427134, 0.819979", "0.33635, 0.349264, 0.389753, 0.513007, 0.90468", "0.48042, 0.493714, 0.534549, 0.657909, 1.04941");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.120902, 0.135634, 0.184878, 0.351417, 0.911817", "0.120665, 0.135387, 0.1846, 0.351129, 0.911608", "0.120591, 0.135262, 0.184397, 0.350763, 0.911158", "0.124835, 0.139274, 0.187454, 0.351847, 0.910826", "0.142764, 0.155515, 0.200005, 0.359238, 0.915493");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.233908, 0.239699, 0.256301, 0.299279, 0.407114", "0.241927, 0.247705, 0.264268, 0.307138, 0.414816", "0.272901, 0.278754, 0.295489, 0.338558, 0.446233", "0.412834, 0.418836, 0.436297, 0.480958, 0.589723", "0.879188, 0.888001, 0.912871, 0.972707, 1.10286");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0637407, 0.0670702, 0.0777701, 0.110544, 0.209014", "0.0637125, 0.0670461, 0.0777389, 0.110496, 0.208921", "0.063891, 0.0672661, 0.0779845, 0.110682, 0.208968", "0.0646875, 0.0679326, 0.0786012, 0.111136, 0.209148", "0.0902331, 0.0931065, 0.1022, 0.1315, 0.224289");
                }
            }
            timing () {
                related_pin : "RN";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.218293, 0.231267, 0.2719, 0.396809, 0.788854", "0.226631, 0.239605, 0.280232, 0.405128, 0.797222", "0.249243, 0.262175, 0.302681, 0.427316, 0.819475", "0.309545, 0.32258, 0.363124, 0.487148, 0.879177", "0.419326, 0.433262, 0.475779, 0.601743, 0.994335");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.120376, 0.135065, 0.184198, 0.350523, 0.910744", "0.120391, 0.135077, 0.184205, 0.350525, 0.91075", "0.120544, 0.135212, 0.1843, 0.350562, 0.91076", "0.124602, 0.138907, 0.187019, 0.351569, 0.910782", "0.140867, 0.15451, 0.200505, 0.359914, 0.913959");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.561973, 0.574692, 0.610727, 0.696767, 0.881682", "0.570765, 0.58351, 0.619609, 0.705691, 0.890604", "0.608236, 0.620975, 0.656964, 0.743137, 0.928163", "0.764759, 0.777265, 0.812976, 0.89915, 1.08545", "1.42815, 1.44039, 1.47559, 1.56238, 1.75311");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.1147, 0.11897, 0.135005, 0.180151, 0.296662", "0.114741, 0.119007, 0.135064, 0.180217, 0.296716", "0.114844, 0.119138, 0.135326, 0.180501, 0.296894", "0.114961, 0.119309, 0.135717, 0.181047, 0.297199", "0.115121, 0.119954, 0.136867, 0.1826, 0.298213");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0189097, 0.0190723, 0.0195613, 0.0208054, 0.0232293", "0.0186007, 0.018763, 0.0192499, 0.0204872, 0.0229044", "0.0184449, 0.0185959, 0.0190485, 0.0202139, 0.0226361", "0.0189789, 0.0190954, 0.0194535, 0.0204326, 0.0228114", "0.0213167, 0.0213989, 0.021658, 0.0224186, 0.0245364");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0346206, 0.0348915, 0.0356378, 0.0373066, 0.0407201", "0.0344819, 0.0347511, 0.035497, 0.037165, 0.0405739", "0.0345993, 0.0348733, 0.0356192, 0.0373066, 0.0407393", "0.0370743, 0.0373234, 0.038086, 0.0398923, 0.0435388", "0.0485861, 0.0488581, 0.0496828, 0.0518601, 0.0565468");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0207322, 0.0208967, 0.0213962, 0.0226874, 0.0251179", "0.0207083, 0.0208731, 0.0213732, 0.0226774, 0.0251466", "0.0206355, 0.0207933, 0.0212608, 0.0224642, 0.0249797", "0.0210269, 0.0211403, 0.021484, 0.0224416, 0.0248486", "0.023423, 0.0234975, 0.0237341, 0.0244452, 0.0265032");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0341596, 0.0344295, 0.0351634, 0.0367827, 0.0401378", "0.0340646, 0.0343372, 0.0350771, 0.0366935, 0.0400273", "0.034056, 0.0343283, 0.0350834, 0.036748, 0.0401041", "0.0372486, 0.0375058, 0.0382297, 0.0400475, 0.0437051", "0.0535503, 0.0538334, 0.0546757, 0.0568894, 0.0616216");
                }
            }
            internal_power () {
                related_pin : "RN";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0209064, 0.0210693, 0.0215602, 0.0228143, 0.0252322", "0.0208675, 0.0210301, 0.0215208, 0.0227738, 0.0252", "0.0208417, 0.0209989, 0.0214679, 0.0226749, 0.0251157", "0.0210957, 0.0212249, 0.02162, 0.0226945, 0.0251481", "0.023191, 0.023286, 0.0235819, 0.0244319, 0.026697");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0479945, 0.0484409, 0.0497568, 0.0530338, 0.0597104", "0.0478367, 0.0482846, 0.0496064, 0.052886, 0.0595613", "0.0477611, 0.0482037, 0.0495204, 0.0527981, 0.059481", "0.0492478, 0.0496724, 0.0509484, 0.0541855, 0.0609407", "0.0622392, 0.0626194, 0.0637744, 0.0668464, 0.073755");
                }
            }
        }
        pin ("RN") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00205599;
            rise_capacitance : 0.00207439;
            fall_capacitance : 0.00203759;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_type : "recovery_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("0.112, 0.142, 0.304", "0.144, 0.175, 0.327", "0.369, 0.396, 0.538");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "removal_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("-0.096, -0.127, -0.271", "-0.13, -0.161, -0.298", "-0.349, -0.375, -0.513");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "recovery_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("0.125, 0.156, 0.324", "0.162, 0.193, 0.354", "0.418, 0.448, 0.595");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "removal_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("-0.105, -0.136, -0.284", "-0.145, -0.176, -0.32", "-0.395, -0.425, -0.569");
                }
            }
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        statetable ("A B RN", "IQ") {
            table : "L L L : - : L, L L H : - : L, L H L : - : L, L H H : - : N, H L L : - : L, H L H : - : N, H H L : - : L, H H H : - : H";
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
