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
    cell ("celem2_1") {
        area : 12.7872;
        cell_leakage_power : 0.366143;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 0.439703;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 0.447888;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 0.57873;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 0.443437;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 0.256997;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 0.0301034;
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
            capacitance : 0.00287755;
            rise_capacitance : 0.00292682;
            fall_capacitance : 0.00282828;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00311521;
            rise_capacitance : 0.00311864;
            fall_capacitance : 0.00311178;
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
                    values("0.111044, 0.120794, 0.151883, 0.249516, 0.559209", "0.117422, 0.127124, 0.158052, 0.255398, 0.564988", "0.135498, 0.144987, 0.175328, 0.271871, 0.581792", "0.159436, 0.168885, 0.198838, 0.294189, 0.603503", "0.126271, 0.136447, 0.16738, 0.262093, 0.56978");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0753726, 0.0873768, 0.127754, 0.263667, 0.716168", "0.075264, 0.0872607, 0.127597, 0.263439, 0.715941", "0.0758844, 0.0877299, 0.127817, 0.263416, 0.715835", "0.0803846, 0.0915147, 0.130542, 0.264634, 0.716079", "0.0961758, 0.106162, 0.140932, 0.268867, 0.717988");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.180805, 0.186085, 0.200869, 0.237827, 0.327617", "0.190645, 0.195931, 0.21072, 0.247692, 0.337482", "0.223796, 0.229217, 0.244259, 0.28161, 0.371681", "0.366243, 0.372216, 0.388684, 0.428993, 0.521786", "0.830771, 0.839247, 0.863239, 0.920744, 1.0419");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0461032, 0.0487219, 0.0569377, 0.081272, 0.152519", "0.046139, 0.0487331, 0.0569704, 0.0813026, 0.152523", "0.0463991, 0.0491792, 0.0571534, 0.0815305, 0.152706", "0.0488096, 0.0514825, 0.0591372, 0.0826318, 0.153093", "0.0605656, 0.0635607, 0.0721299, 0.0961998, 0.164972");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.112656, 0.122447, 0.153691, 0.251699, 0.561344", "0.120699, 0.130437, 0.161505, 0.259292, 0.569132", "0.14501, 0.154478, 0.184777, 0.281338, 0.591713", "0.175863, 0.185214, 0.21503, 0.310451, 0.619985", "0.151986, 0.161842, 0.191968, 0.285721, 0.593063");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0754786, 0.0874912, 0.127868, 0.263771, 0.716221", "0.0753079, 0.087307, 0.127677, 0.263562, 0.716084", "0.0757569, 0.0876135, 0.127814, 0.263396, 0.715855", "0.0798276, 0.091375, 0.130386, 0.265158, 0.716317", "0.0967367, 0.106095, 0.140345, 0.268655, 0.718528");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.177951, 0.18319, 0.197813, 0.234515, 0.324292", "0.185588, 0.190831, 0.20545, 0.24204, 0.331641", "0.22029, 0.22561, 0.240701, 0.278078, 0.367984", "0.392182, 0.397736, 0.413904, 0.453807, 0.546333", "0.985051, 0.993843, 1.01865, 1.07752, 1.19841");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0461513, 0.0487712, 0.056988, 0.081338, 0.15263", "0.0461341, 0.0487379, 0.0569705, 0.0812882, 0.15254", "0.0466072, 0.0491964, 0.0574578, 0.0817041, 0.152681", "0.0469418, 0.0497617, 0.0579348, 0.082207, 0.153026", "0.0621198, 0.0644697, 0.0721145, 0.0945766, 0.161379");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0189537, 0.0192079, 0.0199539, 0.0216578, 0.0246629", "0.0185523, 0.0187999, 0.0195175, 0.0211799, 0.0242057", "0.0185325, 0.0187228, 0.0192876, 0.0207745, 0.0239333", "0.0196177, 0.0197461, 0.0201377, 0.0212887, 0.024349", "0.023458, 0.0235301, 0.0237695, 0.0245544, 0.0270834");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0476691, 0.0481666, 0.0495588, 0.0528722, 0.0601944", "0.0476318, 0.0481293, 0.0495199, 0.0528324, 0.0601544", "0.0484713, 0.0489439, 0.0503759, 0.0537509, 0.0611507", "0.0573538, 0.0578145, 0.059312, 0.0630983, 0.0710593", "0.0906368, 0.0913913, 0.0934411, 0.0986715, 0.109715");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0214412, 0.0217036, 0.022483, 0.0242701, 0.0272425", "0.021368, 0.0216227, 0.0223726, 0.0241359, 0.0271943", "0.0213961, 0.0215805, 0.0221386, 0.0236318, 0.0269156", "0.0224588, 0.0225758, 0.0229481, 0.0240498, 0.0271059", "0.0266778, 0.0267407, 0.0269533, 0.0276701, 0.0300865");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0471481, 0.0476395, 0.0490016, 0.0522362, 0.0594899", "0.0468963, 0.0473956, 0.0487672, 0.0519946, 0.0592189", "0.0476821, 0.0481867, 0.049604, 0.0529744, 0.0603137", "0.0595568, 0.0601059, 0.0614878, 0.0651884, 0.0731339", "0.106777, 0.107507, 0.109637, 0.114954, 0.125959");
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
