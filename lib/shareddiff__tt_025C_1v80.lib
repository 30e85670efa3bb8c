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
    lu_table_template ("constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.01, 0.1225, 1.5");
        index_2("0.01, 0.1225, 1.5");
    }
    cell ("celem2_1") {
        area : 12.7872;
        cell_leakage_power : 0.366058;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 0.439447;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 0.447939;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 0.578525;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 0.443233;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 0.256997;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 0.0302057;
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
            capacitance : 0.00287979;
            rise_capacitance : 0.00292922;
            fall_capacitance : 0.00283036;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00316686;
            rise_capacitance : 0.0031711;
            fall_capacitance : 0.00316263;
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
                    values("0.117124, 0.126841, 0.157891, 0.255341, 0.563774", "0.123475, 0.133143, 0.164038, 0.261204, 0.569536", "0.141482, 0.15094, 0.181243, 0.277607, 0.586272", "0.165501, 0.174885, 0.204768, 0.299908, 0.607904", "0.133148, 0.143069, 0.173632, 0.268025, 0.574314");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.085648, 0.0976285, 0.13789, 0.273147, 0.723292", "0.0855323, 0.0975064, 0.137717, 0.272906, 0.723058", "0.0860736, 0.0979186, 0.137885, 0.272889, 0.722954", "0.0904501, 0.101827, 0.140684, 0.27416, 0.723202", "0.106561, 0.116379, 0.151099, 0.27882, 0.725384");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.165136, 0.169362, 0.181631, 0.213668, 0.293323", "0.174957, 0.179183, 0.191461, 0.223507, 0.303161", "0.207026, 0.211342, 0.22376, 0.256043, 0.335848", "0.332763, 0.337685, 0.351484, 0.386279, 0.468361", "0.716833, 0.723675, 0.743305, 0.791836, 0.897559");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0472114, 0.0495253, 0.0569853, 0.0798373, 0.148392", "0.0472273, 0.0495474, 0.0570033, 0.0798599, 0.148393", "0.0474284, 0.0499754, 0.0574524, 0.0800757, 0.148584", "0.0520907, 0.0539707, 0.0613272, 0.083053, 0.149808", "0.0680244, 0.0706133, 0.0780224, 0.100695, 0.166623");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.118956, 0.128713, 0.159915, 0.257717, 0.566049", "0.126971, 0.136676, 0.167705, 0.2653, 0.573839", "0.15119, 0.160626, 0.19089, 0.287268, 0.596364", "0.182124, 0.191416, 0.221167, 0.316376, 0.624584", "0.159146, 0.168743, 0.198505, 0.291918, 0.597807");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0857713, 0.0977533, 0.138017, 0.27326, 0.723351", "0.085584, 0.0975717, 0.137811, 0.273038, 0.723211", "0.0860549, 0.0978995, 0.137815, 0.272911, 0.722975", "0.0901749, 0.101416, 0.140667, 0.274725, 0.723436", "0.107042, 0.116661, 0.15087, 0.278613, 0.725892");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.163265, 0.167452, 0.179605, 0.211495, 0.291196", "0.171128, 0.175305, 0.187414, 0.219195, 0.298741", "0.204451, 0.20871, 0.221187, 0.253349, 0.332968", "0.359253, 0.364017, 0.377592, 0.412173, 0.493929", "0.844729, 0.852395, 0.874648, 0.928177, 1.0397");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0472686, 0.0495817, 0.0570406, 0.0799132, 0.148516", "0.0472389, 0.0495521, 0.0570031, 0.0798688, 0.14842", "0.0475408, 0.0499611, 0.057389, 0.0802362, 0.148604", "0.0510208, 0.0534617, 0.0602263, 0.0818969, 0.149351", "0.0733599, 0.0755225, 0.0824473, 0.102838, 0.164866");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0217838, 0.0220381, 0.0227869, 0.0245066, 0.0275365", "0.021381, 0.0216291, 0.0223486, 0.0240267, 0.0270795", "0.0213505, 0.0215407, 0.0221119, 0.0236133, 0.0267954", "0.0224212, 0.0225473, 0.0229435, 0.0241055, 0.0271857", "0.0262491, 0.0263193, 0.026559, 0.027348, 0.0298887");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0448802, 0.0452128, 0.0461747, 0.048569, 0.0538588", "0.044833, 0.0451644, 0.0461277, 0.0485222, 0.0538121", "0.045383, 0.0457165, 0.0467213, 0.0491688, 0.0545251", "0.0515554, 0.0518751, 0.0529892, 0.0557136, 0.0615575", "0.0753431, 0.0757112, 0.0769821, 0.0804333, 0.088274");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0242913, 0.0245532, 0.0253347, 0.0271322, 0.0301172", "0.0242153, 0.0244704, 0.0252229, 0.0269977, 0.0300692", "0.0242139, 0.0244008, 0.0249629, 0.0264705, 0.0297752", "0.0252424, 0.0253629, 0.0257367, 0.0268498, 0.0299252", "0.029439, 0.0294998, 0.0297123, 0.0304327, 0.0328579");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0445948, 0.0449213, 0.045855, 0.0481702, 0.0533803", "0.044387, 0.0447171, 0.0456593, 0.0479678, 0.0531494", "0.0448065, 0.0451276, 0.0461505, 0.0485713, 0.0538461", "0.0537535, 0.0540644, 0.0549932, 0.05774, 0.0635864", "0.0877826, 0.0882379, 0.0896337, 0.0934293, 0.10177");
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
        cell_leakage_power : 0.405479;
        leakage_power () {
            when : "!A&!B&!RN&!Q";
            value : 0.440061;
        }
        leakage_power () {
            when : "!A&!B&RN&!Q";
            value : 0.439856;
        }
        leakage_power () {
            when : "!A&B&!RN&!Q";
            value : 0.445381;
        }
        leakage_power () {
            when : "!A&B&RN&!Q";
            value : 0.447837;
        }
        leakage_power () {
            when : "!A&B&RN&Q";
            value : 0.605221;
        }
        leakage_power () {
            when : "A&!B&!RN&!Q";
            value : 0.44047;
        }
        leakage_power () {
            when : "A&!B&RN&!Q";
            value : 0.44354;
        }
        leakage_power () {
            when : "A&!B&RN&Q";
            value : 0.283181;
        }
        leakage_power () {
            when : "A&B&!RN&!Q";
            value : 0.453158;
        }
        leakage_power () {
            when : "A&B&RN&Q";
            value : 0.0560838;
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
            capacitance : 0.00291831;
            rise_capacitance : 0.00296855;
            fall_capacitance : 0.00286806;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00318282;
            rise_capacitance : 0.00319034;
            fall_capacitance : 0.00317529;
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
                    values("0.141028, 0.151, 0.182563, 0.281049, 0.592136", "0.147436, 0.157377, 0.188829, 0.287026, 0.597818", "0.168067, 0.177891, 0.208972, 0.306353, 0.61696", "0.20494, 0.214786, 0.245717, 0.342335, 0.651997", "0.204141, 0.214611, 0.246546, 0.342784, 0.650745");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0914715, 0.103249, 0.142834, 0.276944, 0.726718", "0.0912753, 0.103026, 0.142562, 0.276591, 0.726385", "0.0916767, 0.103345, 0.142777, 0.276569, 0.726228", "0.0963888, 0.107825, 0.146126, 0.278464, 0.726566", "0.113488, 0.123405, 0.158033, 0.2838, 0.729072");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.18721, 0.19189, 0.205383, 0.240184, 0.325353", "0.196863, 0.20154, 0.21503, 0.249823, 0.334952", "0.228784, 0.233466, 0.247134, 0.282172, 0.367498", "0.358721, 0.3639, 0.378672, 0.415864, 0.503187", "0.76858, 0.775918, 0.796792, 0.848415, 0.960271");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0514621, 0.0538973, 0.0616867, 0.0853253, 0.15507", "0.0514594, 0.0539045, 0.061686, 0.0853148, 0.155024", "0.0517731, 0.0541912, 0.0619486, 0.0856207, 0.155152", "0.0547894, 0.0574835, 0.0649361, 0.0874262, 0.156018", "0.071325, 0.0738589, 0.0818574, 0.105099, 0.172129");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.142076, 0.15207, 0.183715, 0.282475, 0.593617", "0.149789, 0.159751, 0.191294, 0.289863, 0.601021", "0.17563, 0.185454, 0.216532, 0.313955, 0.624906", "0.218759, 0.228518, 0.259336, 0.356105, 0.665895", "0.22554, 0.235636, 0.26669, 0.361917, 0.669629");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0915765, 0.103357, 0.142944, 0.277042, 0.726773", "0.0913346, 0.103096, 0.142657, 0.276742, 0.726568", "0.0915665, 0.103261, 0.14272, 0.276577, 0.726252", "0.0958738, 0.107151, 0.14604, 0.27895, 0.726685", "0.11307, 0.122673, 0.156879, 0.283229, 0.729604");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.184441, 0.189086, 0.202469, 0.237103, 0.322287", "0.19209, 0.196723, 0.210064, 0.244573, 0.329583", "0.224346, 0.229132, 0.242732, 0.277684, 0.362786", "0.379996, 0.38505, 0.399653, 0.43666, 0.523823", "0.89407, 0.902071, 0.925233, 0.981022, 1.09749");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.051514, 0.0539464, 0.0617325, 0.0853829, 0.155159", "0.0514584, 0.0539062, 0.0616855, 0.0853187, 0.155049", "0.051732, 0.0541436, 0.0619965, 0.0856085, 0.155225", "0.0535244, 0.0558928, 0.0632419, 0.0866615, 0.155716", "0.0756324, 0.0778517, 0.0853468, 0.106366, 0.170064");
                }
            }
            timing () {
                related_pin : "RN";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.147756, 0.157701, 0.189176, 0.287471, 0.598193", "0.153603, 0.163544, 0.195009, 0.293275, 0.604025", "0.168573, 0.178438, 0.209663, 0.307415, 0.618193", "0.195834, 0.205773, 0.236936, 0.333903, 0.644063", "0.190075, 0.200709, 0.23324, 0.330864, 0.640076");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0912514, 0.103001, 0.142512, 0.276495, 0.726189", "0.0912676, 0.103012, 0.142513, 0.276498, 0.726189", "0.0915741, 0.103252, 0.142722, 0.27653, 0.726197", "0.0959726, 0.107469, 0.145806, 0.278033, 0.726432", "0.111358, 0.121937, 0.15767, 0.284549, 0.729058");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.435631, 0.446673, 0.478631, 0.557898, 0.732485", "0.444404, 0.455444, 0.487429, 0.566733, 0.741331", "0.483096, 0.494067, 0.525966, 0.605369, 0.780184", "0.649856, 0.660705, 0.692297, 0.771884, 0.94827", "1.36345, 1.37415, 1.40545, 1.48568, 1.66656");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0945892, 0.0984507, 0.110009, 0.141026, 0.228191", "0.0946031, 0.0984591, 0.110017, 0.141038, 0.228247", "0.0946281, 0.0985354, 0.110097, 0.141218, 0.228431", "0.0946861, 0.0986283, 0.110237, 0.14131, 0.228733", "0.09481, 0.0987559, 0.110436, 0.141556, 0.22962");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0231162, 0.0233228, 0.0239583, 0.0256291, 0.0289194", "0.0226975, 0.0229024, 0.0235278, 0.0251696, 0.0284491", "0.0227529, 0.022925, 0.0234531, 0.0249014, 0.0281774", "0.0241394, 0.0242553, 0.0246226, 0.025723, 0.0287642", "0.0286902, 0.02875, 0.0289622, 0.0296926, 0.0321299");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.046794, 0.0471514, 0.0481879, 0.0507825, 0.0565234", "0.0466393, 0.0469948, 0.0480302, 0.0506237, 0.0563622", "0.0471348, 0.0474857, 0.0485516, 0.0511952, 0.0569918", "0.053447, 0.0537739, 0.0547967, 0.0577135, 0.063935", "0.0783015, 0.0787412, 0.0800538, 0.0836948, 0.0919794");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.025472, 0.0256812, 0.0263313, 0.028061, 0.0313487", "0.0254083, 0.0256168, 0.0262613, 0.0279842, 0.0313205", "0.0255172, 0.0256905, 0.0262194, 0.0276763, 0.0310394", "0.0267851, 0.0268987, 0.0272528, 0.0283233, 0.0313625", "0.0316075, 0.0316586, 0.0318504, 0.03253, 0.0348797");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0464478, 0.0467998, 0.0478117, 0.0503336, 0.0559964", "0.0462255, 0.0465815, 0.0476022, 0.0501202, 0.0557545", "0.0465843, 0.0469166, 0.0479974, 0.0506076, 0.0563191", "0.0551089, 0.0554647, 0.0565434, 0.0593678, 0.0656028", "0.0906357, 0.0910702, 0.0925305, 0.0964381, 0.105092");
                }
            }
            internal_power () {
                related_pin : "RN";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0257243, 0.0259308, 0.0265672, 0.0282482, 0.0315392", "0.0256727, 0.025878, 0.02651, 0.0281819, 0.0314812", "0.0257463, 0.0259288, 0.0264934, 0.0280356, 0.0313551", "0.0268302, 0.0269625, 0.0273778, 0.0285988, 0.0317929", "0.0328531, 0.0329262, 0.033178, 0.0340132, 0.0366501");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0686364, 0.0694027, 0.0716813, 0.0775848, 0.0907822", "0.0684105, 0.0691763, 0.0714569, 0.0773668, 0.0905624", "0.068598, 0.0693708, 0.0716269, 0.0775366, 0.0907561", "0.0730401, 0.0737443, 0.0759339, 0.0817888, 0.095183", "0.103891, 0.10458, 0.106581, 0.112151, 0.125706");
                }
            }
        }
        pin ("RN") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0021076;
            rise_capacitance : 0.00212533;
            fall_capacitance : 0.00208987;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_type : "recovery_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("0.072, 0.093, 0.109", "0.099, 0.118, 0.12", "0.153, 0.166, 0.177");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "removal_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("-0.062, -0.083, -0.081", "-0.091, -0.109, -0.097", "-0.139, -0.152, -0.161");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "recovery_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("0.08, 0.101, 0.124", "0.112, 0.132, 0.14", "0.19, 0.208, 0.216");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "removal_falling";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("-0.067, -0.088, -0.089", "-0.102, -0.12, -0.114", "-0.176, -0.194, -0.201");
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
