/* Written by abceff lib -corner ss -cells fa_1 */
/* stamp b12819982599e6dca4b586939ad2d251f883fd9e4be14fab8a6da4c825ec03e0 */
library ("abceff_fa_1_ss") {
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
    lu_table_template ("grid_7x7_8165b6ef") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
    }
    lu_table_template ("grid_8x7_9e5d2986") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 5");
        index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
    }
    lu_table_template ("grid_8x7_d697a9c2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
    }
    lu_table_template ("grid_9x7_c96af294") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
    }
    lu_table_template ("grid_9x7_db453f93") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0192;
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
            capacitance        : 0.0074237875;
            rise_capacitance   : 0.0075130625;
            fall_capacitance   : 0.0073345125;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.006363996875;
            rise_capacitance   : 0.0064541875;
            fall_capacitance   : 0.00627380625;
        }
        pin ("CIN") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.004936655625;
            rise_capacitance   : 0.0049654625;
            fall_capacitance   : 0.00490784875;
        }
        pin ("COUT") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(A&B) | (A&CIN) | (B&CIN)";
            max_capacitance    : 0.1024213803;
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_db453f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.2419228667, 0.2586692667, 0.2988793667, 0.3969800667, 0.6649268667, 1.447070667, 3.752667667", \
                            "0.24963155, 0.26638535, 0.30662905, 0.40482475, 0.67191365, 1.45346775, 3.75924975", \
                            "0.27031525, 0.28707135, 0.32732185, 0.42526595, 0.69271625, 1.47267425, 3.78062225", \
                            "0.3222096333, 0.3389613333, 0.3791716333, 0.4769810333, 0.7444245333, 1.526597833, 3.829144833", \
                            "0.4535344, 0.4713035, 0.5132305, 0.6124895, 0.8800835, 1.6624025, 3.9672435", \
                            "0.59412175, 0.61371375, 0.65862775, 0.76136575, 1.03259875, 1.81519175, 4.12030075", \
                            "0.704842, 0.726388, 0.774454, 0.880292, 1.152107, 1.937339, 4.241886", \
                            "0.9277601667, 0.9548861667, 1.012891167, 1.128931167, 1.404368167, 2.190924167, 4.498397167", \
                            "1.079770333, 1.111549333, 1.177894333, 1.304920333, 1.585946333, 2.372404333, 4.681750333");
                }
                rise_transition ("grid_9x7_db453f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.0528712, 0.0670531, 0.1064425, 0.2237285, 0.5880928, 1.6783366, 4.913743", \
                            "0.0528662, 0.0670444, 0.106436, 0.223723, 0.5880607, 1.6782549, 4.91364", \
                            "0.0528586, 0.0670376, 0.1064309, 0.2237108, 0.5880993, 1.6783057, 4.913489", \
                            "0.0528279, 0.0670129, 0.1064253, 0.2237172, 0.5880944, 1.6783159, 4.913934", \
                            "0.0572077, 0.0714306, 0.1106264, 0.225902, 0.588211, 1.678128, 4.913642", \
                            "0.064824, 0.079132, 0.117811, 0.232058, 0.592304, 1.678316, 4.913801", \
                            "0.073319, 0.087625, 0.125575, 0.236862, 0.595186, 1.681013, 4.913902", \
                            "0.097103, 0.112594, 0.149708, 0.253733, 0.60035, 1.685484, 4.916179", \
                            "0.117985, 0.135714, 0.174883, 0.273794, 0.607846, 1.686531, 4.918573");
                }
                cell_fall ("grid_8x7_9e5d2986") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.7084550667, 0.7324590667, 0.7840018667, 0.8830951667, 1.074590667, 1.492225667, 2.604793667", \
                            "0.71198645, 0.73607265, 0.78758745, 0.88716725, 1.07949475, 1.49275975, 2.60531175", \
                            "0.72711935, 0.75121235, 0.80283115, 0.90235535, 1.09479025, 1.51131425, 2.62213725", \
                            "0.7764848333, 0.8005549333, 0.8521338333, 0.9516588333, 1.144090833, 1.560991833, 2.672971833", \
                            "0.9335285, 0.9575855, 1.0091475, 1.1086775, 1.3010565, 1.7179815, 2.8303165", \
                            "1.16549075, 1.18921175, 1.24010975, 1.33957375, 1.53226475, 1.94977875, 3.06203275", \
                            "1.385538, 1.410811, 1.464494, 1.566557, 1.761405, 2.17951, 3.291712", \
                            "2.364918333, 2.397666333, 2.466200333, 2.592159333, 2.817192333, 3.262023333, 4.387636333");
                }
                fall_transition ("grid_8x7_9e5d2986") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.0934033, 0.1062794, 0.13599, 0.2028888, 0.3664406, 0.817631, 2.253353", \
                            "0.0933942, 0.1062689, 0.1359626, 0.2028543, 0.3664276, 0.81775, 2.253184", \
                            "0.0934001, 0.106257, 0.1359561, 0.2028812, 0.3664402, 0.817708, 2.253226", \
                            "0.0933935, 0.1062657, 0.1359655, 0.202885, 0.366446, 0.817649, 2.253122", \
                            "0.093382, 0.10624, 0.135964, 0.202912, 0.366479, 0.817773, 2.252979", \
                            "0.09346, 0.106366, 0.136145, 0.203121, 0.366615, 0.817766, 2.253213", \
                            "0.102145, 0.115094, 0.144397, 0.208888, 0.369216, 0.818496, 2.25322", \
                            "0.141843, 0.15709, 0.190458, 0.261081, 0.424277, 0.85699, 2.267033");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_db453f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.2229537667, 0.2397690667, 0.2801015667, 0.3781066667, 0.6459670667, 1.428033667, 3.734263667", \
                            "0.23042895, 0.24724935, 0.28760735, 0.38573165, 0.65292925, 1.43425975, 3.74029175", \
                            "0.25107125, 0.26789175, 0.30825475, 0.40702325, 0.67470695, 1.45424425, 3.75989225", \
                            "0.3090399333, 0.3258513333, 0.3661484333, 0.4641462333, 0.7319621333, 1.513888833, 3.815133833", \
                            "0.4606757, 0.4783455, 0.5198985, 0.6186605, 0.8864565, 1.6691065, 3.9765085", \
                            "0.60844075, 0.62861475, 0.67373275, 0.77572775, 1.04573975, 1.82834775, 4.13490775", \
                            "0.716963, 0.739982, 0.789304, 0.894696, 1.165091, 1.949274, 4.255589", \
                            "0.9233131667, 0.9534501667, 1.015650167, 1.133486167, 1.407050167, 2.191632167, 4.498707167", \
                            "1.053262333, 1.089055333, 1.162741333, 1.295687333, 1.575017333, 2.359035333, 4.667371333");
                }
                rise_transition ("grid_9x7_db453f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.0561303, 0.0705899, 0.1101021, 0.2257495, 0.5881891, 1.6784351, 4.913681", \
                            "0.0561234, 0.0705842, 0.1100851, 0.2257357, 0.5881564, 1.6783082, 4.91336", \
                            "0.0560849, 0.0705557, 0.1100789, 0.2257341, 0.5881172, 1.6782454, 4.913794", \
                            "0.0559042, 0.0704275, 0.1100513, 0.2257586, 0.5881248, 1.678268, 4.913933", \
                            "0.0606715, 0.0759683, 0.1160315, 0.229638, 0.588191, 1.678156, 4.913499", \
                            "0.070077, 0.083123, 0.124011, 0.237408, 0.59349, 1.678341, 4.913906", \
                            "0.082281, 0.095309, 0.131759, 0.243948, 0.597201, 1.680692, 4.913968", \
                            "0.111517, 0.126861, 0.161465, 0.26337, 0.605045, 1.6856, 4.915615", \
                            "0.135335, 0.15341, 0.191656, 0.285178, 0.615851, 1.686954, 4.918077");
                }
                cell_fall ("grid_9x7_db453f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.6461325667, 0.6702181667, 0.7217547667, 0.8210565667, 1.013837667, 1.430948667, 2.543615667", \
                            "0.65189735, 0.67598235, 0.72758785, 0.82721535, 1.01973375, 1.43401775, 2.54656775", \
                            "0.66775405, 0.69181595, 0.74339575, 0.84299605, 1.03553125, 1.45197425, 2.56312825", \
                            "0.7215049333, 0.7455606333, 0.7971256333, 0.8966988333, 1.089209833, 1.505847833, 2.616962833", \
                            "0.8994445, 0.9234875, 0.9750085, 1.0745285, 1.2670465, 1.6838155, 2.7959115", \
                            "1.16415475, 1.18816775, 1.23963375, 1.33902575, 1.53149175, 1.94838575, 3.06093375", \
                            "1.424555, 1.44983, 1.503093, 1.603829, 1.797016, 2.214216, 3.326776", \
                            "2.024761167, 2.056649167, 2.122966167, 2.242699167, 2.454119167, 2.882913167, 3.996968167", \
                            "2.511872333, 2.548942333, 2.626011333, 2.763759333, 2.995607333, 3.437399333, 4.557520333");
                }
                fall_transition ("grid_9x7_db453f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.0934123, 0.1062804, 0.1366631, 0.2113699, 0.3812592, 0.8309015, 2.254412", \
                            "0.0933922, 0.1062576, 0.1366514, 0.2113231, 0.381221, 0.830864, 2.254367", \
                            "0.0933837, 0.106255, 0.1366287, 0.2113037, 0.3812375, 0.830867, 2.254444", \
                            "0.0933865, 0.106253, 0.1365514, 0.2112024, 0.381185, 0.830899, 2.25444", \
                            "0.093371, 0.106236, 0.136212, 0.210833, 0.380943, 0.830779, 2.254429", \
                            "0.093422, 0.106326, 0.136508, 0.21064, 0.380736, 0.830631, 2.254265", \
                            "0.101845, 0.114086, 0.1445, 0.219057, 0.387158, 0.83257, 2.254347", \
                            "0.137534, 0.152007, 0.182921, 0.246088, 0.416157, 0.85871, 2.260943", \
                            "0.166966, 0.183634, 0.218569, 0.285228, 0.440837, 0.880138, 2.273662");
                }
            }
            timing () {
                related_pin  : "CIN";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_db453f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.2130199667, 0.2297622667, 0.2715777667, 0.3718656667, 0.6394347667, 1.421087667, 3.725558667", \
                            "0.22034185, 0.23709095, 0.27889585, 0.37930125, 0.64628105, 1.42718775, 3.73182875", \
                            "0.24098275, 0.25773505, 0.29945195, 0.39989705, 0.66738325, 1.44698325, 3.75190425", \
                            "0.2992566333, 0.3159884333, 0.3574436333, 0.4576901333, 0.7254152333, 1.506936833, 3.806681833", \
                            "0.4480618, 0.4658075, 0.5075035, 0.6089975, 0.8770395, 1.6592105, 3.9640315", \
                            "0.59062775, 0.61099375, 0.65636575, 0.76123375, 1.03254475, 1.81479275, 4.12042075", \
                            "0.694651, 0.717994, 0.767777, 0.876552, 1.149131, 1.933143, 4.237993", \
                            "0.8900871667, 0.9207481667, 0.9839611667, 1.106554167, 1.385581167, 2.170065167, 4.476147167", \
                            "1.010561333, 1.047048333, 1.122104333, 1.260325333, 1.549430333, 2.333662333, 4.640815333");
                }
                rise_transition ("grid_9x7_db453f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.0579042, 0.0719121, 0.1108496, 0.226034, 0.5875749, 1.6778882, 4.912751", \
                            "0.0578985, 0.0719109, 0.1108369, 0.2259996, 0.5875782, 1.677847, 4.91286", \
                            "0.0579061, 0.071901, 0.1108431, 0.2260181, 0.5876288, 1.6777709, 4.913028", \
                            "0.0579295, 0.0719674, 0.1109743, 0.2261091, 0.5876314, 1.6778062, 4.913145", \
                            "0.066307, 0.0794382, 0.116892, 0.229126, 0.587956, 1.677659, 4.912738", \
                            "0.083615, 0.095506, 0.129757, 0.237731, 0.592114, 1.67762, 4.912904", \
                            "0.099817, 0.111809, 0.143985, 0.246237, 0.595748, 1.679817, 4.913068", \
                            "0.137236, 0.151778, 0.184622, 0.275491, 0.604842, 1.683607, 4.914822", \
                            "0.167287, 0.184639, 0.22149, 0.308842, 0.618013, 1.684781, 4.917167");
                }
                cell_fall ("grid_9x7_db453f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.5958860667, 0.6196456667, 0.6706024667, 0.7692991667, 0.9622350667, 1.379713667, 2.491846667", \
                            "0.60124595, 0.62502265, 0.67600555, 0.77477595, 0.96800175, 1.38361575, 2.49576275", \
                            "0.61753145, 0.64129015, 0.69226645, 0.79108555, 0.98440425, 1.40130625, 2.51126625", \
                            "0.6739946333, 0.6977392333, 0.7486925333, 0.8474668333, 1.040844833, 1.458012833, 2.568633833", \
                            "0.8556935, 0.8794155, 0.9303075, 1.0289845, 1.2223805, 1.6396945, 2.7513955", \
                            "1.12222975, 1.14588675, 1.19669275, 1.29523975, 1.48857375, 1.90596775, 3.01818775", \
                            "1.377963, 1.403492, 1.457186, 1.558379, 1.753007, 2.170779, 3.282971", \
                            "1.959020167, 1.991329167, 2.058446167, 2.179716167, 2.394688167, 2.825498167, 3.939656167", \
                            "2.429667333, 2.467247333, 2.545321333, 2.685288333, 2.922114333, 3.366359333, 4.487364333");
                }
                fall_transition ("grid_9x7_db453f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148346, 0.00440133, 0.0130584, 0.0387433, 0.114949, 0.341044");
                    values ("0.0916033, 0.1043925, 0.1388541, 0.217917, 0.3863219, 0.8323133, 2.254293", \
                            "0.0915961, 0.1043903, 0.1388437, 0.2179051, 0.3863202, 0.8323886, 2.254252", \
                            "0.0915948, 0.1043911, 0.1388532, 0.2179026, 0.3862807, 0.832301, 2.254348", \
                            "0.0915996, 0.1043875, 0.1388455, 0.2179468, 0.3863285, 0.832269, 2.254324", \
                            "0.091554, 0.104351, 0.138868, 0.218085, 0.386391, 0.8324, 2.254498", \
                            "0.091852, 0.105619, 0.139862, 0.218875, 0.386848, 0.832443, 2.254606", \
                            "0.10738, 0.121084, 0.153932, 0.2296, 0.392286, 0.833821, 2.254474", \
                            "0.145264, 0.161807, 0.199287, 0.281025, 0.437491, 0.857505, 2.258593", \
                            "0.17592, 0.194968, 0.237447, 0.328359, 0.484864, 0.884548, 2.2691");
                }
            }
        }
        pin ("SUM") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
            max_capacitance    : 0.1023453523;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_8165b6ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.9931396667, 1.011187667, 1.052722667, 1.149930667, 1.414777667, 2.189869667, 4.485258667", \
                            "0.99666275, 1.01472575, 1.05630075, 1.15398675, 1.41764175, 2.19031775, 4.48693775", \
                            "1.01174825, 1.02982825, 1.07145925, 1.16915425, 1.43398725, 2.20754625, 4.50493925", \
                            "1.061097833, 1.079169833, 1.120794833, 1.218559833, 1.483557833, 2.258891833, 4.547499833", \
                            "1.2199395, 1.2360185, 1.2776205, 1.3754825, 1.6404625, 2.4154645, 4.7074105", \
                            "1.680489, 1.696488, 1.735689, 1.833637, 2.098614, 2.87373, 5.167342", \
                            "2.720777333, 2.740301333, 2.783882333, 2.883108333, 3.148179333, 3.922883333, 6.215373333");
                }
                rise_transition ("grid_7x7_8165b6ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.0643649, 0.0763919, 0.112473, 0.225272, 0.583565, 1.66914, 4.892066", \
                            "0.0643691, 0.076386, 0.11248, 0.22527, 0.583589, 1.669127, 4.89211", \
                            "0.064355, 0.076388, 0.112466, 0.225253, 0.583592, 1.669218, 4.892222", \
                            "0.064364, 0.076386, 0.112481, 0.225293, 0.583584, 1.669193, 4.892218", \
                            "0.06438, 0.076406, 0.112492, 0.225278, 0.583578, 1.669038, 4.891681", \
                            "0.065, 0.076924, 0.112864, 0.225443, 0.583627, 1.669198, 4.891898", \
                            "0.073348, 0.084314, 0.118204, 0.228095, 0.584277, 1.668883, 4.892213");
                }
                cell_fall ("grid_8x7_d697a9c2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.6513489667, 0.6694562667, 0.7090544667, 0.7881850667, 0.9501849667, 1.339687667, 2.441630667", \
                            "0.65918045, 0.67729405, 0.71690715, 0.79613015, 0.95838305, 1.34617975, 2.44788775", \
                            "0.67993435, 0.69804715, 0.73766155, 0.81689445, 0.97929825, 1.36799025, 2.46807825", \
                            "0.7303281333, 0.7484450333, 0.7880559333, 0.8672608333, 1.029632833, 1.418622833, 2.520830833", \
                            "0.8601845, 0.8782985, 0.9179015, 0.9970795, 1.1594375, 1.5484415, 2.6503215", \
                            "1.129943, 1.148031, 1.187539, 1.266458, 1.428238, 1.816686, 2.918845", \
                            "1.384943167, 1.403096167, 1.442727167, 1.521837167, 1.683989167, 2.072213167, 3.172335167", \
                            "1.569083333, 1.587306333, 1.627051333, 1.706308333, 1.868695333, 2.257286333, 3.357579333");
                }
                fall_transition ("grid_8x7_d697a9c2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.0732963, 0.0850941, 0.1159102, 0.184639, 0.3396753, 0.7970461, 2.239347", \
                            "0.0732933, 0.0851021, 0.1159107, 0.1846799, 0.3397053, 0.7970287, 2.239417", \
                            "0.0732871, 0.0850949, 0.115891, 0.1846145, 0.3396798, 0.79709, 2.239267", \
                            "0.073284, 0.0850893, 0.1158744, 0.1845601, 0.339664, 0.797156, 2.239421", \
                            "0.073299, 0.085104, 0.115878, 0.184558, 0.339653, 0.797106, 2.239343", \
                            "0.073419, 0.085164, 0.115806, 0.184187, 0.33865, 0.796458, 2.239402", \
                            "0.074153, 0.085884, 0.116508, 0.184936, 0.339396, 0.795515, 2.237593", \
                            "0.07508, 0.086771, 0.117302, 0.185663, 0.340064, 0.796273, 2.236387");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_d697a9c2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.2517141667, 0.2691243667, 0.3107713667, 0.4103690667, 0.6772402667, 1.453314667, 3.748260667", \
                            "0.25921745, 0.27662145, 0.31829925, 0.41798895, 0.68407765, 1.45945175, 3.75444375", \
                            "0.27762485, 0.29502885, 0.33671415, 0.43648675, 0.70333205, 1.47814525, 3.77576125", \
                            "0.3218956333, 0.3393193333, 0.3809822333, 0.4806490333, 0.7474826333, 1.524013833, 3.812438833", \
                            "0.4305186, 0.4486781, 0.4915455, 0.5923185, 0.8593035, 1.6356725, 3.9295305", \
                            "0.645805, 0.66678, 0.714462, 0.820479, 1.090163, 1.867985, 4.163321", \
                            "0.8392101667, 0.8648371667, 0.9203291667, 1.034536167, 1.307465167, 2.085193167, 4.381011167", \
                            "0.9636503333, 0.9938873333, 1.058156333, 1.182318333, 1.459806333, 2.237155333, 4.533640333");
                }
                rise_transition ("grid_8x7_d697a9c2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.057586, 0.0721706, 0.1120736, 0.2282732, 0.587437, 1.6732022, 4.896153", \
                            "0.0575863, 0.0721765, 0.1120874, 0.2282784, 0.587432, 1.6730329, 4.896103", \
                            "0.0575797, 0.0721729, 0.1120967, 0.2282524, 0.5874202, 1.6730672, 4.896025", \
                            "0.0575789, 0.0721655, 0.1121077, 0.2283057, 0.5874323, 1.6730065, 4.896461", \
                            "0.0611015, 0.0756823, 0.1153779, 0.230197, 0.58775, 1.673219, 4.896401", \
                            "0.074035, 0.088831, 0.127962, 0.239759, 0.592331, 1.674735, 4.896384", \
                            "0.095164, 0.110452, 0.14831, 0.254228, 0.597164, 1.67687, 4.89794", \
                            "0.115321, 0.132307, 0.171084, 0.271662, 0.603692, 1.677599, 4.899075");
                }
                cell_fall ("grid_7x7_8165b6ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.8080369667, 0.8317257667, 0.8826751667, 0.9803819667, 1.170053667, 1.587293667, 2.698299667", \
                            "0.81070045, 0.83446715, 0.88547375, 0.98385175, 1.17415275, 1.58634175, 2.69740275", \
                            "0.82695545, 0.85073425, 0.90173805, 1.00019325, 1.19056025, 1.60656825, 2.71644525", \
                            "0.8799088333, 0.9036738333, 0.9546868333, 1.053026833, 1.243409833, 1.660027833, 2.770993833", \
                            "1.0279495, 1.0517105, 1.1026955, 1.2011605, 1.3914735, 1.8081365, 2.9194995", \
                            "1.417282, 1.441764, 1.493997, 1.593706, 1.784984, 2.202295, 3.31387", \
                            "2.271054333, 2.300334333, 2.362047333, 2.477618333, 2.691016333, 3.129322333, 4.250147333");
                }
                fall_transition ("grid_7x7_8165b6ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.1062696, 0.1180911, 0.145994, 0.2108435, 0.3705217, 0.826067, 2.255974", \
                            "0.1062719, 0.1180908, 0.1460084, 0.2108175, 0.37048, 0.825983, 2.255653", \
                            "0.1062692, 0.1180867, 0.1460036, 0.210819, 0.370519, 0.826063, 2.256033", \
                            "0.106271, 0.118093, 0.145997, 0.210848, 0.370506, 0.826122, 2.25618", \
                            "0.106266, 0.118095, 0.146006, 0.210846, 0.370577, 0.826129, 2.256312", \
                            "0.11156, 0.123294, 0.150605, 0.214108, 0.372432, 0.826936, 2.256534", \
                            "0.143064, 0.155941, 0.185499, 0.252605, 0.412406, 0.856409, 2.267615");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_d697a9c2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.9266439667, 0.9445191667, 0.9859946667, 1.083551667, 1.348894667, 2.124097667, 4.419471667", \
                            "0.93238405, 0.95026045, 0.99169775, 1.08945775, 1.35318475, 2.12698075, 4.42111575", \
                            "0.94819125, 0.96607625, 1.00752225, 1.10527725, 1.37011625, 2.14411225, 4.43609425", \
                            "1.001895833, 1.019774833, 1.061221833, 1.158990833, 1.423932833, 2.198331833, 4.481144833", \
                            "1.1795795, 1.1974525, 1.2388705, 1.3366835, 1.6016925, 2.3765225, 4.6715265", \
                            "1.708784, 1.726708, 1.768222, 1.866095, 2.131072, 2.906191, 5.202243", \
                            "2.362816167, 2.381645167, 2.424276167, 2.522879167, 2.787688167, 3.562773167, 5.855325167", \
                            "2.897856333, 2.917902333, 2.962116333, 3.061784333, 3.326920333, 4.101564333, 6.396413333");
                }
                rise_transition ("grid_8x7_d697a9c2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.062758, 0.0753853, 0.1120902, 0.2252075, 0.584757, 1.670093, 4.892734", \
                            "0.0627505, 0.0753819, 0.1120663, 0.225228, 0.584813, 1.67023, 4.892854", \
                            "0.0627537, 0.075389, 0.112084, 0.225223, 0.584767, 1.670265, 4.893031", \
                            "0.062743, 0.075384, 0.112062, 0.225204, 0.584768, 1.670189, 4.893048", \
                            "0.062747, 0.075389, 0.112092, 0.22521, 0.584805, 1.670217, 4.892885", \
                            "0.063034, 0.075656, 0.112266, 0.225323, 0.584837, 1.670268, 4.892996", \
                            "0.068288, 0.080279, 0.115596, 0.226854, 0.584636, 1.670353, 4.893034", \
                            "0.074597, 0.086038, 0.119864, 0.228998, 0.584863, 1.670431, 4.893276");
                }
                cell_fall ("grid_7x7_8165b6ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.6768903667, 0.6954140667, 0.7357860667, 0.8160897667, 0.9798789667, 1.371383667, 2.477406667", \
                            "0.68658425, 0.70513235, 0.74554325, 0.82595515, 0.98981975, 1.37978575, 2.48545875", \
                            "0.70877505, 0.72732185, 0.76773355, 0.84818185, 1.01227425, 1.40298325, 2.50547725", \
                            "0.7557436333, 0.7742794333, 0.8146528333, 0.8950548333, 1.059111833, 1.450091833, 2.554638833", \
                            "0.8765795, 0.8951095, 0.9354745, 1.0158755, 1.1799375, 1.5708815, 2.6747315", \
                            "1.130436, 1.148738, 1.18862, 1.268291, 1.431431, 1.821875, 2.925945", \
                            "1.534167333, 1.552565333, 1.592597333, 1.672383333, 1.837802333, 2.236128333, 3.337591333");
                }
                fall_transition ("grid_7x7_8165b6ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.0757885, 0.0858848, 0.1150023, 0.182115, 0.3380665, 0.796722, 2.241314", \
                            "0.0758192, 0.0859149, 0.1150069, 0.1821059, 0.3380424, 0.7966703, 2.241395", \
                            "0.0758507, 0.0859424, 0.1149957, 0.1821163, 0.3380441, 0.796693, 2.24161", \
                            "0.0758603, 0.0859481, 0.1149997, 0.1821221, 0.338056, 0.79674, 2.241654", \
                            "0.075878, 0.085971, 0.115017, 0.182111, 0.33807, 0.796712, 2.241681", \
                            "0.074524, 0.085058, 0.115173, 0.182201, 0.337515, 0.796297, 2.2418", \
                            "0.075389, 0.086879, 0.116941, 0.184176, 0.339191, 0.796357, 2.241284");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_c96af294") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.2413242667, 0.2587241667, 0.3003827667, 0.3999643667, 0.6668574667, 1.443154667, 3.738757667", \
                            "0.24815415, 0.26557725, 0.30726735, 0.40699095, 0.67315015, 1.44877675, 3.74458475", \
                            "0.26678345, 0.28419935, 0.32589745, 0.42567585, 0.69251675, 1.46681725, 3.76358825", \
                            "0.3171188333, 0.3345465333, 0.3762070333, 0.4758625333, 0.7427177333, 1.519085833, 3.811898833", \
                            "0.4472816, 0.4654275, 0.5082245, 0.6088345, 0.8758005, 1.6525105, 3.9468655", \
                            "0.58438375, 0.60408775, 0.64930275, 0.75230175, 1.02129375, 1.79831275, 4.09360875", \
                            "0.688779, 0.710299, 0.75827, 0.86371, 1.132876, 1.911257, 4.206405", \
                            "0.8897551667, 0.9168381667, 0.9741121667, 1.088159167, 1.359555167, 2.137319167, 4.434382167", \
                            "1.016382333, 1.048229333, 1.114968333, 1.239894333, 1.515156333, 2.291777333, 4.589494333");
                }
                rise_transition ("grid_9x7_c96af294") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.0576241, 0.0722103, 0.1121433, 0.228385, 0.5876162, 1.6734369, 4.896494", \
                            "0.0576154, 0.0722202, 0.1121475, 0.2283921, 0.5875868, 1.6733237, 4.896473", \
                            "0.0576235, 0.0722091, 0.1121444, 0.2283664, 0.5876584, 1.6735037, 4.896496", \
                            "0.0575877, 0.0721971, 0.112145, 0.2284004, 0.5875981, 1.6734938, 4.89676", \
                            "0.0614766, 0.0759508, 0.1155012, 0.230225, 0.587896, 1.673498, 4.89668", \
                            "0.069556, 0.083751, 0.12225, 0.235186, 0.590677, 1.673746, 4.89694", \
                            "0.078748, 0.092598, 0.129799, 0.239718, 0.59256, 1.67549, 4.896798", \
                            "0.103992, 0.118769, 0.154175, 0.255388, 0.596585, 1.677934, 4.898415", \
                            "0.125504, 0.142337, 0.179466, 0.274509, 0.602796, 1.678162, 4.900763");
                }
                cell_fall ("grid_7x7_8165b6ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.7693426667, 0.7931485667, 0.8441304667, 0.9422838667, 1.132678667, 1.550390667, 2.662921667", \
                            "0.77190965, 0.79578715, 0.84694705, 0.94550265, 1.13603575, 1.54982475, 2.66239975", \
                            "0.78802195, 0.81186765, 0.86301745, 0.96167825, 1.15240925, 1.56929825, 2.68036425", \
                            "0.8419768333, 0.8658188333, 0.9169738333, 1.015550833, 1.206361833, 1.623649833, 2.736230833", \
                            "0.9992765, 1.0231195, 1.0742555, 1.1729875, 1.3637995, 1.7812055, 2.8936735", \
                            "1.441836, 1.466451, 1.518856, 1.618677, 1.810498, 2.228743, 3.341764", \
                            "2.420786333, 2.451830333, 2.516774333, 2.636154333, 2.851279333, 3.288480333, 4.410520333");
                }
                fall_transition ("grid_7x7_8165b6ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.1066777, 0.1185206, 0.146481, 0.2114264, 0.3712863, 0.827286, 2.258006", \
                            "0.1066718, 0.1185234, 0.1464761, 0.2114195, 0.3713355, 0.827211, 2.257817", \
                            "0.1066764, 0.1185297, 0.1464732, 0.2114251, 0.371323, 0.827243, 2.257994", \
                            "0.1066982, 0.1185567, 0.146501, 0.211443, 0.371373, 0.827344, 2.257943", \
                            "0.106757, 0.118617, 0.146573, 0.211556, 0.371458, 0.827359, 2.25789", \
                            "0.112679, 0.124269, 0.15136, 0.214823, 0.3735, 0.828594, 2.258338", \
                            "0.156621, 0.169426, 0.198184, 0.262326, 0.416509, 0.85665, 2.27021");
                }
            }
            timing () {
                related_pin  : "CIN";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_d697a9c2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.8819364667, 0.8978822667, 0.9362465667, 1.030986667, 1.295253667, 2.070826667, 4.364282667", \
                            "0.88726415, 0.90321945, 0.94160005, 1.03643075, 1.30024075, 2.07460175, 4.36945175", \
                            "0.90353555, 0.91949335, 0.95787825, 1.05278825, 1.31706225, 2.09093925, 4.38915525", \
                            "0.9600018333, 0.9759468333, 1.014321833, 1.109266833, 1.373681833, 2.148343833, 4.438315833", \
                            "1.1409215, 1.1568775, 1.1952525, 1.2901955, 1.5547135, 2.3299475, 4.6259335", \
                            "1.668125, 1.684176, 1.722653, 1.817682, 2.082151, 2.857585, 5.150637", \
                            "2.303114167, 2.319869167, 2.359181167, 2.454659167, 2.719045167, 3.494759167, 5.792032167", \
                            "2.821613333, 2.839316333, 2.879824333, 2.975938333, 3.240519333, 4.015675333, 6.310443333");
                }
                rise_transition ("grid_8x7_d697a9c2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.0572165, 0.0700688, 0.1074886, 0.2231854, 0.584842, 1.670358, 4.892993", \
                            "0.0572206, 0.0700787, 0.1074879, 0.2231954, 0.584842, 1.670295, 4.893048", \
                            "0.0572169, 0.0700705, 0.1074893, 0.223189, 0.584865, 1.670404, 4.89311", \
                            "0.057209, 0.070062, 0.107484, 0.223199, 0.584798, 1.670307, 4.892819", \
                            "0.057265, 0.070108, 0.107515, 0.223205, 0.58486, 1.670314, 4.892698", \
                            "0.058168, 0.070885, 0.108041, 0.223415, 0.584889, 1.670347, 4.892831", \
                            "0.064237, 0.076304, 0.111914, 0.225365, 0.586331, 1.671766, 4.893375", \
                            "0.070941, 0.082569, 0.116544, 0.227373, 0.586692, 1.672664, 4.894441");
                }
                cell_fall ("grid_7x7_8165b6ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.6705960667, 0.6891456667, 0.7295417667, 0.8098767667, 0.9735902667, 1.365150667, 2.471006667", \
                            "0.67854025, 0.69709445, 0.73751665, 0.81792025, 0.98180475, 1.37172075, 2.47698975", \
                            "0.69943365, 0.71798155, 0.75838975, 0.83881775, 1.00282625, 1.39343125, 2.49555325", \
                            "0.7521968333, 0.7707282333, 0.8110978333, 0.8914878333, 1.055516833, 1.446364833, 2.549293833", \
                            "0.8911795, 0.9097095, 0.9500715, 1.0304515, 1.1945015, 1.5854415, 2.6892125", \
                            "1.14231, 1.160889, 1.201456, 1.28251, 1.448442, 1.843075, 2.94809", \
                            "1.525147333, 1.543644333, 1.583925333, 1.664161333, 1.828558333, 2.221406333, 3.331432333");
                }
                fall_transition ("grid_7x7_8165b6ef") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.0758583, 0.0859542, 0.1104037, 0.1694042, 0.3239896, 0.790224, 2.241672", \
                            "0.0758543, 0.0859522, 0.1104137, 0.1693866, 0.3239771, 0.790148, 2.24163", \
                            "0.0758577, 0.0859535, 0.1104155, 0.1693968, 0.3239432, 0.790173, 2.241684", \
                            "0.0758602, 0.08596, 0.1104044, 0.1694009, 0.323982, 0.790249, 2.241622", \
                            "0.07588, 0.085977, 0.110436, 0.169421, 0.323949, 0.790242, 2.241652", \
                            "0.075398, 0.085777, 0.110857, 0.171008, 0.327891, 0.794716, 2.242933", \
                            "0.075498, 0.085644, 0.110222, 0.169575, 0.32517, 0.794151, 2.253587");
                }
            }
            timing () {
                related_pin  : "CIN";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_c96af294") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.2361417667, 0.2535611667, 0.2952189667, 0.3947904667, 0.6616388667, 1.437809667, 3.733460667", \
                            "0.24304495, 0.26046315, 0.30213735, 0.40182485, 0.66792075, 1.44319975, 3.73880375", \
                            "0.26195725, 0.27936845, 0.32104095, 0.42077985, 0.68740905, 1.46156625, 3.75683225", \
                            "0.3152464333, 0.3326712333, 0.3743139333, 0.4739041333, 0.7406648333, 1.516583833, 3.807460833", \
                            "0.4549782, 0.4729165, 0.5154955, 0.6160045, 0.8828575, 1.6595085, 3.9562875", \
                            "0.59017375, 0.60968075, 0.65425875, 0.75652875, 1.02604675, 1.80314475, 4.10011875", \
                            "0.687968, 0.709838, 0.757432, 0.86164, 1.13054, 1.909849, 4.206171", \
                            "0.8666961667, 0.8949711667, 0.9536331667, 1.066740167, 1.336296167, 2.114556167, 4.412790167", \
                            "0.9716533333, 1.004978333, 1.073943333, 1.199393333, 1.471880333, 2.248141333, 4.547797333");
                }
                rise_transition ("grid_9x7_c96af294") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.0576131, 0.0722019, 0.1121355, 0.2283454, 0.5875784, 1.6732758, 4.89639", \
                            "0.0576023, 0.0721879, 0.1121103, 0.2283126, 0.5874954, 1.6731446, 4.896244", \
                            "0.0575878, 0.0721849, 0.1120761, 0.2282846, 0.5874, 1.6730628, 4.896255", \
                            "0.0575847, 0.0721761, 0.1120954, 0.2283256, 0.5874629, 1.6731228, 4.896473", \
                            "0.0613924, 0.0758585, 0.1155482, 0.230301, 0.587713, 1.673071, 4.896163", \
                            "0.072009, 0.085152, 0.122437, 0.235316, 0.591674, 1.673515, 4.896548", \
                            "0.084006, 0.096548, 0.131244, 0.239621, 0.593712, 1.676344, 4.896444", \
                            "0.113559, 0.127762, 0.160551, 0.257156, 0.596808, 1.679816, 4.899404", \
                            "0.13761, 0.154126, 0.189613, 0.279566, 0.605983, 1.679675, 4.902037");
                }
                cell_fall ("grid_8x7_d697a9c2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.7620932667, 0.7860043667, 0.8371060667, 0.9349963667, 1.125984667, 1.543204667, 2.654998667", \
                            "0.76398035, 0.78786035, 0.83897475, 0.93752565, 1.12808975, 1.54092575, 2.65249175", \
                            "0.77151715, 0.79526755, 0.84631435, 0.94482525, 1.13524525, 1.55169825, 2.66311725", \
                            "0.8131458333, 0.8369118333, 0.8879108333, 0.9862428333, 1.176663833, 1.593193833, 2.703150833", \
                            "0.9754215, 0.9991925, 1.0502135, 1.1485855, 1.3386725, 1.7553055, 2.8663295", \
                            "1.47079, 1.494875, 1.546113, 1.644773, 1.835393, 2.252339, 3.363853", \
                            "2.056991167, 2.086461167, 2.147687167, 2.258169167, 2.458588167, 2.884152167, 3.997678167", \
                            "2.530391333, 2.564248333, 2.634435333, 2.758968333, 2.971878333, 3.403730333, 4.523819333");
                }
                fall_transition ("grid_8x7_d697a9c2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00148235, 0.00439475, 0.0130292, 0.0386277, 0.11452, 0.339518");
                    values ("0.1063652, 0.1181997, 0.1461123, 0.2109983, 0.3707029, 0.826448, 2.256867", \
                            "0.1062862, 0.1181159, 0.1460339, 0.2108795, 0.3705396, 0.826185, 2.256269", \
                            "0.1062707, 0.1181002, 0.1459981, 0.2108643, 0.370534, 0.826086, 2.256123", \
                            "0.106271, 0.1181008, 0.146009, 0.21086, 0.37054, 0.826117, 2.256301", \
                            "0.106259, 0.118088, 0.146001, 0.210861, 0.370602, 0.826083, 2.256315", \
                            "0.110414, 0.121588, 0.148457, 0.21247, 0.371629, 0.826614, 2.256438", \
                            "0.14646, 0.158434, 0.184465, 0.24187, 0.39261, 0.839871, 2.259117", \
                            "0.176738, 0.190068, 0.218298, 0.275297, 0.416423, 0.853251, 2.268077");
                }
            }
        }
    }
}
