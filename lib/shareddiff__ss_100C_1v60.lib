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
        cell_leakage_power : 2.06669;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 2.44401;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 2.46897;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 2.93677;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 2.46788;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 1.79614;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 0.286332;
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
            capacitance : 0.00283359;
            rise_capacitance : 0.00287818;
            fall_capacitance : 0.00278899;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00307122;
            rise_capacitance : 0.00308449;
            fall_capacitance : 0.00305795;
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
                    values("0.157276, 0.169728, 0.209134, 0.332017, 0.721631", "0.165492, 0.177906, 0.217197, 0.33984, 0.729223", "0.190939, 0.203177, 0.24203, 0.364145, 0.75378", "0.254127, 0.26638, 0.304964, 0.426138, 0.815729", "0.349079, 0.362205, 0.402271, 0.523806, 0.913083");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0978388, 0.112809, 0.163029, 0.332136, 0.895963", "0.0976744, 0.112621, 0.162782, 0.331812, 0.895667", "0.0977755, 0.112779, 0.162772, 0.331673, 0.895428", "0.102471, 0.116939, 0.165745, 0.332614, 0.895344", "0.119483, 0.13253, 0.177641, 0.33869, 0.897984");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.224471, 0.230691, 0.248135, 0.292274, 0.402915", "0.234818, 0.24104, 0.258483, 0.302613, 0.413219", "0.266813, 0.273081, 0.290678, 0.335096, 0.445837", "0.39454, 0.401186, 0.419803, 0.466006, 0.578018", "0.802769, 0.812018, 0.837943, 0.899934, 1.03505");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0568658, 0.060349, 0.0714241, 0.104818, 0.204867", "0.0568932, 0.0603645, 0.0714446, 0.104829, 0.204839", "0.057144, 0.0607256, 0.0718107, 0.104967, 0.204966", "0.0585592, 0.0621621, 0.0728184, 0.105875, 0.205266", "0.0754705, 0.0788834, 0.0901207, 0.123275, 0.220244");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.160253, 0.172756, 0.212368, 0.335747, 0.725335", "0.169595, 0.182063, 0.22159, 0.344975, 0.734711", "0.201439, 0.213681, 0.252523, 0.374894, 0.765334", "0.277217, 0.289389, 0.327864, 0.449179, 0.83899", "0.386559, 0.399272, 0.438336, 0.558663, 0.947814");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0979545, 0.112927, 0.163152, 0.332256, 0.896037", "0.0977962, 0.112759, 0.16296, 0.332056, 0.895902", "0.0978483, 0.112695, 0.162829, 0.331761, 0.895559", "0.102295, 0.116752, 0.165999, 0.333032, 0.89532", "0.120078, 0.132585, 0.177007, 0.338527, 0.899014");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.220637, 0.22683, 0.244138, 0.288032, 0.398663", "0.228493, 0.234687, 0.251976, 0.295752, 0.406218", "0.26079, 0.267047, 0.284656, 0.328848, 0.439412", "0.413615, 0.420127, 0.438643, 0.484979, 0.597052", "0.943275, 0.952819, 0.979316, 1.04177, 1.17581");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0569002, 0.0603819, 0.0714566, 0.104872, 0.204965", "0.0568889, 0.0603862, 0.0714438, 0.104844, 0.204887", "0.0571705, 0.060687, 0.0716721, 0.105077, 0.204912", "0.05765, 0.0614918, 0.0723036, 0.105542, 0.205162", "0.0761829, 0.0791918, 0.0892665, 0.119953, 0.215881");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0155819, 0.0157773, 0.0163344, 0.0175684, 0.0197528", "0.0152852, 0.0154797, 0.0160293, 0.0172525, 0.0194376", "0.0151173, 0.0152841, 0.0157655, 0.0169265, 0.0191905", "0.0154954, 0.0156205, 0.0159901, 0.0169828, 0.0193149", "0.0174244, 0.0175132, 0.0177862, 0.0185663, 0.0206957");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0346993, 0.0350273, 0.035908, 0.0378518, 0.0419902", "0.0346381, 0.0349656, 0.0358447, 0.0377868, 0.0419219", "0.0348768, 0.0352003, 0.0360863, 0.0380546, 0.0422212", "0.0384625, 0.0387826, 0.0397034, 0.0418449, 0.0462535", "0.0538958, 0.054277, 0.0554077, 0.0582003, 0.0639805");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.017491, 0.017693, 0.0182794, 0.0195834, 0.0217504", "0.0174749, 0.017675, 0.0182571, 0.0195807, 0.0217887", "0.0173858, 0.0175536, 0.0180385, 0.0192361, 0.0216172", "0.0176525, 0.0177695, 0.0181177, 0.0190825, 0.0214621", "0.0197172, 0.0197966, 0.0200427, 0.0207646, 0.0228275");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0341336, 0.0344603, 0.0353262, 0.0372192, 0.0413079", "0.0340052, 0.0343353, 0.035207, 0.0370947, 0.0411624", "0.0341098, 0.0344486, 0.0353394, 0.0372885, 0.0413926", "0.0388266, 0.0391477, 0.0400303, 0.0421837, 0.0466145", "0.0605493, 0.0609601, 0.062105, 0.064909, 0.0706667");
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
