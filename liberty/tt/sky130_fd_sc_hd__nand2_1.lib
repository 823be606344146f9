/* Written by abceff lib -corner tt -cells nand2_1 */
/* stamp 9dfb007d45f93fd0808f79caf8130af1f5eac53fbba8e4138a8b92804b411e38 */
library ("abceff_nand2_1_tt") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit                          : "1ns";
    voltage_unit                       : "1V";
    current_unit                       : "1mA";
    pulling_resistance_unit            : "1kohm";
    leakage_power_unit                 : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise           : 50;
    input_threshold_pct_fall           : 50;
    output_threshold_pct_rise          : 50;
    output_threshold_pct_fall          : 50;
    slew_lower_threshold_pct_rise      : 20;
    slew_lower_threshold_pct_fall      : 20;
    slew_upper_threshold_pct_rise      : 80;
    slew_upper_threshold_pct_fall      : 80;
    slew_derate_from_library           : 1;
    nom_process                        : 1;
    nom_temperature                    : 25;
    nom_voltage                        : 1.8;
    default_max_transition             : 1.5;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    operating_conditions ("tt_025C_1v80") {
        process      : 1;
        temperature  : 25;
        voltage      : 1.8;
        tree_type    : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("grid_11x10_e67b72bb") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00131655, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
    }
    lu_table_template ("grid_11x12_37604b1e") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
        index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
    }
    lu_table_template ("grid_13x14_d699c718") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
        index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type      : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type      : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type      : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type      : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.002056325833;
            rise_capacitance   : 0.002056355556;
            fall_capacitance   : 0.002056296111;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.002005864722;
            rise_capacitance   : 0.002021872222;
            fall_capacitance   : 0.001989857222;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A) | (!B)";
            max_capacitance    : 0.1384077299;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x10_e67b72bb") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.01976626667, 0.02683834667, 0.04389641667, 0.06528575667, 0.08634926667, 0.1413340667, 0.1961616667, 0.3406544667, 0.4851147667, 1.245713667", \
                            "0.02515440667, 0.03193368667, 0.04903433667, 0.07068094667, 0.09193106667, 0.1472393667, 0.2022043667, 0.3464905667, 0.4904737667, 1.251028167", \
                            "0.03779307333, 0.04539805333, 0.06203468333, 0.08366698333, 0.1050333833, 0.1606428833, 0.2158472833, 0.3605366833, 0.5048021833, 1.262691583", \
                            "0.04899105833, 0.05903235833, 0.07787375833, 0.09927725833, 0.1205909583, 0.1762700583, 0.2315846583, 0.3765231583, 0.5210215583, 1.279993458", \
                            "0.05844983333, 0.07054953333, 0.09315623333, 0.1152464333, 0.1364507333, 0.1920728333, 0.2474191333, 0.3924916333, 0.5371301333, 1.296628333", \
                            "0.07668528333, 0.09281408333, 0.1227399833, 0.1510172833, 0.1736254833, 0.2289624833, 0.2842436833, 0.4293894833, 0.5741758833, 1.334545583", \
                            "0.09215323333, 0.1116165333, 0.1478031333, 0.1818133333, 0.2088427333, 0.2662478333, 0.3213960333, 0.4664657333, 0.6112713333, 1.372102833", \
                            "0.1227299, 0.148208, 0.1962651, 0.2415188, 0.2772671, 0.3501003, 0.4077471, 0.5524181, 0.6971255, 1.4582425", \
                            "0.1496710667, 0.1797591667, 0.2373358667, 0.2920071667, 0.3352101667, 0.4228402667, 0.4912221667, 0.6388551667, 0.7833531667, 1.544396167", \
                            "0.2053180833, 0.2433780833, 0.3178050833, 0.3898990833, 0.4473380833, 0.5638700833, 0.6542300833, 0.8363040833, 0.9830610833, 1.743210083", \
                            "0.25627, 0.300411, 0.387706, 0.473477, 0.542452, 0.683161, 0.79233, 1.01114, 1.180894, 1.942515");
                }
                rise_transition ("grid_11x10_e67b72bb") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.01396383, 0.0225383, 0.04509927, 0.07479976, 0.10448866, 0.1826773, 0.2608492, 0.4666989, 0.6724893, 1.7565372", \
                            "0.01397249, 0.02253819, 0.04510047, 0.0747969, 0.10448756, 0.18267415, 0.2608543, 0.4666926, 0.6725272, 1.7565827", \
                            "0.01935198, 0.0253726, 0.04531777, 0.0747987, 0.104494, 0.1826766, 0.2608611, 0.4667034, 0.6725794, 1.7566064", \
                            "0.0260463, 0.0326909, 0.049134, 0.0756128, 0.1044948, 0.1826747, 0.2608591, 0.4666903, 0.6725726, 1.7567011", \
                            "0.0317012, 0.039491, 0.0552447, 0.0790835, 0.1058991, 0.1826692, 0.2608582, 0.4666882, 0.6725381, 1.7566567", \
                            "0.0431581, 0.0531491, 0.0723398, 0.092531, 0.1154482, 0.1848542, 0.2608532, 0.4667201, 0.6725559, 1.7566861", \
                            "0.0529736, 0.0650858, 0.0876167, 0.1099235, 0.1298643, 0.1927189, 0.2638205, 0.4666973, 0.6725783, 1.7565756", \
                            "0.0718609, 0.0883099, 0.118226, 0.1463472, 0.1692971, 0.2229149, 0.284384, 0.4701723, 0.6725845, 1.756678", \
                            "0.0878489, 0.1078114, 0.1444463, 0.178236, 0.2051198, 0.2621824, 0.3160394, 0.4858196, 0.676677, 1.756604", \
                            "0.119664, 0.145553, 0.194972, 0.24069, 0.276258, 0.348587, 0.406773, 0.550101, 0.717452, 1.756658", \
                            "0.148095, 0.178164, 0.237385, 0.293397, 0.336964, 0.423909, 0.491919, 0.636298, 0.784488, 1.760049");
                }
                cell_fall ("grid_13x14_d699c718") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values ("0.01596486667, 0.01847041667, 0.02088148667, 0.02396498667, 0.02698476667, 0.03291932667, 0.04827652667, 0.06350109667, 0.1034199667, 0.1432523667, 0.2481660667, 0.3531921667, 0.6296539667, 0.9060899667", \
                            "0.01992787667, 0.02241517667, 0.02484603667, 0.02797515667, 0.03104514667, 0.03706815667, 0.05257553667, 0.06788466667, 0.1079244667, 0.1478395667, 0.2527587667, 0.3575667667, 0.6340220667, 0.9104764667", \
                            "0.02625294333, 0.03004445333, 0.03340112333, 0.03735290333, 0.04091719333, 0.04719608333, 0.06278398333, 0.07817568333, 0.1183546833, 0.1583514833, 0.2634248833, 0.3683702833, 0.6444546833, 0.9206786833", \
                            "0.03038005833, 0.03528115833, 0.03961845833, 0.04472135833, 0.04932105833, 0.05745945833, 0.07488195833, 0.09025885833, 0.1304755583, 0.1705139583, 0.2756641583, 0.3806783583, 0.6569389583, 0.9329064583", \
                            "0.03292833333, 0.03876213333, 0.04391903333, 0.04998403333, 0.05544553333, 0.06510313333, 0.08573593333, 0.1025266333, 0.1426948333, 0.1827352333, 0.2879150333, 0.3929550333, 0.6693069333, 0.9454493333", \
                            "0.03564978333, 0.04326598333, 0.04999278333, 0.05789708333, 0.06500558333, 0.07755948333, 0.1042950833, 0.1259273833, 0.1711835833, 0.2111265833, 0.3162470833, 0.4213015833, 0.6977257833, 0.9740375833", \
                            "0.03592943333, 0.04501363333, 0.05303923333, 0.06246903333, 0.07095103333, 0.08592073333, 0.1177497333, 0.1434380333, 0.1969180333, 0.2397898333, 0.3447300333, 0.4497269333, 0.7261478333, 1.002480833", \
                            "0.03453306667, 0.04506216667, 0.05437316667, 0.06532146667, 0.07517076667, 0.09255736667, 0.1295040667, 0.1592780667, 0.2210816667, 0.2703675667, 0.3777361667, 0.4826115667, 0.7589351667, 1.035279167", \
                            "0.0319453, 0.0437429, 0.05418, 0.0664652, 0.0775249, 0.0970556, 0.1385645, 0.1719942, 0.2412645, 0.296332, 0.4109066, 0.5156186, 0.7917845, 1.0680835", \
                            "0.02449416667, 0.03846626667, 0.05084806667, 0.06543316667, 0.07858126667, 0.1018307667, 0.1513172667, 0.1911793667, 0.2736325667, 0.3389722667, 0.4735751667, 0.5819801667, 0.8576841667, 1.133817167", \
                            "0.013523825, 0.029610225, 0.043881025, 0.060707125, 0.075895625, 0.102791325, 0.160165625, 0.206436525, 0.302124625, 0.377822625, 0.533175625, 0.656341625, 0.933946625, 1.209780625", \
                            "0.0009151833333, 0.01883818333, 0.03475128333, 0.05352848333, 0.07049578333, 0.1005730833, 0.1648660833, 0.2168070833, 0.3242790833, 0.4092510833, 0.5832420833, 0.7207230833, 1.010532083, 1.285985083", \
                            "-0.027419, -0.006384, 0.012323, 0.034442, 0.054451, 0.089977, 0.166151, 0.227894, 0.355944, 0.457207, 0.664195, 0.827064, 1.161609, 1.439046");
                }
                fall_transition ("grid_13x14_d699c718") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values ("0.010366, 0.01329792, 0.01622887, 0.02008334, 0.0239347, 0.03163366, 0.05189781, 0.07214772, 0.12547836, 0.17880245, 0.3191982, 0.4595989, 0.8292428, 1.1989477", \
                            "0.01120966, 0.01373385, 0.01640747, 0.02007447, 0.02393084, 0.03163496, 0.05189715, 0.07215379, 0.12547887, 0.1787897, 0.319202, 0.4595906, 0.8292182, 1.1989546", \
                            "0.01651526, 0.01940886, 0.02206304, 0.02476155, 0.02767329, 0.03397626, 0.05237207, 0.07215089, 0.1254671, 0.1787929, 0.319194, 0.4595995, 0.829245, 1.1989566", \
                            "0.0215817, 0.0249537, 0.0279976, 0.0316639, 0.0350708, 0.0410947, 0.0567866, 0.0744653, 0.1254784, 0.1787895, 0.3191989, 0.459577, 0.8292775, 1.1988638", \
                            "0.0262921, 0.0301508, 0.0335944, 0.0377016, 0.0414807, 0.0483586, 0.0637856, 0.0796761, 0.1271534, 0.178814, 0.3192017, 0.4595719, 0.8292778, 1.1989476", \
                            "0.0358757, 0.040819, 0.0451451, 0.0502314, 0.0548225, 0.0630731, 0.0813898, 0.0971302, 0.1379548, 0.1843723, 0.3191935, 0.4595863, 0.8292561, 1.1988703", \
                            "0.0442555, 0.0501608, 0.0552982, 0.0612847, 0.0666597, 0.0761886, 0.096959, 0.1145242, 0.1542995, 0.196275, 0.3223341, 0.4595635, 0.8292162, 1.1988978", \
                            "0.0530013, 0.059865, 0.0658345, 0.072771, 0.0789623, 0.0898777, 0.1133443, 0.1328376, 0.1759145, 0.2146762, 0.3317019, 0.4622445, 0.8292489, 1.1989464", \
                            "0.0610858, 0.0687959, 0.0755024, 0.0833042, 0.0902614, 0.1024687, 0.1284548, 0.149837, 0.1963171, 0.2359085, 0.3453271, 0.4697396, 0.8292714, 1.1988731", \
                            "0.0759724, 0.0851319, 0.0931196, 0.102418, 0.110713, 0.1252542, 0.1559421, 0.1807888, 0.2337946, 0.2780193, 0.3811605, 0.4944917, 0.833075, 1.198841", \
                            "0.0917506, 0.1023134, 0.1115545, 0.1223244, 0.1319522, 0.1488271, 0.1843694, 0.2129312, 0.2729357, 0.3221619, 0.430467, 0.534142, 0.850532, 1.201338", \
                            "0.1065605, 0.1183275, 0.1286567, 0.1407206, 0.1515052, 0.1704576, 0.2103659, 0.2423375, 0.308908, 0.362884, 0.479794, 0.58117, 0.878172, 1.213667", \
                            "0.1343, 0.148126, 0.160292, 0.174549, 0.18735, 0.209855, 0.257419, 0.295486, 0.374054, 0.436886, 0.569996, 0.681239, 0.95377, 1.262255");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x10_e67b72bb") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.02832637667, 0.03483275667, 0.05125678667, 0.07239553667, 0.09335366667, 0.1482245667, 0.2030819667, 0.3475625667, 0.4920364667, 1.252652667", \
                            "0.03367685667, 0.04023653667, 0.05681690667, 0.07810366667, 0.09916896667, 0.1542596667, 0.2091487667, 0.3532876667, 0.4971339667, 1.257608167", \
                            "0.04727348333, 0.05372118333, 0.07025548333, 0.09161008333, 0.1127575833, 0.1680352833, 0.2230614833, 0.3675545833, 0.5117528833, 1.269157583", \
                            "0.06193415833, 0.06956835833, 0.08622795833, 0.1075124583, 0.1286539583, 0.1839829583, 0.2390779583, 0.3837299583, 0.5281083583, 1.286833458", \
                            "0.07431023333, 0.08341203333, 0.1024281333, 0.1236166333, 0.1447125333, 0.2000213333, 0.2551384333, 0.3998642333, 0.5443415333, 1.303519333", \
                            "0.09827308333, 0.1102926833, 0.1352379833, 0.1606750833, 0.1820973833, 0.2372450833, 0.2923204833, 0.4370891833, 0.5816487833, 1.341601583", \
                            "0.1185139333, 0.1330155333, 0.1630832333, 0.1935767333, 0.2187037333, 0.2747146333, 0.3296984333, 0.4743961333, 0.6189682333, 1.379280833", \
                            "0.1578583, 0.1770382, 0.2169837, 0.2574317, 0.2905627, 0.3599001, 0.4163212, 0.5607106, 0.7051915, 1.4656695", \
                            "0.1915955667, 0.2145045667, 0.2625960667, 0.3114537667, 0.3514469667, 0.4347655667, 0.5010111667, 0.6473511667, 0.7916541667, 1.552048167", \
                            "0.2592100833, 0.2886840833, 0.3514810833, 0.4161250833, 0.4692930833, 0.5799770833, 0.6674190833, 0.8458050833, 0.9916670833, 1.751230083", \
                            "0.319466, 0.353945, 0.428077, 0.50528, 0.569223, 0.702856, 0.808434, 1.022704, 1.190272, 1.9508");
                }
                rise_transition ("grid_11x10_e67b72bb") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.02058088, 0.02922008, 0.0518818, 0.0816657, 0.11141565, 0.18971907, 0.2679719, 0.473964, 0.6798461, 1.7641743", \
                            "0.02058222, 0.02922251, 0.05188298, 0.08165664, 0.11141474, 0.18971051, 0.267966, 0.473938, 0.6798562, 1.7641264", \
                            "0.0226013, 0.03019551, 0.0518836, 0.0816648, 0.1114131, 0.1897178, 0.2679809, 0.4739489, 0.679907, 1.7641322", \
                            "0.0289284, 0.0352142, 0.0541983, 0.0819686, 0.1114227, 0.1897026, 0.2679812, 0.4739399, 0.6799026, 1.7642196", \
                            "0.0347121, 0.0421212, 0.0590099, 0.0845572, 0.1122357, 0.1897187, 0.2679801, 0.4739254, 0.6798622, 1.7641706", \
                            "0.0467122, 0.0559593, 0.0747177, 0.0961399, 0.1203152, 0.1913184, 0.2679757, 0.4739708, 0.6798903, 1.7642153", \
                            "0.0572836, 0.0682969, 0.0900444, 0.112083, 0.1333992, 0.1983215, 0.2703631, 0.4739693, 0.6799115, 1.7641019", \
                            "0.0779527, 0.0927375, 0.1210772, 0.1487546, 0.1716258, 0.2267034, 0.28953, 0.4769395, 0.6799167, 1.764214", \
                            "0.0952584, 0.1133905, 0.1479414, 0.1808854, 0.2074866, 0.2644727, 0.3199646, 0.4918264, 0.68358, 1.764125", \
                            "0.128246, 0.152754, 0.199841, 0.244185, 0.279142, 0.350997, 0.409122, 0.554375, 0.72307, 1.764209", \
                            "0.156109, 0.18567, 0.243165, 0.297662, 0.340429, 0.426594, 0.494395, 0.639179, 0.788863, 1.767219");
                }
                cell_fall ("grid_11x12_37604b1e") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.01949960667, 0.02193420667, 0.02428762667, 0.03029394667, 0.03617644667, 0.05147215667, 0.06666839667, 0.1065778667, 0.1463419667, 0.2512775667, 0.3561329667, 0.9090255667", \
                            "0.02331244667, 0.02578591667, 0.02818280667, 0.03429476667, 0.04025537667, 0.05567329667, 0.07094516667, 0.1109602667, 0.1508896667, 0.2558940667, 0.3607088667, 0.9134282667", \
                            "0.02997821333, 0.03307152333, 0.03592896333, 0.04278586333, 0.04898798333, 0.06456648333, 0.07993578333, 0.1200830833, 0.1600722833, 0.2651797833, 0.3702203833, 0.9226403833", \
                            "0.03868253333, 0.04329803333, 0.04743813333, 0.05689183333, 0.06506193333, 0.08363353333, 0.1001770333, 0.1407202333, 0.1808675333, 0.2861645333, 0.3912720333, 0.9441623333", \
                            "0.04336588333, 0.04951928333, 0.05500578333, 0.06739078333, 0.07787848333, 0.1007114833, 0.1199967833, 0.1641344833, 0.2046184833, 0.3101935833, 0.4154205833, 0.9685905833", \
                            "0.04520403333, 0.05270213333, 0.05937083333, 0.07435503333, 0.08696093333, 0.1140237333, 0.1362736333, 0.1851344333, 0.2280383333, 0.3340916333, 0.4394786333, 0.9929058333", \
                            "0.0437368, 0.0538926, 0.0628982, 0.0830356, 0.0998676, 0.1356132, 0.1644454, 0.2249245, 0.2749139, 0.3886835, 0.4945763, 1.0487555", \
                            "0.03788426667, 0.05029936667, 0.06129236667, 0.08581886667, 0.1062687667, 0.1495219667, 0.1841940667, 0.2559354667, 0.3135218667, 0.4389288667, 0.5491821667, 1.104398167", \
                            "0.028169825, 0.042844425, 0.055829725, 0.084780625, 0.108891225, 0.159796525, 0.200477325, 0.284115625, 0.350341625, 0.489875625, 0.608438625, 1.168293625", \
                            "0.01654488333, 0.03319968333, 0.04792808333, 0.08078868333, 0.1081570833, 0.1659240833, 0.2120380833, 0.3065410833, 0.3809340833, 0.5348840833, 0.6620350833, 1.231929083", \
                            "-0.009971, 0.009985, 0.027675, 0.06722, 0.100224, 0.169988, 0.225698, 0.339648, 0.428849, 0.610723, 0.755962, 1.358405");
                }
                fall_transition ("grid_11x12_37604b1e") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.01037738, 0.0133047, 0.01623187, 0.0239361, 0.0316325, 0.05189561, 0.07215045, 0.12547802, 0.17879532, 0.3191955, 0.4595922, 1.1989299", \
                            "0.01064144, 0.01341814, 0.01628542, 0.02394404, 0.03163745, 0.05189736, 0.07215008, 0.12547931, 0.17879606, 0.319175, 0.4595527, 1.1989558", \
                            "0.01411894, 0.01670536, 0.01919806, 0.02581199, 0.03285472, 0.05219567, 0.0721614, 0.1254801, 0.1787965, 0.3191722, 0.4595964, 1.1989562", \
                            "0.0224747, 0.0254225, 0.028217, 0.0351482, 0.0417818, 0.0586954, 0.0764767, 0.1266617, 0.1788977, 0.319199, 0.4595908, 1.19894", \
                            "0.0312547, 0.0347696, 0.0380378, 0.0458604, 0.0530112, 0.0704811, 0.0872842, 0.1329236, 0.1823726, 0.3192655, 0.4595884, 1.1988631", \
                            "0.0392894, 0.0433218, 0.0470387, 0.0558188, 0.0636686, 0.0821664, 0.099322, 0.1430158, 0.1893823, 0.3216013, 0.4596563, 1.198957", \
                            "0.056141, 0.0611493, 0.0657499, 0.076518, 0.0859689, 0.1073911, 0.1262482, 0.1714648, 0.2147952, 0.3353433, 0.4664193, 1.198923", \
                            "0.071641, 0.0773766, 0.0826913, 0.0951457, 0.1060238, 0.130344, 0.1512386, 0.1993066, 0.2435976, 0.3577642, 0.4813118, 1.19883", \
                            "0.088428, 0.0948293, 0.1008114, 0.1149024, 0.1272378, 0.1546753, 0.1778617, 0.229862, 0.2761176, 0.390424, 0.50604, 1.201685", \
                            "0.1043155, 0.1112671, 0.1178198, 0.1333591, 0.146999, 0.1772983, 0.202746, 0.258731, 0.307408, 0.42404, 0.53682, 1.209901", \
                            "0.133778, 0.141716, 0.149278, 0.167371, 0.183372, 0.218871, 0.248473, 0.312387, 0.36623, 0.489867, 0.604438, 1.239082");
                }
            }
        }
    }
}
