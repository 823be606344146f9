/* Written by abceff lib -corner ss -cells a221oi_2 */
/* stamp fc4f4e31a3587fdecaa33a5196db09728edcb704453e54687f581da1c8b43b45 */
library ("abceff_a221oi_2_ss") {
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
    lu_table_template ("grid_10x7_fb6b1f93") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.0280254, 0.0766828, 0.209818");
    }
    lu_table_template ("grid_10x8_fa0fce5a") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.01913395, 0.0280254, 0.0766828, 0.209818");
    }
    lu_table_template ("grid_11x10_aca6f334") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
    }
    lu_table_template ("grid_12x11_de138c11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00136809, 0.00374336, 0.00699293, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
    }
    lu_table_template ("grid_13x10_46ce3652") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
    }
    lu_table_template ("grid_14x11_b56b318b") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00136809, 0.00374336, 0.00699293, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
    }
    lu_table_template ("grid_16x13_a229f8cd") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
        index_2 ("0.0005, 0.00136809, 0.002555725, 0.00374336, 0.00699293, 0.0102425, 0.014688225, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
    }
    lu_table_template ("grid_9x7_74f3ea3b") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.0280254, 0.0766828, 0.209818");
    }
    lu_table_template ("grid_9x7_ee267e20") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.0280254, 0.0766828, 0.209818");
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
            capacitance        : 0.00394460375;
            rise_capacitance   : 0.00391733125;
            fall_capacitance   : 0.00397187625;
        }
        pin ("A2") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.003853672187;
            rise_capacitance   : 0.0038609;
            fall_capacitance   : 0.003846444375;
        }
        pin ("B1") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.00395410125;
            rise_capacitance   : 0.00393265625;
            fall_capacitance   : 0.00397554625;
        }
        pin ("B2") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.003860495313;
            rise_capacitance   : 0.0038716125;
            fall_capacitance   : 0.003849378125;
        }
        pin ("C1") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.004009040937;
            rise_capacitance   : 0.00401031875;
            fall_capacitance   : 0.004007763125;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
            max_capacitance    : 0.0599337729;
            timing () {
                related_pin  : "A1";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_74f3ea3b") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.0280254, 0.0766828, 0.209818");
                    values ("0.1876558667, 0.2036495667, 0.2461430667, 0.3590306667, 0.6641537667, 1.494097667, 3.763496667", \
                            "0.19298595, 0.20922365, 0.25243725, 0.36679805, 0.67226845, 1.50281975, 3.77252475", \
                            "0.21313515, 0.22925785, 0.27249955, 0.38780875, 0.69573885, 1.52628425, 3.79710125", \
                            "0.2717278333, 0.2874952333, 0.3299686333, 0.4443297333, 0.7529102333, 1.587520833, 3.857116833", \
                            "0.3456231667, 0.3622146667, 0.4050136667, 0.5185824667, 0.8260336667, 1.661324667, 3.936835667", \
                            "0.4068616, 0.4250478, 0.4721705, 0.5894325, 0.8962035, 1.7310225, 4.0061515", \
                            "0.661907, 0.688647, 0.755357, 0.912341, 1.268816, 2.111646, 4.38617", \
                            "0.9051411667, 0.9453031667, 1.042649167, 1.256514167, 1.699152167, 2.640871167, 4.919665167", \
                            "1.091664333, 1.143433333, 1.268443333, 1.538660333, 2.066181333, 3.119946333, 5.454028333");
                }
                rise_transition ("grid_9x7_74f3ea3b") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.0280254, 0.0766828, 0.209818");
                    values ("0.1089866, 0.1291036, 0.1838086, 0.3320698, 0.7349971, 1.8341713, 4.838518", \
                            "0.1090244, 0.1291329, 0.1838158, 0.3320745, 0.7349927, 1.8342262, 4.838527", \
                            "0.1090989, 0.1291785, 0.1838321, 0.3320787, 0.7349852, 1.8340656, 4.838876", \
                            "0.1094727, 0.1294432, 0.1839098, 0.3320488, 0.7349492, 1.8342055, 4.8391", \
                            "0.1185415, 0.1372808, 0.1890366, 0.3329042, 0.7349912, 1.834221, 4.838996", \
                            "0.1331591, 0.1526087, 0.2028789, 0.3414963, 0.735119, 1.834217, 4.838762", \
                            "0.213122, 0.235563, 0.293973, 0.440935, 0.805128, 1.844241, 4.838834", \
                            "0.342497, 0.368467, 0.433946, 0.591516, 0.972912, 1.948167, 4.841465", \
                            "0.47789, 0.501685, 0.575125, 0.745396, 1.138885, 2.114898, 4.89069");
                }
                cell_fall ("grid_13x10_46ce3652") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
                    values ("0.03904752667, 0.04489131667, 0.05946628667, 0.09465376667, 0.1386191667, 0.1806896667, 0.2923889667, 0.4024449667, 0.7002240667, 0.9965766667", \
                            "0.04593673, 0.05170721, 0.06618517, 0.10131795, 0.14531245, 0.18744685, 0.29915475, 0.40877965, 0.70565875, 1.00201475", \
                            "0.06813975, 0.07311945, 0.08658965, 0.12107365, 0.16495635, 0.20710185, 0.31894255, 0.42877435, 0.72614485, 1.02179725", \
                            "0.09656994167, 0.1027052417, 0.1171759417, 0.1500111417, 0.1932717417, 0.2353033417, 0.3471498417, 0.4570375417, 0.7546355417, 1.050646542", \
                            "0.1184349333, 0.1257004333, 0.1429121333, 0.1798448333, 0.2221187333, 0.2638206333, 0.3755374333, 0.4854366333, 0.7831105333, 1.079246833", \
                            "0.1636408667, 0.1734170667, 0.1967295667, 0.2470572667, 0.3007587667, 0.3455643667, 0.4561103667, 0.5658238667, 0.8634696667, 1.159689667", \
                            "0.1962717, 0.2080301, 0.2362202, 0.2973992, 0.3627465, 0.4171141, 0.5376195, 0.6466895, 0.9440435, 1.2402065", \
                            "0.230734625, 0.244873625, 0.278882625, 0.353058625, 0.432442625, 0.498408625, 0.643783625, 0.761479625, 1.057883625, 1.353835625", \
                            "0.25678075, 0.27300175, 0.31207875, 0.39762875, 0.48932075, 0.56550575, 0.73291375, 0.86785475, 1.17212975, 1.46772875", \
                            "0.293232, 0.313015, 0.360927, 0.46624, 0.579373, 0.673367, 0.879426, 1.044654, 1.399678, 1.696304", \
                            "0.3229220833, 0.3469450833, 0.4053470833, 0.5343900833, 0.6733880833, 0.7888820833, 1.041591083, 1.243536083, 1.674689083, 2.015705083", \
                            "0.3371091667, 0.3648011667, 0.4323031667, 0.5819651667, 0.7435301667, 0.8779041667, 1.171675167, 1.405955167, 1.904273167, 2.296301167", \
                            "0.3374893333, 0.3714483333, 0.4544233333, 0.6394253333, 0.8400973333, 1.007126333, 1.372452333, 1.663306333, 2.279189333, 2.760806333");
                }
                fall_transition ("grid_13x10_46ce3652") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
                    values ("0.05440741, 0.05951441, 0.07358833, 0.11205813, 0.16448758, 0.21693935, 0.3607922, 0.5050005, 0.900112, 1.2952354", \
                            "0.05328684, 0.05859895, 0.07295636, 0.11173247, 0.1643106, 0.2168605, 0.3607663, 0.5049953, 0.9000738, 1.295309", \
                            "0.0537268, 0.0584161, 0.071862, 0.1107386, 0.1639561, 0.2166812, 0.360776, 0.5050157, 0.9000779, 1.2953754", \
                            "0.0651678, 0.06888, 0.0799106, 0.1134172, 0.1635639, 0.216189, 0.3606921, 0.5049871, 0.9000952, 1.2953762", \
                            "0.0773397, 0.0818656, 0.0934808, 0.1230154, 0.1686294, 0.2177363, 0.3605428, 0.5049726, 0.9001162, 1.295376", \
                            "0.1078366, 0.1137112, 0.1283637, 0.1624878, 0.2021838, 0.2430736, 0.3687849, 0.5059426, 0.9001143, 1.2953288", \
                            "0.1350001, 0.1419971, 0.1594489, 0.1991739, 0.2442363, 0.2838149, 0.3955092, 0.5211582, 0.900063, 1.295248", \
                            "0.1694672, 0.1780022, 0.1989783, 0.2459336, 0.297928, 0.343003, 0.450175, 0.562125, 0.912247, 1.295494", \
                            "0.200838, 0.210806, 0.235066, 0.288726, 0.347255, 0.397112, 0.5129, 0.617151, 0.941704, 1.305692", \
                            "0.257636, 0.270127, 0.300415, 0.36631, 0.436679, 0.495723, 0.629385, 0.742598, 1.033492, 1.363297", \
                            "0.328613, 0.344348, 0.382275, 0.463882, 0.549415, 0.619916, 0.776578, 0.906429, 1.203973, 1.496079", \
                            "0.392626, 0.411245, 0.456215, 0.552266, 0.65175, 0.73287, 0.910507, 1.055576, 1.38221, 1.664241", \
                            "0.506663, 0.530632, 0.588381, 0.710802, 0.835892, 0.936542, 1.152725, 1.325575, 1.705662, 2.022146");
                }
            }
            timing () {
                related_pin  : "A2";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_74f3ea3b") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.0280254, 0.0766828, 0.209818");
                    values ("0.2233836667, 0.2389294667, 0.2802842667, 0.3921859667, 0.6977230667, 1.527514667, 3.797000667", \
                            "0.23047725, 0.24610215, 0.28816695, 0.40102495, 0.70438245, 1.53434675, 3.80395775", \
                            "0.25304115, 0.26876475, 0.31106995, 0.42461145, 0.73051065, 1.55932725, 3.82950425", \
                            "0.3128357333, 0.3284750333, 0.3706667333, 0.4841804333, 0.7907267333, 1.622822833, 3.889492833", \
                            "0.3885544667, 0.4042036667, 0.4463113667, 0.5595888667, 0.8658586667, 1.698546667, 3.971215667", \
                            "0.4544713, 0.4715805, 0.5165325, 0.6308825, 0.9369415, 1.7695045, 4.0415625", \
                            "0.732217, 0.756026, 0.817027, 0.96585, 1.313807, 2.152983, 4.425092", \
                            "1.010607167, 1.044739167, 1.129892167, 1.326351167, 1.753501167, 2.684345167, 4.960525167", \
                            "1.228157333, 1.271645333, 1.380108333, 1.625107333, 2.129101333, 3.167899333, 5.495750333");
                }
                rise_transition ("grid_9x7_74f3ea3b") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.0280254, 0.0766828, 0.209818");
                    values ("0.1368091, 0.1571738, 0.212371, 0.3614336, 0.7653428, 1.8656108, 4.870992", \
                            "0.1368184, 0.1571834, 0.2123762, 0.3614376, 0.7652906, 1.8656608, 4.87105", \
                            "0.1368379, 0.1572001, 0.212368, 0.3614404, 0.7653222, 1.8655275, 4.871371", \
                            "0.1369496, 0.1572868, 0.2124206, 0.3614256, 0.7652861, 1.865636, 4.871631", \
                            "0.1426496, 0.162118, 0.2153142, 0.3617362, 0.7653081, 1.865639, 4.871524", \
                            "0.156549, 0.1756183, 0.2267235, 0.3682481, 0.765311, 1.865662, 4.87126", \
                            "0.235873, 0.25819, 0.316492, 0.463288, 0.829453, 1.874229, 4.871475", \
                            "0.362198, 0.387637, 0.452513, 0.610524, 0.994148, 1.974393, 4.873482", \
                            "0.488765, 0.517894, 0.590693, 0.761255, 1.157856, 2.137345, 4.921245");
                }
                cell_fall ("grid_11x10_aca6f334") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
                    values ("0.04407294667, 0.04987399667, 0.06438558667, 0.09952986667, 0.1434864667, 0.1855895667, 0.2974114667, 0.4074030667, 0.7051829667, 1.001534667", \
                            "0.05126555, 0.05704083, 0.07151875, 0.10663965, 0.15064585, 0.19282505, 0.30450735, 0.41401605, 0.71089055, 1.00723675", \
                            "0.07033765, 0.07565205, 0.08953015, 0.12429505, 0.16823795, 0.21040025, 0.32229385, 0.43220025, 0.72996065, 1.02582825", \
                            "0.1143688333, 0.1209415333, 0.1369568333, 0.1737079333, 0.2172258333, 0.2592235333, 0.3711852333, 0.4811796333, 0.7790272333, 1.075320833", \
                            "0.1593209667, 0.1676540667, 0.1876496667, 0.2320929667, 0.2825466667, 0.3274974667, 0.4399708667, 0.5501269667, 0.8482706667, 1.144720667", \
                            "0.1935118, 0.2035027, 0.227433, 0.2797751, 0.3374628, 0.3877883, 0.5083835, 0.6188465, 0.9173505, 1.2139985", \
                            "0.26038075, 0.27432475, 0.30784575, 0.38087775, 0.45910075, 0.52466975, 0.67384275, 0.80203075, 1.11100875, 1.40842275", \
                            "0.303621, 0.320894, 0.362588, 0.453579, 0.550635, 0.631036, 0.808974, 0.956414, 1.298457, 1.601791", \
                            "0.3425820833, 0.3639520833, 0.4157270833, 0.5290510833, 0.6497590833, 0.7492740833, 0.9663190833, 1.141154083, 1.530876083, 1.864284083", \
                            "0.3656421667, 0.3906371667, 0.4513031667, 0.5845481667, 0.7265741667, 0.8433911667, 1.096771167, 1.298385167, 1.735899167, 2.099835167", \
                            "0.3833243333, 0.4144833333, 0.4905013333, 0.6585683333, 0.8381903333, 0.9859163333, 1.304858333, 1.556171333, 2.087998333, 2.512807333");
                }
                fall_transition ("grid_11x10_aca6f334") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
                    values ("0.05366853, 0.05888383, 0.07313876, 0.11183772, 0.16439155, 0.21687163, 0.3608179, 0.5050334, 0.9000556, 1.295304", \
                            "0.05316509, 0.05842789, 0.07276564, 0.11160343, 0.1642564, 0.2168171, 0.3607947, 0.5050279, 0.9001202, 1.2953578", \
                            "0.0536116, 0.0585526, 0.0723744, 0.1110589, 0.1640424, 0.2166963, 0.3607547, 0.5050212, 0.9001139, 1.295372", \
                            "0.0685908, 0.0730418, 0.0851017, 0.1184071, 0.1672893, 0.2178707, 0.3605901, 0.5049467, 0.9000809, 1.2953702", \
                            "0.0908811, 0.0958699, 0.109132, 0.1432799, 0.1877386, 0.2333265, 0.3668965, 0.5064598, 0.9001003, 1.2953555", \
                            "0.1119915, 0.1176209, 0.1322823, 0.1688394, 0.214958, 0.2592826, 0.3835645, 0.5168699, 0.900622, 1.295332", \
                            "0.166583, 0.173996, 0.192722, 0.236929, 0.289102, 0.336995, 0.459511, 0.57793, 0.929714, 1.305326", \
                            "0.216126, 0.225138, 0.247775, 0.299634, 0.358584, 0.410891, 0.539976, 0.660896, 0.988217, 1.343248", \
                            "0.28019, 0.291336, 0.318999, 0.381134, 0.449654, 0.50866, 0.648741, 0.775386, 1.101062, 1.428251", \
                            "0.339116, 0.352366, 0.384856, 0.456809, 0.53452, 0.600294, 0.752238, 0.885741, 1.220154, 1.539693", \
                            "0.445316, 0.462344, 0.504216, 0.59514, 0.690834, 0.769607, 0.945788, 1.094367, 1.450375, 1.779929");
                }
            }
            timing () {
                related_pin  : "B1";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_ee267e20") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.0280254, 0.0766828, 0.209818");
                    values ("0.1635833667, 0.1795820667, 0.2221343667, 0.3351912667, 0.6401952667, 1.470562667, 3.739795667", \
                            "0.16738455, 0.18362065, 0.22682935, 0.34116985, 0.64663885, 1.47767675, 3.74740875", \
                            "0.18489515, 0.20100735, 0.24424595, 0.35955185, 0.66737115, 1.49841425, 3.76885325", \
                            "0.2408184333, 0.2566190333, 0.2991130333, 0.4134404333, 0.7219509333, 1.556568833, 3.826483833", \
                            "0.3732563, 0.3936715, 0.4451278, 0.5676915, 0.8748775, 1.7097275, 3.9833865", \
                            "0.51189575, 0.53988675, 0.60790775, 0.76090675, 1.09372975, 1.92832375, 4.20302575", \
                            "0.620238, 0.655454, 0.7403, 0.924662, 1.302865, 2.148302, 4.423318", \
                            "0.8610991667, 0.9117371667, 1.033774167, 1.296854167, 1.800991167, 2.767742167, 5.046097167", \
                            "1.070807333, 1.131684333, 1.279624333, 1.601352333, 2.218097333, 3.337132333, 5.670290333");
                }
                rise_transition ("grid_9x7_ee267e20") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.0280254, 0.0766828, 0.209818");
                    values ("0.1089837, 0.1291093, 0.1838026, 0.3320786, 0.7349629, 1.8340806, 4.838569", \
                            "0.1090185, 0.1291315, 0.1837897, 0.3320668, 0.7349243, 1.8340404, 4.838713", \
                            "0.1090772, 0.129174, 0.1838293, 0.3320737, 0.7349732, 1.8342022, 4.839079", \
                            "0.1109744, 0.130392, 0.1842535, 0.3321038, 0.7349641, 1.8340349, 4.838918", \
                            "0.1510666, 0.1704461, 0.2194885, 0.3501216, 0.735503, 1.834069, 4.839009", \
                            "0.211951, 0.233454, 0.287665, 0.419834, 0.768204, 1.834191, 4.839089", \
                            "0.272057, 0.296323, 0.356017, 0.495564, 0.830484, 1.844931, 4.8391", \
                            "0.419898, 0.451698, 0.528713, 0.698149, 1.060516, 1.968693, 4.839331", \
                            "0.537992, 0.576437, 0.669769, 0.872675, 1.279653, 2.177155, 4.884812");
                }
                cell_fall ("grid_14x11_b56b318b") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.00699293, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
                    values ("0.03780378667, 0.04232017667, 0.05405634667, 0.06941794667, 0.08441636667, 0.1247073667, 0.1645450667, 0.2729338667, 0.3812982667, 0.6769641667, 0.9723403667", \
                            "0.04443006, 0.04901171, 0.06086514, 0.07631535, 0.09137195, 0.13177255, 0.17169795, 0.28013405, 0.38813665, 0.68301815, 0.97842175", \
                            "0.0540128, 0.0586018, 0.0705446, 0.0861005, 0.1012289, 0.1417382, 0.1817308, 0.2903168, 0.3984521, 0.6935891, 0.9883105", \
                            "0.06406975, 0.06857055, 0.08035315, 0.09593275, 0.11110565, 0.15170065, 0.19173925, 0.30041185, 0.40861745, 0.70392125, 0.99866825", \
                            "0.08601834167, 0.09229844167, 0.1071457417, 0.1241219417, 0.1392254417, 0.1798735417, 0.2199914417, 0.3287900417, 0.4370851417, 0.7326296417, 1.027735542", \
                            "0.1020759333, 0.1097674333, 0.1279638333, 0.1487176333, 0.1665952333, 0.2082639333, 0.2483722333, 0.3572070333, 0.4655393333, 0.7611981333, 1.056419833", \
                            "0.1332691667, 0.1440908667, 0.1698000667, 0.1991408667, 0.2243293667, 0.2811722667, 0.3278740667, 0.4376623667, 0.5459335667, 0.8416046667, 1.136909667", \
                            "0.1539654, 0.1673143, 0.1990801, 0.2353717, 0.2665215, 0.3366172, 0.3938728, 0.5185765, 0.6267185, 0.9221725, 1.2174235", \
                            "0.173683225, 0.190081025, 0.229140625, 0.273791625, 0.312102625, 0.398178625, 0.468237625, 0.619732625, 0.740653625, 1.035989625, 1.331048625", \
                            "0.18655675, 0.20563275, 0.25109975, 0.30308275, 0.34767575, 0.44777575, 0.52909975, 0.70427175, 0.84327375, 1.15017175, 1.44492475", \
                            "0.199771, 0.223475, 0.28009, 0.344857, 0.400396, 0.524943, 0.625933, 0.842557, 1.013358, 1.375827, 1.673456", \
                            "0.2012860833, 0.2305490833, 0.3004220833, 0.3805140833, 0.4492140833, 0.6032180833, 0.7279210833, 0.9946200833, 1.203984083, 1.645029083, 1.990801083", \
                            "0.1908151667, 0.2247551667, 0.3061241667, 0.3995041667, 0.4796851667, 0.6594481667, 0.8049571667, 1.115685167, 1.359005167, 1.869425167, 2.267263167", \
                            "0.1483553333, 0.1903783333, 0.2912963333, 0.4073583333, 0.5072313333, 0.7314803333, 0.9131023333, 1.300595333, 1.603260333, 2.235092333, 2.724475333");
                }
                fall_transition ("grid_14x11_b56b318b") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.00699293, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
                    values ("0.04165487, 0.04663635, 0.06044423, 0.07951483, 0.09866341, 0.15126049, 0.20399875, 0.348426, 0.4928923, 0.8882218, 1.2833586", \
                            "0.04158321, 0.04658847, 0.06043233, 0.07950883, 0.09864955, 0.15126432, 0.20399, 0.3484138, 0.4928825, 0.8881352, 1.2833284", \
                            "0.04145469, 0.04633845, 0.0602568, 0.0794657, 0.0986489, 0.1512641, 0.2039993, 0.3484455, 0.4929035, 0.8882212, 1.283408", \
                            "0.0438386, 0.0482393, 0.0609932, 0.0794234, 0.0985742, 0.1512608, 0.2039985, 0.3484502, 0.4929182, 0.8881432, 1.2834267", \
                            "0.0564943, 0.0607639, 0.0711608, 0.086606, 0.103181, 0.1520543, 0.2039751, 0.3484489, 0.4929332, 0.8882133, 1.2834305", \
                            "0.0685095, 0.0733015, 0.0853955, 0.1000409, 0.1146406, 0.1587118, 0.2068422, 0.3484285, 0.4928957, 0.8881913, 1.2834323", \
                            "0.0997388, 0.105832, 0.1210174, 0.1393613, 0.1558902, 0.1959351, 0.2355606, 0.3588816, 0.494761, 0.8881911, 1.2834198", \
                            "0.1274764, 0.1348273, 0.1528629, 0.1742282, 0.1933183, 0.2387509, 0.2786992, 0.387891, 0.5118172, 0.888287, 1.283347", \
                            "0.1626653, 0.171629, 0.1933031, 0.2186838, 0.2409905, 0.293335, 0.338453, 0.44502, 0.555077, 0.90199, 1.283621", \
                            "0.194715, 0.20513, 0.230219, 0.259313, 0.284644, 0.343363, 0.393286, 0.508877, 0.611973, 0.933017, 1.294989", \
                            "0.2525, 0.265612, 0.296931, 0.332807, 0.363739, 0.434155, 0.493024, 0.626218, 0.739167, 1.027326, 1.354541", \
                            "0.324637, 0.341132, 0.380376, 0.42493, 0.462995, 0.548499, 0.618592, 0.774388, 0.9036, 1.200194, 1.489825", \
                            "0.389503, 0.409122, 0.455673, 0.508247, 0.552864, 0.652205, 0.732802, 0.909347, 1.053684, 1.379233, 1.659966", \
                            "0.505523, 0.53075, 0.590397, 0.657536, 0.714168, 0.838922, 0.938833, 1.153207, 1.324952, 1.703616, 2.019156");
                }
            }
            timing () {
                related_pin  : "B2";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_10x7_fb6b1f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.0280254, 0.0766828, 0.209818");
                    values ("0.1993262667, 0.2148917667, 0.2562788667, 0.3682853667, 0.6735969667, 1.504036667, 3.773418667", \
                            "0.20483775, 0.22047815, 0.26254775, 0.37539185, 0.67871045, 1.50923075, 3.77863775", \
                            "0.22480095, 0.24050855, 0.28281365, 0.39635945, 0.70206665, 1.53145725, 3.80127325", \
                            "0.2819983333, 0.2976059333, 0.3397772333, 0.4532974333, 0.7597470333, 1.591659833, 3.859014833", \
                            "0.3593519667, 0.3755478667, 0.4179460667, 0.5313198667, 0.8376346667, 1.670070667, 3.940749667", \
                            "0.4262466, 0.444696, 0.4923845, 0.6092555, 0.9156285, 1.7482085, 4.0189305", \
                            "0.58455075, 0.60848975, 0.66875375, 0.81144875, 1.13556775, 1.96879475, 4.24062775", \
                            "0.712102, 0.74174, 0.815405, 0.984101, 1.348734, 2.189669, 4.462212", \
                            "0.9943851667, 1.037021167, 1.142546167, 1.380452167, 1.859504167, 2.810841167, 5.086966167", \
                            "1.232898333, 1.284564333, 1.413239333, 1.704905333, 2.288910333, 3.385890333, 5.711948333");
                }
                rise_transition ("grid_10x7_fb6b1f93") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.0280254, 0.0766828, 0.209818");
                    values ("0.1368082, 0.1571806, 0.2123826, 0.3614344, 0.7652892, 1.8655076, 4.871092", \
                            "0.1368097, 0.1571912, 0.2123581, 0.3614251, 0.7653186, 1.8655079, 4.871318", \
                            "0.1368204, 0.1572011, 0.2123812, 0.3614373, 0.7653221, 1.8656322, 4.871618", \
                            "0.1373793, 0.157591, 0.2125262, 0.3614482, 0.7653461, 1.865456, 4.871431", \
                            "0.150928, 0.1695405, 0.2207722, 0.3630684, 0.7653305, 1.865497, 4.871638", \
                            "0.17212, 0.1912153, 0.2392531, 0.3748977, 0.765464, 1.86553, 4.871524", \
                            "0.231513, 0.252353, 0.305808, 0.438138, 0.793709, 1.865654, 4.8716", \
                            "0.291846, 0.315081, 0.373191, 0.512202, 0.851621, 1.874521, 4.871635", \
                            "0.442422, 0.472707, 0.54698, 0.713486, 1.076465, 1.993191, 4.871533", \
                            "0.56286, 0.600047, 0.690687, 0.889445, 1.294559, 2.195904, 4.915274");
                }
                cell_fall ("grid_12x11_de138c11") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.00699293, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
                    values ("0.04268793667, 0.04719193667, 0.05891386667, 0.07427235667, 0.08927566667, 0.1295797667, 0.1694507667, 0.2779741667, 0.3862741667, 0.6819116667, 0.9773174667", \
                            "0.04996811, 0.0545124, 0.06630141, 0.08171165, 0.09674945, 0.13714325, 0.17709415, 0.28542435, 0.39335655, 0.68826045, 0.98366075", \
                            "0.06744955, 0.07203325, 0.08388335, 0.09942305, 0.11455735, 0.15509385, 0.19511255, 0.30379645, 0.41206695, 0.70772855, 1.00275325", \
                            "0.1037587333, 0.1101378333, 0.1257020333, 0.1444210333, 0.1614574333, 0.2035869333, 0.2438687333, 0.3528954333, 0.4613101333, 0.7571363333, 1.052513833", \
                            "0.1380236667, 0.1468183667, 0.1678795667, 0.1923337667, 0.2138484667, 0.2649470667, 0.3100782667, 0.4214654667, 0.5302139667, 0.8264006667, 1.121976667", \
                            "0.1622351, 0.1731978, 0.1993688, 0.2294581, 0.2555217, 0.3155919, 0.3670072, 0.4887735, 0.5987425, 0.8954375, 1.1912245", \
                            "0.186708725, 0.200419925, 0.233088625, 0.270460625, 0.302580625, 0.375266625, 0.435607625, 0.573416625, 0.693001625, 0.992343625, 1.288504625", \
                            "0.20394275, 0.22016475, 0.25878075, 0.30282175, 0.34052975, 0.42519275, 0.49445175, 0.64831075, 0.77840975, 1.08882375, 1.38552575", \
                            "0.224833, 0.245596, 0.294935, 0.351037, 0.398875, 0.505485, 0.59161, 0.777537, 0.928512, 1.27434, 1.578672", \
                            "0.2356370833, 0.2619680833, 0.3245640833, 0.3956620833, 0.4561510833, 0.5903020833, 0.6978780833, 0.9266340833, 1.107189083, 1.503259083, 1.839125083", \
                            "0.2335621667, 0.2647161667, 0.3389291667, 0.4233341667, 0.4951101667, 0.6540321667, 0.7810341667, 1.049248167, 1.258376167, 1.704806167, 2.072218167", \
                            "0.2073903333, 0.2467003333, 0.3406753333, 0.4479893333, 0.5394843333, 0.7420803333, 0.9036733333, 1.242985333, 1.504753333, 2.049834333, 2.480308333");
                }
                fall_transition ("grid_12x11_de138c11") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.00699293, 0.0102425, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
                    values ("0.04161608, 0.04660516, 0.06042963, 0.07949874, 0.09865838, 0.15124834, 0.20399792, 0.3484516, 0.4929324, 0.8881967, 1.2833014", \
                            "0.04158619, 0.04658563, 0.06041852, 0.07949974, 0.09865386, 0.1512478, 0.2039862, 0.3484507, 0.4929373, 0.8882022, 1.2833944", \
                            "0.0427828, 0.0475094, 0.0608181, 0.0795006, 0.0986094, 0.1512624, 0.2039782, 0.3484377, 0.4929383, 0.8881933, 1.2834344", \
                            "0.0584356, 0.0629967, 0.0752528, 0.0915828, 0.1081306, 0.1561377, 0.2062521, 0.3484551, 0.4929255, 0.8881373, 1.2834136", \
                            "0.0815653, 0.0867696, 0.1003181, 0.1178487, 0.1346967, 0.1791409, 0.2238207, 0.3560688, 0.4950825, 0.8882216, 1.28338", \
                            "0.1036058, 0.1094977, 0.1245388, 0.1435281, 0.1613755, 0.2073576, 0.2514536, 0.3740773, 0.5064344, 0.888859, 1.283329", \
                            "0.1329648, 0.1397683, 0.1568977, 0.1780814, 0.1975283, 0.246297, 0.291836, 0.410922, 0.533629, 0.899612, 1.284799", \
                            "0.160714, 0.168362, 0.187566, 0.210877, 0.232035, 0.283909, 0.331355, 0.452881, 0.570395, 0.919753, 1.29414", \
                            "0.212633, 0.221878, 0.24483, 0.272301, 0.296796, 0.355274, 0.407066, 0.53479, 0.65475, 0.979849, 1.333398", \
                            "0.279678, 0.291046, 0.318901, 0.351855, 0.38083, 0.448471, 0.506791, 0.645297, 0.770782, 1.094749, 1.420126", \
                            "0.341122, 0.354501, 0.387122, 0.425329, 0.458614, 0.535316, 0.599988, 0.750127, 0.882221, 1.214637, 1.533045", \
                            "0.450853, 0.46823, 0.510185, 0.558763, 0.600535, 0.694751, 0.772347, 0.945792, 1.093078, 1.446564, 1.774492");
                }
            }
            timing () {
                related_pin  : "C1";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_10x8_fa0fce5a") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.01913395, 0.0280254, 0.0766828, 0.209818");
                    values ("0.1490626667, 0.1649870667, 0.2072843667, 0.3205979667, 0.4742639667, 0.6266711667, 1.457554667, 3.727093667", \
                            "0.15258285, 0.16857435, 0.21149445, 0.32581375, 0.47904455, 0.63098445, 1.46262275, 3.73275475", \
                            "0.16916475, 0.18507575, 0.22792035, 0.34266325, 0.49716065, 0.65035765, 1.48137225, 3.75218725", \
                            "0.2268423333, 0.2424217333, 0.2846141333, 0.3985187333, 0.5527122333, 0.7060991333, 1.539804833, 3.805985833", \
                            "0.3126412667, 0.3289500667, 0.3698546667, 0.4822383667, 0.6356356667, 0.7885596667, 1.622130667, 3.892569667", \
                            "0.3844894, 0.4042838, 0.4534474, 0.5677705, 0.7203555, 0.8727925, 1.7053725, 3.9769645", \
                            "0.54325775, 0.57072175, 0.63890875, 0.79301875, 0.96298875, 1.11394475, 1.94319375, 4.21391275", \
                            "0.67017, 0.703717, 0.786882, 0.97468, 1.180375, 1.354009, 2.183663, 4.45192", \
                            "0.9570731667, 1.002809167, 1.117237167, 1.377645167, 1.663201167, 1.902667167, 2.868593167, 5.127629167", \
                            "1.196749333, 1.251322333, 1.388220333, 1.702569333, 2.049739333, 2.341616333, 3.510271333, 5.808448333");
                }
                rise_transition ("grid_10x8_fa0fce5a") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00136809, 0.00374336, 0.0102425, 0.01913395, 0.0280254, 0.0766828, 0.209818");
                    values ("0.13643111, 0.156919, 0.2122855, 0.3614314, 0.5637038, 0.7653354, 1.8655015, 4.8714", \
                            "0.1362781, 0.1568161, 0.2122454, 0.3614215, 0.5637179, 0.7653266, 1.8655042, 4.871383", \
                            "0.135613, 0.156337, 0.2120597, 0.3614169, 0.5636801, 0.7652682, 1.8656003, 4.871333", \
                            "0.1344511, 0.1543189, 0.2093089, 0.3610837, 0.563713, 0.7653331, 1.8655249, 4.871488", \
                            "0.1586784, 0.1757083, 0.223526, 0.3618518, 0.5629342, 0.7652772, 1.865476, 4.871243", \
                            "0.1854396, 0.2061357, 0.2541518, 0.3796616, 0.5666025, 0.764268, 1.865581, 4.871608", \
                            "0.253155, 0.278539, 0.339298, 0.474239, 0.632161, 0.803696, 1.865497, 4.871621", \
                            "0.312356, 0.342628, 0.413948, 0.567645, 0.735625, 0.888828, 1.87364, 4.871632", \
                            "0.444893, 0.48694, 0.585854, 0.791816, 1.005888, 1.184963, 2.041027, 4.871208", \
                            "0.550535, 0.601936, 0.722803, 0.97501, 1.233291, 1.444311, 2.321884, 4.920014");
                }
                cell_fall ("grid_16x13_a229f8cd") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00136809, 0.002555725, 0.00374336, 0.00699293, 0.0102425, 0.014688225, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
                    values ("0.01659893667, 0.01902678667, 0.02217519667, 0.02522338667, 0.03337053667, 0.04141086667, 0.05233974667, 0.06323040667, 0.08496486667, 0.1443128667, 0.2036519667, 0.3663389667, 0.5289937667", \
                            "0.02401437, 0.02648249, 0.02972117, 0.03285316, 0.04114732, 0.04927319, 0.0602794, 0.07122665, 0.09304015, 0.15253725, 0.21193895, 0.37425455, 0.53646085", \
                            "0.03224899, 0.03583766, 0.04000365, 0.04360206, 0.0520404, 0.060216, 0.0712739, 0.0822606, 0.1041246, 0.1637072, 0.2231638, 0.3856874, 0.5480125", \
                            "0.03830835, 0.04281275, 0.04805165, 0.05257435, 0.06277555, 0.07117545, 0.08225145, 0.09325335, 0.11514245, 0.17477045, 0.23426755, 0.39686215, 0.55932695", \
                            "0.05020014167, 0.05678644167, 0.06447094167, 0.07111344167, 0.08605474167, 0.09817824167, 0.1121623417, 0.1242468417, 0.1461907417, 0.2058404417, 0.2653635417, 0.4280529417, 0.5906149417", \
                            "0.05821503333, 0.06651743333, 0.07620663333, 0.08459223333, 0.1034501333, 0.1187153333, 0.1362503333, 0.1513325333, 0.1769789333, 0.2369435333, 0.2964540333, 0.4591363333, 0.6217574333", \
                            "0.06607435, 0.07646855, 0.08859985, 0.09910195, 0.12271605, 0.14180695, 0.16368075, 0.18243225, 0.21416925, 0.28090075, 0.34033295, 0.50296235, 0.66555095", \
                            "0.07145366667, 0.08370846667, 0.09802046667, 0.1103923667, 0.1382031667, 0.1606814667, 0.1863993667, 0.2084062667, 0.2455541667, 0.3230859667, 0.3843239667, 0.5468170667, 0.7093936667", \
                            "0.0776185, 0.093189, 0.1113515, 0.1270291, 0.1622539, 0.1906741, 0.223153, 0.2508926, 0.2975772, 0.3943832, 0.4689485, 0.6347355, 0.7971415", \
                            "0.079936125, 0.099540925, 0.122444625, 0.142177525, 0.186483525, 0.222163925, 0.262896625, 0.297625625, 0.355941625, 0.476264625, 0.568381625, 0.758953625, 0.921063625", \
                            "0.07762975, 0.10087275, 0.12791275, 0.15129075, 0.20365975, 0.24581675, 0.29386475, 0.33479575, 0.40344375, 0.54463575, 0.65230675, 0.87400475, 1.04533175", \
                            "0.064833, 0.094106, 0.128484, 0.158171, 0.224812, 0.278418, 0.339445, 0.391361, 0.478253, 0.656287, 0.791391, 1.067835, 1.278871", \
                            "0.03562008333, 0.07214808333, 0.1150380833, 0.1522420833, 0.2361220833, 0.3036900833, 0.3806810833, 0.4460590833, 0.5553680833, 0.7785360833, 0.9471830833, 1.290408083, 1.550944083", \
                            "-0.0008278333333, 0.04147716667, 0.09140916667, 0.1353081667, 0.2340291667, 0.3139681667, 0.4049811667, 0.4823911667, 0.6116151667, 0.8750631667, 1.073571167, 1.476131167, 1.780503167", \
                            "-0.04241175, 0.00523725, 0.06152325, 0.11081825, 0.22311825, 0.31404825, 0.41778325, 0.50613325, 0.65367325, 0.95402025, 1.17993825, 1.63682025, 1.98121425", \
                            "-0.08694266667, -0.03502066667, 0.02688333333, 0.08132233333, 0.2055753333, 0.3066983333, 0.4222543333, 0.5206703333, 0.6851023333, 1.019917333, 1.271388333, 1.778918333, 2.160591333");
                }
                fall_transition ("grid_16x13_a229f8cd") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00136809, 0.002555725, 0.00374336, 0.00699293, 0.0102425, 0.014688225, 0.01913395, 0.0280254, 0.0523541, 0.0766828, 0.1432504, 0.209818");
                    values ("0.02087993, 0.02382862, 0.0278479, 0.03184541, 0.04267472, 0.05339088, 0.06795929, 0.08247209, 0.11143934, 0.19064088, 0.2698412, 0.4865758, 0.7033327", \
                            "0.02187959, 0.02435617, 0.0280125, 0.03184162, 0.04267127, 0.05339099, 0.06795245, 0.08246153, 0.11143035, 0.1906465, 0.2698428, 0.4865917, 0.7033431", \
                            "0.02721973, 0.02891075, 0.03163741, 0.03466944, 0.04386778, 0.05377148, 0.067951, 0.082461, 0.1114386, 0.1906415, 0.2698539, 0.4865941, 0.7032705", \
                            "0.0343617, 0.0355809, 0.0373894, 0.0398197, 0.0475998, 0.0563866, 0.0693179, 0.082924, 0.1114369, 0.1906315, 0.2698434, 0.4865844, 0.7033435", \
                            "0.051894, 0.0531841, 0.0553263, 0.057644, 0.0641359, 0.0705203, 0.0805426, 0.0916608, 0.116055, 0.1907141, 0.2698565, 0.4865898, 0.7033162", \
                            "0.0675069, 0.0688398, 0.0711393, 0.0736588, 0.0808748, 0.0880046, 0.0972136, 0.1063721, 0.1273379, 0.1949609, 0.270214, 0.4865424, 0.7033089", \
                            "0.0876201, 0.088951, 0.0913964, 0.0941712, 0.1022771, 0.1103228, 0.1208523, 0.1307429, 0.1491417, 0.2081711, 0.2769586, 0.4865942, 0.7033094", \
                            "0.1061895, 0.1075319, 0.1101364, 0.1131434, 0.1219664, 0.1308205, 0.1424299, 0.1534183, 0.1736152, 0.2267165, 0.2897057, 0.488108, 0.703345", \
                            "0.1402234, 0.1416441, 0.1445164, 0.1479078, 0.1580317, 0.1682998, 0.1817979, 0.1946158, 0.2181924, 0.2732028, 0.326438, 0.5044032, 0.706199", \
                            "0.1835948, 0.1851348, 0.1883291, 0.1922735, 0.2040395, 0.2160479, 0.2318404, 0.2467749, 0.2743659, 0.338577, 0.392686, 0.546689, 0.729907", \
                            "0.223341, 0.224991, 0.228658, 0.233024, 0.246384, 0.259926, 0.277772, 0.294603, 0.325671, 0.397885, 0.458589, 0.603229, 0.7699", \
                            "0.295732, 0.297705, 0.302237, 0.307587, 0.323873, 0.340297, 0.361823, 0.382047, 0.419216, 0.505204, 0.577112, 0.737547, 0.88022", \
                            "0.386907, 0.389629, 0.39536, 0.402173, 0.422451, 0.442644, 0.468939, 0.493453, 0.538089, 0.640745, 0.726049, 0.91525, 1.070059", \
                            "0.469939, 0.473353, 0.480458, 0.488686, 0.512854, 0.536638, 0.567393, 0.595892, 0.647482, 0.7648, 0.861936, 1.076009, 1.250383", \
                            "0.547241, 0.55127, 0.559682, 0.569261, 0.597244, 0.6247, 0.659686, 0.692075, 0.750189, 0.881277, 0.988872, 1.225541, 1.417297", \
                            "0.619994, 0.624971, 0.634493, 0.645426, 0.677228, 0.708051, 0.747369, 0.783328, 0.847731, 0.991784, 1.10933, 1.366584, 1.574413");
                }
            }
        }
    }
}
