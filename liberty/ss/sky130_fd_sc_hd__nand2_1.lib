/* Written by abceff lib -corner ss -cells nand2_1 */
/* stamp fe66f321f7750fbf4b140a829175bf9896bb29c56c8765d637c8a2d81be2b6e1 */
library ("abceff_nand2_1_ss") {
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
    nom_temperature                    : 100;
    nom_voltage                        : 1.6;
    default_max_transition             : 1.5;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.6);
    operating_conditions ("ss_100C_1v60") {
        process      : 1;
        temperature  : 100;
        voltage      : 1.6;
        tree_type    : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";
    lu_table_template ("grid_12x11_24a2cf80") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00146756, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
    }
    lu_table_template ("grid_12x11_4eb03d04") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00146756, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
    }
    lu_table_template ("grid_12x11_77a66162") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.319682");
    }
    lu_table_template ("grid_16x12_b31c47cc") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
        index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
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
            capacitance        : 0.002432430625;
            rise_capacitance   : 0.00243245;
            fall_capacitance   : 0.00243241125;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.00235923;
            rise_capacitance   : 0.00237821875;
            fall_capacitance   : 0.00234024125;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A) | (!B)";
            max_capacitance    : 0.1019099346;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_12x11_24a2cf80") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00146756, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.04038560667, 0.05097522667, 0.08070680667, 0.1234458667, 0.1659492667, 0.2903498667, 0.4150385667, 0.7807128667, 1.146295667, 2.219392667, 3.292519667", \
                            "0.04788881, 0.05868675, 0.08899685, 0.13219795, 0.17494735, 0.29964225, 0.42387495, 0.78863315, 1.15428575, 2.22748275, 3.30074975", \
                            "0.07208015, 0.08259915, 0.11295175, 0.15656265, 0.19965105, 0.32501925, 0.44976785, 0.81492115, 1.17925425, 2.25107325, 3.32422825", \
                            "0.08900379583, 0.1002840958, 0.1303919958, 0.1740017958, 0.2171699958, 0.3427628958, 0.4676911958, 0.8332309958, 1.198046896, 2.266259896, 3.338292896", \
                            "0.1037548417, 0.1172134417, 0.1481008417, 0.1916233417, 0.2348125417, 0.3605297417, 0.4855906417, 0.8514152417, 1.216456542, 2.285794542, 3.357411542", \
                            "0.1295363333, 0.1466272333, 0.1838275333, 0.2272493333, 0.2703772333, 0.3961963333, 0.5213966333, 0.8875818333, 1.253010833, 2.323757833, 3.392703833", \
                            "0.1876656667, 0.2133732667, 0.2688002667, 0.3265223667, 0.3717692667, 0.4973549667, 0.6226341667, 0.9892486667, 1.355124667, 2.427381667, 3.498390667", \
                            "0.2346172, 0.2675436, 0.3384231, 0.4118153, 0.4686225, 0.5991825, 0.7243445, 1.0910265, 1.4570405, 2.5300195, 3.6017855", \
                            "0.33999975, 0.38913875, 0.49564675, 0.60587575, 0.69065975, 0.87449975, 1.01221975, 1.37851275, 1.74457575, 2.81805775, 3.89083275", \
                            "0.426097, 0.487867, 0.623089, 0.76387, 0.872221, 1.106283, 1.280272, 1.666798, 2.032661, 3.106183, 4.179063", \
                            "0.6260421667, 0.7139821667, 0.9107211667, 1.119717167, 1.281999167, 1.633216167, 1.893060167, 2.441689167, 2.845923167, 3.918640167, 4.991454167", \
                            "0.7970123333, 0.9041513333, 1.147034333, 1.409116333, 1.614563333, 2.062158333, 2.394003333, 3.092446333, 3.603097333, 4.732306333, 5.804567333");
                }
                rise_transition ("grid_12x11_24a2cf80") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00146756, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.03418811, 0.04805248, 0.08874246, 0.14843647, 0.2081566, 0.383404, 0.5586434, 1.0728657, 1.5872667, 3.0966169, 4.605869", \
                            "0.03418893, 0.04805431, 0.08874318, 0.1484494, 0.2081462, 0.3834005, 0.5586576, 1.0730215, 1.5873666, 3.0969564, 4.606717", \
                            "0.0366983, 0.0488383, 0.0887409, 0.1484506, 0.2081599, 0.38338, 0.5586572, 1.0729913, 1.5872848, 3.0969455, 4.60686", \
                            "0.0428754, 0.0531671, 0.0892819, 0.1484367, 0.2081545, 0.3834069, 0.5586567, 1.0730232, 1.5873861, 3.096949, 4.606892", \
                            "0.0508311, 0.0595208, 0.0922039, 0.1484555, 0.2081426, 0.3834081, 0.5586547, 1.0729492, 1.5873877, 3.097062, 4.606559", \
                            "0.0648871, 0.0751495, 0.102437, 0.1526087, 0.2086799, 0.3833936, 0.5586223, 1.0729367, 1.5873479, 3.097156, 4.606806", \
                            "0.0990992, 0.1132061, 0.144928, 0.1834467, 0.2288734, 0.3857597, 0.558611, 1.0729354, 1.587278, 3.097106, 4.606685", \
                            "0.1285629, 0.1463005, 0.1850072, 0.2273863, 0.2651349, 0.4030682, 0.562965, 1.072925, 1.587382, 3.097037, 4.606852", \
                            "0.197149, 0.224292, 0.281356, 0.340473, 0.387457, 0.500525, 0.628358, 1.08199, 1.587396, 3.097095, 4.60649", \
                            "0.253504, 0.288945, 0.362991, 0.437753, 0.495695, 0.626432, 0.735933, 1.134028, 1.600889, 3.096944, 4.606821", \
                            "0.381798, 0.435875, 0.551052, 0.666213, 0.752644, 0.938962, 1.080704, 1.413011, 1.786968, 3.120682, 4.606807", \
                            "0.488743, 0.556764, 0.705033, 0.855573, 0.96826, 1.206276, 1.382251, 1.768717, 2.090224, 3.263353, 4.640156");
                }
                cell_fall ("grid_16x12_b31c47cc") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.03612387667, 0.04507246667, 0.05793035667, 0.07065286667, 0.1077286667, 0.1446542667, 0.2528139667, 0.3614510667, 0.6796478667, 0.9978106667, 1.931642667, 2.865523667", \
                            "0.04193815, 0.0511265, 0.06422873, 0.07711245, 0.11445965, 0.15154935, 0.26001385, 0.36822905, 0.68561895, 1.00381175, 1.93766775, 2.87154475", \
                            "0.0510777, 0.0603111, 0.073538, 0.0865353, 0.1241021, 0.1613246, 0.2700098, 0.3784238, 0.6961252, 1.0135815, 1.9468575, 2.8807395", \
                            "0.06021225, 0.06990835, 0.08312275, 0.09615765, 0.13384305, 0.17114855, 0.27997655, 0.38848165, 0.70641475, 1.02387625, 1.95682625, 2.89071925", \
                            "0.07890844167, 0.09265874167, 0.1094905417, 0.1238985417, 0.1616627417, 0.1990580417, 0.3081011417, 0.4167516417, 0.7350163417, 1.052927542, 1.984763542, 2.916686542", \
                            "0.09245093333, 0.1094218333, 0.1301226333, 0.1477659333, 0.1899176333, 0.2272641333, 0.3363453333, 0.4450566333, 0.7634894333, 1.081562833, 2.014184833, 2.946411833", \
                            "0.10690595, 0.12777745, 0.15314775, 0.17470725, 0.22594505, 0.26730875, 0.37633455, 0.48504405, 0.80356575, 1.12174975, 2.05491675, 2.98739175", \
                            "0.1179997667, 0.1423176667, 0.1718053667, 0.1968003667, 0.2560173667, 0.3035875667, 0.4165349667, 0.5251725667, 0.8436846667, 1.161891667, 2.095314667, 3.028114667", \
                            "0.1340141, 0.1643602, 0.2010565, 0.2320756, 0.305241, 0.3636827, 0.4965055, 0.6058215, 0.9240905, 1.2422955, 2.1758825, 3.1090625", \
                            "0.148118925, 0.185716725, 0.231108625, 0.269408625, 0.359428625, 0.431021625, 0.592606625, 0.718603625, 1.037743625, 1.355753625, 2.289280625, 3.222639625", \
                            "0.15622075, 0.20011175, 0.25310475, 0.29779375, 0.40265075, 0.48581775, 0.67275375, 0.81770475, 1.15182575, 1.46949875, 2.40275575, 3.33608675", \
                            "0.161722, 0.216364, 0.282443, 0.338194, 0.468864, 0.572246, 0.803542, 0.981702, 1.377382, 1.697826, 2.630076, 3.563202", \
                            "0.1552560833, 0.2224210833, 0.3038850833, 0.3727370833, 0.5342700833, 0.6619970833, 0.9468050833, 1.165205083, 1.646591083, 2.016672083, 2.951198083, 3.883583083", \
                            "0.1389661667, 0.2167351667, 0.3113071667, 0.3913841667, 0.5796241667, 0.7285721667, 1.060391167, 1.314155167, 1.871063167, 2.296704167, 3.273373167, 4.204633167", \
                            "0.11636225, 0.20343325, 0.30957925, 0.39960825, 0.61167525, 0.77965625, 1.15391925, 1.43983725, 2.06533925, 2.54156325, 3.59643725, 4.52641425", \
                            "0.08928433333, 0.1846923333, 0.3012513333, 0.4003243333, 0.6340253333, 0.8194623333, 1.232760333, 1.548290333, 2.237337333, 2.760468333, 3.912387333, 4.848909333");
                }
                fall_transition ("grid_16x12_b31c47cc") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.02973043, 0.04124826, 0.05812455, 0.07499227, 0.12448616, 0.17395128, 0.319117, 0.4642907, 0.8904428, 1.316458, 2.5671643, 3.817887", \
                            "0.02971444, 0.04124232, 0.058126, 0.07499796, 0.12448194, 0.173946, 0.3191165, 0.4642884, 0.8903661, 1.3164528, 2.5672077, 3.817849", \
                            "0.03077091, 0.04143167, 0.0581066, 0.0749892, 0.1244729, 0.1739549, 0.3191472, 0.4642937, 0.8904415, 1.3165196, 2.5670334, 3.81778", \
                            "0.0348258, 0.0441676, 0.0592201, 0.0752054, 0.1244828, 0.1739585, 0.3191344, 0.4643007, 0.890372, 1.3165473, 2.5671673, 3.817638", \
                            "0.0482126, 0.0582826, 0.0706864, 0.0837938, 0.1270556, 0.1742094, 0.3191337, 0.4643305, 0.8904329, 1.3165521, 2.5671646, 3.817919", \
                            "0.0598894, 0.0712475, 0.0857807, 0.0985075, 0.136495, 0.1794761, 0.3191335, 0.4643274, 0.8904163, 1.3165526, 2.567154, 3.817772", \
                            "0.0750744, 0.0881676, 0.1046652, 0.1192312, 0.1562157, 0.1942135, 0.3229153, 0.4643131, 0.8904163, 1.3164811, 2.567041, 3.817818", \
                            "0.0890793, 0.1038562, 0.1221817, 0.138208, 0.1785906, 0.214097, 0.3331162, 0.4673837, 0.8904154, 1.3165012, 2.567225, 3.817843", \
                            "0.1145438, 0.1324254, 0.1541978, 0.1730066, 0.2192828, 0.2586708, 0.3654366, 0.4868789, 0.89049, 1.316457, 2.566964, 3.817887", \
                            "0.1465405, 0.1683937, 0.1946583, 0.2169617, 0.2709534, 0.315947, 0.426128, 0.533411, 0.9043, 1.316614, 2.567019, 3.817576", \
                            "0.175509, 0.201012, 0.231405, 0.256996, 0.318065, 0.368256, 0.489081, 0.592796, 0.935426, 1.326637, 2.567067, 3.817823", \
                            "0.227527, 0.259587, 0.297475, 0.329088, 0.403266, 0.463098, 0.603514, 0.719747, 1.030065, 1.384016, 2.567498, 3.817677", \
                            "0.292321, 0.332474, 0.379771, 0.418965, 0.509849, 0.581918, 0.747409, 0.881084, 1.203385, 1.516408, 2.605306, 3.818001", \
                            "0.350915, 0.398154, 0.453865, 0.499967, 0.606103, 0.689519, 0.877989, 1.028128, 1.382343, 1.684709, 2.691275, 3.843502", \
                            "0.405317, 0.458951, 0.522321, 0.574759, 0.695128, 0.789114, 0.999402, 1.164495, 1.54884, 1.86797, 2.81097, 3.907241", \
                            "0.45667, 0.51615, 0.586566, 0.644876, 0.77867, 0.882553, 1.113525, 1.2932, 1.706471, 2.045047, 2.954776, 3.99907");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_12x11_4eb03d04") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00146756, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.05214566667, 0.06246853667, 0.09206476667, 0.1348685667, 0.1773241667, 0.3020520667, 0.4268572667, 0.7927001667, 1.158409667, 2.231644667, 3.304910667", \
                            "0.06021461, 0.07068815, 0.10056015, 0.14359495, 0.18630095, 0.31100205, 0.43517335, 0.79983305, 1.16554875, 2.23883175, 3.31207875", \
                            "0.08467735, 0.09519855, 0.12528435, 0.16858145, 0.21148535, 0.33662685, 0.46133975, 0.82640355, 1.19069925, 2.26260725, 3.33581825", \
                            "0.1201316417, 0.1309426417, 0.1608957417, 0.2042199417, 0.2472035417, 0.3725705417, 0.4974580417, 0.8631201417, 1.228084542, 2.297256542, 3.368911542", \
                            "0.1510106333, 0.1646939333, 0.1969293333, 0.2401782333, 0.2831357333, 0.4085675333, 0.5335415333, 0.8994418333, 1.264792833, 2.335377833, 3.404160833", \
                            "0.18842505, 0.20560005, 0.24571345, 0.29109985, 0.33401905, 0.45941565, 0.58443395, 0.95052875, 1.31607875, 2.38758075, 3.45761775", \
                            "0.2213069667, 0.2416212667, 0.2889795667, 0.3415262667, 0.3850572667, 0.5103880667, 0.6353936667, 1.001572667, 1.367235667, 2.439281667, 3.510172667", \
                            "0.2784902, 0.3044418, 0.3647574, 0.4313451, 0.4845965, 0.6125695, 0.7375355, 1.1036875, 1.4694745, 2.5421105, 3.6137625", \
                            "0.40718275, 0.44595375, 0.53642975, 0.63612275, 0.71534675, 0.89149475, 1.02595675, 1.39190975, 1.75766275, 2.83059875, 3.90315175", \
                            "0.511641, 0.560724, 0.67586, 0.80314, 0.904281, 1.128324, 1.297713, 1.680573, 2.046175, 3.119013, 4.191651", \
                            "0.7502261667, 0.8212681667, 0.9903541667, 1.179767167, 1.331260167, 1.667132167, 1.919858167, 2.459481167, 2.860006167, 3.932309167, 5.004803167", \
                            "0.9501173333, 1.037526333, 1.247716333, 1.485989333, 1.678031333, 2.106113333, 2.428732333, 3.115421333, 3.621008333, 4.746300333, 5.818370333");
                }
                rise_transition ("grid_12x11_4eb03d04") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00146756, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.04416721, 0.05810448, 0.09894727, 0.1588059, 0.21865672, 0.3941744, 0.5696047, 1.0842014, 1.5988669, 3.108897, 4.618785", \
                            "0.04416788, 0.0581049, 0.09893988, 0.1588237, 0.2186479, 0.3941681, 0.5696041, 1.0842944, 1.5988575, 3.1088552, 4.618826", \
                            "0.0445216, 0.0580685, 0.0989466, 0.1588109, 0.2186468, 0.3941373, 0.5696033, 1.0842581, 1.5987527, 3.1087625, 4.618901", \
                            "0.0534594, 0.0645088, 0.1005857, 0.1588219, 0.2186626, 0.3941771, 0.5695938, 1.084215, 1.598856, 3.108875, 4.618591", \
                            "0.0671875, 0.0770502, 0.1083747, 0.161378, 0.2187795, 0.3941531, 0.5695556, 1.0842158, 1.5988194, 3.108961, 4.618836", \
                            "0.084791, 0.0968561, 0.1255369, 0.1721029, 0.2244551, 0.3941677, 0.5695992, 1.0842526, 1.5987463, 3.108733, 4.618916", \
                            "0.1010475, 0.1148993, 0.1466376, 0.18802, 0.2358278, 0.3957957, 0.5695956, 1.0842946, 1.598769, 3.108935, 4.618721", \
                            "0.1306896, 0.1478548, 0.1863488, 0.2289518, 0.2691685, 0.4113413, 0.573077, 1.084232, 1.598865, 3.108861, 4.618902", \
                            "0.200963, 0.226608, 0.282489, 0.341639, 0.388837, 0.504213, 0.635084, 1.092278, 1.598849, 3.108939, 4.618522", \
                            "0.259324, 0.29269, 0.364513, 0.438838, 0.496766, 0.628013, 0.739647, 1.142569, 1.611527, 3.108957, 4.618876", \
                            "0.390986, 0.442768, 0.55444, 0.667941, 0.754034, 0.940225, 1.082163, 1.41693, 1.794245, 3.131521, 4.618831", \
                            "0.497343, 0.564001, 0.709498, 0.858159, 0.970175, 1.20751, 1.383768, 1.770638, 2.094177, 3.272272, 4.651308");
                }
                cell_fall ("grid_12x11_77a66162") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.319682");
                    values ("0.04240212667, 0.05122666667, 0.06399779667, 0.07667707667, 0.1137232667, 0.1506379667, 0.2588787667, 0.3674886667, 0.6856576667, 1.003845667, 2.871526667", \
                            "0.0492017, 0.05822106, 0.07117445, 0.08397145, 0.12121045, 0.15826575, 0.26688545, 0.37467085, 0.69225335, 1.01043875, 2.87815775", \
                            "0.06623225, 0.07551155, 0.08864065, 0.10158835, 0.13911205, 0.17633805, 0.28509815, 0.39364875, 0.71188275, 1.02955025, 2.89980825", \
                            "0.09988443333, 0.1132549333, 0.1305069333, 0.1461321333, 0.1871079333, 0.2246867333, 0.3339257333, 0.4426975333, 0.7612572333, 1.079466833, 2.948032833", \
                            "0.1303892667, 0.1494303667, 0.1730429667, 0.1935357667, 0.2444631667, 0.2885360667, 0.4021955667, 0.5113341667, 0.8303576667, 1.148822667, 3.016172667", \
                            "0.1509551, 0.1751672, 0.2048356, 0.2301938, 0.2912972, 0.3421696, 0.4682745, 0.5796595, 0.8992815, 1.2179885, 3.0862055", \
                            "0.170490725, 0.201330525, 0.238779625, 0.270499625, 0.345581625, 0.406213625, 0.550161625, 0.672588625, 0.996047625, 1.315179625, 3.183976625", \
                            "0.18304075, 0.21996375, 0.26455175, 0.30212175, 0.39028375, 0.46049375, 0.62242475, 0.75607575, 1.09244875, 1.41210975, 3.28177975", \
                            "0.195308, 0.243197, 0.300698, 0.34887, 0.460864, 0.548927, 0.746441, 0.902515, 1.277931, 1.605212, 3.477012", \
                            "0.1957360833, 0.2569850833, 0.3303640833, 0.3916500833, 0.5334230833, 0.6440060833, 0.8883920833, 1.076115083, 1.506919083, 1.867262083, 3.751327083", \
                            "0.1853091667, 0.2579661667, 0.3451081667, 0.4179311667, 0.5861941667, 0.7170831667, 1.004321167, 1.222370167, 1.708606167, 2.102437167, 4.024864167", \
                            "0.1477673333, 0.2389823333, 0.3490633333, 0.4414733333, 0.6555983333, 0.8222353333, 1.186146333, 1.459660333, 2.054097333, 2.514745333, 4.569819333");
                }
                fall_transition ("grid_12x11_77a66162") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.319682");
                    values ("0.02973329, 0.04124945, 0.05812656, 0.07499521, 0.1244858, 0.17395195, 0.3191381, 0.4643308, 0.8904039, 1.3165102, 3.816999", \
                            "0.02973636, 0.04124834, 0.05812968, 0.07499175, 0.12447523, 0.1739593, 0.3191275, 0.4643291, 0.8904349, 1.3165266, 3.817892", \
                            "0.0318668, 0.0425237, 0.058615, 0.0750843, 0.1244789, 0.1739524, 0.3191341, 0.4643305, 0.8904306, 1.3165494, 3.817753", \
                            "0.0480404, 0.0588157, 0.0738244, 0.0882365, 0.1315233, 0.1775937, 0.3191525, 0.4643303, 0.890392, 1.3165509, 3.817791", \
                            "0.0704577, 0.0828515, 0.0993582, 0.1147768, 0.1574205, 0.1983831, 0.328605, 0.4672288, 0.8904351, 1.316547, 3.817724", \
                            "0.0915112, 0.1056291, 0.1239386, 0.140606, 0.185267, 0.2272012, 0.3484631, 0.4798009, 0.891074, 1.316541, 3.817676", \
                            "0.1194276, 0.1358036, 0.1566257, 0.1752201, 0.2233667, 0.267118, 0.387698, 0.508853, 0.901781, 1.317422, 3.817884", \
                            "0.145932, 0.164327, 0.187503, 0.207954, 0.259857, 0.305864, 0.429462, 0.54743, 0.921863, 1.32631, 3.817737", \
                            "0.195927, 0.217841, 0.245304, 0.269234, 0.328579, 0.379532, 0.510603, 0.632013, 0.982004, 1.363928, 3.817787", \
                            "0.261073, 0.287286, 0.320127, 0.348613, 0.417948, 0.476002, 0.619682, 0.747187, 1.096917, 1.448698, 3.819823", \
                            "0.320885, 0.351158, 0.389122, 0.421864, 0.500877, 0.565841, 0.722494, 0.857738, 1.216923, 1.560047, 3.843783", \
                            "0.42681, 0.465218, 0.513245, 0.554487, 0.652358, 0.731027, 0.914148, 1.065552, 1.448894, 1.801771, 3.947591");
                }
            }
        }
    }
}
