/* Written by abceff lib -corner tt -cells a221oi_2 */
/* stamp 3bc73c26b92029c9682cbd8de3e9e656306f194ba073e7705a37eb69d6317a78 */
library ("abceff_a221oi_2_tt") {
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
    lu_table_template ("grid_10x8_da000313") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0961403");
    }
    lu_table_template ("grid_11x10_d1bc6bd2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
    }
    lu_table_template ("grid_11x9_2559f0b5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
    }
    lu_table_template ("grid_11x9_6873fd46") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
    }
    lu_table_template ("grid_13x12_c78312d1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
    }
    lu_table_template ("grid_7x7_e504273a") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
    }
    lu_table_template ("grid_8x7_1ced7227") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
    }
    cell ("sky130_fd_sc_hd__a221oi_2") {
        area : 15.0144;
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
        pin ("A1") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.004044768333;
            rise_capacitance   : 0.004021711111;
            fall_capacitance   : 0.004067825556;
        }
        pin ("A2") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.003950235278;
            rise_capacitance   : 0.003954888889;
            fall_capacitance   : 0.003945581667;
        }
        pin ("B1") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.004053743333;
            rise_capacitance   : 0.004036105556;
            fall_capacitance   : 0.004071381111;
        }
        pin ("B2") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.0039580225;
            rise_capacitance   : 0.003967511111;
            fall_capacitance   : 0.003948533889;
        }
        pin ("C1") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.004112014167;
            rise_capacitance   : 0.004113344444;
            fall_capacitance   : 0.004110683889;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
            max_capacitance    : 0.08857495942;
            timing () {
                related_pin  : "A1";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1252155667, 0.1341062667, 0.1549481667, 0.2035765667, 0.3174887667, 0.5888618667, 1.238044667", \
                            "0.1284967667, 0.1374454667, 0.1585040667, 0.2076962667, 0.3225971667, 0.5940657667, 1.243901167", \
                            "0.1393918833, 0.1482049833, 0.1690830833, 0.2182715833, 0.3338641833, 0.6069822833, 1.254840583", \
                            "0.1657383333, 0.1743808333, 0.1948763333, 0.2434585333, 0.3587084333, 0.6323990333, 1.284854333", \
                            "0.2195832333, 0.2288580333, 0.2500342333, 0.2983094333, 0.4126112333, 0.6855834333, 1.338266833", \
                            "0.3116731667, 0.3231202667, 0.3491538667, 0.4064471667, 0.5297931667, 0.8025721667, 1.454231167", \
                            "0.462147, 0.479278, 0.517061, 0.595604, 0.751478, 1.062098, 1.720327");
                }
                rise_transition ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.0773115, 0.088494, 0.1152401, 0.1791126, 0.3315799, 0.6965024, 1.5719118", \
                            "0.0773516, 0.0885247, 0.1152674, 0.1791198, 0.3315563, 0.696488, 1.5718935", \
                            "0.0773991, 0.0885585, 0.1152891, 0.1791106, 0.3315693, 0.696486, 1.5718274", \
                            "0.0776158, 0.0887273, 0.1153692, 0.1791385, 0.3315725, 0.6964636, 1.5718965", \
                            "0.0854889, 0.0957533, 0.1207512, 0.1817658, 0.3316895, 0.6964694, 1.5718951", \
                            "0.1126238, 0.1237281, 0.1497286, 0.209794, 0.3488003, 0.699413, 1.571891", \
                            "0.18114, 0.193514, 0.222034, 0.286082, 0.428678, 0.754361, 1.583086");
                }
                cell_fall ("grid_11x9_6873fd46") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.02289164667, 0.02564207667, 0.03219362667, 0.04635586667, 0.07666901667, 0.1105343667, 0.1433057667, 0.2203568667, 0.2965786667", \
                            "0.02766617667, 0.03045615667, 0.03681673667, 0.05081161667, 0.08104416667, 0.1149177667, 0.1477217667, 0.2247997667, 0.3008476667", \
                            "0.04033657333, 0.04294993333, 0.04853228333, 0.06168618333, 0.09150178333, 0.1253093833, 0.1581169833, 0.2352459833, 0.3113800833", \
                            "0.05172275833, 0.05490795833, 0.06167865833, 0.07503255833, 0.1039012583, 0.1375162583, 0.1702866583, 0.2474208583, 0.3235809583", \
                            "0.06055593333, 0.06420843333, 0.07200053333, 0.08743973333, 0.1166212333, 0.1498792333, 0.1825662333, 0.2596693333, 0.3358348333", \
                            "0.07555518333, 0.08008368333, 0.08980418333, 0.1091797833, 0.1449533833, 0.1789564833, 0.2112068833, 0.2880798833, 0.3642093833", \
                            "0.08619973333, 0.09145263333, 0.1027476333, 0.1253899333, 0.1673217333, 0.2068614333, 0.2403367333, 0.3166919333, 0.3927177333", \
                            "0.1019282, 0.1085128, 0.1227571, 0.1515396, 0.2052122, 0.255831, 0.298485, 0.3834228, 0.4589035", \
                            "0.1105883667, 0.1182579667, 0.1349210667, 0.1687600667, 0.2321722667, 0.2920821667, 0.3425128667, 0.4425196667, 0.5255101667", \
                            "0.1164290833, 0.1261330833, 0.1473030833, 0.1906100833, 0.2724350833, 0.3500060833, 0.4153260833, 0.5444250833, 0.6509190833", \
                            "0.111177, 0.122516, 0.14737, 0.198401, 0.295333, 0.387556, 0.46525, 0.618744, 0.745075");
                }
                fall_transition ("grid_11x9_6873fd46") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.03230648, 0.03491778, 0.04114972, 0.05590152, 0.09072357, 0.13224952, 0.17378954, 0.2738027, 0.3740207", \
                            "0.03126008, 0.0338876, 0.04039888, 0.0554642, 0.09052201, 0.13215419, 0.17372554, 0.2737901, 0.374009", \
                            "0.03391754, 0.03601603, 0.04135088, 0.05508802, 0.0900614, 0.1319716, 0.1736587, 0.2737722, 0.3739962", \
                            "0.0409084, 0.0425872, 0.0469879, 0.0587667, 0.0905537, 0.1316227, 0.1735142, 0.2737273, 0.374009", \
                            "0.0471301, 0.0492815, 0.0542674, 0.0650294, 0.0939731, 0.1325747, 0.1733128, 0.2737136, 0.3740011", \
                            "0.0602339, 0.062847, 0.0687738, 0.0815895, 0.1080757, 0.1417849, 0.1785874, 0.2738561, 0.3739537", \
                            "0.0719792, 0.0750141, 0.081835, 0.096369, 0.1257095, 0.1567187, 0.1901546, 0.278945, 0.374653", \
                            "0.0956926, 0.099592, 0.1082989, 0.1264873, 0.1620189, 0.1975321, 0.2290017, 0.3057374, 0.3912932", \
                            "0.1163777, 0.1210519, 0.1314281, 0.1529419, 0.1941836, 0.2344659, 0.2697488, 0.3444923, 0.4217184", \
                            "0.1575352, 0.1637672, 0.1775315, 0.2057084, 0.25865, 0.309003, 0.352027, 0.439971, 0.516577", \
                            "0.19332, 0.200885, 0.217539, 0.251519, 0.314742, 0.374034, 0.42405, 0.524829, 0.610708");
                }
            }
            timing () {
                related_pin  : "A2";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1503678667, 0.1588124667, 0.1788875667, 0.2263558667, 0.3390719667, 0.6105758667, 1.259506667", \
                            "0.1551040667, 0.1636212667, 0.1839066667, 0.2318725667, 0.3453154667, 0.6154432667, 1.264705167", \
                            "0.1673004833, 0.1758443833, 0.1961682833, 0.2442940833, 0.3583485833, 0.6297889833, 1.275658583", \
                            "0.1943037333, 0.2027928333, 0.2230373333, 0.2710569333, 0.3851589333, 0.6570937333, 1.307649333", \
                            "0.2500415333, 0.2586070333, 0.2788480333, 0.3266975333, 0.4405174333, 0.7122654333, 1.362873833", \
                            "0.3496681667, 0.3601365667, 0.3843246667, 0.4388950667, 0.5590341667, 0.8306951667, 1.481010167", \
                            "0.518463, 0.533176, 0.566462, 0.638455, 0.787473, 1.092605, 1.748549");
                }
                rise_transition ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.0979372, 0.1092511, 0.1362314, 0.2004493, 0.3533254, 0.7187412, 1.5946658", \
                            "0.0979502, 0.1092589, 0.1362431, 0.2004471, 0.3533442, 0.7187418, 1.5946358", \
                            "0.0979658, 0.1092672, 0.1362455, 0.2004454, 0.3533121, 0.7187466, 1.594541", \
                            "0.0980299, 0.1093226, 0.1362763, 0.2004589, 0.3533445, 0.7187029, 1.5946509", \
                            "0.1032165, 0.1139436, 0.1397424, 0.2018999, 0.3533778, 0.7187471, 1.5946519", \
                            "0.1297029, 0.1408181, 0.1668405, 0.226976, 0.3680205, 0.720956, 1.594603", \
                            "0.196698, 0.208968, 0.237404, 0.301577, 0.444867, 0.772911, 1.604987");
                }
                cell_fall ("grid_10x8_da000313") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0961403");
                    values ("0.02617920667, 0.02890999667, 0.03541555667, 0.04952115667, 0.07979438667, 0.1136624667, 0.1464194667, 0.2995188667", \
                            "0.03052255667, 0.03331766667, 0.03973558667, 0.05376530667, 0.08400756667, 0.1178961667, 0.1507244667, 0.3043091667", \
                            "0.04067310333, 0.04345609333, 0.04951768333, 0.06305338333, 0.09307298333, 0.1269283833, 0.1597563833, 0.3131183833", \
                            "0.05875933333, 0.06205623333, 0.06920413333, 0.08401133333, 0.1141083333, 0.1477518333, 0.1805803333, 0.3340567333", \
                            "0.07363678333, 0.07760678333, 0.08614858333, 0.1033922833, 0.1370027833, 0.1718020833, 0.2045419833, 0.3581802833", \
                            "0.08467983333, 0.08925843333, 0.09912043333, 0.1189350333, 0.1564805333, 0.1941557333, 0.2283410333, 0.3822217333", \
                            "0.101837, 0.1076094, 0.1200907, 0.1452319, 0.192134, 0.2371056, 0.2763316, 0.4372744", \
                            "0.1121191667, 0.1188922667, 0.1336003667, 0.1633441667, 0.2188028667, 0.2712850667, 0.3160170667, 0.4908991667", \
                            "0.1216410833, 0.1303470833, 0.1493450833, 0.1880090833, 0.2603690833, 0.3285060833, 0.3857370833, 0.5962940833", \
                            "0.119839, 0.130146, 0.15273, 0.198895, 0.285605, 0.367244, 0.435617, 0.682116");
                }
                fall_transition ("grid_10x8_da000313") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0961403");
                    values ("0.03190786, 0.03454631, 0.04084084, 0.05569246, 0.0906133, 0.13219607, 0.17375098, 0.3740083", \
                            "0.03140135, 0.0340646, 0.04043799, 0.05541811, 0.09047696, 0.13212386, 0.17372208, 0.3739892", \
                            "0.03279665, 0.03514824, 0.04095014, 0.05526508, 0.090194, 0.1320189, 0.1736588, 0.3740116", \
                            "0.0416414, 0.0437103, 0.0487216, 0.0607998, 0.0924557, 0.1325367, 0.1735949, 0.3740082", \
                            "0.051937, 0.0541453, 0.059398, 0.071748, 0.1007382, 0.1377886, 0.1767829, 0.3739578", \
                            "0.0615507, 0.0639735, 0.0696433, 0.082664, 0.1121537, 0.1468188, 0.1835392, 0.3748495", \
                            "0.0816346, 0.0845858, 0.0913988, 0.1064364, 0.1384585, 0.1738895, 0.2082596, 0.3849356", \
                            "0.099708, 0.1031658, 0.1110653, 0.1282104, 0.1634633, 0.2008929, 0.2361229, 0.4034441", \
                            "0.1367152, 0.141211, 0.1513689, 0.173026, 0.215933, 0.259115, 0.29793, 0.465465", \
                            "0.169597, 0.175014, 0.187182, 0.212905, 0.262937, 0.311988, 0.355076, 0.531532");
                }
            }
            timing () {
                related_pin  : "B1";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1088295667, 0.1177307667, 0.1385816667, 0.1872142667, 0.3011564667, 0.5725292667, 1.221710667", \
                            "0.1112708667, 0.1202179667, 0.1412745667, 0.1904420667, 0.3053395667, 0.5768466667, 1.226679167", \
                            "0.1210547833, 0.1298675833, 0.1507389833, 0.1999201833, 0.3154897833, 0.5882413833, 1.237107583", \
                            "0.1466869333, 0.1553332333, 0.1758429333, 0.2244042333, 0.3396308333, 0.6132193333, 1.265195333", \
                            "0.2008665333, 0.2109279333, 0.2338965333, 0.2831275333, 0.3975669333, 0.6705598333, 1.322830833", \
                            "0.2946282667, 0.3086185667, 0.3394262667, 0.4036152667, 0.5331501667, 0.8068891667, 1.458803167", \
                            "0.448861, 0.470106, 0.516841, 0.612221, 0.791214, 1.117825, 1.777042");
                }
                rise_transition ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.07729502, 0.08848247, 0.1152491, 0.1791096, 0.3315787, 0.6965016, 1.5718526", \
                            "0.0773377, 0.0885139, 0.1152627, 0.1791223, 0.3315641, 0.6964915, 1.5717919", \
                            "0.077378, 0.0885455, 0.1152655, 0.1791065, 0.3315441, 0.6964916, 1.5718574", \
                            "0.0781064, 0.0890767, 0.1155461, 0.1791802, 0.3315483, 0.6964809, 1.5717347", \
                            "0.093982, 0.1033968, 0.1268028, 0.1853343, 0.3319496, 0.6964884, 1.5717568", \
                            "0.1343515, 0.1456788, 0.1714438, 0.2289213, 0.3583715, 0.700529, 1.571867", \
                            "0.217008, 0.231685, 0.264332, 0.332943, 0.472427, 0.774839, 1.583383");
                }
                cell_fall ("grid_11x10_d1bc6bd2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.02355436667, 0.02583326667, 0.03103665667, 0.04279858667, 0.05639022667, 0.06975145667, 0.1014762667, 0.1329549667, 0.2083456667, 0.2837543667", \
                            "0.02791169667, 0.03020656667, 0.03544697667, 0.04727644667, 0.06091532667, 0.07430606667, 0.1060795667, 0.1376148667, 0.2130545667, 0.2882772667", \
                            "0.03822279333, 0.04070182333, 0.04597378333, 0.05770548333, 0.07139068333, 0.08482438333, 0.1166610833, 0.1482478833, 0.2237678833, 0.2990794833", \
                            "0.04660645833, 0.04976655833, 0.05652915833, 0.06994025833, 0.08361125833, 0.09702765833, 0.1288938583, 0.1604979583, 0.2360434583, 0.3113975583", \
                            "0.05263093333, 0.05636353333, 0.06436123333, 0.08020443333, 0.09578913333, 0.1093696333, 0.1411809333, 0.1727882333, 0.2483519333, 0.3237103333", \
                            "0.06187488333, 0.06668648333, 0.07703518333, 0.09756818333, 0.1176891833, 0.1349506833, 0.1697944833, 0.2012952833, 0.2767923833, 0.3521363833", \
                            "0.06751743333, 0.07320243333, 0.08548523333, 0.1099196333, 0.1338600333, 0.1543528333, 0.1955123333, 0.2299807333, 0.3053818333, 0.3806577333", \
                            "0.073457, 0.0807982, 0.0966835, 0.1284654, 0.1596715, 0.1863596, 0.2397355, 0.2841046, 0.3714189, 0.4468064", \
                            "0.07385856667, 0.08255456667, 0.1014191667, 0.1392274667, 0.1764376667, 0.2082732667, 0.2718858667, 0.3246191667, 0.4278544667, 0.5126641667", \
                            "0.06390228333, 0.07514968333, 0.09958208333, 0.1487190833, 0.1972130833, 0.2387750833, 0.3218380833, 0.3905790833, 0.5245130833, 0.6337240833", \
                            "0.045487, 0.058816, 0.087821, 0.14623, 0.204004, 0.253542, 0.352663, 0.434718, 0.594355, 0.724135");
                }
                fall_transition ("grid_11x10_d1bc6bd2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.02518171, 0.02757158, 0.03339234, 0.04759532, 0.06481958, 0.08212575, 0.12383376, 0.16560577, 0.2660157, 0.3664386", \
                            "0.02487717, 0.02736486, 0.03329901, 0.04757378, 0.06481132, 0.08212554, 0.12383415, 0.16559128, 0.2660176, 0.3664391", \
                            "0.02795835, 0.0299294, 0.0349413, 0.04801674, 0.06475384, 0.0821027, 0.1238208, 0.1656056, 0.2660134, 0.3664152", \
                            "0.0346616, 0.036764, 0.0412637, 0.05251, 0.0674451, 0.0833388, 0.1238179, 0.1656055, 0.2660049, 0.3664127", \
                            "0.04064, 0.042966, 0.0482454, 0.0594868, 0.0729238, 0.0874849, 0.1253851, 0.165737, 0.2660139, 0.3664428", \
                            "0.0535033, 0.0563108, 0.0625834, 0.0760018, 0.0902228, 0.1030597, 0.1359116, 0.1721312, 0.2665999, 0.3664374", \
                            "0.065124, 0.0683772, 0.0756096, 0.0907945, 0.106653, 0.1209548, 0.1520011, 0.1846933, 0.2724345, 0.3675225", \
                            "0.0885598, 0.0927632, 0.1020148, 0.1210261, 0.140354, 0.157474, 0.1934496, 0.2252473, 0.3008369, 0.3855257", \
                            "0.1090285, 0.1140666, 0.1251055, 0.1475641, 0.1701018, 0.1898049, 0.2305965, 0.2660763, 0.3408245, 0.4170693", \
                            "0.1499712, 0.1566284, 0.1711935, 0.200544, 0.2295936, 0.254626, 0.305431, 0.348656, 0.436857, 0.513501", \
                            "0.185832, 0.193894, 0.211444, 0.246669, 0.28134, 0.311045, 0.370842, 0.42109, 0.521883, 0.607764");
                }
            }
            timing () {
                related_pin  : "B2";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1340012667, 0.1424403667, 0.1625189667, 0.2099806667, 0.3226443667, 0.5942085667, 1.243161667", \
                            "0.1378720667, 0.1464005667, 0.1666626667, 0.2146021667, 0.3280493667, 0.5981479667, 1.247516167", \
                            "0.1489574833, 0.1575140833, 0.1778136833, 0.2259405833, 0.3399518833, 0.6110318833, 1.257882583", \
                            "0.1752532333, 0.1837496333, 0.2039741333, 0.2519939333, 0.3660700333, 0.6378378333, 1.288095333", \
                            "0.2338989333, 0.2430130333, 0.2635501333, 0.3115709333, 0.4254877333, 0.6972430333, 1.347476833", \
                            "0.3402177667, 0.3522106667, 0.3793974667, 0.4385702667, 0.5627251667, 0.8350331667, 1.485600167", \
                            "0.518856, 0.536856, 0.577315, 0.66293, 0.830651, 1.148712, 1.805283");
                }
                rise_transition ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.0979389, 0.1092483, 0.1362372, 0.2004322, 0.3533151, 0.7187631, 1.5945881", \
                            "0.0979451, 0.1092435, 0.13624, 0.2004386, 0.3533453, 0.718737, 1.5945", \
                            "0.0979423, 0.1092453, 0.1362412, 0.2004342, 0.3533008, 0.7187475, 1.5946356", \
                            "0.098185, 0.1094462, 0.1363217, 0.2004657, 0.3533445, 0.7187186, 1.5944949", \
                            "0.109106, 0.1193208, 0.1440639, 0.2044026, 0.3534512, 0.7187357, 1.5945405", \
                            "0.1496221, 0.160638, 0.1860305, 0.2433488, 0.3758648, 0.721758, 1.59455", \
                            "0.23476, 0.24876, 0.280145, 0.347075, 0.485814, 0.791206, 1.604805");
                }
                cell_fall ("grid_11x9_2559f0b5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.02674607667, 0.02901374667, 0.03419683667, 0.04593569667, 0.07286531667, 0.1046017667, 0.1361018667, 0.2112948667, 0.2866963667", \
                            "0.03102603667, 0.03330551667, 0.03851939667, 0.05030632667, 0.07730276667, 0.1090795667, 0.1406359667, 0.2161955667, 0.2916882667", \
                            "0.03978799333, 0.04220743333, 0.04756658333, 0.05938958333, 0.08650278333, 0.1183391833, 0.1499184833, 0.2254650833, 0.3008389833", \
                            "0.05392533333, 0.05709173333, 0.06397313333, 0.07819373333, 0.1070947333, 0.1391427333, 0.1708403333, 0.2465228333, 0.3219537333", \
                            "0.06421378333, 0.06825918333, 0.07699068333, 0.09455188333, 0.1281658833, 0.1626235833, 0.1946540833, 0.2705704833, 0.3461036833", \
                            "0.07100703333, 0.07581593333, 0.08621283333, 0.1070183333, 0.1456902333, 0.1836541333, 0.2178323333, 0.2944455333, 0.3701333333", \
                            "0.0794231, 0.085745, 0.0994167, 0.1267516, 0.1766916, 0.2234023, 0.2634475, 0.3479434, 0.4250499", \
                            "0.08199646667, 0.08960316667, 0.1060825667, 0.1390206667, 0.1989573667, 0.2542769667, 0.3006164667, 0.3948053667, 0.4778761667", \
                            "0.080612225, 0.089547525, 0.108882925, 0.147575525, 0.217806325, 0.282246625, 0.335685625, 0.441635625, 0.532160625", \
                            "0.07610978333, 0.08625368333, 0.1082000833, 0.1520690833, 0.2316430833, 0.3044430833, 0.3645400833, 0.4822810833, 0.5806400833", \
                            "0.061106, 0.073322, 0.099882, 0.152979, 0.249208, 0.336998, 0.409184, 0.549215, 0.663679");
                }
                fall_transition ("grid_11x9_2559f0b5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.02513138, 0.02752769, 0.03336094, 0.04758374, 0.08212755, 0.12383331, 0.1656039, 0.2660102, 0.3664387", \
                            "0.02501538, 0.02744045, 0.03331697, 0.0475674, 0.08212414, 0.12383453, 0.16559895, 0.2659918, 0.3664046", \
                            "0.02653751, 0.0287344, 0.03420016, 0.04788295, 0.0821134, 0.1238351, 0.1655879, 0.266017, 0.3664352", \
                            "0.0351363, 0.0372531, 0.0423326, 0.0544063, 0.0852885, 0.1249636, 0.1658227, 0.2659934, 0.3664351", \
                            "0.0453343, 0.0476608, 0.0531115, 0.065659, 0.0946492, 0.1310685, 0.1697051, 0.2667011, 0.3664426", \
                            "0.0549949, 0.0575727, 0.0635259, 0.0768675, 0.1065113, 0.1409473, 0.1771676, 0.2703116, 0.367587", \
                            "0.0752485, 0.0783991, 0.0855849, 0.1011363, 0.1335385, 0.1689371, 0.2031829, 0.2874076, 0.3784524", \
                            "0.0935258, 0.0972083, 0.1055202, 0.1232683, 0.15903, 0.1964512, 0.2315863, 0.3131912, 0.3977778", \
                            "0.1129656, 0.1171959, 0.1266967, 0.1467977, 0.1865043, 0.2267703, 0.2635533, 0.3465592, 0.427603", \
                            "0.1311576, 0.1358771, 0.1464468, 0.1687624, 0.212232, 0.25551, 0.294284, 0.379642, 0.461211", \
                            "0.164796, 0.170408, 0.182971, 0.209245, 0.259802, 0.308972, 0.351973, 0.443541, 0.527727");
                }
            }
            timing () {
                related_pin  : "C1";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_1ced7227") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1006791667, 0.1093694667, 0.1299453667, 0.1782293667, 0.2920256667, 0.5639687667, 1.213430667", \
                            "0.1031267667, 0.1118279667, 0.1325168667, 0.1812567667, 0.2958540667, 0.5670325667, 1.217039167", \
                            "0.1124900833, 0.1211336833, 0.1416706833, 0.1903224833, 0.3053508833, 0.5777877833, 1.225877583", \
                            "0.1389122333, 0.1473558333, 0.1676000333, 0.2157635333, 0.3302995333, 0.6030625333, 1.253681333", \
                            "0.2038656333, 0.2128200333, 0.2330055333, 0.2794771333, 0.3928753333, 0.6645694333, 1.315457833", \
                            "0.3154786667, 0.3286802667, 0.3582930667, 0.4208049667, 0.5434651667, 0.8121871667, 1.460966167", \
                            "0.4138730833, 0.4304950833, 0.4679540833, 0.5470860833, 0.7013900833, 0.9859390833, 1.631733083", \
                            "0.498554, 0.517774, 0.561153, 0.653386, 0.833718, 1.159177, 1.80433");
                }
                rise_transition ("grid_8x7_1ced7227") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.09749038, 0.10891125, 0.13605309, 0.20040776, 0.3533399, 0.7187411, 1.5946298", \
                            "0.09730147, 0.10876687, 0.13598924, 0.2003905, 0.3533241, 0.7186822, 1.5945702", \
                            "0.0967108, 0.1082928, 0.1357248, 0.2003197, 0.3533121, 0.7187385, 1.5945623", \
                            "0.0951998, 0.1064833, 0.1337936, 0.1998073, 0.3533265, 0.7187045, 1.594533", \
                            "0.1136685, 0.1231273, 0.146313, 0.2041262, 0.3522308, 0.7187023, 1.5946254", \
                            "0.1573658, 0.1706744, 0.199859, 0.2605882, 0.3846643, 0.720913, 1.594608", \
                            "0.199598, 0.215827, 0.250908, 0.322002, 0.458315, 0.758007, 1.59448", \
                            "0.234835, 0.253655, 0.294426, 0.375924, 0.52868, 0.820515, 1.605865");
                }
                cell_fall ("grid_13x12_c78312d1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.01182600667, 0.01313957667, 0.01464999667, 0.01611525667, 0.01953330667, 0.02288440667, 0.03082771667, 0.03870286667, 0.05754731667, 0.07634538667, 0.1214284667, 0.1665689667", \
                            "0.01623580667, 0.01783039667, 0.01949724667, 0.02097823667, 0.02444385667, 0.02783035667, 0.03583334667, 0.04374670667, 0.06264678667, 0.08147616667, 0.1266367667, 0.1717533667", \
                            "0.02195504333, 0.02448172333, 0.02716170333, 0.02956007333, 0.03454026333, 0.03879471333, 0.04731908333, 0.05525048333, 0.07417878333, 0.09304398333, 0.1382562833, 0.1834115833", \
                            "0.02551265833, 0.02885495833, 0.03240725833, 0.03559285833, 0.04220605833, 0.04783915833, 0.05904975833, 0.06833065833, 0.08747225833, 0.1063189583, 0.1515371583, 0.1967031583", \
                            "0.02755893333, 0.03157313333, 0.03586423333, 0.03970723333, 0.04769743333, 0.05449693333, 0.06800103333, 0.07912883333, 0.1008148333, 0.1196490333, 0.1648234333, 0.2099791333", \
                            "0.02933258333, 0.03464368333, 0.04031558333, 0.04541398333, 0.05603768333, 0.06508688333, 0.08302408333, 0.09774488333, 0.1262227833, 0.1493224833, 0.1955639833, 0.2406478833", \
                            "0.02883003333, 0.03521873333, 0.04203893333, 0.04818423333, 0.06099403333, 0.07192433333, 0.09359323333, 0.1113498333, 0.1455845333, 0.1732302333, 0.2262996333, 0.2714510333", \
                            "0.02663386667, 0.03409966667, 0.04207656667, 0.04926846667, 0.06427346667, 0.07708676667, 0.1024959667, 0.1233295667, 0.1634238667, 0.1956965667, 0.2574024667, 0.3070860667", \
                            "0.0233334, 0.0317142, 0.0407412, 0.0488506, 0.065811, 0.0802898, 0.1090751, 0.1326585, 0.178033, 0.2144784, 0.2839746, 0.3397695", \
                            "0.01438726667, 0.02449306667, 0.03524276667, 0.04502616667, 0.06542076667, 0.08285786667, 0.1175666667, 0.1460359667, 0.2007428667, 0.2446307667, 0.3280139667, 0.3946812667", \
                            "0.001740525, 0.013427325, 0.025978625, 0.037379225, 0.061207625, 0.081630025, 0.122262825, 0.155610825, 0.219746625, 0.271172625, 0.368657625, 0.446365625", \
                            "-0.01251361667, 0.0004213833333, 0.01457088333, 0.02734858333, 0.05422338333, 0.07732658333, 0.1232700833, 0.1610130833, 0.2335840833, 0.2917830833, 0.4019740833, 0.4896480833", \
                            "-0.044021, -0.028982, -0.012418, 0.002732, 0.03493, 0.062546, 0.117914, 0.163386, 0.250911, 0.321085, 0.453832, 0.559249");
                }
                fall_transition ("grid_13x12_c78312d1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.01323296, 0.01476708, 0.01660384, 0.01843461, 0.02280648, 0.02714874, 0.03751037, 0.04782253, 0.07254123, 0.09723567, 0.15653263, 0.21580919", \
                            "0.0151349, 0.01621275, 0.01764479, 0.0191765, 0.02309567, 0.0272048, 0.03750926, 0.04782354, 0.07254395, 0.09723334, 0.15652575, 0.2158115", \
                            "0.02339383, 0.02409922, 0.02503689, 0.02592469, 0.02854534, 0.03160167, 0.03990405, 0.04900192, 0.07256237, 0.0972372, 0.1565303, 0.2158089", \
                            "0.03190852, 0.0326788, 0.033715, 0.0348209, 0.0375738, 0.0403053, 0.0468659, 0.0544734, 0.0752553, 0.0980312, 0.1565304, 0.2158137", \
                            "0.0395299, 0.0403519, 0.0414906, 0.0427037, 0.0457393, 0.0487758, 0.0557642, 0.0623238, 0.0806793, 0.1015651, 0.1568965, 0.2158152", \
                            "0.0550852, 0.0560265, 0.0573381, 0.0587705, 0.062373, 0.0659977, 0.0743892, 0.0821725, 0.0988351, 0.1159915, 0.1643762, 0.2183019", \
                            "0.0688903, 0.0699343, 0.0714095, 0.0730235, 0.077108, 0.0812472, 0.0908047, 0.09971, 0.1187284, 0.1354046, 0.1779087, 0.2272221", \
                            "0.0834372, 0.0845691, 0.0862011, 0.0880078, 0.0925962, 0.0972516, 0.1080366, 0.1180456, 0.1394629, 0.1582237, 0.198051, 0.2425988", \
                            "0.0969592, 0.098165, 0.0999465, 0.1019124, 0.1069568, 0.1120907, 0.1239735, 0.1350027, 0.1585792, 0.1791622, 0.2213146, 0.2617734", \
                            "0.1218446, 0.1231825, 0.1252076, 0.1274651, 0.1333249, 0.1393123, 0.1531613, 0.1660227, 0.1934147, 0.2172941, 0.2659345, 0.3071986", \
                            "0.1481291, 0.1496136, 0.1518791, 0.1544423, 0.1610945, 0.1679315, 0.1838014, 0.1985212, 0.2298354, 0.2569967, 0.3122256, 0.3588052", \
                            "0.1726687, 0.1742628, 0.1767389, 0.1795576, 0.186955, 0.1945398, 0.212214, 0.228599, 0.2634435, 0.293642, 0.354766, 0.406193", \
                            "0.218111, 0.219919, 0.222805, 0.226099, 0.234737, 0.243682, 0.264523, 0.283886, 0.324992, 0.360537, 0.432191, 0.492168");
                }
            }
        }
    }
}
