/* Written by abceff lib -corner ss -cells xnor2_1 */
/* stamp 50665a8adcac8d494b44d5504a40fc738f96540c1957f45b4e4af8a6e24aa0fc */
library ("abceff_xnor2_1_ss") {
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
    lu_table_template ("grid_10x10_85c46fdb") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.0220565, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_10x11_fa55edf7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_11x12_8eaeeade") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_11x13_fb122a15") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.10166865, 0.146494");
    }
    lu_table_template ("grid_11x18_21db6e0a") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.000697145, 0.00089429, 0.001091435, 0.00128858, 0.001796655, 0.00230473, 0.00332088, 0.004630275, 0.00593967, 0.00855846, 0.01193297, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.10166865, 0.146494");
    }
    lu_table_template ("grid_14x19_05f649f7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
        index_2 ("0.0005, 0.000697145, 0.00089429, 0.001091435, 0.00128858, 0.001796655, 0.00230473, 0.002812805, 0.00332088, 0.004630275, 0.00593967, 0.00855846, 0.01193297, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.10166865, 0.146494");
    }
    cell ("sky130_fd_sc_hd__xnor2_1") {
        area : 8.7584;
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
            capacitance        : 0.003716120312;
            rise_capacitance   : 0.0037200875;
            fall_capacitance   : 0.003712153125;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.00338594375;
            rise_capacitance   : 0.0033988625;
            fall_capacitance   : 0.003373025;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A&!B) | (A&B)";
            max_capacitance    : 0.04860655073;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x12_8eaeeade") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.09752926667, 0.1067855667, 0.1158969667, 0.1390194667, 0.1618367667, 0.2199296667, 0.2775170667, 0.4270430667, 0.5757853667, 0.9585999667, 1.341139667, 3.312078667", \
                            "0.10477485, 0.11418185, 0.12343225, 0.14685965, 0.16992355, 0.22855725, 0.28667885, 0.43555565, 0.58349745, 0.96556425, 1.34831575, 3.31943075", \
                            "0.12754385, 0.13691715, 0.14617915, 0.16968415, 0.19285595, 0.25185855, 0.31028575, 0.45982515, 0.60880995, 0.99168225, 1.37181125, 3.34352925", \
                            "0.1578102417, 0.1671285417, 0.1763391417, 0.1997421417, 0.2228685417, 0.2818351417, 0.3403327417, 0.4901028417, 0.6392261417, 1.022673542, 1.404780542, 3.376409542", \
                            "0.1868550333, 0.1964838333, 0.2056863333, 0.2290464333, 0.2521343333, 0.3110404333, 0.3694982333, 0.5193097333, 0.6685066333, 1.051936833, 1.434604833, 3.406060833", \
                            "0.2544187667, 0.2665417667, 0.2780882667, 0.3059295667, 0.3318048667, 0.3925607667, 0.4510355667, 0.6008817667, 0.7501656667, 1.133812667, 1.516795667, 3.488169667", \
                            "0.3114855, 0.325872, 0.3394261, 0.3717065, 0.4012917, 0.4700315, 0.5321435, 0.6822925, 0.8316835, 1.2154975, 1.5986375, 3.5701725", \
                            "0.44009775, 0.46091675, 0.48020875, 0.52506875, 0.56492875, 0.65419575, 0.73204875, 0.90642375, 1.06076075, 1.44538275, 1.82887675, 3.80149775", \
                            "0.54229, 0.568759, 0.593399, 0.650185, 0.700097, 0.809419, 0.902201, 1.10426, 1.278682, 1.674784, 2.05886, 4.032524", \
                            "0.7758811667, 0.8143591667, 0.8501491667, 0.9332071667, 1.006397167, 1.165486167, 1.297661167, 1.572768167, 1.798999167, 2.284505167, 2.702336167, 4.682550167", \
                            "0.9796473333, 1.026553333, 1.070201333, 1.172127333, 1.262409333, 1.460072333, 1.624945333, 1.966184333, 2.240697333, 2.811331333, 3.288965333, 5.331480333");
                }
                rise_transition ("grid_11x12_8eaeeade") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.06936831, 0.08113822, 0.09290932, 0.12324192, 0.1535171, 0.2314628, 0.3092676, 0.5096908, 0.7100178, 1.2257187, 1.741045, 4.396171", \
                            "0.0693713, 0.0811521, 0.0929267, 0.123231, 0.1535204, 0.2314017, 0.3092415, 0.5096637, 0.7098936, 1.2253819, 1.7409833, 4.396453", \
                            "0.0693591, 0.0811456, 0.092915, 0.1232389, 0.1535089, 0.2314284, 0.3092561, 0.5095944, 0.7098378, 1.2254676, 1.7409049, 4.396881", \
                            "0.070206, 0.0814582, 0.0929884, 0.1232121, 0.1534996, 0.2314241, 0.3092507, 0.5096223, 0.709743, 1.2254961, 1.7409642, 4.396545", \
                            "0.0759288, 0.0866274, 0.0974586, 0.12582, 0.1547013, 0.2314094, 0.3092488, 0.509583, 0.7098051, 1.2254861, 1.74081, 4.396802", \
                            "0.0970033, 0.1081766, 0.1189962, 0.1454452, 0.1714747, 0.2416273, 0.3145079, 0.5096127, 0.7098127, 1.2254724, 1.740811, 4.396644", \
                            "0.1179016, 0.1298216, 0.1412769, 0.1695368, 0.1963817, 0.2622162, 0.3305912, 0.5166455, 0.710861, 1.225456, 1.740818, 4.396361", \
                            "0.176911, 0.191047, 0.204357, 0.236258, 0.265853, 0.336474, 0.402759, 0.568645, 0.745625, 1.232199, 1.740897, 4.396674", \
                            "0.232632, 0.249062, 0.264434, 0.300495, 0.3332, 0.409081, 0.478729, 0.646253, 0.808793, 1.266382, 1.754161, 4.39682", \
                            "0.363944, 0.387186, 0.408739, 0.45816, 0.501423, 0.596577, 0.678673, 0.86447, 1.034711, 1.449128, 1.884098, 4.39986", \
                            "0.465424, 0.495041, 0.52236, 0.584989, 0.639545, 0.756879, 0.854697, 1.065228, 1.24922, 1.681522, 2.091082, 4.460944");
                }
                cell_fall ("grid_11x18_21db6e0a") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.000697145, 0.00089429, 0.001091435, 0.00128858, 0.001796655, 0.00230473, 0.00332088, 0.004630275, 0.00593967, 0.00855846, 0.01193297, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.10166865, 0.146494");
                    values ("0.04426740667, 0.04632736667, 0.04834940667, 0.05034056667, 0.05230621667, 0.05728201667, 0.06216063667, 0.07173186667, 0.08383746667, 0.09579676667, 0.1194640667, 0.1496840667, 0.1797799667, 0.2398120667, 0.3944599667, 0.5488409667, 0.9463932667, 1.343757667", \
                            "0.05173303, 0.05382049, 0.05586641, 0.05787918, 0.05986319, 0.06487777, 0.06978655, 0.07939885, 0.09154345, 0.10353365, 0.12725785, 0.15757515, 0.18771535, 0.24796375, 0.40180235, 0.55605435, 0.95275605, 1.35013775", \
                            "0.06882225, 0.07093965, 0.07300365, 0.07503105, 0.07703315, 0.08209505, 0.08705225, 0.09675455, 0.10898795, 0.12104255, 0.14485495, 0.17524885, 0.20548035, 0.26571135, 0.42040465, 0.57478975, 0.97284225, 1.37011925", \
                            "0.1044885333, 0.1074226333, 0.1102555333, 0.1129971333, 0.1156672333, 0.1222483333, 0.1284928333, 0.1402365333, 0.1543283333, 0.1676083333, 0.1925273333, 0.2232161333, 0.2536274333, 0.3140737333, 0.4689905333, 0.6234846333, 1.021116833, 1.418387833", \
                            "0.1385135667, 0.1425771667, 0.1464774667, 0.1502367667, 0.1538807667, 0.1627696667, 0.1710959667, 0.1864468667, 0.2044173667, 0.2209739667, 0.2513209667, 0.2869766667, 0.3201862667, 0.3822446667, 0.5377365667, 0.6924776667, 1.090375667, 1.487853667", \
                            "0.1624093, 0.1674995, 0.1723908, 0.1770938, 0.1816438, 0.1927384, 0.2030715, 0.2220121, 0.2439145, 0.2638101, 0.29955, 0.3405825, 0.378123, 0.4469318, 0.6061915, 0.7612775, 1.1595465, 1.5571705", \
                            "0.20276175, 0.21038175, 0.21768775, 0.22471575, 0.23149875, 0.24801475, 0.26333175, 0.29126075, 0.32322975, 0.35194275, 0.40254875, 0.45883175, 0.50861575, 0.59627575, 0.78648275, 0.95305875, 1.35367175, 1.75197475", \
                            "0.222001, 0.231809, 0.241222, 0.250259, 0.258981, 0.280186, 0.299852, 0.335579, 0.376355, 0.41282, 0.476729, 0.547192, 0.608828, 0.715395, 0.937481, 1.125104, 1.546627, 1.945938", \
                            "0.2304610833, 0.2429550833, 0.2549440833, 0.2664720833, 0.2776030833, 0.3046350833, 0.3296590833, 0.3751140833, 0.4268920833, 0.4730690833, 0.5536840833, 0.6421130833, 0.7189870833, 0.8506030833, 1.117523083, 1.334466083, 1.804370083, 2.217753083", \
                            "0.2262671667, 0.2411041667, 0.2553541667, 0.2690431667, 0.2822561667, 0.3143811667, 0.3441611667, 0.3982201667, 0.4597371667, 0.5145881667, 0.6102561667, 0.7149101667, 0.8056161667, 0.9602421667, 1.270086167, 1.516529167, 2.034327167, 2.479069167", \
                            "0.1974923333, 0.2162093333, 0.2341793333, 0.2514873333, 0.2682063333, 0.3088903333, 0.3466963333, 0.4153943333, 0.4937963333, 0.5637613333, 0.6857563333, 0.8190973333, 0.9344803333, 1.130442333, 1.519074333, 1.822550333, 2.436355333, 2.942354333");
                }
                fall_transition ("grid_11x18_21db6e0a") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.000697145, 0.00089429, 0.001091435, 0.00128858, 0.001796655, 0.00230473, 0.00332088, 0.004630275, 0.00593967, 0.00855846, 0.01193297, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.10166865, 0.146494");
                    values ("0.02749853, 0.0299666, 0.03242256, 0.03485831, 0.03727962, 0.0434745, 0.04962075, 0.06183494, 0.07750578, 0.09312965, 0.12433916, 0.16449657, 0.2046563, 0.2849178, 0.4916143, 0.6982124, 1.2304635, 1.7626703", \
                            "0.0275957, 0.03007368, 0.03252427, 0.03496054, 0.03738249, 0.04357219, 0.04970722, 0.06191321, 0.07756705, 0.09318035, 0.1243569, 0.1645215, 0.2046511, 0.2849197, 0.4915999, 0.6982295, 1.2305137, 1.7626795", \
                            "0.0286893, 0.0310432, 0.0333854, 0.0357168, 0.0380505, 0.0440329, 0.0500153, 0.0619861, 0.0775525, 0.0931619, 0.1243573, 0.1645183, 0.2046446, 0.2848949, 0.4915931, 0.6982164, 1.2305063, 1.7626115", \
                            "0.0411862, 0.0437475, 0.0462488, 0.0487026, 0.0510943, 0.0571085, 0.0629221, 0.0741332, 0.0879221, 0.10175, 0.1302561, 0.1679842, 0.20653, 0.2851494, 0.4915826, 0.6981988, 1.2305021, 1.7625979", \
                            "0.0596926, 0.0627479, 0.0657144, 0.068595, 0.0713769, 0.0782821, 0.0848312, 0.0972074, 0.1122089, 0.1265387, 0.1540002, 0.1881105, 0.2229859, 0.2958831, 0.4935566, 0.6982439, 1.230416, 1.762557", \
                            "0.0774142, 0.0809899, 0.0844379, 0.0877516, 0.0909533, 0.0988187, 0.1062031, 0.1199105, 0.1362027, 0.1514967, 0.1802985, 0.2154588, 0.2494934, 0.3169464, 0.5044715, 0.7023156, 1.230467, 1.76267", \
                            "0.123502, 0.128379, 0.133038, 0.1375, 0.141791, 0.152209, 0.161832, 0.179353, 0.199535, 0.217931, 0.251316, 0.290441, 0.327134, 0.396681, 0.567222, 0.745751, 1.242832, 1.763628", \
                            "0.165909, 0.171893, 0.177614, 0.183082, 0.188309, 0.200964, 0.212619, 0.233617, 0.25747, 0.278947, 0.317206, 0.360922, 0.400939, 0.474881, 0.650448, 0.818691, 1.283866, 1.783955", \
                            "0.221289, 0.228674, 0.23568, 0.242425, 0.248841, 0.264363, 0.278567, 0.30406, 0.332741, 0.358285, 0.403108, 0.453293, 0.498358, 0.579557, 0.764899, 0.937518, 1.373199, 1.844318", \
                            "0.272317, 0.280976, 0.289258, 0.297131, 0.304699, 0.322867, 0.339484, 0.369154, 0.402457, 0.43185, 0.482943, 0.539462, 0.589546, 0.678394, 0.875173, 1.053469, 1.488392, 1.931137", \
                            "0.363217, 0.374384, 0.384988, 0.39511, 0.404799, 0.428063, 0.449242, 0.487029, 0.529043, 0.565844, 0.629244, 0.698059, 0.757979, 0.861989, 1.083415, 1.275505, 1.727434, 2.158566");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_10x11_fa55edf7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
                    values ("0.08284076667, 0.08835596667, 0.09348416667, 0.1056444667, 0.1169486667, 0.1445395667, 0.1713534667, 0.2398757667, 0.3082808667, 0.6623248667, 1.575468667", \
                            "0.08968305, 0.09521635, 0.10036395, 0.11257985, 0.12394745, 0.15168435, 0.17863155, 0.24740045, 0.31583025, 0.66841035, 1.58172675", \
                            "0.10648075, 0.11194825, 0.11704435, 0.12920255, 0.14059135, 0.16850495, 0.19564085, 0.26468995, 0.33341435, 0.68738365, 1.60314125", \
                            "0.1462186333, 0.1519466333, 0.1572401333, 0.1697657333, 0.1814371333, 0.2098439333, 0.2372302333, 0.3066775333, 0.3756586333, 0.7301037333, 1.643582833", \
                            "0.1849225667, 0.1910510667, 0.1966463667, 0.2096790667, 0.2216347667, 0.2504551667, 0.2781906667, 0.3483659667, 0.4176596667, 0.7723616667, 1.685506667", \
                            "0.2132214, 0.219787, 0.2257029, 0.2392843, 0.2515616, 0.2807476, 0.3086014, 0.378818, 0.4483863, 0.8037075, 1.7167385", \
                            "0.26423775, 0.27222575, 0.27921075, 0.29459675, 0.30794275, 0.33845475, 0.36676275, 0.43719475, 0.50676275, 0.86299175, 1.77707875", \
                            "0.292367, 0.301801, 0.309959, 0.327476, 0.342148, 0.374377, 0.403371, 0.474212, 0.543807, 0.900028, 1.814619", \
                            "0.3181811667, 0.3308941667, 0.3418381667, 0.3650361667, 0.3838741667, 0.4224681667, 0.4544341667, 0.5276961667, 0.5976891667, 0.9541781667, 1.868947167", \
                            "0.3080273333, 0.3231993333, 0.3362703333, 0.3639563333, 0.3863553333, 0.4315643333, 0.4674883333, 0.5447673333, 0.6157683333, 0.9731643333, 1.888383333");
                }
                rise_transition ("grid_10x11_fa55edf7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02514922, 0.03045933, 0.03575676, 0.0495093, 0.0634535, 0.100032, 0.1370746, 0.2333302, 0.3299319, 0.8281886, 2.112415", \
                            "0.0251903, 0.0305156, 0.0358277, 0.0496242, 0.0635972, 0.100227, 0.1373158, 0.2336494, 0.330244, 0.8285154, 2.1127328", \
                            "0.0252684, 0.0306098, 0.0359299, 0.0497312, 0.0637065, 0.1003413, 0.1374549, 0.2338061, 0.3304375, 0.8286973, 2.1130028", \
                            "0.0274692, 0.0327534, 0.0380033, 0.0515979, 0.0652857, 0.1012967, 0.1380494, 0.2339571, 0.3304921, 0.8288414, 2.1131418", \
                            "0.0305396, 0.03574, 0.0408628, 0.0540541, 0.0674597, 0.1030319, 0.1395894, 0.2351077, 0.3313352, 0.8287842, 2.113037", \
                            "0.0337513, 0.0388286, 0.0438249, 0.0566629, 0.0697009, 0.1044976, 0.1405269, 0.2358236, 0.3320343, 0.8293681, 2.113273", \
                            "0.043332, 0.04826, 0.052964, 0.064846, 0.076898, 0.109544, 0.144078, 0.237311, 0.332908, 0.830504, 2.113709", \
                            "0.052408, 0.057633, 0.062392, 0.073845, 0.085151, 0.115763, 0.148668, 0.239549, 0.33412, 0.831043, 2.114396", \
                            "0.073386, 0.079938, 0.085642, 0.098214, 0.109266, 0.13659, 0.165541, 0.249068, 0.339927, 0.832476, 2.115678", \
                            "0.089722, 0.097494, 0.104172, 0.118577, 0.130701, 0.15793, 0.184771, 0.262007, 0.348537, 0.835273, 2.116959");
                }
                cell_fall ("grid_10x10_85c46fdb") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.08917066667, 0.09410796667, 0.09870536667, 0.1096005667, 0.1197174667, 0.1442926667, 0.1680529667, 0.2882129667, 0.5968477667, 1.391986667", \
                            "0.09738225, 0.10231885, 0.10691805, 0.11782395, 0.12795555, 0.15257405, 0.17638005, 0.29673845, 0.60412585, 1.39921675", \
                            "0.12196785, 0.12686065, 0.13142295, 0.14227405, 0.15239045, 0.17704215, 0.20089675, 0.32149685, 0.63016385, 1.42401125", \
                            "0.1909489333, 0.1958613333, 0.2004298333, 0.2112935333, 0.2214356333, 0.2461875333, 0.2701509333, 0.3911257333, 0.7000729333, 1.493683833", \
                            "0.2685734667, 0.2738382667, 0.2786848667, 0.2901072667, 0.3006318667, 0.3259517667, 0.3502342667, 0.4715960667, 0.7808636667, 1.575913667", \
                            "0.3319362, 0.3376585, 0.3427941, 0.3547204, 0.3655564, 0.3912954, 0.41572, 0.5377145, 0.8470785, 1.6426905", \
                            "0.47356775, 0.48064875, 0.48688775, 0.50057775, 0.51243175, 0.53948175, 0.56445675, 0.68665175, 0.99699575, 1.79229975", \
                            "0.587348, 0.595626, 0.602786, 0.618403, 0.631503, 0.660154, 0.685806, 0.808493, 1.118558, 1.914592", \
                            "0.8434051667, 0.8540621667, 0.8633261667, 0.8831901667, 0.8995601667, 0.9336491667, 0.9619051667, 1.087183167, 1.396737167, 2.192952167", \
                            "1.054856333, 1.067256333, 1.078007333, 1.101005333, 1.119890333, 1.158795333, 1.190226333, 1.319615333, 1.629122333, 2.425037333");
                }
                fall_transition ("grid_10x10_85c46fdb") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02225936, 0.02697316, 0.0315915, 0.0433278, 0.0550232, 0.0853979, 0.116099, 0.275826, 0.6886633, 1.7525302", \
                            "0.0222608, 0.0269778, 0.0315951, 0.0433247, 0.0550225, 0.085405, 0.1160867, 0.2758211, 0.6886357, 1.752593", \
                            "0.0222865, 0.0270118, 0.0316343, 0.0433682, 0.0550606, 0.0854235, 0.1161002, 0.2758517, 0.688645, 1.7526325", \
                            "0.0233145, 0.0279673, 0.0325146, 0.044045, 0.0555756, 0.0856886, 0.1162476, 0.2758462, 0.6886688, 1.7525653", \
                            "0.0265212, 0.0310643, 0.0355305, 0.0468832, 0.058219, 0.0878769, 0.1179597, 0.2763076, 0.6886732, 1.752585", \
                            "0.0300466, 0.0344104, 0.0387012, 0.0496728, 0.0607037, 0.0896739, 0.1193846, 0.2772705, 0.688851, 1.752638", \
                            "0.039593, 0.043981, 0.04808, 0.058211, 0.068335, 0.095406, 0.123796, 0.278952, 0.690378, 1.75293", \
                            "0.047806, 0.052474, 0.056722, 0.066763, 0.076378, 0.101812, 0.128796, 0.280652, 0.691277, 1.753879", \
                            "0.066192, 0.071611, 0.076423, 0.087317, 0.097059, 0.120541, 0.144667, 0.286846, 0.692767, 1.755634", \
                            "0.080537, 0.086585, 0.091902, 0.103705, 0.114046, 0.137821, 0.160664, 0.294661, 0.694813, 1.756548");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x13_fb122a15") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.10166865, 0.146494");
                    values ("0.08131765667, 0.09069816667, 0.09990596667, 0.1231897667, 0.1460954667, 0.2042667667, 0.2620601667, 0.4114876667, 0.5602452667, 0.9431181667, 1.325693667, 2.311335667, 3.296726667", \
                            "0.08599845, 0.09558425, 0.10496985, 0.12864805, 0.15187115, 0.21073365, 0.26894835, 0.41774135, 0.56573835, 0.94813735, 1.33080775, 2.31648075, 3.30193375", \
                            "0.10610995, 0.11561255, 0.12497495, 0.14871875, 0.17207835, 0.23137625, 0.28998795, 0.43970865, 0.58858915, 0.97099725, 1.35240325, 2.33783325, 3.32342925", \
                            "0.1376713417, 0.1470217417, 0.1562700417, 0.1797948417, 0.2030277417, 0.2622561417, 0.3209239417, 0.4709537417, 0.6201546417, 1.003267542, 1.385447542, 2.368105542, 3.352703542", \
                            "0.1690533333, 0.1792416333, 0.1886202333, 0.2118260333, 0.2349342333, 0.2939371333, 0.3525169333, 0.5025500333, 0.6518755333, 1.035327833, 1.417873833, 2.401851833, 3.384194833", \
                            "0.2394198667, 0.2536760667, 0.2669339667, 0.2975529667, 0.3246108667, 0.3849597667, 0.4431780667, 0.5927821667, 0.7420286667, 1.125702667, 1.508610667, 2.494003667, 3.478167667", \
                            "0.2958151, 0.3134643, 0.329846, 0.3676239, 0.4009159, 0.4737155, 0.5349845, 0.6840435, 0.8330065, 1.2164385, 1.5994305, 2.5852375, 3.5700405", \
                            "0.42137475, 0.44648875, 0.46977375, 0.52364275, 0.57119075, 0.67448475, 0.76077875, 0.94117875, 1.09170275, 1.47389375, 1.85638175, 2.84213175, 3.82740375", \
                            "0.523148, 0.55387, 0.58254, 0.649025, 0.707795, 0.835778, 0.942648, 1.164991, 1.344632, 1.733044, 2.114711, 3.099636, 4.084767", \
                            "0.7577391667, 0.8000661667, 0.8396851667, 0.9323211667, 1.014777167, 1.195860167, 1.348101167, 1.665056167, 1.920034167, 2.436327167, 2.847182167, 3.828474167, 4.812012167", \
                            "0.9574733333, 1.008155333, 1.055712333, 1.167325333, 1.267251333, 1.488367333, 1.675294333, 2.067035333, 2.382702333, 3.020842333, 3.525197333, 4.561032333, 5.542186333");
                }
                rise_transition ("grid_11x13_fb122a15") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.10166865, 0.146494");
                    values ("0.06932275, 0.08111597, 0.09289823, 0.12324043, 0.15351051, 0.2314417, 0.309266, 0.5095964, 0.7097961, 1.2255167, 1.7411041, 3.0688479, 4.396283", \
                            "0.06928301, 0.08108995, 0.09288823, 0.1232245, 0.1535064, 0.2314072, 0.3092593, 0.5095959, 0.7098495, 1.2255327, 1.7410177, 3.0687924, 4.396911", \
                            "0.0687842, 0.0807887, 0.0927039, 0.1231759, 0.1534826, 0.2314115, 0.3092509, 0.5096154, 0.7098223, 1.2254496, 1.7408791, 3.068795, 4.396797", \
                            "0.0726842, 0.0832348, 0.0940732, 0.1229587, 0.1530815, 0.2313977, 0.3092279, 0.5095767, 0.7097561, 1.2254208, 1.740866, 3.069009, 4.396771", \
                            "0.083491, 0.0928643, 0.1025281, 0.1286181, 0.1561273, 0.2310838, 0.3092159, 0.5095918, 0.7098139, 1.2253956, 1.7409452, 3.068854, 4.396806", \
                            "0.1141811, 0.1262231, 0.1373367, 0.1622739, 0.1846843, 0.2477832, 0.3168107, 0.509438, 0.7097886, 1.2254806, 1.740904, 3.068848, 4.396733", \
                            "0.1410544, 0.1551789, 0.168045, 0.1974942, 0.2233394, 0.2809853, 0.3420455, 0.5183785, 0.710291, 1.225439, 1.740797, 3.068832, 4.396361", \
                            "0.205359, 0.225027, 0.242795, 0.282349, 0.316257, 0.389424, 0.451335, 0.59646, 0.759171, 1.231189, 1.740832, 3.068934, 4.396364", \
                            "0.25785, 0.282499, 0.304588, 0.353796, 0.395308, 0.483304, 0.556018, 0.710738, 0.852906, 1.277538, 1.753109, 3.068992, 4.396366", \
                            "0.373392, 0.409323, 0.441697, 0.513652, 0.57428, 0.700516, 0.801887, 1.008378, 1.175992, 1.542715, 1.936051, 3.107739, 4.397056", \
                            "0.465829, 0.510352, 0.550623, 0.640632, 0.716836, 0.875974, 1.003231, 1.258339, 1.460133, 1.87678, 2.233714, 3.275741, 4.464407");
                }
                cell_fall ("grid_14x19_05f649f7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.000697145, 0.00089429, 0.001091435, 0.00128858, 0.001796655, 0.00230473, 0.002812805, 0.00332088, 0.004630275, 0.00593967, 0.00855846, 0.01193297, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.10166865, 0.146494");
                    values ("0.03411628667, 0.03619403667, 0.03820910667, 0.04017955667, 0.04211663667, 0.04700518667, 0.05179816667, 0.05652985667, 0.06121316667, 0.07315400667, 0.08497346667, 0.1084289667, 0.1384740667, 0.1684484667, 0.2282237667, 0.3826359667, 0.5368678667, 0.9342306667, 1.331515667", \
                            "0.04113618, 0.04334202, 0.04548034, 0.04756322, 0.04960228, 0.05470131, 0.05964552, 0.06448728, 0.06925935, 0.08135635, 0.09328455, 0.11689635, 0.14707845, 0.17717605, 0.23710625, 0.39088065, 0.54524385, 0.94182375, 1.33912775", \
                            "0.05641405, 0.05887355, 0.06123655, 0.06351765, 0.06572905, 0.07105875, 0.07614945, 0.08113015, 0.08603355, 0.09841195, 0.11054555, 0.13441475, 0.16480415, 0.19500505, 0.25516775, 0.40971865, 0.56401795, 0.96213925, 1.35928625", \
                            "0.07197154167, 0.07499914167, 0.07788744167, 0.08065994167, 0.08333384167, 0.08986044167, 0.09597754167, 0.1017845417, 0.1073468417, 0.1208469417, 0.1334220417, 0.1576350417, 0.1883233417, 0.2187079417, 0.2790746417, 0.4338238417, 0.5882263417, 0.9857135417, 1.383189542", \
                            "0.08392833333, 0.08758853333, 0.09105953333, 0.09436943333, 0.09754333333, 0.1052118333, 0.1123130333, 0.1189884333, 0.1253319333, 0.1405626333, 0.1546578333, 0.1806989333, 0.2118290333, 0.2424251333, 0.3030406333, 0.4580502333, 0.6125571333, 1.010187833, 1.407428833", \
                            "0.1066150667, 0.1119775667, 0.1170321667, 0.1218256667, 0.1263940667, 0.1373171667, 0.1472706667, 0.1564783667, 0.1650950667, 0.1852603667, 0.2033537667, 0.2357082667, 0.2729265667, 0.3071547667, 0.3703363667, 0.5262849667, 0.6811636667, 1.079159667, 1.476661667", \
                            "0.1202431, 0.1271461, 0.1336359, 0.1397752, 0.1456106, 0.1595078, 0.1721021, 0.1836931, 0.1944834, 0.2195102, 0.2416485, 0.2803878, 0.3237182, 0.3627136, 0.4332968, 0.5942285, 0.7495995, 1.1480855, 1.5457995", \
                            "0.130862925, 0.139761725, 0.148107225, 0.155980725, 0.163451225, 0.181181325, 0.197174825, 0.211832125, 0.225431025, 0.256779625, 0.284285625, 0.331808625, 0.383848625, 0.429601625, 0.510351625, 0.687499625, 0.845583625, 1.244990625, 1.643066625", \
                            "0.13513875, 0.14588875, 0.15594975, 0.16542975, 0.17440975, 0.19567175, 0.21479875, 0.23228675, 0.24846575, 0.28564875, 0.31811175, 0.37387475, 0.43434175, 0.48686775, 0.57786675, 0.77184375, 0.94008975, 1.34163075, 1.74014175", \
                            "0.132174, 0.146287, 0.159468, 0.171862, 0.183585, 0.211263, 0.236076, 0.258693, 0.279575, 0.327348, 0.368857, 0.439659, 0.515722, 0.581121, 0.692396, 0.92, 1.109983, 1.534004, 1.933724", \
                            "0.1132650833, 0.1315000833, 0.1484930833, 0.1644600833, 0.1795420833, 0.2151150833, 0.2469440833, 0.2759260833, 0.3026310833, 0.3635980833, 0.4163890833, 0.5060660833, 0.6018430833, 0.6836320833, 0.8215290833, 1.096149083, 1.316504083, 1.790078083, 2.204978083", \
                            "0.08544116667, 0.1071331667, 0.1273751667, 0.1463811667, 0.1643491667, 0.2067281667, 0.2446621667, 0.2791991667, 0.3110271667, 0.3836731667, 0.4465161667, 0.5531221667, 0.6666881667, 0.7633561667, 0.9255731667, 1.244975167, 1.495812167, 2.018355167, 2.465093167", \
                            "0.05285825, 0.07749725, 0.10051725, 0.12214925, 0.14261225, 0.19092225, 0.23421825, 0.27367325, 0.31005525, 0.39316025, 0.46511525, 0.58713725, 0.71699725, 0.82737125, 1.01216825, 1.37366625, 1.65441425, 2.22601125, 2.70394625", \
                            "0.01735433333, 0.04454733333, 0.07000233333, 0.09392733333, 0.1165933333, 0.1701473333, 0.2182153333, 0.2620713333, 0.3025543333, 0.3951393333, 0.4753993333, 0.6116183333, 0.7565883333, 0.8797583333, 1.085704333, 1.486965333, 1.796467333, 2.417136333, 2.925992333");
                }
                fall_transition ("grid_14x19_05f649f7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.000697145, 0.00089429, 0.001091435, 0.00128858, 0.001796655, 0.00230473, 0.002812805, 0.00332088, 0.004630275, 0.00593967, 0.00855846, 0.01193297, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.10166865, 0.146494");
                    values ("0.01876776, 0.02125073, 0.02371362, 0.02615935, 0.02859253, 0.03481436, 0.04098243, 0.04711603, 0.05322052, 0.06888022, 0.08447923, 0.1156033, 0.15566868, 0.19572143, 0.2758316, 0.4822693, 0.6886741, 1.2205756, 1.7526158", \
                            "0.01893284, 0.0214298, 0.02390366, 0.02635946, 0.02879605, 0.03502108, 0.04118136, 0.04730541, 0.05339551, 0.06902351, 0.08460229, 0.11568773, 0.1557206, 0.1957572, 0.2758529, 0.4822622, 0.6887034, 1.2206897, 1.7526674", \
                            "0.0216452, 0.0237479, 0.0259024, 0.0280976, 0.0303247, 0.0361346, 0.041998, 0.0478927, 0.0538155, 0.0691734, 0.0847284, 0.1158233, 0.1558547, 0.1958683, 0.2759139, 0.482288, 0.6887053, 1.2207001, 1.7526041", \
                            "0.0281803, 0.030599, 0.0329636, 0.0352767, 0.0375549, 0.0432718, 0.0488342, 0.0541743, 0.0594155, 0.0734877, 0.0879592, 0.1175485, 0.1564864, 0.1960768, 0.2760785, 0.4823469, 0.6887222, 1.2207185, 1.7525107", \
                            "0.0351472, 0.03776, 0.0402883, 0.0427488, 0.0451543, 0.0511418, 0.0569171, 0.0625261, 0.0680221, 0.0818235, 0.0951112, 0.1229234, 0.1601819, 0.1983845, 0.2765311, 0.4824335, 0.6887456, 1.2207136, 1.7526092", \
                            "0.0545552, 0.0577684, 0.0608529, 0.0638064, 0.0666675, 0.0736423, 0.0802027, 0.0864515, 0.0924581, 0.1072517, 0.1213539, 0.1484565, 0.1821438, 0.2162, 0.2882393, 0.4848581, 0.6889969, 1.2206664, 1.752623", \
                            "0.0729749, 0.0767471, 0.0803536, 0.0837905, 0.0870938, 0.0951029, 0.1025337, 0.1095194, 0.116184, 0.1322746, 0.1473119, 0.1755973, 0.2102698, 0.2439316, 0.3103972, 0.4964203, 0.6934432, 1.220885, 1.752774", \
                            "0.0977585, 0.1022112, 0.1064404, 0.1104773, 0.114346, 0.123658, 0.1322343, 0.1402562, 0.1478389, 0.165866, 0.1824238, 0.2128802, 0.249232, 0.283972, 0.351031, 0.523905, 0.7112, 1.222953, 1.752876", \
                            "0.121621, 0.126646, 0.131411, 0.135957, 0.140321, 0.150798, 0.160423, 0.169379, 0.177785, 0.197682, 0.21577, 0.24859, 0.287035, 0.323136, 0.391804, 0.56105, 0.738287, 1.233858, 1.754", \
                            "0.16747, 0.173373, 0.179021, 0.184424, 0.189587, 0.202048, 0.213498, 0.224094, 0.234066, 0.257437, 0.278461, 0.315917, 0.358746, 0.398163, 0.471161, 0.645259, 0.812473, 1.275506, 1.774839", \
                            "0.228423, 0.235301, 0.241911, 0.24828, 0.2544, 0.269178, 0.282822, 0.295498, 0.307352, 0.33516, 0.35994, 0.403633, 0.452736, 0.496944, 0.577015, 0.760556, 0.932097, 1.366057, 1.835912", \
                            "0.285179, 0.292891, 0.300368, 0.307579, 0.314554, 0.331495, 0.347104, 0.361702, 0.375325, 0.407265, 0.435597, 0.485194, 0.540304, 0.589318, 0.676895, 0.871707, 1.048832, 1.482153, 1.923484", \
                            "0.337605, 0.34619, 0.354514, 0.362593, 0.370433, 0.389495, 0.407093, 0.423536, 0.438916, 0.474848, 0.506652, 0.561985, 0.62296, 0.676799, 0.771701, 0.978373, 1.162117, 1.603135, 2.031226", \
                            "0.386009, 0.395527, 0.404747, 0.413739, 0.422443, 0.443651, 0.463313, 0.481599, 0.498706, 0.538585, 0.573843, 0.634864, 0.701711, 0.7602, 0.862363, 1.081177, 1.272163, 1.722087, 2.152369");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_10x11_fa55edf7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
                    values ("0.07791672667, 0.08344836667, 0.08857396667, 0.1006636667, 0.1118608667, 0.1391886667, 0.1658609667, 0.2341877667, 0.3023727667, 0.6566981667, 1.570116667", \
                            "0.08378135, 0.08929065, 0.09440125, 0.10649375, 0.11773275, 0.14520095, 0.17198605, 0.24048665, 0.30891835, 0.66158375, 1.57480575", \
                            "0.10234555, 0.10773225, 0.11275655, 0.12477045, 0.13605955, 0.16383545, 0.19089155, 0.25980535, 0.32843985, 0.68203125, 1.59220925", \
                            "0.1435922333, 0.1492331333, 0.1544697333, 0.1669341333, 0.1786241333, 0.2072648333, 0.2346857333, 0.3041441333, 0.3731261333, 0.7276197333, 1.642254833", \
                            "0.1804076667, 0.1863413667, 0.1917758667, 0.2045114667, 0.2162865667, 0.2449535667, 0.2727528667, 0.3433375667, 0.4129321667, 0.7676816667, 1.681668667", \
                            "0.2062118, 0.2125509, 0.2182598, 0.2314095, 0.243376, 0.2721705, 0.2999147, 0.3702884, 0.44014, 0.7960925, 1.7089325", \
                            "0.25033375, 0.25818875, 0.26498375, 0.27979375, 0.29262775, 0.32223675, 0.35009275, 0.42020475, 0.48980675, 0.84680875, 1.76126575", \
                            "0.272767, 0.282039, 0.289997, 0.306929, 0.320981, 0.351945, 0.38018, 0.450304, 0.519771, 0.876325, 1.791848", \
                            "0.2858091667, 0.2981811667, 0.3087781667, 0.3310961667, 0.3491111667, 0.3858141667, 0.4163261667, 0.4876991667, 0.5571281667, 0.9134221667, 1.828907167", \
                            "0.2635073333, 0.2782453333, 0.2908863333, 0.3175173333, 0.3389343333, 0.3819293333, 0.4160093333, 0.4903373333, 0.5602293333, 0.9170533333, 1.832630333");
                }
                rise_transition ("grid_10x11_fa55edf7") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02521562, 0.03055213, 0.03587776, 0.04970987, 0.0637215, 0.1003712, 0.1375027, 0.23388, 0.3305183, 0.8288635, 2.1131825", \
                            "0.0252207, 0.0305629, 0.0358926, 0.0497222, 0.0637189, 0.1003905, 0.1375004, 0.2338607, 0.3305181, 0.8288862, 2.1132761", \
                            "0.0253721, 0.030726, 0.0360486, 0.0498491, 0.0638085, 0.1004151, 0.1375135, 0.2338574, 0.3305081, 0.828894, 2.1131167", \
                            "0.0276762, 0.0330072, 0.0383103, 0.0521754, 0.066011, 0.1019773, 0.1385907, 0.2340891, 0.3305533, 0.8288793, 2.1132735", \
                            "0.030858, 0.0358853, 0.0409239, 0.0540621, 0.0674976, 0.1033463, 0.1402109, 0.2360886, 0.3321684, 0.8288804, 2.113103", \
                            "0.0345945, 0.0392914, 0.0440253, 0.0565362, 0.0694748, 0.1044377, 0.1407323, 0.2366342, 0.3331973, 0.8299504, 2.113226", \
                            "0.04539, 0.049766, 0.053983, 0.064963, 0.076519, 0.108847, 0.143529, 0.2374, 0.333463, 0.83191, 2.114212", \
                            "0.054883, 0.059586, 0.063851, 0.074244, 0.0848, 0.114573, 0.147494, 0.239111, 0.334249, 0.832315, 2.115528", \
                            "0.076439, 0.082282, 0.087417, 0.098781, 0.108838, 0.134526, 0.162972, 0.247116, 0.338913, 0.833353, 2.117182", \
                            "0.093722, 0.100641, 0.106636, 0.119606, 0.130582, 0.155706, 0.181467, 0.25875, 0.346458, 0.836168, 2.118135");
                }
                cell_fall ("grid_10x10_85c46fdb") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.08722126667, 0.09124666667, 0.09510146667, 0.1046064667, 0.1137851667, 0.1369276667, 0.1598782667, 0.2785219667, 0.5863347667, 1.382470667", \
                            "0.09481945, 0.09886335, 0.10274205, 0.11229395, 0.12151165, 0.14472095, 0.16772915, 0.28650885, 0.59341605, 1.38866175", \
                            "0.11834505, 0.12246825, 0.12642115, 0.13614655, 0.14550135, 0.16894135, 0.19207355, 0.31111295, 0.61895045, 1.41210225", \
                            "0.1823851333, 0.1868585333, 0.1911458333, 0.2013889333, 0.2110628333, 0.2349932333, 0.2583975333, 0.3778665333, 0.6857528333, 1.477776833", \
                            "0.2508576667, 0.2557742667, 0.2603812667, 0.2713778667, 0.2816314667, 0.3065076667, 0.3304722667, 0.4507147667, 0.7586486667, 1.553421667", \
                            "0.306562, 0.3119212, 0.3168582, 0.3284519, 0.3391047, 0.3645524, 0.388767, 0.5099835, 0.8181055, 1.6123525", \
                            "0.43058075, 0.43736275, 0.44342875, 0.45699275, 0.46883375, 0.49591875, 0.52088975, 0.64266875, 0.95230675, 1.74642075", \
                            "0.530106, 0.538089, 0.54518, 0.560826, 0.574118, 0.60315, 0.628993, 0.751591, 1.060999, 1.856141", \
                            "0.7560011667, 0.7664631667, 0.7756991667, 0.7958821667, 0.8127701667, 0.8481611667, 0.8773571667, 1.003821167, 1.312940167, 2.108447167", \
                            "0.9449643333, 0.9572493333, 0.9680723333, 0.9916553333, 1.011299333, 1.052154333, 1.085245333, 1.217775333, 1.527565333, 2.322720333");
                }
                fall_transition ("grid_10x10_85c46fdb") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02984117, 0.03474769, 0.03953607, 0.05159318, 0.0634938, 0.0941359, 0.1249158, 0.2849383, 0.6981853, 1.7626801", \
                            "0.0298641, 0.0347594, 0.0395403, 0.0515871, 0.0634974, 0.0941328, 0.1249264, 0.2849375, 0.6982109, 1.7626543", \
                            "0.0300308, 0.0349064, 0.0396661, 0.0516672, 0.0635384, 0.0941322, 0.1249193, 0.2849482, 0.6982092, 1.7626322", \
                            "0.0306397, 0.0356041, 0.0403829, 0.0523542, 0.0641817, 0.0947123, 0.1252513, 0.2849587, 0.6982183, 1.7626835", \
                            "0.0304049, 0.035388, 0.0401801, 0.0521388, 0.0638799, 0.0941884, 0.1249605, 0.2845339, 0.6982088, 1.762675", \
                            "0.0325077, 0.0373874, 0.042062, 0.0536843, 0.0651083, 0.0946382, 0.1247057, 0.283904, 0.697881, 1.762567", \
                            "0.040643, 0.045699, 0.05032, 0.061311, 0.071921, 0.099451, 0.127935, 0.283283, 0.696437, 1.762158", \
                            "0.048329, 0.053832, 0.058744, 0.069951, 0.080192, 0.106195, 0.133158, 0.284451, 0.695825, 1.760888", \
                            "0.066066, 0.072712, 0.078511, 0.091229, 0.102163, 0.127116, 0.151398, 0.291638, 0.696044, 1.760348", \
                            "0.080401, 0.087972, 0.09452, 0.108689, 0.120604, 0.146787, 0.170379, 0.302016, 0.698697, 1.7603");
                }
            }
        }
    }
}
