/* Written by abceff lib -corner tt -cells xnor2_1 */
/* stamp 711e7bb1a705af938240ca172abe55d740d13aa3c1eb1c6e5e5102e791b57086 */
library ("abceff_xnor2_1_tt") {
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
    lu_table_template ("grid_11x12_23916f48") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00081912, 0.00113824, 0.001864705, 0.00259117, 0.00424495, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.0695901");
    }
    lu_table_template ("grid_11x7_95f6d997") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
    }
    lu_table_template ("grid_11x9_6f2f4bb8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.0695901");
    }
    lu_table_template ("grid_7x7_31613f58") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
    }
    lu_table_template ("grid_9x7_aabbe583") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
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
            capacitance        : 0.003812121667;
            rise_capacitance   : 0.003814316667;
            fall_capacitance   : 0.003809926667;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.003451830556;
            rise_capacitance   : 0.003455144444;
            fall_capacitance   : 0.003448516667;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A&!B) | (A&B)";
            max_capacitance    : 0.06945327742;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.06727368667, 0.07760300667, 0.1004763667, 0.1513192667, 0.2650643667, 0.5255055667, 1.115882667", \
                            "0.07228026667, 0.08270406667, 0.1057834667, 0.1569629667, 0.2716592667, 0.5308251667, 1.121193167", \
                            "0.08465478333, 0.09500928333, 0.1180664833, 0.1694284833, 0.2845633833, 0.5448894833, 1.132057583", \
                            "0.1118817333, 0.1221536333, 0.1450634333, 0.1962824333, 0.3115033333, 0.5719167333, 1.162965333", \
                            "0.1627773333, 0.1760453333, 0.2032785333, 0.2573193333, 0.3725560333, 0.6331328333, 1.224306833", \
                            "0.2490257667, 0.2687360667, 0.3074659667, 0.3794003667, 0.5115411667, 0.7740581667, 1.365812167", \
                            "0.3952, 0.425378, 0.484772, 0.592749, 0.776374, 1.091151, 1.691644");
                }
                rise_transition ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0497052, 0.06301385, 0.09331299, 0.16224036, 0.3189894, 0.6753487, 1.486097", \
                            "0.04970946, 0.06301821, 0.09332365, 0.1622329, 0.3189181, 0.6752793, 1.4859543", \
                            "0.0496869, 0.0630049, 0.0933111, 0.1622384, 0.3189343, 0.6752396, 1.4859747", \
                            "0.0525672, 0.0649398, 0.0937694, 0.1622219, 0.3189363, 0.6752739, 1.4859267", \
                            "0.0697956, 0.0820436, 0.1083489, 0.1697303, 0.3195618, 0.6752181, 1.4859593", \
                            "0.1091224, 0.1234273, 0.1531238, 0.2140863, 0.3466377, 0.679689, 1.486011", \
                            "0.182199, 0.202213, 0.24193, 0.316663, 0.458222, 0.753316, 1.500111");
                }
                cell_fall ("grid_11x9_6f2f4bb8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.0695901");
                    values ("0.02766268667, 0.03172548667, 0.04036480667, 0.05894345667, 0.07951485667, 0.09988076667, 0.1459284667, 0.1918555667, 0.4007440667", \
                            "0.03200640667, 0.03611421667, 0.04481833667, 0.06346204667, 0.08408596667, 0.1044930667, 0.1506799667, 0.1967360667, 0.4053029667", \
                            "0.04034760333, 0.04469893333, 0.05351838333, 0.07229388333, 0.09298778333, 0.1134369833, 0.1596628833, 0.2057129833, 0.4147972833", \
                            "0.05399553333, 0.05959793333, 0.07064043333, 0.09185373333, 0.1132323333, 0.1338495333, 0.1802684333, 0.2264131333, 0.4356764333", \
                            "0.06406908333, 0.07120588333, 0.08502568333, 0.1103719833, 0.1347285833, 0.1569020833, 0.2039757833, 0.2502897833, 0.4598245833", \
                            "0.07066103333, 0.07917913333, 0.09562553333, 0.1252748333, 0.1528184333, 0.1772374333, 0.2273146333, 0.2740133333, 0.4839130333", \
                            "0.0785435, 0.08982, 0.1115492, 0.1503234, 0.1854058, 0.2153967, 0.2740324, 0.3260159, 0.5391488", \
                            "0.08050106667, 0.09415666667, 0.1204624667, 0.1672268667, 0.2092153667, 0.2447224667, 0.3124656667, 0.3705373667, 0.5939411667", \
                            "0.078423325, 0.094515925, 0.125521925, 0.180504425, 0.229674125, 0.271040625, 0.349096625, 0.414566625, 0.655436625", \
                            "0.07329718333, 0.09158528333, 0.1268200833, 0.1892610833, 0.2449720833, 0.2917150833, 0.3794660833, 0.4523250833, 0.7117680833", \
                            "0.05724, 0.079378, 0.122075, 0.197742, 0.265122, 0.321533, 0.426926, 0.513675, 0.811372");
                }
                fall_transition ("grid_11x9_6f2f4bb8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.0695901");
                    values ("0.01679832, 0.02159825, 0.03223777, 0.05604802, 0.08302971, 0.10999367, 0.17138047, 0.2327763, 0.5120668", \
                            "0.01681101, 0.02163669, 0.03228855, 0.05608062, 0.08304425, 0.11001327, 0.17139961, 0.2327768, 0.5121029", \
                            "0.0182729, 0.02271932, 0.0328681, 0.05612961, 0.0830515, 0.1100154, 0.1713951, 0.232774, 0.5120647", \
                            "0.0252234, 0.029933, 0.039839, 0.0608859, 0.085758, 0.1114434, 0.1715233, 0.2327826, 0.5120883", \
                            "0.0335144, 0.0388377, 0.0496227, 0.0712941, 0.0943687, 0.1180262, 0.1749283, 0.2340584, 0.512095", \
                            "0.0413185, 0.0473307, 0.0592191, 0.0821235, 0.1056858, 0.1283767, 0.1817886, 0.2385205, 0.5121261", \
                            "0.0577039, 0.0651933, 0.0796813, 0.1061756, 0.1317644, 0.1553682, 0.2065785, 0.2577508, 0.5166249", \
                            "0.0726, 0.0813783, 0.0982175, 0.1283666, 0.1565025, 0.1816977, 0.2345077, 0.2850212, 0.5289549", \
                            "0.0885589, 0.0986604, 0.1179654, 0.1520268, 0.1832, 0.2104781, 0.266008, 0.3176506, 0.550532", \
                            "0.1035728, 0.1148667, 0.1363845, 0.1741472, 0.208244, 0.237698, 0.296396, 0.349748, 0.578316", \
                            "0.131464, 0.1449, 0.170429, 0.214932, 0.25452, 0.288202, 0.353686, 0.411214, 0.644255");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_aabbe583") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.05236787667, 0.05846123667, 0.07078975667, 0.09621276667, 0.1517343667, 0.2773976667, 0.5648740667", \
                            "0.05637275667, 0.06245979667, 0.07478886667, 0.1003075667, 0.1560538667, 0.2820139667, 0.5690253667", \
                            "0.06484608333, 0.07086068333, 0.08312248333, 0.1087496833, 0.1647865833, 0.2909637833, 0.5777059833", \
                            "0.08050853333, 0.08669953333, 0.09917733333, 0.1250698333, 0.1814291333, 0.3079869333, 0.5954959333", \
                            "0.1014389333, 0.1080813333, 0.1210001333, 0.1471916333, 0.2040733333, 0.3311559333, 0.6187489333", \
                            "0.1136278, 0.1209317, 0.1345469, 0.1611215, 0.2180041, 0.3454513, 0.6332865", \
                            "0.1193050667, 0.1273649667, 0.1418210667, 0.1689280667, 0.2258652667, 0.3532833667, 0.6414831667", \
                            "0.1195270833, 0.1292240833, 0.1459210833, 0.1747430833, 0.2320580833, 0.3594150833, 0.6477510833", \
                            "0.110187, 0.121241, 0.140106, 0.171139, 0.229248, 0.356598, 0.644899");
                }
                rise_transition ("grid_9x7_aabbe583") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.01704813, 0.02330735, 0.03780434, 0.07178409, 0.1504465, 0.3302026, 0.7394517", \
                            "0.01707132, 0.0233413, 0.03786199, 0.07186111, 0.1505371, 0.3302635, 0.7395814", \
                            "0.017156, 0.0234272, 0.0379338, 0.0719127, 0.1506084, 0.3303575, 0.739627", \
                            "0.0183771, 0.0245638, 0.0388405, 0.0723467, 0.1506688, 0.3303812, 0.7396993", \
                            "0.0211093, 0.0270059, 0.0406494, 0.0734596, 0.1514431, 0.3307548, 0.7397094", \
                            "0.0245181, 0.030125, 0.0430368, 0.0746845, 0.1518025, 0.3311824, 0.7400223", \
                            "0.0278508, 0.0333904, 0.0457153, 0.0761959, 0.1522462, 0.3314256, 0.7403395", \
                            "0.034618, 0.040548, 0.052366, 0.080497, 0.153767, 0.33165, 0.740815", \
                            "0.040289, 0.046818, 0.058965, 0.085589, 0.155926, 0.332175, 0.741017");
                }
                cell_fall ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.06132774667, 0.06631993667, 0.07608693667, 0.09543516667, 0.1365023667, 0.2282087667, 0.4371715667", \
                            "0.06677044667, 0.07175596667, 0.08151956667, 0.1008838667, 0.1420026667, 0.2339780667, 0.4422876667", \
                            "0.08018298333, 0.08512988333, 0.09485158333, 0.1142220833, 0.1553998833, 0.2475032833, 0.4564983833", \
                            "0.1115861333, 0.1165079333, 0.1262105333, 0.1456307333, 0.1869320333, 0.2791535333, 0.4879554333", \
                            "0.1687834333, 0.1742502333, 0.1846161333, 0.2047346333, 0.2466187333, 0.3390137333, 0.5482036333", \
                            "0.2615380667, 0.2686088667, 0.2809573667, 0.3025942667, 0.3451419667, 0.4379480667, 0.6476151667", \
                            "0.414733, 0.424318, 0.440605, 0.466824, 0.511896, 0.604862, 0.814311");
                }
                fall_transition ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.01410221, 0.0187189, 0.02881387, 0.05166328, 0.1047256, 0.2270762, 0.5062424", \
                            "0.01410435, 0.01872432, 0.02881695, 0.0516638, 0.1047241, 0.2270853, 0.5062355", \
                            "0.0141242, 0.0187524, 0.0288484, 0.0516798, 0.1047277, 0.2270828, 0.5062186", \
                            "0.0145645, 0.0191246, 0.0291203, 0.0518106, 0.10476, 0.2271039, 0.5062315", \
                            "0.0178419, 0.022127, 0.0316763, 0.0537154, 0.1058146, 0.2273622, 0.5062212", \
                            "0.0250838, 0.0293393, 0.0380562, 0.0581897, 0.1080717, 0.2287028, 0.5070847", \
                            "0.036963, 0.041965, 0.051101, 0.069425, 0.114398, 0.230633, 0.508119");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x7_95f6d997") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.05566793667, 0.06620292667, 0.08930096667, 0.1403383667, 0.2540752667, 0.5145145667, 1.104968667", \
                            "0.05917671667, 0.06980273667, 0.09316766667, 0.1446525667, 0.2595384667, 0.5184732667, 1.108953167", \
                            "0.07057618333, 0.08104678333, 0.1043197833, 0.1559847833, 0.2713836833, 0.5313462833, 1.119712583", \
                            "0.08502695833, 0.09533805833, 0.1183992583, 0.1699084583, 0.2854156583, 0.5457900583, 1.135553458", \
                            "0.1000220333, 0.1101185333, 0.1329540333, 0.1842557333, 0.2996824333, 0.5602458333, 1.150451333", \
                            "0.1291672833, 0.1420765833, 0.1673441833, 0.2180947833, 0.3331399833, 0.5937103833, 1.184526583", \
                            "0.1536275333, 0.1688368333, 0.1984512333, 0.2524868333, 0.3670706333, 0.6274102333, 1.218381833", \
                            "0.2006373, 0.220134, 0.25818, 0.3268126, 0.4463027, 0.7057865, 1.2965795", \
                            "0.2404527667, 0.2634166667, 0.3083163667, 0.3893864667, 0.5259181667, 0.7848401667, 1.375057167", \
                            "0.3193140833, 0.3482000833, 0.4053620833, 0.5095230833, 0.6847950833, 0.9687030833, 1.557009083", \
                            "0.388956, 0.422278, 0.488638, 0.610911, 0.818051, 1.149227, 1.740088");
                }
                rise_transition ("grid_11x7_95f6d997") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.04962637, 0.06297769, 0.09330758, 0.1622424, 0.3189181, 0.6752535, 1.48602", \
                            "0.04955689, 0.06294355, 0.09330244, 0.16223504, 0.3189337, 0.6752208, 1.4860637", \
                            "0.0490096, 0.0626822, 0.0932574, 0.162237, 0.3189337, 0.6752774, 1.4860367", \
                            "0.0510046, 0.0633041, 0.0928107, 0.1622197, 0.3189187, 0.6752892, 1.4859481", \
                            "0.0558038, 0.067087, 0.0944836, 0.1620941, 0.3188994, 0.6752895, 1.4859969", \
                            "0.0694127, 0.0807635, 0.1045478, 0.1652415, 0.3189089, 0.6752869, 1.485947", \
                            "0.0800922, 0.093707, 0.1190769, 0.1743573, 0.3194712, 0.6752828, 1.4858831", \
                            "0.1027398, 0.1192859, 0.1506397, 0.2065338, 0.3345394, 0.6752582, 1.4859", \
                            "0.1222937, 0.1416692, 0.1778998, 0.2417135, 0.3614588, 0.680133, 1.485912", \
                            "0.15915, 0.184354, 0.231029, 0.310846, 0.443878, 0.723128, 1.486069", \
                            "0.189505, 0.21937, 0.274947, 0.36955, 0.522745, 0.79179, 1.502492");
                }
                cell_fall ("grid_11x12_23916f48") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00081912, 0.00113824, 0.001864705, 0.00259117, 0.00424495, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.0695901");
                    values ("0.02166941667, 0.02377790667, 0.02578365667, 0.03013701667, 0.03433437667, 0.04361653667, 0.05270659667, 0.07311852667, 0.09336856667, 0.1392471667, 0.1851697667, 0.3937715667", \
                            "0.02572530667, 0.02791101667, 0.03000116667, 0.03451960667, 0.03883279667, 0.04827133667, 0.05745606667, 0.07799316667, 0.09832986667, 0.1443830667, 0.1903577667, 0.3988310667", \
                            "0.03254952333, 0.03511459333, 0.03750950333, 0.04252655333, 0.04708708333, 0.05675428333, 0.06610318333, 0.08685228333, 0.1072944833, 0.1534656833, 0.1994735833, 0.4084326833", \
                            "0.04163883333, 0.04528323333, 0.04862523333, 0.05543563333, 0.06148543333, 0.07359623333, 0.08438913333, 0.1065085333, 0.1272761333, 0.1738233333, 0.2199938333, 0.4292329333", \
                            "0.04678128333, 0.05157148333, 0.05595058333, 0.06481958333, 0.07260838333, 0.08782948333, 0.1009121833, 0.1266403833, 0.1495192833, 0.1971664833, 0.2436127833, 0.4532440833", \
                            "0.04900993333, 0.05481443333, 0.06011143333, 0.07080973333, 0.08017243333, 0.09834943333, 0.1137776333, 0.1433340333, 0.1687825333, 0.2200040333, 0.2670624333, 0.4772154333", \
                            "0.0481741, 0.056024, 0.0631641, 0.0775279, 0.0900376, 0.1141674, 0.1344748, 0.172671, 0.2044334, 0.2650976, 0.3180271, 0.5321826", \
                            "0.04258786667, 0.05221816667, 0.06096496667, 0.07851136667, 0.09374666667, 0.1230342667, 0.1475780667, 0.1934863667, 0.2313021667, 0.3018891667, 0.3613500667, 0.5866931667", \
                            "0.032748025, 0.044225825, 0.054625225, 0.075441425, 0.093477325, 0.128060825, 0.156967225, 0.210839125, 0.255010525, 0.336626625, 0.403965625, 0.647661625", \
                            "0.02058328333, 0.03372708333, 0.04561948333, 0.06939368333, 0.08996338333, 0.1293410833, 0.1621990833, 0.2233120833, 0.2732840833, 0.3651860833, 0.4402990833, 0.7033450833", \
                            "-0.007957, 0.008073, 0.022595, 0.051567, 0.076605, 0.12448, 0.164369, 0.238412, 0.298792, 0.409338, 0.498941, 0.801664");
                }
                fall_transition ("grid_11x12_23916f48") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00081912, 0.00113824, 0.001864705, 0.00259117, 0.00424495, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.0695901");
                    values ("0.0110816, 0.01353198, 0.0159507, 0.02137177, 0.02671261, 0.03870639, 0.05060391, 0.0775594, 0.10447848, 0.16576976, 0.2270905, 0.5061849", \
                            "0.0111971, 0.01363894, 0.01605935, 0.02149013, 0.02683418, 0.03882684, 0.05070425, 0.07762735, 0.10452882, 0.16580122, 0.2271006, 0.5062334", \
                            "0.013826, 0.0160359, 0.01807045, 0.02284721, 0.02780788, 0.03929102, 0.05090452, 0.0777336, 0.1046262, 0.1658551, 0.2271316, 0.5062046", \
                            "0.0213436, 0.0237566, 0.0260652, 0.0310767, 0.0358649, 0.0463799, 0.0565074, 0.0809315, 0.1063947, 0.1661815, 0.2272492, 0.5062477", \
                            "0.0298615, 0.0327007, 0.0353702, 0.040993, 0.0462, 0.0571911, 0.0675998, 0.0904159, 0.1135115, 0.1699018, 0.228766, 0.5063248", \
                            "0.0377662, 0.041009, 0.0440455, 0.0503623, 0.0561214, 0.0679593, 0.0788362, 0.1020822, 0.1245541, 0.1771622, 0.2335081, 0.5064303", \
                            "0.0545214, 0.058534, 0.062277, 0.0700424, 0.0770124, 0.0910171, 0.1034384, 0.1287532, 0.1520903, 0.2028528, 0.2534389, 0.5111835", \
                            "0.0700787, 0.0746769, 0.078985, 0.0879293, 0.0959629, 0.1119885, 0.1260094, 0.1538881, 0.1788223, 0.2311298, 0.2813003, 0.5238197", \
                            "0.0871438, 0.0922516, 0.097069, 0.1071338, 0.1161973, 0.1342875, 0.1500205, 0.1808942, 0.2079465, 0.262994, 0.3142674, 0.545846", \
                            "0.1035258, 0.1090383, 0.1142745, 0.1252746, 0.1352335, 0.1551652, 0.1724911, 0.206229, 0.235401, 0.293635, 0.346625, 0.574003", \
                            "0.134625, 0.140774, 0.14669, 0.159274, 0.170767, 0.193911, 0.214057, 0.253062, 0.286364, 0.351327, 0.408453, 0.640414");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_aabbe583") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.04907734667, 0.05517136667, 0.06741657667, 0.09260576667, 0.1479054667, 0.2735004667, 0.5612551667", \
                            "0.05304420667, 0.05908715667, 0.07128286667, 0.09656886667, 0.1520695667, 0.2778756667, 0.5648419667", \
                            "0.06277318333, 0.06870288333, 0.08082028333, 0.1062999833, 0.1622383833, 0.2882849833, 0.5747439833", \
                            "0.07867393333, 0.08478273333, 0.09720183333, 0.1232042333, 0.1795267333, 0.3060598333, 0.5932862333", \
                            "0.09804843333, 0.1044675333, 0.1170804333, 0.1430535333, 0.2000390333, 0.3273906333, 0.6150149333", \
                            "0.1084232, 0.1154792, 0.1286168, 0.1547175, 0.211479, 0.3392064, 0.6273005", \
                            "0.1125513667, 0.1203801667, 0.1342692667, 0.1606829667, 0.2173099667, 0.3448581667, 0.6335351667", \
                            "0.1101070833, 0.1195150833, 0.1355550833, 0.1632740833, 0.2198900833, 0.3471590833, 0.6357550833", \
                            "0.098706, 0.109409, 0.127519, 0.157187, 0.214178, 0.341302, 0.629752");
                }
                rise_transition ("grid_9x7_aabbe583") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.01708852, 0.02336992, 0.03791525, 0.07194257, 0.1506327, 0.3304192, 0.7397409", \
                            "0.01709991, 0.02338499, 0.03793115, 0.07194723, 0.1506461, 0.3304301, 0.7397174", \
                            "0.0172679, 0.0235377, 0.0380211, 0.0719712, 0.1506337, 0.3304296, 0.7397016", \
                            "0.0184795, 0.0247223, 0.0392574, 0.0727082, 0.1507507, 0.3304145, 0.7397436", \
                            "0.021275, 0.0269866, 0.0405725, 0.0735791, 0.1519764, 0.3311017, 0.7397404", \
                            "0.0250056, 0.0302311, 0.0427801, 0.0745177, 0.1520456, 0.331769, 0.740299", \
                            "0.0285417, 0.0336247, 0.045382, 0.0757792, 0.1523111, 0.331966, 0.7408233", \
                            "0.035453, 0.040927, 0.051951, 0.079602, 0.153441, 0.332002, 0.741424", \
                            "0.041265, 0.047278, 0.058532, 0.084333, 0.155225, 0.332393, 0.741518");
                }
                cell_fall ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.05852221667, 0.06260673667, 0.07109381667, 0.08911606667, 0.1291701667, 0.2202834667, 0.4286914667", \
                            "0.06347057667, 0.06756551667, 0.07608486667, 0.09415926667, 0.1342727667, 0.2256250667, 0.4336755667", \
                            "0.07628928333, 0.08045208333, 0.08909898333, 0.1073361833, 0.1475770833, 0.2390623833, 0.4477671833", \
                            "0.1054673333, 0.1098815333, 0.1188573333, 0.1374455333, 0.1779255333, 0.2694666333, 0.4780543333", \
                            "0.1554688333, 0.1605348333, 0.1704632333, 0.1901254333, 0.2314883333, 0.3232725333, 0.5318959333", \
                            "0.2366964667, 0.2433378667, 0.2553651667, 0.2769030667, 0.3192384667, 0.4116363667, 0.6208701667", \
                            "0.373223, 0.38232, 0.398383, 0.425005, 0.47059, 0.563408, 0.772399");
                }
                fall_transition ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.01890254, 0.02371, 0.03408351, 0.05716397, 0.11031182, 0.2327893, 0.5120993", \
                            "0.01894431, 0.02374742, 0.03410359, 0.05716766, 0.1103103, 0.2327904, 0.5121187", \
                            "0.019095, 0.0238676, 0.0341719, 0.0571742, 0.1102999, 0.2327904, 0.5121168", \
                            "0.0196417, 0.0244551, 0.0347795, 0.0575268, 0.1103788, 0.2327909, 0.5121184", \
                            "0.0198096, 0.0245991, 0.0347778, 0.0574319, 0.1102328, 0.232588, 0.5121045", \
                            "0.0251856, 0.0301611, 0.0397945, 0.0606151, 0.1106864, 0.2316616, 0.5111071", \
                            "0.035583, 0.041633, 0.052361, 0.072148, 0.117273, 0.232777, 0.510296");
                }
            }
        }
    }
}
