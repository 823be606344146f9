/* Written by abceff lib -corner tt -cells a221oi_2 */
/* stamp db1ff44e5df802c75c06daf113ae5d33adb13a01c470a80403cb851071490180 */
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
    lu_table_template ("grid_10x8_c820c4de") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
    }
    lu_table_template ("grid_11x9_6873fd46") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
    }
    lu_table_template ("grid_13x11_c7a7ec73") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
    }
    lu_table_template ("grid_7x7_e504273a") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
    }
    lu_table_template ("grid_9x7_09f68faf") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
    }
    lu_table_template ("grid_9x8_76669d40") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0961403");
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
            capacitance        : 0.00462008;
            rise_capacitance   : 0.00459015;
            fall_capacitance   : 0.00465001;
        }
        pin ("A2") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.005032258056;
            rise_capacitance   : 0.005009733333;
            fall_capacitance   : 0.005054782778;
        }
        pin ("B1") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.004641367778;
            rise_capacitance   : 0.00461925;
            fall_capacitance   : 0.004663485556;
        }
        pin ("B2") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.005070694444;
            rise_capacitance   : 0.005059988889;
            fall_capacitance   : 0.0050814;
        }
        pin ("C1") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.004766147222;
            rise_capacitance   : 0.004765966667;
            fall_capacitance   : 0.004766327778;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
            max_capacitance    : 0.08603643424;
            timing () {
                related_pin  : "A1";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1743106667, 0.1829638667, 0.2033957667, 0.2515773667, 0.3655126667, 0.6370310667, 1.285885667", \
                            "0.1779588667, 0.1866747667, 0.2073596667, 0.2560685667, 0.3706395667, 0.6420915667, 1.291923167", \
                            "0.1888542833, 0.1975483833, 0.2182271833, 0.2671443833, 0.3824937833, 0.6550746833, 1.303720583", \
                            "0.2167119333, 0.2252780333, 0.2457003333, 0.2942415333, 0.4095255333, 0.6832936333, 1.336067333", \
                            "0.2762233333, 0.2847281333, 0.3049764333, 0.3530360333, 0.4674614333, 0.7406262333, 1.393262833", \
                            "0.3850899667, 0.3951290667, 0.4185030667, 0.4717321667, 0.5899371667, 0.8621191667, 1.513990167", \
                            "0.56595, 0.579708, 0.611143, 0.680051, 0.825245, 1.126876, 1.782179");
                }
                rise_transition ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1107975, 0.1219874, 0.1487978, 0.2127899, 0.3655542, 0.7308769, 1.6064388", \
                            "0.1108374, 0.122031, 0.1488196, 0.2128069, 0.365551, 0.7307875, 1.6063958", \
                            "0.1109119, 0.1220841, 0.1488539, 0.2127942, 0.3655493, 0.7308112, 1.606515", \
                            "0.111015, 0.1221763, 0.1489138, 0.212833, 0.3655327, 0.7307914, 1.6064359", \
                            "0.1136388, 0.124408, 0.1503293, 0.2133291, 0.3655933, 0.7307524, 1.6064912", \
                            "0.1377962, 0.1486335, 0.1742143, 0.2331953, 0.3763012, 0.73186, 1.606554", \
                            "0.199788, 0.211672, 0.239511, 0.303365, 0.447519, 0.778047, 1.614833");
                }
                cell_fall ("grid_10x8_c820c4de") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.02950748667, 0.03230929667, 0.03873528667, 0.05301944667, 0.08407106667, 0.1521262667, 0.2301113667, 0.3069616667", \
                            "0.03438897667, 0.03711061667, 0.04340877667, 0.05754990667, 0.08850806667, 0.1565732667, 0.2345977667, 0.3112194667", \
                            "0.04690968333, 0.04928538333, 0.05502058333, 0.06851558333, 0.09904148333, 0.1669800833, 0.2450474833, 0.3217506833", \
                            "0.07133933333, 0.07443273333, 0.08126873333, 0.09540553333, 0.1242908333, 0.1914269333, 0.2694199333, 0.3461456333", \
                            "0.09019678333, 0.09403078333, 0.1025227833, 0.1201469833, 0.1539548833, 0.2201118833, 0.2978016833, 0.3744776833", \
                            "0.1041260333, 0.1085641333, 0.1184222333, 0.1389462333, 0.1783974333, 0.2493293333, 0.3264124333, 0.4029598333", \
                            "0.1261854, 0.1317411, 0.1441509, 0.1701504, 0.2203862, 0.3102064, 0.3933009, 0.4691356", \
                            "0.1401486667, 0.1466334667, 0.1611396667, 0.1916241667, 0.2508105667, 0.3567770667, 0.4544221667, 0.5360491667", \
                            "0.1561290833, 0.1643250833, 0.1827250833, 0.2216520833, 0.2977490833, 0.4345440833, 0.5602890833, 0.6648290833", \
                            "0.159247, 0.168824, 0.190429, 0.236235, 0.326263, 0.488672, 0.637963, 0.761816");
                }
                fall_transition ("grid_10x8_c820c4de") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.04456322, 0.04728846, 0.0537519, 0.0689265, 0.10430166, 0.18761914, 0.2874781, 0.3875126", \
                            "0.04345507, 0.04629905, 0.05295083, 0.06834807, 0.10395408, 0.18748191, 0.2874202, 0.3874721", \
                            "0.04453201, 0.04688334, 0.05270795, 0.06724089, 0.1031995, 0.1872453, 0.2873364, 0.3874449", \
                            "0.0574802, 0.0593194, 0.0636091, 0.0749236, 0.105388, 0.1865152, 0.2871236, 0.3873722", \
                            "0.0722299, 0.0745075, 0.0797666, 0.0915573, 0.1177283, 0.1903289, 0.2868645, 0.3872174", \
                            "0.085538, 0.088136, 0.0940954, 0.1072593, 0.1349348, 0.2006541, 0.2909023, 0.3874045", \
                            "0.1124919, 0.1157526, 0.1232025, 0.1393851, 0.172547, 0.2374852, 0.3156851, 0.402401", \
                            "0.1360452, 0.1399026, 0.1486971, 0.1676646, 0.205862, 0.2787136, 0.3529497, 0.431325", \
                            "0.182875, 0.187963, 0.1995289, 0.2241409, 0.272768, 0.362317, 0.448564, 0.524275", \
                            "0.223474, 0.229655, 0.243622, 0.273226, 0.331079, 0.4356, 0.534241, 0.619065");
                }
            }
            timing () {
                related_pin  : "A2";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.2068355667, 0.2152081667, 0.2351552667, 0.2826048667, 0.3961112667, 0.6674619667, 1.316304667", \
                            "0.2115487667, 0.2200152667, 0.2401696667, 0.2880276667, 0.4015312667, 0.6716522667, 1.320999167", \
                            "0.2239560833, 0.2324491833, 0.2527009833, 0.3008090833, 0.4148964833, 0.6861392833, 1.333088583", \
                            "0.2530579333, 0.2615172333, 0.2817250333, 0.3298161333, 0.4441262333, 0.7162838333, 1.367735333", \
                            "0.3133751333, 0.3218215333, 0.3419577333, 0.3898733333, 0.5039455333, 0.7760418333, 1.426854833", \
                            "0.4286397667, 0.4380975667, 0.4603631667, 0.5117421667, 0.6275231667, 0.8993031667, 1.549972167", \
                            "0.624987, 0.637353, 0.665973, 0.730345, 0.869951, 1.16639, 1.819802");
                }
                rise_transition ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1358902, 0.1472229, 0.174258, 0.2386774, 0.3919413, 0.7579976, 1.6341887", \
                            "0.1358931, 0.1472262, 0.1742682, 0.2386737, 0.3919826, 0.7579001, 1.6341704", \
                            "0.1359307, 0.1472447, 0.1742685, 0.2386806, 0.3919675, 0.7578892, 1.6343104", \
                            "0.1359555, 0.1472566, 0.1743003, 0.2386714, 0.3919766, 0.7578997, 1.634343", \
                            "0.1370257, 0.1481619, 0.1748852, 0.2388904, 0.3919806, 0.7579117, 1.6343243", \
                            "0.158965, 0.1698445, 0.1954707, 0.2550221, 0.4005368, 0.758395, 1.634265", \
                            "0.21947, 0.231369, 0.259193, 0.323165, 0.467801, 0.801176, 1.641503");
                }
                cell_fall ("grid_9x7_09f68faf") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.03484742667, 0.03764007667, 0.04405242667, 0.05832477667, 0.08937636667, 0.1574490667, 0.3122332667", \
                            "0.03952028667, 0.04228560667, 0.04865337667, 0.06287275667, 0.09389356667, 0.1620259667, 0.3170437667", \
                            "0.04974028333, 0.05232808333, 0.05840588333, 0.07231178333, 0.1031332833, 0.1712054833, 0.3261068833", \
                            "0.07021413333, 0.07313853333, 0.07973333333, 0.09401983333, 0.1242274333, 0.1920179333, 0.3469793333", \
                            "0.1020601333, 0.1059572333, 0.1146214333, 0.1327730333, 0.1687874333, 0.2399813333, 0.3950891333", \
                            "0.1250896, 0.129963, 0.1408249, 0.1635446, 0.20761, 0.2896381, 0.4501599", \
                            "0.1404638667, 0.1461797667, 0.1589274667, 0.1856505667, 0.2373646667, 0.3311288667, 0.5042291667", \
                            "0.1599480833, 0.1672670833, 0.1836670833, 0.2182160833, 0.2852260833, 0.4050850833, 0.6115880833", \
                            "0.166461, 0.175133, 0.19462, 0.235761, 0.315856, 0.458834, 0.699584");
                }
                fall_transition ("grid_9x7_09f68faf") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.04452266, 0.04724807, 0.05372715, 0.06892477, 0.10431259, 0.18763632, 0.3874695", \
                            "0.04398754, 0.04673031, 0.05324619, 0.06852131, 0.10403835, 0.1875012, 0.3874855", \
                            "0.0442543, 0.04680398, 0.05298139, 0.06788598, 0.1035929, 0.1873592, 0.3874605", \
                            "0.0517561, 0.0538389, 0.0588151, 0.0717303, 0.1046967, 0.1869801, 0.3874083", \
                            "0.0728213, 0.0750476, 0.0803573, 0.0928543, 0.1220936, 0.1950665, 0.3878703", \
                            "0.0947097, 0.0973066, 0.1033914, 0.1172617, 0.1481607, 0.2177489, 0.3968649", \
                            "0.1145105, 0.1175058, 0.1244375, 0.139959, 0.1734401, 0.2451732, 0.414177", \
                            "0.1551478, 0.1589553, 0.1677166, 0.187051, 0.227077, 0.306849, 0.474202", \
                            "0.191352, 0.195879, 0.206295, 0.229088, 0.275424, 0.364435, 0.539748");
                }
            }
            timing () {
                related_pin  : "B1";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1485892667, 0.1572569667, 0.1777021667, 0.2259475667, 0.3399096667, 0.6112807667, 1.260736667", \
                            "0.1514834667, 0.1602067667, 0.1809039667, 0.2296504667, 0.3442323667, 0.6156693667, 1.265635167", \
                            "0.1610548833, 0.1697570833, 0.1904572833, 0.2394237833, 0.3548130833, 0.6274932833, 1.276321583", \
                            "0.1873893333, 0.1959592333, 0.2163930333, 0.2649647333, 0.3802593333, 0.6539517333, 1.305524333", \
                            "0.2472520333, 0.2559468333, 0.2763942333, 0.3246010333, 0.4391063333, 0.7122906333, 1.364727833", \
                            "0.3574599667, 0.3690214667, 0.3953823667, 0.4533281667, 0.5760021667, 0.8488471667, 1.500924167", \
                            "0.537513, 0.555221, 0.594986, 0.679341, 0.845292, 1.16184, 1.818759");
                }
                rise_transition ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.111506, 0.1227211, 0.1495304, 0.2135455, 0.3663336, 0.7315687, 1.6073827", \
                            "0.1115498, 0.1227363, 0.1495443, 0.2135639, 0.3663257, 0.7316333, 1.6073558", \
                            "0.1116027, 0.122788, 0.1495569, 0.2135683, 0.3663118, 0.731605, 1.6072192", \
                            "0.1117176, 0.1228871, 0.1496391, 0.2135913, 0.366334, 0.7316341, 1.6073595", \
                            "0.1194776, 0.1298421, 0.1549318, 0.2159191, 0.3664735, 0.7316306, 1.6073837", \
                            "0.1592215, 0.1699245, 0.1949151, 0.2509075, 0.3856251, 0.733713, 1.607328", \
                            "0.249158, 0.262134, 0.291817, 0.356414, 0.49352, 0.799861, 1.616577");
                }
                cell_fall ("grid_11x9_6873fd46") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.02985519667, 0.03212672667, 0.03739020667, 0.04938993667, 0.07677207667, 0.1087831667, 0.1404562667, 0.2160654667, 0.2916228667", \
                            "0.03435834667, 0.03662561667, 0.04188572667, 0.05390427667, 0.08133266667, 0.1133885667, 0.1450956667, 0.2207680667, 0.2961094667", \
                            "0.04534109333, 0.04746078333, 0.05253518333, 0.06444248333, 0.09189558333, 0.1240009833, 0.1557495833, 0.2314993833, 0.3069388833", \
                            "0.05624355833, 0.05888915833, 0.06474425833, 0.07688145833, 0.1041374583, 0.1362506583, 0.1680141583, 0.2437993583, 0.3192781583", \
                            "0.06435783333, 0.06746643333, 0.07434813333, 0.08859043333, 0.1165030333, 0.1485476333, 0.1803132333, 0.2561052333, 0.3315875333", \
                            "0.07755628333, 0.08155478333, 0.09041448333, 0.1087475833, 0.1436253833, 0.1771731833, 0.2088158833, 0.2845427833, 0.3600137833", \
                            "0.08643033333, 0.09116593333, 0.1016717333, 0.1234359333, 0.1647681333, 0.2041582333, 0.2375928333, 0.3131201333, 0.3885299333", \
                            "0.0984249, 0.1045379, 0.1181412, 0.1464071, 0.2001161, 0.2510554, 0.2939967, 0.3794112, 0.4546398", \
                            "0.1038165667, 0.1110558667, 0.1271922667, 0.1608123667, 0.2248096667, 0.2854505667, 0.3364296667, 0.4373192667, 0.5208551667", \
                            "0.1032220833, 0.1125850833, 0.1334880833, 0.1771500833, 0.2605700833, 0.3396770833, 0.4060610833, 0.5368260833, 0.6443000833", \
                            "0.092447, 0.103539, 0.128351, 0.18026, 0.279655, 0.374044, 0.453253, 0.609053, 0.73672");
                }
                fall_transition ("grid_11x9_6873fd46") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.03629744, 0.03867976, 0.04446321, 0.05855657, 0.09288843, 0.134449, 0.17614338, 0.27648, 0.3768836", \
                            "0.03588329, 0.0383444, 0.04425232, 0.05846703, 0.09286002, 0.13444144, 0.17613096, 0.2764807, 0.3768789", \
                            "0.03708454, 0.03924831, 0.044631, 0.05825042, 0.0927762, 0.1344292, 0.1761283, 0.2764806, 0.3768686", \
                            "0.0430271, 0.0448843, 0.0495195, 0.0614833, 0.0933001, 0.1343646, 0.1761133, 0.2764553, 0.3768855", \
                            "0.0499966, 0.0520483, 0.0567022, 0.0674527, 0.0966235, 0.1352897, 0.1760917, 0.2764632, 0.376881", \
                            "0.0642746, 0.0666847, 0.0722195, 0.0844931, 0.1106455, 0.144517, 0.1813865, 0.276759, 0.3768827", \
                            "0.0773635, 0.0800996, 0.0863668, 0.1001145, 0.1286525, 0.1595403, 0.1930213, 0.2818785, 0.3776552", \
                            "0.1040283, 0.1074881, 0.1153295, 0.1322302, 0.1663497, 0.2010685, 0.2322063, 0.3088756, 0.3944241", \
                            "0.1274069, 0.1315038, 0.1407951, 0.1605865, 0.1998343, 0.2390656, 0.2737031, 0.3478518, 0.4250146", \
                            "0.1740474, 0.1794396, 0.1916066, 0.2172721, 0.267212, 0.315776, 0.357787, 0.444487, 0.520359", \
                            "0.214712, 0.221253, 0.23588, 0.266639, 0.325919, 0.382871, 0.431582, 0.530438, 0.615446");
                }
            }
            timing () {
                related_pin  : "B2";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1819236667, 0.1903249667, 0.2103060667, 0.2578014667, 0.3713167667, 0.6424064667, 1.291806667", \
                            "0.1857487667, 0.1942454667, 0.2144203667, 0.2623372667, 0.3758626667, 0.6460872667, 1.295636167", \
                            "0.1966463833, 0.2051593833, 0.2254539833, 0.2736379833, 0.3878367833, 0.6591845833, 1.306276583", \
                            "0.2240069333, 0.2325010333, 0.2527328333, 0.3008668333, 0.4152423333, 0.6873990333, 1.337595333", \
                            "0.2848914333, 0.2933575333, 0.3135436333, 0.3615269333, 0.4756800333, 0.7478634333, 1.398580833", \
                            "0.4061560667, 0.4165729667, 0.4407300667, 0.4952601667, 0.6135251667, 0.8858391667, 1.536761167", \
                            "0.61078, 0.626044, 0.661039, 0.737239, 0.893068, 1.201318, 1.855957");
                }
                rise_transition ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1358827, 0.1471994, 0.1742616, 0.2386789, 0.3919832, 0.7578773, 1.6343454", \
                            "0.1358941, 0.1472094, 0.1742499, 0.2386801, 0.3919679, 0.7578335, 1.6343294", \
                            "0.1359004, 0.1472252, 0.1742693, 0.2386655, 0.3919837, 0.7579041, 1.6341969", \
                            "0.1359371, 0.1472386, 0.1742886, 0.2386589, 0.39198, 0.7578854, 1.6343164", \
                            "0.1403839, 0.1511596, 0.1770072, 0.2394527, 0.3920029, 0.7578444, 1.6343315", \
                            "0.1771348, 0.187766, 0.2127092, 0.2684589, 0.4073433, 0.759024, 1.634346", \
                            "0.267357, 0.279893, 0.30859, 0.372141, 0.509212, 0.819887, 1.64217");
                }
                cell_fall ("grid_9x8_76669d40") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0961403");
                    values ("0.03508845667, 0.03735751667, 0.04261141667, 0.05459899667, 0.08198296667, 0.1139959667, 0.1456856667, 0.2967559667", \
                            "0.03965520667, 0.04192747667, 0.04719465667, 0.05920745667, 0.08663426667, 0.1187016667, 0.1504450667, 0.3017452667", \
                            "0.04901848333, 0.05125498333, 0.05648258333, 0.06851028333, 0.09601418333, 0.1281311833, 0.1598901833, 0.3111728833", \
                            "0.06602853333, 0.06877183333, 0.07496253333, 0.08838033333, 0.1167174333, 0.1490059333, 0.1808727333, 0.3323309333", \
                            "0.08945823333, 0.09347063333, 0.1023947333, 0.1210148333, 0.1573904333, 0.1943815333, 0.2281362333, 0.3805356333", \
                            "0.1037383, 0.108971, 0.1206185, 0.1448497, 0.1911518, 0.2359139, 0.2750115, 0.4354663", \
                            "0.1112853667, 0.1175744667, 0.1315536667, 0.1606487667, 0.2159959667, 0.2686895667, 0.3135872667, 0.4886571667", \
                            "0.1150400833, 0.1233670833, 0.1419200833, 0.1805280833, 0.2537510833, 0.3228390833, 0.3807670833, 0.5928160833", \
                            "0.107865, 0.11795, 0.140393, 0.187089, 0.275564, 0.358804, 0.428298, 0.677401");
                }
                fall_transition ("grid_9x8_76669d40") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0283372, 0.0400175, 0.0961403");
                    values ("0.03621044, 0.03859655, 0.04439487, 0.05851967, 0.09286974, 0.13443862, 0.17613811, 0.376856", \
                            "0.03609474, 0.03850392, 0.04433398, 0.05848961, 0.09285968, 0.13444178, 0.1761402, 0.376879", \
                            "0.03657158, 0.03887557, 0.04451239, 0.05840021, 0.0928357, 0.1344395, 0.1761344, 0.3768827", \
                            "0.0439773, 0.0460478, 0.0510308, 0.063234, 0.0950365, 0.1351343, 0.1762069, 0.3768755", \
                            "0.0645378, 0.0668676, 0.0723452, 0.085066, 0.1143481, 0.1491727, 0.1861216, 0.3777948", \
                            "0.0864846, 0.0892334, 0.0956216, 0.1099491, 0.1412428, 0.1764116, 0.2107212, 0.387887", \
                            "0.1064827, 0.1096432, 0.1169273, 0.1330563, 0.167129, 0.2039095, 0.2388809, 0.4063413", \
                            "0.1476734, 0.1516772, 0.1608453, 0.1808768, 0.221646, 0.263643, 0.301741, 0.468452", \
                            "0.18457, 0.189302, 0.200145, 0.223578, 0.270758, 0.318081, 0.36013, 0.53478");
                }
            }
            timing () {
                related_pin  : "C1";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.1296946667, 0.1382714667, 0.1587915667, 0.2067929667, 0.3211594667, 0.5929403667, 1.242625667", \
                            "0.1323164667, 0.1409219667, 0.1614441667, 0.2099985667, 0.3245461667, 0.5959167667, 1.246298167", \
                            "0.1414158833, 0.1499967833, 0.1704737833, 0.2191056833, 0.3341949833, 0.6067448833, 1.254927583", \
                            "0.1673519333, 0.1758199333, 0.1960530333, 0.2443167333, 0.3590939333, 0.6321605333, 1.283054333", \
                            "0.2337526333, 0.2413253333, 0.2604565333, 0.3077395333, 0.4215148333, 0.6936440333, 1.344918833", \
                            "0.3622315667, 0.3736503667, 0.3996286667, 0.4561011667, 0.5715421667, 0.8411161667, 1.490379167", \
                            "0.569562, 0.586325, 0.624746, 0.708321, 0.876634, 1.189775, 1.833555");
                }
                rise_transition ("grid_7x7_e504273a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961403");
                    values ("0.13488911, 0.14637899, 0.17373159, 0.2384684, 0.3919659, 0.7579116, 1.6343152", \
                            "0.13462706, 0.14616378, 0.1735836, 0.238448, 0.3919677, 0.7579022, 1.6342494", \
                            "0.133964, 0.1455958, 0.1732242, 0.2383047, 0.3919144, 0.7579116, 1.6342797", \
                            "0.1309421, 0.1429129, 0.1713705, 0.2375973, 0.3918978, 0.7578655, 1.6343335", \
                            "0.1416778, 0.1518922, 0.1766496, 0.2375119, 0.3900558, 0.7578439, 1.6343228", \
                            "0.1925924, 0.2042705, 0.2307757, 0.2861433, 0.4148194, 0.757967, 1.634333", \
                            "0.284841, 0.300804, 0.336257, 0.410498, 0.556411, 0.849063, 1.642919");
                }
                cell_fall ("grid_13x11_c7a7ec73") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.01516639667, 0.01638755667, 0.01924376667, 0.02260219667, 0.02591923667, 0.03382690667, 0.04169179667, 0.06051428667, 0.07930038667, 0.1243661667, 0.1694951667", \
                            "0.01999181667, 0.02122582667, 0.02412314667, 0.02752487667, 0.03087931667, 0.03884266667, 0.04673942667, 0.06562018667, 0.08444356667, 0.1295955667, 0.1746984667", \
                            "0.02790049333, 0.02986954333, 0.03406204333, 0.03840918333, 0.04224965333, 0.05034888333, 0.05826978333, 0.07719208333, 0.09604718333, 0.1412502833, 0.1863938833", \
                            "0.03338595833, 0.03599365833, 0.04154655833, 0.04729765833, 0.05236275833, 0.06275555833, 0.07156425833, 0.09050535833, 0.1093573583, 0.1545643583, 0.1997243583", \
                            "0.03705613333, 0.04019973333, 0.04690293333, 0.05383833333, 0.05994133333, 0.07243043333, 0.08297543333, 0.1038816333, 0.1226927333, 0.1678677333, 0.2130214333", \
                            "0.04190258333, 0.04608568333, 0.05498678333, 0.06419928333, 0.07231068333, 0.08886448333, 0.1027788833, 0.1302044833, 0.1527358833, 0.1986342833, 0.2437035833", \
                            "0.04392643333, 0.04896793333, 0.05970793333, 0.07083563333, 0.08062863333, 0.1006103333, 0.1173841333, 0.1503248333, 0.1772741333, 0.2294684333, 0.2745223333", \
                            "0.043074, 0.0497262, 0.063966, 0.0787445, 0.0917679, 0.1183227, 0.140606, 0.1842204, 0.2197276, 0.2880463, 0.3432265", \
                            "0.03791156667, 0.04588516667, 0.06306826667, 0.08089756667, 0.09659156667, 0.1286448667, 0.1555341667, 0.2081310667, 0.2508793667, 0.3328303667, 0.3987533667", \
                            "0.028834325, 0.038139425, 0.058274625, 0.079151825, 0.097529225, 0.135129025, 0.166658225, 0.228351825, 0.278425625, 0.374227625, 0.451065625", \
                            "0.01748618333, 0.02810808333, 0.05074528333, 0.07437608333, 0.09515208333, 0.1377120833, 0.1734150833, 0.2432590833, 0.2999170833, 0.4082150833, 0.4948980833", \
                            "0.004590541667, 0.01633754167, 0.04131854167, 0.06738354167, 0.09041554167, 0.1374925417, 0.1769805417, 0.2542855417, 0.3170175417, 0.4368125417, 0.5325545417", \
                            "-0.009347, 0.003319, 0.030399, 0.058728, 0.083859, 0.135117, 0.178167, 0.262406, 0.330779, 0.461257, 0.565467");
                }
                fall_transition ("grid_13x11_c7a7ec73") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00120123, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0680789, 0.0961403");
                    values ("0.01877473, 0.02032023, 0.02401216, 0.02841209, 0.03278083, 0.0431904, 0.0535302, 0.07828354, 0.10298532, 0.16230277, 0.22158903", \
                            "0.01973348, 0.02103884, 0.02433833, 0.02848286, 0.03278432, 0.04319237, 0.05353543, 0.07828324, 0.10298731, 0.16229434, 0.2215907", \
                            "0.02700746, 0.02775416, 0.02997112, 0.03303435, 0.03636861, 0.04507446, 0.05440113, 0.07828436, 0.102996, 0.1622997, 0.2215885", \
                            "0.0364671, 0.0372889, 0.0393839, 0.0419544, 0.04444, 0.0514601, 0.0593837, 0.0805925, 0.1036018, 0.1622925, 0.2215945", \
                            "0.0447778, 0.0456692, 0.0479401, 0.0507749, 0.0535829, 0.0600544, 0.0668024, 0.0856939, 0.1068707, 0.1625566, 0.2215929", \
                            "0.0617091, 0.062726, 0.065367, 0.0686804, 0.0720223, 0.0797865, 0.087106, 0.1031972, 0.1207476, 0.1696416, 0.2238291", \
                            "0.0767269, 0.0778499, 0.0808011, 0.0845345, 0.0883105, 0.0971238, 0.1054525, 0.1235757, 0.1397336, 0.1828292, 0.2324743", \
                            "0.107182, 0.1085151, 0.1120761, 0.1166368, 0.1212533, 0.1320998, 0.1423653, 0.1646911, 0.1845408, 0.2256213, 0.2664525", \
                            "0.1341403, 0.1356409, 0.1397034, 0.144973, 0.1503214, 0.162896, 0.1748053, 0.2006889, 0.2236155, 0.2709568, 0.3115401", \
                            "0.1625314, 0.164199, 0.1687934, 0.1747596, 0.1808503, 0.195179, 0.2087502, 0.2382608, 0.2643236, 0.3180316, 0.3638223", \
                            "0.1889773, 0.1907972, 0.1958435, 0.2024393, 0.2091897, 0.2251145, 0.2401932, 0.272948, 0.301859, 0.361267, 0.411722", \
                            "0.213964, 0.21592, 0.221406, 0.228547, 0.235904, 0.253273, 0.269762, 0.305489, 0.337043, 0.401687, 0.456467", \
                            "0.237828, 0.239918, 0.245801, 0.253491, 0.261406, 0.280144, 0.29787, 0.336425, 0.370386, 0.439907, 0.498747");
                }
            }
        }
    }
}
