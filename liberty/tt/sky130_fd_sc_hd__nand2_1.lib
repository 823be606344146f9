/* Written by abceff lib -corner tt -cells nand2_1 */
/* stamp 69f62096424d74cef3a7faa887d332c99a2a3cb81c5df4306423771a5bdd534b */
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
    lu_table_template ("grid_11x11_ed220d1f") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
    }
    lu_table_template ("grid_11x8_363d444f") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.04365985, 0.0632852, 0.166636");
    }
    lu_table_template ("grid_11x9_132bf128") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
    }
    lu_table_template ("grid_13x11_8bbd196f") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
        index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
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
            capacitance        : 0.002483653889;
            rise_capacitance   : 0.0024836;
            fall_capacitance   : 0.002483707778;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.002410885;
            rise_capacitance   : 0.002426622222;
            fall_capacitance   : 0.002395147778;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A) | (!B)";
            max_capacitance    : 0.1373381771;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x9_132bf128") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.02879106667, 0.03546161667, 0.05215727667, 0.09447906667, 0.1494670667, 0.2042996667, 0.3488257667, 0.4932876667, 1.253886667", \
                            "0.03379548667, 0.04043536667, 0.05731384667, 0.1000796667, 0.1553699667, 0.2103425667, 0.3546424667, 0.4986248667, 1.259143167", \
                            "0.04713878333, 0.05351228333, 0.07017138333, 0.1131393833, 0.1687569833, 0.2239629833, 0.3686741833, 0.5129632833, 1.270850583", \
                            "0.06125495833, 0.06907135833, 0.08584525833, 0.1286206583, 0.1843334583, 0.2396655583, 0.3846376583, 0.5291589583, 1.288133458", \
                            "0.07308713333, 0.08243573333, 0.1019001333, 0.1444138333, 0.2000843333, 0.2554615333, 0.4005807333, 0.5452418333, 1.304753333", \
                            "0.09597438333, 0.1083822833, 0.1339662833, 0.1814695833, 0.2368810833, 0.2922067833, 0.4374170833, 0.5822377833, 1.342674583", \
                            "0.1152957333, 0.1303095333, 0.1611986333, 0.2177597333, 0.2740962333, 0.3292952333, 0.4744478333, 0.6192895333, 1.380196833", \
                            "0.1528248, 0.1727436, 0.2138806, 0.288777, 0.3588417, 0.4155516, 0.5603011, 0.7050645, 1.4662865", \
                            "0.1850915667, 0.2088908667, 0.2584521667, 0.3489680667, 0.4331740667, 0.4999051667, 0.6466721667, 0.7912221667, 1.552410167", \
                            "0.2499350833, 0.2805420833, 0.3452810833, 0.4654060833, 0.5773450833, 0.6654230833, 0.8446820833, 0.9908500833, 1.751143083", \
                            "0.307883, 0.343677, 0.4201, 0.564075, 0.699307, 0.805706, 1.021012, 1.18914, 1.950411");
                }
                rise_transition ("grid_11x9_132bf128") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.02393657, 0.03250301, 0.05506064, 0.11444788, 0.19263307, 0.270792, 0.4766457, 0.6824723, 1.7665299", \
                            "0.0239365, 0.0325051, 0.05505778, 0.11445074, 0.1926333, 0.2708131, 0.476662, 0.6824992, 1.7664734", \
                            "0.02626711, 0.03356837, 0.05506, 0.1144482, 0.1926183, 0.270814, 0.4766672, 0.682527, 1.7665159", \
                            "0.033244, 0.0390416, 0.057467, 0.1144508, 0.1926261, 0.2708124, 0.47666, 0.6825125, 1.7666258", \
                            "0.0404163, 0.046589, 0.0625397, 0.1152285, 0.1926333, 0.2708086, 0.476649, 0.6824752, 1.7665962", \
                            "0.0543004, 0.0621604, 0.079066, 0.1235116, 0.1941891, 0.2708149, 0.4766728, 0.6825208, 1.7666205", \
                            "0.066507, 0.0758171, 0.0954005, 0.136901, 0.2013041, 0.2731787, 0.4766505, 0.6825323, 1.766484", \
                            "0.0903241, 0.102809, 0.1282701, 0.1761451, 0.2300784, 0.2925328, 0.4795977, 0.6825356, 1.766617", \
                            "0.1103315, 0.1256795, 0.1566727, 0.2129708, 0.2683807, 0.3232558, 0.4945777, 0.686124, 1.766512", \
                            "0.148958, 0.169533, 0.2117, 0.286544, 0.35628, 0.413368, 0.557445, 0.725748, 1.766612", \
                            "0.182203, 0.20669, 0.257885, 0.349541, 0.433008, 0.4995, 0.642736, 0.791833, 1.769546");
                }
                cell_fall ("grid_13x11_8bbd196f") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.02236394667, 0.02700292667, 0.03296108667, 0.03883618667, 0.05414438667, 0.06935751667, 0.1092619667, 0.1491094667, 0.2540315667, 0.3590477667, 0.9119471667", \
                            "0.02629064667, 0.03100965667, 0.03706395667, 0.04301449667, 0.05845092667, 0.07374016667, 0.1137704667, 0.1536843667, 0.2586011667, 0.3634158667, 0.9163252667", \
                            "0.03512857333, 0.04079382333, 0.04713088333, 0.05310658333, 0.06864308333, 0.08401748333, 0.1241890833, 0.1641892833, 0.2692678833, 0.3742099833, 0.9265249833", \
                            "0.04165515833, 0.04898275833, 0.05724825833, 0.06448505833, 0.08069215833, 0.09606715833, 0.1362893583, 0.1763342583, 0.2814968583, 0.3865160583, 0.9387484583", \
                            "0.04620953333, 0.05492163333, 0.06473523333, 0.07331713333, 0.09234233333, 0.1082954333, 0.1484851333, 0.1885366333, 0.2937348333, 0.3987847333, 0.9512923333", \
                            "0.05275898333, 0.06411478333, 0.07688508333, 0.08802718333, 0.1126487833, 0.1331272833, 0.1769157833, 0.2168873833, 0.3220484833, 0.4271149833, 0.9798775833", \
                            "0.05619853333, 0.06975333333, 0.08498423333, 0.09826303333, 0.1275562333, 0.1518592333, 0.2034774333, 0.2455084333, 0.3505046333, 0.4555251333, 1.008317833", \
                            "0.0580799, 0.0757483, 0.0956248, 0.1129553, 0.1511382, 0.1827443, 0.2495415, 0.3033709, 0.4166213, 0.5213709, 1.0739025", \
                            "0.05534056667, 0.07633646667, 0.09999706667, 0.1206505667, 0.1661879667, 0.2038600667, 0.2833457667, 0.3471978667, 0.4799031667, 0.5876871667, 1.139617167", \
                            "0.048959525, 0.073197525, 0.100566525, 0.124486225, 0.177318325, 0.221052725, 0.313284625, 0.387242625, 0.540374625, 0.662462625, 1.215552625", \
                            "0.04033108333, 0.06739868333, 0.09800208333, 0.1247840833, 0.1840280833, 0.2331480833, 0.3367350833, 0.4197220833, 0.5912050833, 0.7274370833, 1.291744083", \
                            "0.03013754167, 0.05973654167, 0.09322454167, 0.1225835417, 0.1875985417, 0.2415615417, 0.3554865417, 0.4467395417, 0.6350455417, 0.7843015417, 1.368122542", \
                            "0.01877, 0.050674, 0.086804, 0.118499, 0.188795, 0.247217, 0.370662, 0.469576, 0.6735, 0.8349, 1.444761");
                }
                fall_transition ("grid_13x11_8bbd196f") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.01723132, 0.02308976, 0.03079188, 0.03849243, 0.05875323, 0.07901052, 0.13233056, 0.18565976, 0.3260614, 0.46646, 1.205804", \
                            "0.01723149, 0.02307621, 0.03078759, 0.03849176, 0.05875348, 0.07900458, 0.13232681, 0.18565837, 0.3260591, 0.4664438, 1.2058175", \
                            "0.02247783, 0.0267931, 0.03309016, 0.03984421, 0.05888069, 0.0790093, 0.1323386, 0.1856519, 0.3260412, 0.4664595, 1.2058172", \
                            "0.0287046, 0.0341164, 0.0402566, 0.0458848, 0.0624542, 0.0806324, 0.1323373, 0.1856496, 0.3260459, 0.4664313, 1.2057099", \
                            "0.0343781, 0.0403832, 0.0473917, 0.0537766, 0.0687547, 0.0852466, 0.1335544, 0.1856422, 0.3260497, 0.4664512, 1.2058132", \
                            "0.0461635, 0.0535098, 0.0618918, 0.0693959, 0.0867042, 0.1017502, 0.1435088, 0.1905152, 0.3260385, 0.4664589, 1.2057488", \
                            "0.0565516, 0.0651618, 0.0748587, 0.0834098, 0.1028793, 0.1197829, 0.159216, 0.2018316, 0.3287443, 0.4664356, 1.2057413", \
                            "0.0772368, 0.088399, 0.1008372, 0.1116744, 0.1357197, 0.1561403, 0.2014303, 0.2406027, 0.3509531, 0.4759047, 1.2057041", \
                            "0.0952349, 0.108564, 0.1233688, 0.1362177, 0.1644617, 0.1880948, 0.239505, 0.2830728, 0.3861961, 0.5001951, 1.205706", \
                            "0.1140361, 0.1294952, 0.1466969, 0.16159, 0.1942352, 0.2212762, 0.2793717, 0.3277627, 0.435064, 0.539246, 1.208009", \
                            "0.131462, 0.1487776, 0.1680947, 0.1848233, 0.2214434, 0.2516737, 0.316027, 0.368938, 0.484635, 0.585984, 1.22002", \
                            "0.147912, 0.166904, 0.188115, 0.206511, 0.246775, 0.279983, 0.350226, 0.407532, 0.531277, 0.636451, 1.240826", \
                            "0.163631, 0.184149, 0.207084, 0.227012, 0.270687, 0.306609, 0.382457, 0.44396, 0.575445, 0.686062, 1.268192");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x8_363d444f") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.03776310667, 0.04410251667, 0.06039981667, 0.1024829667, 0.2122860667, 0.3567940667, 0.5012787667, 1.261929667", \
                            "0.04307996667, 0.04949078667, 0.06594351667, 0.1082642667, 0.2182891667, 0.3624383667, 0.5062985667, 1.266853167", \
                            "0.05643198333, 0.06281768333, 0.07930208333, 0.1218058833, 0.2321634833, 0.3766739833, 0.5209064833, 1.278371583", \
                            "0.07247605833, 0.07880015833, 0.09517415833, 0.1376515583, 0.2481495583, 0.3928342583, 0.5372581583, 1.296021458", \
                            "0.08683673333, 0.09438693333, 0.1112995333, 0.1536634333, 0.2641817333, 0.4089593333, 0.5534625333, 1.312682333", \
                            "0.1147562833, 0.1246755833, 0.1465383833, 0.1909652833, 0.3013186833, 0.4461552833, 0.5907341833, 1.350771583", \
                            "0.1383883333, 0.1503360333, 0.1766051333, 0.2282683333, 0.3386490333, 0.4834251333, 0.6280483333, 1.388432833", \
                            "0.184106, 0.1999737, 0.234873, 0.3030038, 0.4252073, 0.5696923, 0.7142215, 1.4747855", \
                            "0.2229675667, 0.2420479667, 0.2841673667, 0.3663965667, 0.5107051667, 0.6562961667, 0.8006531667, 1.561149167", \
                            "0.2996000833, 0.3244490833, 0.3798680833, 0.4890930833, 0.6800280833, 0.8552960833, 1.000591083, 1.760268083", \
                            "0.366695, 0.395991, 0.461843, 0.593031, 0.823565, 1.03395, 1.199694, 1.959829");
                }
                rise_transition ("grid_11x8_363d444f") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.0316437, 0.04025684, 0.06289198, 0.12241834, 0.2789868, 0.4850051, 0.6909326, 1.7753", \
                            "0.03164404, 0.04025515, 0.06289545, 0.12242685, 0.2790057, 0.4849991, 0.6909346, 1.7752573", \
                            "0.0322108, 0.0403657, 0.0628877, 0.1224258, 0.2790017, 0.4850089, 0.6909774, 1.7752334", \
                            "0.0366455, 0.0437706, 0.0640192, 0.1224266, 0.2789943, 0.4850017, 0.6909568, 1.775334", \
                            "0.0432387, 0.0494778, 0.0677826, 0.1227483, 0.2789814, 0.4849949, 0.6909189, 1.7752948", \
                            "0.0574751, 0.0650574, 0.0817004, 0.1294669, 0.2789993, 0.4850074, 0.6909679, 1.7753259", \
                            "0.0700505, 0.0788844, 0.098102, 0.1414352, 0.2807823, 0.4850108, 0.6909701, 1.7751955", \
                            "0.0951026, 0.1067095, 0.1312318, 0.1787005, 0.2985879, 0.4874889, 0.6909629, 1.775334", \
                            "0.1163756, 0.1305691, 0.1601426, 0.2156544, 0.327879, 0.5015081, 0.69417, 1.77521", \
                            "0.156999, 0.176326, 0.2165, 0.289654, 0.416051, 0.562449, 0.732373, 1.775334", \
                            "0.190901, 0.214467, 0.263773, 0.353241, 0.50226, 0.64608, 0.797137, 1.778076");
                }
                cell_fall ("grid_11x11_ed220d1f") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.02630656667, 0.03086469667, 0.03675921667, 0.04259483667, 0.05785210667, 0.07303966667, 0.1129299667, 0.1527141667, 0.2576717667, 0.3625591667, 0.9154542667", \
                            "0.03034437667, 0.03498591667, 0.04096442667, 0.04686263667, 0.06222114667, 0.07747486667, 0.1174844667, 0.1573947667, 0.2623431667, 0.3672219667, 0.9197116667", \
                            "0.03840848333, 0.04357250333, 0.04976248333, 0.05573258333, 0.07122618333, 0.08656468333, 0.1266915833, 0.1666754833, 0.2717886833, 0.3768129833, 0.9292975833", \
                            "0.05058473333, 0.05763783333, 0.06583523333, 0.07327113333, 0.09089603333, 0.1069571333, 0.1473641333, 0.1874970333, 0.2927873333, 0.3978987333, 0.9507203333", \
                            "0.05885018333, 0.06807848333, 0.07861028333, 0.08793348333, 0.1091111833, 0.1276217833, 0.1709115833, 0.2112690833, 0.3168249833, 0.4220543833, 0.9752075833", \
                            "0.06380583333, 0.07497253333, 0.08763953333, 0.09876943333, 0.1236445333, 0.1447741333, 0.1923916333, 0.2348101333, 0.3407293333, 0.4461099333, 0.9995258333", \
                            "0.068425, 0.0834504, 0.1003902, 0.1151816, 0.14785, 0.1750093, 0.2333668, 0.2824698, 0.3953585, 0.5012096, 1.0553895", \
                            "0.06764826667, 0.08598556667, 0.1066005667, 0.1245529667, 0.1640214667, 0.1966209667, 0.2656223667, 0.3219323667, 0.4460577667, 0.5558441667, 1.111033167", \
                            "0.062916925, 0.084612825, 0.108965725, 0.130140425, 0.176584325, 0.214817625, 0.295157625, 0.359789625, 0.497532625, 0.615448625, 1.174924625", \
                            "0.05556308333, 0.08024898333, 0.1079450833, 0.1320100833, 0.1847450833, 0.2280750833, 0.3188320833, 0.3913500833, 0.5430980833, 0.6694090833, 1.238559083", \
                            "0.036048, 0.065887, 0.099382, 0.128502, 0.192313, 0.244713, 0.354132, 0.441065, 0.620094, 0.764111, 1.365068");
                }
                fall_transition ("grid_11x11_ed220d1f") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values ("0.0172365, 0.02308988, 0.0307929, 0.03849216, 0.05875337, 0.07900853, 0.13232479, 0.18566127, 0.3260431, 0.4664389, 1.2057763", \
                            "0.01726678, 0.02310116, 0.03079412, 0.03849317, 0.05875183, 0.07900327, 0.13232777, 0.1856481, 0.3260396, 0.4664271, 1.2058133", \
                            "0.01971936, 0.02484119, 0.03191025, 0.03917908, 0.05882769, 0.0790079, 0.1323358, 0.1856584, 0.3260483, 0.466444, 1.2058126", \
                            "0.0286667, 0.0339582, 0.0406601, 0.0472218, 0.0643012, 0.0825425, 0.1332272, 0.1856833, 0.3260577, 0.4664565, 1.2058111", \
                            "0.0385344, 0.0444724, 0.0516991, 0.0585442, 0.0757752, 0.0925152, 0.1389281, 0.1887722, 0.3260978, 0.4664106, 1.2056888", \
                            "0.0476309, 0.0542919, 0.0622296, 0.0695967, 0.087537, 0.1045404, 0.1484271, 0.1953779, 0.3281501, 0.4665067, 1.2058132", \
                            "0.0665816, 0.0747535, 0.0843232, 0.0930021, 0.1133465, 0.1317191, 0.1765951, 0.2199096, 0.3413626, 0.4729144, 1.2058048", \
                            "0.083789, 0.0932156, 0.1042277, 0.1141582, 0.1370496, 0.157222, 0.2045659, 0.2487031, 0.3632268, 0.4874183, 1.205732", \
                            "0.10225, 0.112897, 0.1253704, 0.1365863, 0.1622374, 0.1845227, 0.2354282, 0.2812854, 0.395553, 0.511637, 1.208432", \
                            "0.1196616, 0.1313402, 0.1451055, 0.1574846, 0.1857111, 0.21004, 0.26469, 0.312794, 0.429099, 0.542004, 1.216509", \
                            "0.152089, 0.165574, 0.181571, 0.196009, 0.228949, 0.257115, 0.319149, 0.372171, 0.495013, 0.609503, 1.245472");
                }
            }
        }
    }
}
