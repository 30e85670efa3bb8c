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
        area : 11.1888;
        cell_leakage_power : 0.29371;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 0.302255;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 0.310543;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 0.571363;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 0.305938;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 0.249527;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 0.0226342;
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
            capacitance : 0.00287591;
            rise_capacitance : 0.00292348;
            fall_capacitance : 0.00282834;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00311931;
            rise_capacitance : 0.00312606;
            fall_capacitance : 0.00311257;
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
                    values("0.108375, 0.119821, 0.155934, 0.268258, 0.627815", "0.11447, 0.125832, 0.161783, 0.274032, 0.633622", "0.130411, 0.141514, 0.176995, 0.289347, 0.649772", "0.147336, 0.158262, 0.193197, 0.304969, 0.666217", "0.100088, 0.111682, 0.147214, 0.258096, 0.619363");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0809812, 0.095219, 0.14295, 0.302758, 0.833543", "0.0808825, 0.095083, 0.142764, 0.302506, 0.833318", "0.0815768, 0.0955359, 0.142939, 0.302471, 0.833208", "0.085531, 0.0990594, 0.145171, 0.303512, 0.833376", "0.101011, 0.112572, 0.154074, 0.306853, 0.83526");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.185812, 0.19343, 0.214966, 0.27109, 0.42229", "0.195616, 0.203239, 0.224787, 0.280931, 0.43212", "0.22939, 0.237158, 0.259062, 0.315779, 0.467294", "0.375148, 0.383597, 0.40734, 0.467496, 0.621882", "0.852245, 0.863855, 0.896533, 0.976657, 1.16051");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0520921, 0.0566589, 0.0710735, 0.115318, 0.255953", "0.0521283, 0.0566919, 0.071096, 0.115327, 0.255943", "0.0524702, 0.057089, 0.0714504, 0.115527, 0.256046", "0.0547566, 0.0590432, 0.0728516, 0.116243, 0.256259", "0.0655634, 0.0702069, 0.0847622, 0.127886, 0.263808");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.110142, 0.121707, 0.158101, 0.270503, 0.629622", "0.117879, 0.129342, 0.165593, 0.27819, 0.637471", "0.139207, 0.150301, 0.185813, 0.298514, 0.659238", "0.161173, 0.172011, 0.206826, 0.318863, 0.680665", "0.120886, 0.132031, 0.166636, 0.276743, 0.637939");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0811083, 0.0953487, 0.14309, 0.302873, 0.833596", "0.0809298, 0.0951656, 0.14287, 0.30266, 0.83348", "0.0817205, 0.0955236, 0.14292, 0.302463, 0.833209", "0.0849401, 0.0985938, 0.145212, 0.304151, 0.833557", "0.10034, 0.111687, 0.153078, 0.306743, 0.835865");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.182665, 0.1902, 0.211492, 0.267267, 0.418543", "0.190246, 0.1978, 0.219071, 0.27469, 0.425658", "0.225732, 0.233523, 0.255529, 0.312163, 0.463511", "0.401943, 0.41, 0.433265, 0.493052, 0.647359", "1.0116, 1.02332, 1.05607, 1.13541, 1.31604");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0521689, 0.0567389, 0.0711601, 0.115443, 0.256155", "0.0521328, 0.0567056, 0.0711039, 0.115342, 0.25598", "0.0525571, 0.0571163, 0.0715269, 0.115598, 0.256018", "0.0532254, 0.0579908, 0.0721224, 0.116031, 0.256135", "0.0651426, 0.069438, 0.0829412, 0.124535, 0.260054");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0173335, 0.0176456, 0.0184296, 0.0198826, 0.0227383", "0.0168757, 0.0171736, 0.0179372, 0.0194104, 0.022316", "0.016657, 0.0169044, 0.017593, 0.0191388, 0.022272", "0.0174585, 0.0176299, 0.0181529, 0.0195751, 0.0229469", "0.0206946, 0.0208127, 0.0211899, 0.0223236, 0.0255655");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0436799, 0.0444213, 0.0464287, 0.05116, 0.062639", "0.0436317, 0.0443726, 0.0463792, 0.0511115, 0.062591", "0.0445373, 0.0452867, 0.0473523, 0.0521974, 0.063766", "0.0538742, 0.054661, 0.056939, 0.0623365, 0.0745411", "0.0883976, 0.0894858, 0.0924863, 0.0998381, 0.115674");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0198608, 0.020197, 0.0210335, 0.0224764, 0.0252163", "0.0197131, 0.0200328, 0.0208602, 0.0223875, 0.0251857", "0.0194799, 0.019719, 0.0204101, 0.0220356, 0.0252293", "0.0201524, 0.0203175, 0.0208199, 0.0222268, 0.0256799", "0.0236893, 0.0237997, 0.0241469, 0.0252154, 0.0283881");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0431251, 0.0438521, 0.0458078, 0.0504334, 0.0618534", "0.0428457, 0.0435821, 0.0455476, 0.0501599, 0.0615377", "0.0437442, 0.0444809, 0.0465609, 0.0513899, 0.0628917", "0.0563409, 0.057053, 0.0592001, 0.0645118, 0.0767189", "0.104985, 0.106064, 0.109064, 0.116338, 0.131804");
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
