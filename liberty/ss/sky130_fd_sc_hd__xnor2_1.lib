/* Written by abceff lib -corner ss -cells xnor2_1 */
/* stamp b496e2ccba143d4b5d0d34edc96a5ded33e4573f0961d8f5ae84b57d48998ce1 */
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
    lu_table_template ("grid_10x7_4a1aa5ef") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_11x10_ca93116d") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_11x7_24ad26ca") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_11x7_ca804508") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_12x10_62ac5e30") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_14x11_752afdaf") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
        index_2 ("0.0005, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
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
            max_capacitance    : 0.04842345521;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x7_ca804508") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.09752926667, 0.1158969667, 0.1618367667, 0.2775170667, 0.5757853667, 1.341139667, 3.312078667", \
                            "0.10477485, 0.12343225, 0.16992355, 0.28667885, 0.58349745, 1.34831575, 3.31943075", \
                            "0.12754385, 0.14617915, 0.19285595, 0.31028575, 0.60880995, 1.37181125, 3.34352925", \
                            "0.1578102417, 0.1763391417, 0.2228685417, 0.3403327417, 0.6392261417, 1.404780542, 3.376409542", \
                            "0.1868550333, 0.2056863333, 0.2521343333, 0.3694982333, 0.6685066333, 1.434604833, 3.406060833", \
                            "0.2544187667, 0.2780882667, 0.3318048667, 0.4510355667, 0.7501656667, 1.516795667, 3.488169667", \
                            "0.3114855, 0.3394261, 0.4012917, 0.5321435, 0.8316835, 1.5986375, 3.5701725", \
                            "0.44009775, 0.48020875, 0.56492875, 0.73204875, 1.06076075, 1.82887675, 3.80149775", \
                            "0.54229, 0.593399, 0.700097, 0.902201, 1.278682, 2.05886, 4.032524", \
                            "0.7758811667, 0.8501491667, 1.006397167, 1.297661167, 1.798999167, 2.702336167, 4.682550167", \
                            "0.9796473333, 1.070201333, 1.262409333, 1.624945333, 2.240697333, 3.288965333, 5.331480333");
                }
                rise_transition ("grid_11x7_ca804508") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.06936831, 0.09290932, 0.1535171, 0.3092676, 0.7100178, 1.741045, 4.396171", \
                            "0.0693713, 0.0929267, 0.1535204, 0.3092415, 0.7098936, 1.7409833, 4.396453", \
                            "0.0693591, 0.092915, 0.1535089, 0.3092561, 0.7098378, 1.7409049, 4.396881", \
                            "0.070206, 0.0929884, 0.1534996, 0.3092507, 0.709743, 1.7409642, 4.396545", \
                            "0.0759288, 0.0974586, 0.1547013, 0.3092488, 0.7098051, 1.74081, 4.396802", \
                            "0.0970033, 0.1189962, 0.1714747, 0.3145079, 0.7098127, 1.740811, 4.396644", \
                            "0.1179016, 0.1412769, 0.1963817, 0.3305912, 0.710861, 1.740818, 4.396361", \
                            "0.176911, 0.204357, 0.265853, 0.402759, 0.745625, 1.740897, 4.396674", \
                            "0.232632, 0.264434, 0.3332, 0.478729, 0.808793, 1.754161, 4.39682", \
                            "0.363944, 0.408739, 0.501423, 0.678673, 1.034711, 1.884098, 4.39986", \
                            "0.465424, 0.52236, 0.639545, 0.854697, 1.24922, 2.091082, 4.460944");
                }
                cell_fall ("grid_12x10_62ac5e30") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.04426740667, 0.05230621667, 0.07173186667, 0.09579676667, 0.1194640667, 0.1797799667, 0.2398120667, 0.3944599667, 0.5488409667, 1.343757667", \
                            "0.05173303, 0.05986319, 0.07939885, 0.10353365, 0.12725785, 0.18771535, 0.24796375, 0.40180235, 0.55605435, 1.35013775", \
                            "0.06882225, 0.07703315, 0.09675455, 0.12104255, 0.14485495, 0.20548035, 0.26571135, 0.42040465, 0.57478975, 1.37011925", \
                            "0.1044885333, 0.1156672333, 0.1402365333, 0.1676083333, 0.1925273333, 0.2536274333, 0.3140737333, 0.4689905333, 0.6234846333, 1.418387833", \
                            "0.1385135667, 0.1538807667, 0.1864468667, 0.2209739667, 0.2513209667, 0.3201862667, 0.3822446667, 0.5377365667, 0.6924776667, 1.487853667", \
                            "0.1624093, 0.1816438, 0.2220121, 0.2638101, 0.29955, 0.378123, 0.4469318, 0.6061915, 0.7612775, 1.5571705", \
                            "0.186261425, 0.210452025, 0.260926625, 0.312506625, 0.355866625, 0.448206625, 0.526419625, 0.700637625, 0.857780625, 1.654677625", \
                            "0.20276175, 0.23149875, 0.29126075, 0.35194275, 0.40254875, 0.50861575, 0.59627575, 0.78648275, 0.95305875, 1.75197475", \
                            "0.222001, 0.258981, 0.335579, 0.41282, 0.476729, 0.608828, 0.715395, 0.937481, 1.125104, 1.945938", \
                            "0.2304610833, 0.2776030833, 0.3751140833, 0.4730690833, 0.5536840833, 0.7189870833, 0.8506030833, 1.117523083, 1.334466083, 2.217753083", \
                            "0.2262671667, 0.2822561667, 0.3982201667, 0.5145881667, 0.6102561667, 0.8056161667, 0.9602421667, 1.270086167, 1.516529167, 2.479069167", \
                            "0.1974923333, 0.2682063333, 0.4153943333, 0.5637613333, 0.6857563333, 0.9344803333, 1.130442333, 1.519074333, 1.822550333, 2.942354333");
                }
                fall_transition ("grid_12x10_62ac5e30") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.02749853, 0.03727962, 0.06183494, 0.09312965, 0.12433916, 0.2046563, 0.2849178, 0.4916143, 0.6982124, 1.7626703", \
                            "0.0275957, 0.03738249, 0.06191321, 0.09318035, 0.1243569, 0.2046511, 0.2849197, 0.4915999, 0.6982295, 1.7626795", \
                            "0.0286893, 0.0380505, 0.0619861, 0.0931619, 0.1243573, 0.2046446, 0.2848949, 0.4915931, 0.6982164, 1.7626115", \
                            "0.0411862, 0.0510943, 0.0741332, 0.10175, 0.1302561, 0.20653, 0.2851494, 0.4915826, 0.6981988, 1.7625979", \
                            "0.0596926, 0.0713769, 0.0972074, 0.1265387, 0.1540002, 0.2229859, 0.2958831, 0.4935566, 0.6982439, 1.762557", \
                            "0.0774142, 0.0909533, 0.1199105, 0.1514967, 0.1802985, 0.2494934, 0.3169464, 0.5044715, 0.7023156, 1.76267", \
                            "0.101029, 0.117054, 0.1504205, 0.1854877, 0.216476, 0.288704, 0.35645, 0.531123, 0.719347, 1.76268", \
                            "0.123502, 0.141791, 0.179353, 0.217931, 0.251316, 0.327134, 0.396681, 0.567222, 0.745751, 1.763628", \
                            "0.165909, 0.188309, 0.233617, 0.278947, 0.317206, 0.400939, 0.474881, 0.650448, 0.818691, 1.783955", \
                            "0.221289, 0.248841, 0.30406, 0.358285, 0.403108, 0.498358, 0.579557, 0.764899, 0.937518, 1.844318", \
                            "0.272317, 0.304699, 0.369154, 0.43185, 0.482943, 0.589546, 0.678394, 0.875173, 1.053469, 1.931137", \
                            "0.363217, 0.404799, 0.487029, 0.565844, 0.629244, 0.757979, 0.861989, 1.083415, 1.275505, 2.158566");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x7_24ad26ca") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.08284076667, 0.09348416667, 0.1169486667, 0.1713534667, 0.3082808667, 0.6623248667, 1.575468667", \
                            "0.08968305, 0.10036395, 0.12394745, 0.17863155, 0.31583025, 0.66841035, 1.58172675", \
                            "0.10648075, 0.11704435, 0.14059135, 0.19564085, 0.33341435, 0.68738365, 1.60314125", \
                            "0.1462186333, 0.1572401333, 0.1814371333, 0.2372302333, 0.3756586333, 0.7301037333, 1.643582833", \
                            "0.1849225667, 0.1966463667, 0.2216347667, 0.2781906667, 0.4176596667, 0.7723616667, 1.685506667", \
                            "0.2132214, 0.2257029, 0.2515616, 0.3086014, 0.4483863, 0.8037075, 1.7167385", \
                            "0.26423775, 0.27921075, 0.30794275, 0.36676275, 0.50676275, 0.86299175, 1.77707875", \
                            "0.292367, 0.309959, 0.342148, 0.403371, 0.543807, 0.900028, 1.814619", \
                            "0.3119940833, 0.3328530833, 0.3701530833, 0.4356840833, 0.5772300833, 0.9335050833, 1.848233083", \
                            "0.3181811667, 0.3418381667, 0.3838741667, 0.4544341667, 0.5976891667, 0.9541781667, 1.868947167", \
                            "0.3080273333, 0.3362703333, 0.3863553333, 0.4674883333, 0.6157683333, 0.9731643333, 1.888383333");
                }
                rise_transition ("grid_11x7_24ad26ca") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02514922, 0.03575676, 0.0634535, 0.1370746, 0.3299319, 0.8281886, 2.112415", \
                            "0.0251903, 0.0358277, 0.0635972, 0.1373158, 0.330244, 0.8285154, 2.1127328", \
                            "0.0252684, 0.0359299, 0.0637065, 0.1374549, 0.3304375, 0.8286973, 2.1130028", \
                            "0.0274692, 0.0380033, 0.0652857, 0.1380494, 0.3304921, 0.8288414, 2.1131418", \
                            "0.0305396, 0.0408628, 0.0674597, 0.1395894, 0.3313352, 0.8287842, 2.113037", \
                            "0.0337513, 0.0438249, 0.0697009, 0.1405269, 0.3320343, 0.8293681, 2.113273", \
                            "0.043332, 0.052964, 0.076898, 0.144078, 0.332908, 0.830504, 2.113709", \
                            "0.052408, 0.062392, 0.085151, 0.148668, 0.33412, 0.831043, 2.114396", \
                            "0.06364, 0.074707, 0.097371, 0.156568, 0.336614, 0.83162, 2.115039", \
                            "0.073386, 0.085642, 0.109266, 0.165541, 0.339927, 0.832476, 2.115678", \
                            "0.089722, 0.104172, 0.130701, 0.184771, 0.348537, 0.835273, 2.116959");
                }
                cell_fall ("grid_10x7_4a1aa5ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.08917066667, 0.09870536667, 0.1197174667, 0.1680529667, 0.2882129667, 0.5968477667, 1.391986667", \
                            "0.09738225, 0.10691805, 0.12795555, 0.17638005, 0.29673845, 0.60412585, 1.39921675", \
                            "0.12196785, 0.13142295, 0.15239045, 0.20089675, 0.32149685, 0.63016385, 1.42401125", \
                            "0.1909489333, 0.2004298333, 0.2214356333, 0.2701509333, 0.3911257333, 0.7000729333, 1.493683833", \
                            "0.2685734667, 0.2786848667, 0.3006318667, 0.3502342667, 0.4715960667, 0.7808636667, 1.575913667", \
                            "0.3319362, 0.3427941, 0.3655564, 0.41572, 0.5377145, 0.8470785, 1.6426905", \
                            "0.47356775, 0.48688775, 0.51243175, 0.56445675, 0.68665175, 0.99699575, 1.79229975", \
                            "0.587348, 0.602786, 0.631503, 0.685806, 0.808493, 1.118558, 1.914592", \
                            "0.8434051667, 0.8633261667, 0.8995601667, 0.9619051667, 1.087183167, 1.396737167, 2.192952167", \
                            "1.054856333, 1.078007333, 1.119890333, 1.190226333, 1.319615333, 1.629122333, 2.425037333");
                }
                fall_transition ("grid_10x7_4a1aa5ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02225936, 0.0315915, 0.0550232, 0.116099, 0.275826, 0.6886633, 1.7525302", \
                            "0.0222608, 0.0315951, 0.0550225, 0.1160867, 0.2758211, 0.6886357, 1.752593", \
                            "0.0222865, 0.0316343, 0.0550606, 0.1161002, 0.2758517, 0.688645, 1.7526325", \
                            "0.0233145, 0.0325146, 0.0555756, 0.1162476, 0.2758462, 0.6886688, 1.7525653", \
                            "0.0265212, 0.0355305, 0.058219, 0.1179597, 0.2763076, 0.6886732, 1.752585", \
                            "0.0300466, 0.0387012, 0.0607037, 0.1193846, 0.2772705, 0.688851, 1.752638", \
                            "0.039593, 0.04808, 0.068335, 0.123796, 0.278952, 0.690378, 1.75293", \
                            "0.047806, 0.056722, 0.076378, 0.128796, 0.280652, 0.691277, 1.753879", \
                            "0.066192, 0.076423, 0.097059, 0.144667, 0.286846, 0.692767, 1.755634", \
                            "0.080537, 0.091902, 0.114046, 0.160664, 0.294661, 0.694813, 1.756548");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x10_ca93116d") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.08131765667, 0.09990596667, 0.1460954667, 0.2042667667, 0.2620601667, 0.4114876667, 0.5602452667, 0.9431181667, 1.325693667, 3.296726667", \
                            "0.08599845, 0.10496985, 0.15187115, 0.21073365, 0.26894835, 0.41774135, 0.56573835, 0.94813735, 1.33080775, 3.30193375", \
                            "0.10610995, 0.12497495, 0.17207835, 0.23137625, 0.28998795, 0.43970865, 0.58858915, 0.97099725, 1.35240325, 3.32342925", \
                            "0.1376713417, 0.1562700417, 0.2030277417, 0.2622561417, 0.3209239417, 0.4709537417, 0.6201546417, 1.003267542, 1.385447542, 3.352703542", \
                            "0.1690533333, 0.1886202333, 0.2349342333, 0.2939371333, 0.3525169333, 0.5025500333, 0.6518755333, 1.035327833, 1.417873833, 3.384194833", \
                            "0.2394198667, 0.2669339667, 0.3246108667, 0.3849597667, 0.4431780667, 0.5927821667, 0.7420286667, 1.125702667, 1.508610667, 3.478167667", \
                            "0.2958151, 0.329846, 0.4009159, 0.4737155, 0.5349845, 0.6840435, 0.8330065, 1.2164385, 1.5994305, 3.5700405", \
                            "0.42137475, 0.46977375, 0.57119075, 0.67448475, 0.76077875, 0.94117875, 1.09170275, 1.47389375, 1.85638175, 3.82740375", \
                            "0.523148, 0.58254, 0.707795, 0.835778, 0.942648, 1.164991, 1.344632, 1.733044, 2.114711, 4.084767", \
                            "0.7577391667, 0.8396851667, 1.014777167, 1.195860167, 1.348101167, 1.665056167, 1.920034167, 2.436327167, 2.847182167, 4.812012167", \
                            "0.9574733333, 1.055712333, 1.267251333, 1.488367333, 1.675294333, 2.067035333, 2.382702333, 3.020842333, 3.525197333, 5.542186333");
                }
                rise_transition ("grid_11x10_ca93116d") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.06932275, 0.09289823, 0.15351051, 0.2314417, 0.309266, 0.5095964, 0.7097961, 1.2255167, 1.7411041, 4.396283", \
                            "0.06928301, 0.09288823, 0.1535064, 0.2314072, 0.3092593, 0.5095959, 0.7098495, 1.2255327, 1.7410177, 4.396911", \
                            "0.0687842, 0.0927039, 0.1534826, 0.2314115, 0.3092509, 0.5096154, 0.7098223, 1.2254496, 1.7408791, 4.396797", \
                            "0.0726842, 0.0940732, 0.1530815, 0.2313977, 0.3092279, 0.5095767, 0.7097561, 1.2254208, 1.740866, 4.396771", \
                            "0.083491, 0.1025281, 0.1561273, 0.2310838, 0.3092159, 0.5095918, 0.7098139, 1.2253956, 1.7409452, 4.396806", \
                            "0.1141811, 0.1373367, 0.1846843, 0.2477832, 0.3168107, 0.509438, 0.7097886, 1.2254806, 1.740904, 4.396733", \
                            "0.1410544, 0.168045, 0.2233394, 0.2809853, 0.3420455, 0.5183785, 0.710291, 1.225439, 1.740797, 4.396361", \
                            "0.205359, 0.242795, 0.316257, 0.389424, 0.451335, 0.59646, 0.759171, 1.231189, 1.740832, 4.396364", \
                            "0.25785, 0.304588, 0.395308, 0.483304, 0.556018, 0.710738, 0.852906, 1.277538, 1.753109, 4.396366", \
                            "0.373392, 0.441697, 0.57428, 0.700516, 0.801887, 1.008378, 1.175992, 1.542715, 1.936051, 4.397056", \
                            "0.465829, 0.550623, 0.716836, 0.875974, 1.003231, 1.258339, 1.460133, 1.87678, 2.233714, 4.464407");
                }
                cell_fall ("grid_14x11_752afdaf") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.03411628667, 0.04211663667, 0.05179816667, 0.06121316667, 0.08497346667, 0.1084289667, 0.1684484667, 0.2282237667, 0.3826359667, 0.5368678667, 1.331515667", \
                            "0.04113618, 0.04960228, 0.05964552, 0.06925935, 0.09328455, 0.11689635, 0.17717605, 0.23710625, 0.39088065, 0.54524385, 1.33912775", \
                            "0.05641405, 0.06572905, 0.07614945, 0.08603355, 0.11054555, 0.13441475, 0.19500505, 0.25516775, 0.40971865, 0.56401795, 1.35928625", \
                            "0.07197154167, 0.08333384167, 0.09597754167, 0.1073468417, 0.1334220417, 0.1576350417, 0.2187079417, 0.2790746417, 0.4338238417, 0.5882263417, 1.383189542", \
                            "0.08392833333, 0.09754333333, 0.1123130333, 0.1253319333, 0.1546578333, 0.1806989333, 0.2424251333, 0.3030406333, 0.4580502333, 0.6125571333, 1.407428833", \
                            "0.1066150667, 0.1263940667, 0.1472706667, 0.1650950667, 0.2033537667, 0.2357082667, 0.3071547667, 0.3703363667, 0.5262849667, 0.6811636667, 1.476661667", \
                            "0.1202431, 0.1456106, 0.1721021, 0.1944834, 0.2416485, 0.2803878, 0.3627136, 0.4332968, 0.5942285, 0.7495995, 1.5457995", \
                            "0.130862925, 0.163451225, 0.197174825, 0.225431025, 0.284285625, 0.331808625, 0.429601625, 0.510351625, 0.687499625, 0.845583625, 1.643066625", \
                            "0.13513875, 0.17440975, 0.21479875, 0.24846575, 0.31811175, 0.37387475, 0.48686775, 0.57786675, 0.77184375, 0.94008975, 1.74014175", \
                            "0.132174, 0.183585, 0.236076, 0.279575, 0.368857, 0.439659, 0.581121, 0.692396, 0.92, 1.109983, 1.933724", \
                            "0.1132650833, 0.1795420833, 0.2469440833, 0.3026310833, 0.4163890833, 0.5060660833, 0.6836320833, 0.8215290833, 1.096149083, 1.316504083, 2.204978083", \
                            "0.08544116667, 0.1643491667, 0.2446621667, 0.3110271667, 0.4465161667, 0.5531221667, 0.7633561667, 0.9255731667, 1.244975167, 1.495812167, 2.465093167", \
                            "0.05285825, 0.14261225, 0.23421825, 0.31005525, 0.46511525, 0.58713725, 0.82737125, 1.01216825, 1.37366625, 1.65441425, 2.70394625", \
                            "0.01735433333, 0.1165933333, 0.2182153333, 0.3025543333, 0.4753993333, 0.6116183333, 0.8797583333, 1.085704333, 1.486965333, 1.796467333, 2.925992333");
                }
                fall_transition ("grid_14x11_752afdaf") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.01876776, 0.02859253, 0.04098243, 0.05322052, 0.08447923, 0.1156033, 0.19572143, 0.2758316, 0.4822693, 0.6886741, 1.7526158", \
                            "0.01893284, 0.02879605, 0.04118136, 0.05339551, 0.08460229, 0.11568773, 0.1957572, 0.2758529, 0.4822622, 0.6887034, 1.7526674", \
                            "0.0216452, 0.0303247, 0.041998, 0.0538155, 0.0847284, 0.1158233, 0.1958683, 0.2759139, 0.482288, 0.6887053, 1.7526041", \
                            "0.0281803, 0.0375549, 0.0488342, 0.0594155, 0.0879592, 0.1175485, 0.1960768, 0.2760785, 0.4823469, 0.6887222, 1.7525107", \
                            "0.0351472, 0.0451543, 0.0569171, 0.0680221, 0.0951112, 0.1229234, 0.1983845, 0.2765311, 0.4824335, 0.6887456, 1.7526092", \
                            "0.0545552, 0.0666675, 0.0802027, 0.0924581, 0.1213539, 0.1484565, 0.2162, 0.2882393, 0.4848581, 0.6889969, 1.752623", \
                            "0.0729749, 0.0870938, 0.1025337, 0.116184, 0.1473119, 0.1755973, 0.2439316, 0.3103972, 0.4964203, 0.6934432, 1.752774", \
                            "0.0977585, 0.114346, 0.1322343, 0.1478389, 0.1824238, 0.2128802, 0.283972, 0.351031, 0.523905, 0.7112, 1.752876", \
                            "0.121621, 0.140321, 0.160423, 0.177785, 0.21577, 0.24859, 0.323136, 0.391804, 0.56105, 0.738287, 1.754", \
                            "0.16747, 0.189587, 0.213498, 0.234066, 0.278461, 0.315917, 0.398163, 0.471161, 0.645259, 0.812473, 1.774839", \
                            "0.228423, 0.2544, 0.282822, 0.307352, 0.35994, 0.403633, 0.496944, 0.577015, 0.760556, 0.932097, 1.835912", \
                            "0.285179, 0.314554, 0.347104, 0.375325, 0.435597, 0.485194, 0.589318, 0.676895, 0.871707, 1.048832, 1.923484", \
                            "0.337605, 0.370433, 0.407093, 0.438916, 0.506652, 0.561985, 0.676799, 0.771701, 0.978373, 1.162117, 2.031226", \
                            "0.386009, 0.422443, 0.463313, 0.498706, 0.573843, 0.634864, 0.7602, 0.862363, 1.081177, 1.272163, 2.152369");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x7_24ad26ca") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.07791672667, 0.08857396667, 0.1118608667, 0.1658609667, 0.3023727667, 0.6566981667, 1.570116667", \
                            "0.08378135, 0.09440125, 0.11773275, 0.17198605, 0.30891835, 0.66158375, 1.57480575", \
                            "0.10234555, 0.11275655, 0.13605955, 0.19089155, 0.32843985, 0.68203125, 1.59220925", \
                            "0.1435922333, 0.1544697333, 0.1786241333, 0.2346857333, 0.3731261333, 0.7276197333, 1.642254833", \
                            "0.1804076667, 0.1917758667, 0.2162865667, 0.2727528667, 0.4129321667, 0.7676816667, 1.681668667", \
                            "0.2062118, 0.2182598, 0.243376, 0.2999147, 0.44014, 0.7960925, 1.7089325", \
                            "0.25033375, 0.26498375, 0.29262775, 0.35009275, 0.48980675, 0.84680875, 1.76126575", \
                            "0.272767, 0.289997, 0.320981, 0.38018, 0.519771, 0.876325, 1.791848", \
                            "0.2857350833, 0.3060600833, 0.3419280833, 0.4046870833, 0.5446040833, 0.9008990833, 1.816814083", \
                            "0.2858091667, 0.3087781667, 0.3491111667, 0.4163261667, 0.5571281667, 0.9134221667, 1.828907167", \
                            "0.2635073333, 0.2908863333, 0.3389343333, 0.4160093333, 0.5602293333, 0.9170533333, 1.832630333");
                }
                rise_transition ("grid_11x7_24ad26ca") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02521562, 0.03587776, 0.0637215, 0.1375027, 0.3305183, 0.8288635, 2.1131825", \
                            "0.0252207, 0.0358926, 0.0637189, 0.1375004, 0.3305181, 0.8288862, 2.1132761", \
                            "0.0253721, 0.0360486, 0.0638085, 0.1375135, 0.3305081, 0.828894, 2.1131167", \
                            "0.0276762, 0.0383103, 0.066011, 0.1385907, 0.3305533, 0.8288793, 2.1132735", \
                            "0.030858, 0.0409239, 0.0674976, 0.1402109, 0.3321684, 0.8288804, 2.113103", \
                            "0.0345945, 0.0440253, 0.0694748, 0.1407323, 0.3331973, 0.8299504, 2.113226", \
                            "0.04539, 0.053983, 0.076519, 0.143529, 0.333463, 0.83191, 2.114212", \
                            "0.054883, 0.063851, 0.0848, 0.147494, 0.334249, 0.832315, 2.115528", \
                            "0.066392, 0.076363, 0.096966, 0.154613, 0.336161, 0.832514, 2.116741", \
                            "0.076439, 0.087417, 0.108838, 0.162972, 0.338913, 0.833353, 2.117182", \
                            "0.093722, 0.106636, 0.130582, 0.181467, 0.346458, 0.836168, 2.118135");
                }
                cell_fall ("grid_10x7_4a1aa5ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.08722126667, 0.09510146667, 0.1137851667, 0.1598782667, 0.2785219667, 0.5863347667, 1.382470667", \
                            "0.09481945, 0.10274205, 0.12151165, 0.16772915, 0.28650885, 0.59341605, 1.38866175", \
                            "0.11834505, 0.12642115, 0.14550135, 0.19207355, 0.31111295, 0.61895045, 1.41210225", \
                            "0.1823851333, 0.1911458333, 0.2110628333, 0.2583975333, 0.3778665333, 0.6857528333, 1.477776833", \
                            "0.2508576667, 0.2603812667, 0.2816314667, 0.3304722667, 0.4507147667, 0.7586486667, 1.553421667", \
                            "0.306562, 0.3168582, 0.3391047, 0.388767, 0.5099835, 0.8181055, 1.6123525", \
                            "0.43058075, 0.44342875, 0.46883375, 0.52088975, 0.64266875, 0.95230675, 1.74642075", \
                            "0.530106, 0.54518, 0.574118, 0.628993, 0.751591, 1.060999, 1.856141", \
                            "0.7560011667, 0.7756991667, 0.8127701667, 0.8773571667, 1.003821167, 1.312940167, 2.108447167", \
                            "0.9449643333, 0.9680723333, 1.011299333, 1.085245333, 1.217775333, 1.527565333, 2.322720333");
                }
                fall_transition ("grid_10x7_4a1aa5ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02984117, 0.03953607, 0.0634938, 0.1249158, 0.2849383, 0.6981853, 1.7626801", \
                            "0.0298641, 0.0395403, 0.0634974, 0.1249264, 0.2849375, 0.6982109, 1.7626543", \
                            "0.0300308, 0.0396661, 0.0635384, 0.1249193, 0.2849482, 0.6982092, 1.7626322", \
                            "0.0306397, 0.0403829, 0.0641817, 0.1252513, 0.2849587, 0.6982183, 1.7626835", \
                            "0.0304049, 0.0401801, 0.0638799, 0.1249605, 0.2845339, 0.6982088, 1.762675", \
                            "0.0325077, 0.042062, 0.0651083, 0.1247057, 0.283904, 0.697881, 1.762567", \
                            "0.040643, 0.05032, 0.071921, 0.127935, 0.283283, 0.696437, 1.762158", \
                            "0.048329, 0.058744, 0.080192, 0.133158, 0.284451, 0.695825, 1.760888", \
                            "0.066066, 0.078511, 0.102163, 0.151398, 0.291638, 0.696044, 1.760348", \
                            "0.080401, 0.09452, 0.120604, 0.170379, 0.302016, 0.698697, 1.7603");
                }
            }
        }
    }
}
