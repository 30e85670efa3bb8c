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
        cell_leakage_power : 0.293505;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 0.301999;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 0.310235;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 0.571158;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 0.305682;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 0.249425;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 0.0225315;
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
            capacitance : 0.00286813;
            rise_capacitance : 0.00291493;
            fall_capacitance : 0.00282133;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00308507;
            rise_capacitance : 0.00309321;
            fall_capacitance : 0.00307694;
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
                    values("0.108394, 0.119827, 0.15582, 0.267499, 0.624751", "0.114416, 0.12576, 0.161592, 0.273225, 0.63054", "0.129807, 0.140876, 0.176245, 0.288036, 0.646246", "0.145188, 0.156055, 0.190819, 0.302029, 0.6611", "0.0954825, 0.106872, 0.141988, 0.252103, 0.61111");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0817991, 0.0959805, 0.143499, 0.302503, 0.830668", "0.0816695, 0.0958285, 0.143303, 0.302256, 0.830441", "0.0823438, 0.0962772, 0.143484, 0.302231, 0.830336", "0.0862474, 0.0996598, 0.145703, 0.303304, 0.830515", "0.101453, 0.113017, 0.154401, 0.30666, 0.832456");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.186126, 0.193561, 0.214631, 0.26993, 0.41995", "0.195964, 0.203404, 0.224497, 0.279814, 0.429833", "0.229957, 0.237577, 0.2591, 0.315057, 0.465434", "0.377463, 0.385768, 0.409278, 0.46889, 0.622291", "0.86131, 0.872747, 0.905164, 0.984743, 1.16778");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0529214, 0.0574083, 0.0715886, 0.115318, 0.254575", "0.0529512, 0.0574381, 0.0716114, 0.115329, 0.254557", "0.053345, 0.0578586, 0.0719643, 0.115484, 0.254629", "0.0550736, 0.059486, 0.0731086, 0.116133, 0.254852", "0.0661968, 0.0707337, 0.0848479, 0.127579, 0.262143");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.11017, 0.121727, 0.157985, 0.269631, 0.626316", "0.117828, 0.129272, 0.165393, 0.277309, 0.634184", "0.138325, 0.149387, 0.184781, 0.296904, 0.655354", "0.158366, 0.169138, 0.203793, 0.315183, 0.674786", "0.115305, 0.126205, 0.160336, 0.269621, 0.628444");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0819455, 0.0961284, 0.143649, 0.30262, 0.830728", "0.0817411, 0.0959182, 0.143419, 0.302422, 0.830608", "0.0825617, 0.0963267, 0.143475, 0.302231, 0.830349", "0.0856811, 0.0993294, 0.145654, 0.303852, 0.830708", "0.100578, 0.112023, 0.153322, 0.30645, 0.832886");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.182594, 0.189902, 0.210622, 0.265529, 0.415731", "0.190178, 0.197508, 0.218221, 0.272933, 0.422789", "0.225908, 0.233537, 0.255132, 0.31097, 0.461187", "0.40365, 0.411655, 0.434576, 0.493844, 0.64719", "1.02036, 1.03182, 1.06406, 1.14246, 1.32183");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0530197, 0.0575075, 0.0716986, 0.115469, 0.254807", "0.0529497, 0.0574354, 0.0716298, 0.115349, 0.254603", "0.053329, 0.0578417, 0.0720173, 0.11563, 0.254691", "0.0540332, 0.0585589, 0.0726276, 0.115968, 0.254782", "0.0654281, 0.069697, 0.0827193, 0.123985, 0.258222");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0173301, 0.0176503, 0.0184428, 0.0198806, 0.0226836", "0.0168499, 0.0171554, 0.0179289, 0.019395, 0.0222545", "0.0165887, 0.0168418, 0.0175441, 0.0190999, 0.0222022", "0.0173399, 0.0175147, 0.0180479, 0.0194845, 0.0228428", "0.0205345, 0.0206551, 0.0210353, 0.0221736, 0.0254038");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0438428, 0.0445726, 0.04654, 0.0512068, 0.0626288", "0.0438046, 0.0445318, 0.0465025, 0.0511718, 0.062598", "0.0447333, 0.0454785, 0.047518, 0.0523148, 0.0638391", "0.054273, 0.0550708, 0.0573349, 0.0627205, 0.0749194", "0.0894497, 0.0905013, 0.0934886, 0.100854, 0.116737");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0198598, 0.0202047, 0.0210454, 0.0224473, 0.0251017", "0.0196992, 0.0200246, 0.0208568, 0.0223586, 0.0250781", "0.0193648, 0.0196115, 0.0203151, 0.0219489, 0.0251001", "0.0199834, 0.0201534, 0.0206641, 0.0220831, 0.025518", "0.0234623, 0.0235727, 0.0239228, 0.0249945, 0.0281524");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2("0.0005, 0.001655, 0.005477, 0.01813, 0.06");
                    values("0.0433006, 0.0440061, 0.0458949, 0.0504278, 0.0617879", "0.0430115, 0.043727, 0.0456341, 0.0501509, 0.0614649", "0.0439413, 0.0446686, 0.0467118, 0.0514693, 0.0629098", "0.0567112, 0.0574201, 0.0595545, 0.0648478, 0.0770297", "0.106054, 0.107065, 0.110059, 0.117287, 0.132716");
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
