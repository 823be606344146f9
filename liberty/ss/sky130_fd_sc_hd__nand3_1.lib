/* Written by abceff lib -corner ss -cells nand3_1 */
/* stamp 219d57ceed51cb0b13c2180905559b5bc3f4ecf5105704c48c63a040ba080966 */
library ("abceff_nand3_1_ss") {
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
    lu_table_template ("grid_10x9_e26d6219") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.0794611, 0.218974");
    }
    lu_table_template ("grid_12x10_85d8e9a9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
    }
    lu_table_template ("grid_12x11_6df8f9cf") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
    }
    lu_table_template ("grid_13x10_5763ece1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
    }
    lu_table_template ("grid_13x10_8282cdb6") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.218974");
    }
    lu_table_template ("grid_13x11_ab35b46a") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        area : 5.0048;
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
            capacitance        : 0.00244435625;
            rise_capacitance   : 0.00244409375;
            fall_capacitance   : 0.00244461875;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.002514381875;
            rise_capacitance   : 0.002533175;
            fall_capacitance   : 0.00249558875;
        }
        pin ("C") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.002393408437;
            rise_capacitance   : 0.0024135625;
            fall_capacitance   : 0.002373254375;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A) | (!B) | (!C)";
            max_capacitance    : 0.08272649666;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_12x11_6df8f9cf") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.05030356667, 0.05965285667, 0.08482066667, 0.1189994667, 0.1529534667, 0.2462572667, 0.3400225667, 0.5978574667, 0.8556404667, 1.566040667, 2.276319667", \
                            "0.05833442, 0.06790575, 0.09351365, 0.12804035, 0.16226175, 0.25602265, 0.34944785, 0.60614595, 0.86396345, 1.57446675, 2.28480575", \
                            "0.08235605, 0.09191965, 0.11777565, 0.15268215, 0.18718745, 0.28147565, 0.37528045, 0.63298675, 0.89011435, 1.59804125, 2.30841425", \
                            "0.1167434417, 0.1271998417, 0.1528329417, 0.1877669417, 0.2224041417, 0.3170190417, 0.4110698417, 0.6692529417, 0.9268965417, 1.635573542, 2.342868542", \
                            "0.1458386333, 0.1591081333, 0.1885202333, 0.2233228333, 0.2579432333, 0.3526636333, 0.4468512333, 0.7053152333, 0.9631808333, 1.672629833, 2.381054833", \
                            "0.2118164667, 0.2316574667, 0.2754063667, 0.3216172667, 0.3591687667, 0.4537689667, 0.5480307667, 0.8068676667, 1.065063667, 1.775399667, 2.484833667", \
                            "0.2653337, 0.290726, 0.3465901, 0.4053391, 0.4528384, 0.5555145, 0.6496995, 0.9085775, 1.1668985, 1.8776265, 2.5875575", \
                            "0.38533775, 0.42341575, 0.50741275, 0.59561875, 0.66660975, 0.81727475, 0.93343375, 1.19603775, 1.45431075, 2.16533275, 2.87572475", \
                            "0.482615, 0.530802, 0.637723, 0.750403, 0.841141, 1.033237, 1.180567, 1.484264, 1.742416, 2.453336, 3.163857", \
                            "0.6003230833, 0.6601780833, 0.7940330833, 0.9361570833, 1.050962083, 1.294119083, 1.480137083, 1.861184083, 2.148796083, 2.859458083, 3.569858083", \
                            "0.7047781667, 0.7743921667, 0.9310521667, 1.098593167, 1.234460167, 1.522845167, 1.743581167, 2.194360167, 2.532798167, 3.265957167, 3.976114167", \
                            "0.8909203333, 0.9765203333, 1.171005333, 1.381294333, 1.553156333, 1.920510333, 2.202391333, 2.777566333, 3.207463333, 4.077949333, 4.789482333");
                }
                rise_transition ("grid_12x11_6df8f9cf") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.04753106, 0.0601105, 0.09477101, 0.14250867, 0.19023333, 0.3218627, 0.4534492, 0.8160439, 1.1785807, 2.1778775, 3.177024", \
                            "0.04753239, 0.06010546, 0.09476837, 0.14251404, 0.1902573, 0.3218449, 0.4534583, 0.8161054, 1.1787333, 2.1780541, 3.1774688", \
                            "0.0482715, 0.0601232, 0.0947614, 0.1425136, 0.1902622, 0.321854, 0.4534464, 0.8160932, 1.1786945, 2.1779055, 3.1772562", \
                            "0.0590037, 0.0681698, 0.0974029, 0.1425532, 0.1902601, 0.3218595, 0.4534242, 0.8160991, 1.1786602, 2.1780987, 3.177363", \
                            "0.0747351, 0.0823631, 0.106819, 0.1470976, 0.191363, 0.3218583, 0.453426, 0.8160952, 1.1787159, 2.1780227, 3.177437", \
                            "0.113023, 0.1238449, 0.1488451, 0.1790781, 0.214302, 0.3278176, 0.4537266, 0.8160296, 1.1786392, 2.177917, 3.177376", \
                            "0.146307, 0.1597175, 0.1899519, 0.2234471, 0.2530019, 0.3508756, 0.4650065, 0.816094, 1.178724, 2.178051, 3.177282", \
                            "0.224928, 0.245029, 0.289011, 0.335721, 0.374377, 0.461249, 0.548725, 0.845239, 1.182885, 2.178032, 3.177418", \
                            "0.290215, 0.316466, 0.373205, 0.4323, 0.480113, 0.584854, 0.670132, 0.922277, 1.225896, 2.178049, 3.177234", \
                            "0.369405, 0.403284, 0.47675, 0.552143, 0.612233, 0.74075, 0.842613, 1.074488, 1.336568, 2.2061, 3.177392", \
                            "0.439257, 0.479889, 0.568276, 0.659122, 0.730914, 0.882176, 0.999852, 1.25342, 1.484137, 2.279045, 3.196998", \
                            "0.562374, 0.614204, 0.728686, 0.84732, 0.941088, 1.135408, 1.283281, 1.592206, 1.836422, 2.511836, 3.332537");
                }
                cell_fall ("grid_13x11_ab35b46a") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.06140360667, 0.07309357667, 0.1049154667, 0.1483921667, 0.1918218667, 0.3114377667, 0.4310240667, 0.7604459667, 1.089851667, 1.997521667, 2.905206667", \
                            "0.06647, 0.07840505, 0.11065685, 0.15448895, 0.19806065, 0.31766715, 0.43702835, 0.76582265, 1.09525675, 2.00295275, 2.91066975", \
                            "0.08309895, 0.09516165, 0.12784325, 0.17211525, 0.21598955, 0.33614065, 0.45587495, 0.78508185, 1.11360225, 2.02102025, 2.92876125", \
                            "0.1077752417, 0.1208189417, 0.1532482417, 0.1976325417, 0.2416583417, 0.3621437417, 0.4820988417, 0.8117943417, 1.141034542, 2.046719542, 2.953145542", \
                            "0.1269447333, 0.1427295333, 0.1795081333, 0.2236989333, 0.2677148333, 0.3883005333, 0.5083764333, 0.8383258333, 1.167747833, 2.074451833, 2.980953833", \
                            "0.1647922667, 0.1868603667, 0.2376776667, 0.2943153667, 0.3424462667, 0.4628443667, 0.5829020667, 0.9130546667, 1.242728667, 2.150288667, 3.057125667", \
                            "0.1904421, 0.2176335, 0.2799864, 0.3489712, 0.4070974, 0.5383915, 0.6581435, 0.9880895, 1.3177875, 2.2255775, 3.1328455", \
                            "0.215779925, 0.249104625, 0.325318625, 0.409245625, 0.479554625, 0.636692625, 0.765111625, 1.094339625, 1.423814625, 2.331603625, 3.239028625", \
                            "0.23347675, 0.27211375, 0.36038975, 0.45738175, 0.53842275, 0.71861075, 0.86464275, 1.20117575, 1.53026475, 2.43775675, 3.34519375", \
                            "0.255249, 0.302902, 0.411872, 0.531454, 0.631149, 0.851592, 1.028883, 1.415074, 1.744308, 2.650623, 3.557727", \
                            "0.2678290833, 0.3259800833, 0.4591590833, 0.6054610833, 0.7273450833, 0.9961950833, 1.211291083, 1.675439083, 2.045590083, 2.951792083, 3.857972083", \
                            "0.2679741667, 0.3349561667, 0.4887111667, 0.6579221667, 0.7989711667, 1.109917167, 1.358146167, 1.891199167, 2.313080167, 3.254357167, 4.159189167", \
                            "0.2464723333, 0.3282013333, 0.5163963333, 0.7242073333, 0.8978433333, 1.281002333, 1.586551333, 2.239749333, 2.752797333, 3.852620333, 4.764467333");
                }
                fall_transition ("grid_13x11_ab35b46a") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.06264035, 0.07798851, 0.12015386, 0.17815771, 0.2361238, 0.3957775, 0.5554313, 0.9952866, 1.4351445, 2.6471716, 3.859518", \
                            "0.06258073, 0.07796602, 0.12014445, 0.1781636, 0.2361214, 0.395789, 0.5554252, 0.9952942, 1.435154, 2.6472589, 3.859506", \
                            "0.0626448, 0.0775165, 0.1200468, 0.1781606, 0.236106, 0.3957868, 0.5554444, 0.9953088, 1.4352042, 2.6472212, 3.859365", \
                            "0.0728969, 0.0853174, 0.1225199, 0.1780437, 0.236069, 0.3957976, 0.5553969, 0.9952521, 1.4351947, 2.6473412, 3.859497", \
                            "0.0862914, 0.0992808, 0.13232, 0.1829854, 0.2373417, 0.3957698, 0.5554403, 0.9953307, 1.4351797, 2.647229, 3.859427", \
                            "0.1189747, 0.1344534, 0.1720247, 0.2168435, 0.2624796, 0.4030848, 0.5559862, 0.995299, 1.4350843, 2.647368, 3.859454", \
                            "0.1487783, 0.1665539, 0.208704, 0.2584237, 0.3030129, 0.4288962, 0.5697249, 0.995216, 1.435204, 2.647086, 3.859472", \
                            "0.1865509, 0.2074833, 0.2560348, 0.311874, 0.361226, 0.482421, 0.608984, 1.004626, 1.435158, 2.647084, 3.859144", \
                            "0.220632, 0.244604, 0.299451, 0.36115, 0.414927, 0.543797, 0.66229, 1.031425, 1.442269, 2.647083, 3.859502", \
                            "0.281406, 0.310977, 0.37758, 0.450835, 0.513129, 0.658198, 0.784416, 1.118254, 1.493755, 2.647372, 3.859302", \
                            "0.356382, 0.392804, 0.474391, 0.562724, 0.636549, 0.803991, 0.945354, 1.281697, 1.618668, 2.686199, 3.859873", \
                            "0.42346, 0.465986, 0.560986, 0.663147, 0.747747, 0.936577, 1.092925, 1.455548, 1.779207, 2.772728, 3.889953", \
                            "0.543328, 0.596237, 0.714668, 0.841607, 0.945844, 1.174418, 1.35929, 1.773848, 2.126774, 3.034771, 4.051804");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_13x10_5763ece1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.06502863667, 0.07431128667, 0.09949306667, 0.1678430667, 0.2610835667, 0.3552457667, 0.6132898667, 0.8711517667, 1.581700667, 2.292048667", \
                            "0.07318555, 0.08262335, 0.10808675, 0.17685885, 0.27070425, 0.36418325, 0.62081485, 0.87872855, 1.58928575, 2.29964875", \
                            "0.09712225, 0.10668665, 0.13247475, 0.20181345, 0.29609655, 0.38994115, 0.64771575, 0.90485845, 1.61291625, 2.32334625", \
                            "0.1323614417, 0.1418437417, 0.1676224417, 0.2371956417, 0.3317635417, 0.4258033417, 0.6840283417, 0.9416735417, 1.650384542, 2.357640542", \
                            "0.1660265333, 0.1770610333, 0.2033184333, 0.2728601333, 0.3675419333, 0.4616925333, 0.7201497333, 0.9780148333, 1.687445833, 2.395921833", \
                            "0.20680565, 0.22061635, 0.25271455, 0.32343385, 0.41812635, 0.51234995, 0.77100475, 1.02903975, 1.73904475, 2.44813875", \
                            "0.2427176667, 0.2590261667, 0.2968726667, 0.3742616667, 0.4688881667, 0.5631248667, 0.8218656667, 1.080029667, 1.790337667, 2.499824667", \
                            "0.3053295, 0.3261156, 0.3742616, 0.4715885, 0.5707895, 0.6649565, 0.9237455, 1.1820205, 1.8926765, 2.6025875", \
                            "0.44628775, 0.47744475, 0.54966675, 0.69500575, 0.83816375, 0.95057075, 1.21149375, 1.46970975, 2.18059075, 2.89097375", \
                            "0.560476, 0.600017, 0.692053, 0.877664, 1.060046, 1.202437, 1.499918, 1.758007, 2.468774, 3.179183", \
                            "0.6978270833, 0.7473090833, 0.8629510833, 1.097513083, 1.328180083, 1.507894083, 1.880740083, 2.164585083, 2.875059083, 3.585383083", \
                            "0.8188561667, 0.8767871667, 1.012606167, 1.289897167, 1.563527167, 1.776619167, 2.217522167, 2.551422167, 3.281730167, 3.991752167", \
                            "1.032489333, 1.104298333, 1.273976333, 1.624237333, 1.972756333, 2.244910333, 2.807333333, 3.231191333, 4.094412333, 4.805370333");
                }
                rise_transition ("grid_13x10_5763ece1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.05801086, 0.07063395, 0.10541072, 0.20113959, 0.3329676, 0.4647422, 0.8276295, 1.1904812, 2.1900899, 3.1897334", \
                            "0.05801234, 0.07063027, 0.10539965, 0.2011526, 0.3329732, 0.4647089, 0.8276838, 1.1905231, 2.1901024, 3.1897458", \
                            "0.0579905, 0.0706338, 0.1053993, 0.2011565, 0.3329666, 0.4647458, 0.8276508, 1.1904284, 2.1900504, 3.1896048", \
                            "0.0637324, 0.0744917, 0.1062921, 0.201159, 0.3329729, 0.4647393, 0.8276758, 1.1904718, 2.1901897, 3.189636", \
                            "0.0761224, 0.0851886, 0.1130827, 0.2015094, 0.3329783, 0.4647393, 0.8276872, 1.1905155, 2.1901512, 3.18976", \
                            "0.095983, 0.1055221, 0.1292664, 0.2081467, 0.3331069, 0.464744, 0.8276367, 1.1904922, 2.190195, 3.189601", \
                            "0.1140714, 0.1248965, 0.1499239, 0.2205283, 0.3373206, 0.4647804, 0.8276677, 1.1904511, 2.190013, 3.189699", \
                            "0.1471061, 0.1603944, 0.1907486, 0.2558436, 0.3579665, 0.47428, 0.827606, 1.190467, 2.190134, 3.189574", \
                            "0.22631, 0.245831, 0.289345, 0.37507, 0.462907, 0.553551, 0.85432, 1.194156, 2.190191, 3.189762", \
                            "0.292915, 0.318176, 0.373856, 0.480548, 0.585847, 0.671474, 0.928799, 1.234767, 2.190088, 3.189617", \
                            "0.37392, 0.406542, 0.478118, 0.61269, 0.741538, 0.843729, 1.078026, 1.343205, 2.216691, 3.189661", \
                            "0.444975, 0.484257, 0.570574, 0.731547, 0.882822, 1.000709, 1.254769, 1.488727, 2.288254, 3.208283", \
                            "0.568357, 0.619374, 0.732056, 0.942415, 1.136244, 1.284048, 1.593494, 1.838031, 2.518291, 3.342044");
                }
                cell_fall ("grid_13x10_8282cdb6") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.218974");
                    values ("0.07810380667, 0.08975396667, 0.1215246667, 0.1649823667, 0.2084123667, 0.3280663667, 0.4476462667, 0.7770744667, 1.106459667, 2.921785667", \
                            "0.08405875, 0.09591805, 0.12805595, 0.17182245, 0.21536215, 0.33494395, 0.45428015, 0.78330185, 1.11272875, 2.92812875", \
                            "0.10040965, 0.11245095, 0.14502045, 0.18919085, 0.23301785, 0.35314155, 0.47294115, 0.80219915, 1.13069425, 2.94760325", \
                            "0.1226000417, 0.1352620417, 0.1680469417, 0.2124522417, 0.2564698417, 0.3769208417, 0.4968784417, 0.8267147417, 1.156189542, 2.973800542", \
                            "0.1410448333, 0.1553293333, 0.1911323333, 0.2357857333, 0.2799266333, 0.4006323333, 0.5207522333, 0.8508038333, 1.180404833, 2.997067833", \
                            "0.1823459667, 0.2009478667, 0.2452702667, 0.2978898667, 0.3456707667, 0.4674788667, 0.5879709667, 0.9185926667, 1.248501667, 3.063763667", \
                            "0.2122172, 0.2352336, 0.2888567, 0.3499346, 0.4036089, 0.5342025, 0.6551235, 0.9863005, 1.3164915, 3.1328575", \
                            "0.242850625, 0.271518625, 0.337580625, 0.411086625, 0.473689625, 0.620202625, 0.749076625, 1.081517625, 1.412129625, 3.229195625", \
                            "0.26501675, 0.29881375, 0.37625275, 0.46159375, 0.53330675, 0.69644675, 0.83584375, 1.17648775, 1.50759875, 3.32559275", \
                            "0.293841, 0.336767, 0.434518, 0.541292, 0.63008, 0.827005, 0.988394, 1.362878, 1.69794, 3.518016", \
                            "0.3138460833, 0.3677930833, 0.4902870833, 0.6234090833, 0.7334680833, 0.9748100833, 1.167956083, 1.596002083, 1.960238083, 3.788480083", \
                            "0.3201651667, 0.3835521667, 0.5274691667, 0.6837041667, 0.8126601667, 1.094064167, 1.317331167, 1.800360167, 2.197869167, 4.058237167", \
                            "0.3109133333, 0.3897633333, 0.5695043333, 0.7652053333, 0.9268123333, 1.278590333, 1.555968333, 2.145231333, 2.611798333, 4.595579333");
                }
                fall_transition ("grid_13x10_8282cdb6") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.218974");
                    values ("0.06266851, 0.07799801, 0.12016053, 0.1781504, 0.23613, 0.3957842, 0.5554442, 0.9953332, 1.4351907, 3.859375", \
                            "0.06267295, 0.07800341, 0.1201573, 0.1781607, 0.2361172, 0.3957602, 0.5554442, 0.9952579, 1.4351789, 3.8595", \
                            "0.0628374, 0.0780601, 0.1201641, 0.1781645, 0.2361116, 0.395802, 0.5554302, 0.9952403, 1.4350527, 3.859499", \
                            "0.0683664, 0.0822524, 0.1218083, 0.1782543, 0.2361295, 0.3957816, 0.5554101, 0.9953328, 1.4350743, 3.859338", \
                            "0.0776841, 0.0905383, 0.127531, 0.1815539, 0.2372855, 0.395781, 0.5554445, 0.9952513, 1.435074, 3.859513", \
                            "0.1024867, 0.1168374, 0.1541341, 0.2024836, 0.2528565, 0.4012875, 0.5563383, 0.9952236, 1.4351588, 3.859491", \
                            "0.1271732, 0.1428021, 0.182023, 0.2319522, 0.2799111, 0.4175173, 0.5657174, 0.995276, 1.4352, 3.859472", \
                            "0.1600614, 0.1776143, 0.2204522, 0.273019, 0.322345, 0.452995, 0.59078, 1.002961, 1.435323, 3.859287", \
                            "0.191025, 0.210426, 0.257079, 0.312949, 0.364151, 0.496691, 0.626413, 1.02045, 1.441789, 3.859497", \
                            "0.248577, 0.271388, 0.325399, 0.388255, 0.444278, 0.583402, 0.714007, 1.077492, 1.475632, 3.859512", \
                            "0.322367, 0.349447, 0.413114, 0.485763, 0.549019, 0.700575, 0.837205, 1.192333, 1.558462, 3.861563", \
                            "0.389661, 0.42064, 0.493292, 0.575356, 0.645847, 0.811036, 0.955744, 1.31949, 1.670291, 3.884386", \
                            "0.509061, 0.54747, 0.637107, 0.737182, 0.821686, 1.01431, 1.177137, 1.566455, 1.92515, 3.991189");
                }
            }
            timing () {
                related_pin  : "C";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_12x10_85d8e9a9") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.07213593667, 0.08180606667, 0.1077335667, 0.1770464667, 0.2708215667, 0.3655418667, 0.6241375667, 0.8823191667, 1.593297667, 2.303853667", \
                            "0.08047615, 0.09020245, 0.11624855, 0.18587415, 0.28027895, 0.37400675, 0.63095185, 0.88915965, 1.60012975, 2.31065175", \
                            "0.10506065, 0.11488155, 0.14112165, 0.21106195, 0.30575645, 0.39983885, 0.65797785, 0.91533785, 1.62379225, 2.33438925", \
                            "0.1406948417, 0.1504496417, 0.1767215417, 0.2468372417, 0.3417030417, 0.4359208417, 0.6944260417, 0.9522255417, 1.661240542, 2.368567542", \
                            "0.1766782333, 0.1867795333, 0.2126755333, 0.2827915333, 0.3777313333, 0.4720178333, 0.7306932333, 0.9886938333, 1.698341833, 2.406923833", \
                            "0.2608353667, 0.2755563667, 0.3104135667, 0.3846710667, 0.4795758667, 0.5739072667, 0.8327686667, 1.090959667, 1.801387667, 2.510988667", \
                            "0.3298633, 0.3485084, 0.3925734, 0.4844545, 0.5817735, 0.6760595, 0.9349075, 1.1931915, 1.9038905, 2.6138385", \
                            "0.48599575, 0.51373275, 0.57936875, 0.71581975, 0.85366475, 0.96322475, 1.22321575, 1.48143075, 2.19220475, 2.90252775", \
                            "0.612779, 0.647906, 0.731407, 0.905328, 1.080618, 1.219252, 1.511949, 1.770048, 2.48071, 3.190963", \
                            "0.7653300833, 0.8092870833, 0.9141590833, 1.133694083, 1.355151083, 1.529892083, 1.896082083, 2.176946083, 2.887366083, 3.597581083", \
                            "0.8993841667, 0.9508751667, 1.074199167, 1.333678167, 1.596157167, 1.803328167, 2.236196167, 2.566232167, 3.294264167, 4.004261167", \
                            "1.135134333, 1.199137333, 1.353466333, 1.681429333, 2.015698333, 2.280057333, 2.831824333, 3.250659333, 4.107571333, 4.818185333");
                }
                rise_transition ("grid_12x10_85d8e9a9") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.06802441, 0.08063042, 0.11534248, 0.21096885, 0.3427883, 0.4746091, 0.8376588, 1.2006729, 2.2005543, 3.2004059", \
                            "0.06801364, 0.08063421, 0.11533833, 0.2109771, 0.3427823, 0.474581, 0.8377239, 1.2007103, 2.2006107, 3.2003779", \
                            "0.0677603, 0.0805085, 0.1153109, 0.2109732, 0.3427818, 0.4746141, 0.8376894, 1.2006135, 2.2005228, 3.2002695", \
                            "0.0707624, 0.0822851, 0.1153814, 0.210968, 0.3427971, 0.4746138, 0.837712, 1.2006598, 2.2006655, 3.200304", \
                            "0.080475, 0.0905632, 0.1203294, 0.2109709, 0.3428013, 0.4746133, 0.8377246, 1.2007039, 2.2006273, 3.200428", \
                            "0.1171416, 0.1277388, 0.1526476, 0.227081, 0.346053, 0.4746098, 0.8377254, 1.2006522, 2.200495, 3.200363", \
                            "0.1499143, 0.1628887, 0.1928957, 0.2596558, 0.3648975, 0.4828091, 0.837684, 1.200626, 2.200599, 3.200231", \
                            "0.229119, 0.248029, 0.290856, 0.376444, 0.465182, 0.558252, 0.862509, 1.203848, 2.200676, 3.200183", \
                            "0.296436, 0.3207, 0.375085, 0.481434, 0.58696, 0.673211, 0.934763, 1.243141, 2.200505, 3.200309", \
                            "0.378814, 0.410038, 0.479606, 0.613042, 0.742194, 0.844768, 1.081106, 1.34908, 2.22587, 3.20028", \
                            "0.451298, 0.488902, 0.572522, 0.731746, 0.883072, 1.001221, 1.256225, 1.492581, 2.296365, 3.218037", \
                            "0.577158, 0.62595, 0.73528, 0.942675, 1.136134, 1.28404, 1.594436, 1.83916, 2.523869, 3.350363");
                }
                cell_fall ("grid_10x9_e26d6219") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.0794611, 0.218974");
                    values ("0.08240306667, 0.09402726667, 0.1257796667, 0.1692310667, 0.2126360667, 0.3322639667, 0.4518656667, 1.110745667, 2.926227667", \
                            "0.08902125, 0.10082735, 0.13290555, 0.17666425, 0.22018435, 0.34001435, 0.45922905, 1.11730575, 2.93267175", \
                            "0.10501055, 0.11698735, 0.14944635, 0.19354765, 0.23733895, 0.35747275, 0.47724555, 1.13496925, 2.95413025", \
                            "0.1415904333, 0.1548986333, 0.1893590333, 0.2338038333, 0.2778317333, 0.3983855333, 0.5184483333, 1.178439833, 2.995979833", \
                            "0.207902, 0.2264329, 0.2717117, 0.3269095, 0.3777561, 0.5064785, 0.6273515, 1.2881395, 3.1045985", \
                            "0.26187575, 0.28876875, 0.35143975, 0.42257475, 0.48475475, 0.63520275, 0.77062475, 1.44191175, 3.25921675", \
                            "0.292107, 0.326808, 0.406584, 0.494783, 0.56928, 0.741596, 0.891563, 1.595227, 3.413824", \
                            "0.3124330833, 0.3572000833, 0.4591620833, 0.5702340833, 0.6623700833, 0.8673740833, 1.037950083, 1.802051083, 3.631188083", \
                            "0.3168771667, 0.3708141667, 0.4930261667, 0.6252111667, 0.7340221667, 0.9720951667, 1.164278167, 1.987660167, 3.848179167", \
                            "0.2990493333, 0.3689963333, 0.5269283333, 0.6968693333, 0.8358603333, 1.136166333, 1.372423333, 2.315231333, 4.281062333");
                }
                fall_transition ("grid_10x9_e26d6219") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.0794611, 0.218974");
                    values ("0.06267285, 0.0780033, 0.12015238, 0.1781531, 0.2361254, 0.3957888, 0.5554244, 1.4351005, 3.859007", \
                            "0.0626787, 0.0779957, 0.1201619, 0.1781634, 0.2361064, 0.395802, 0.5554184, 1.4351352, 3.859376", \
                            "0.0627461, 0.0780323, 0.1201623, 0.178164, 0.2361279, 0.3957664, 0.555392, 1.4351201, 3.859515", \
                            "0.0718898, 0.085826, 0.1249261, 0.180436, 0.2369454, 0.3957686, 0.5554398, 1.4350462, 3.85951", \
                            "0.1061502, 0.1214302, 0.161829, 0.2155527, 0.2679666, 0.4132669, 0.5647238, 1.435197, 3.859149", \
                            "0.158108, 0.175204, 0.21833, 0.273542, 0.326873, 0.470444, 0.611472, 1.443452, 3.859445", \
                            "0.208744, 0.228075, 0.275252, 0.333131, 0.38762, 0.532068, 0.674061, 1.473441, 3.859484", \
                            "0.277343, 0.299555, 0.352793, 0.415738, 0.473167, 0.620416, 0.76293, 1.539252, 3.865182", \
                            "0.343183, 0.367947, 0.426901, 0.495521, 0.556501, 0.708819, 0.852509, 1.624845, 3.891003", \
                            "0.467501, 0.496434, 0.56601, 0.645928, 0.715262, 0.881206, 1.030959, 1.807535, 3.985669");
                }
            }
        }
    }
}
