/* Written by abceff lib -corner ss -cells nand2_1 */
/* stamp 62fb39d4b43bf56a3347ebceb019f06c0c23447ba424db50efa9738cfc1c7369 */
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
    lu_table_template ("grid_12x12_2a93373a") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
    }
    lu_table_template ("grid_13x12_aaedba1b") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
    }
    lu_table_template ("grid_14x14_f6b5b69b") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
        index_2 ("0.0005, 0.00098378, 0.00146756, 0.00217753, 0.0028875, 0.00430744, 0.00639128, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.319682");
    }
    lu_table_template ("grid_16x14_1b8f9862") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
        index_2 ("0.0005, 0.00098378, 0.00146756, 0.0028875, 0.00430744, 0.00639128, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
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
            capacitance        : 0.002005033437;
            rise_capacitance   : 0.00200498125;
            fall_capacitance   : 0.002005085625;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.001954775938;
            rise_capacitance   : 0.00197446875;
            fall_capacitance   : 0.001935083125;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A) | (!B)";
            max_capacitance    : 0.1030515871;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_13x12_aaedba1b") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.02721205667, 0.03855059667, 0.05387860667, 0.06871768667, 0.1115533667, 0.1540333667, 0.2783475667, 0.4031120667, 0.7687988667, 1.134336667, 2.207431667, 3.280543667", \
                            "0.03493173, 0.04614679, 0.06177154, 0.07689145, 0.12021485, 0.16298385, 0.28767715, 0.41188465, 0.77663085, 1.14230275, 2.21553575, 3.28875275", \
                            "0.0472269, 0.0580341, 0.0735423, 0.0887266, 0.1323426, 0.1753247, 0.300427, 0.4250015, 0.7896335, 1.1531195, 2.2259665, 3.2991025", \
                            "0.05860155, 0.07048675, 0.08579195, 0.10092195, 0.14460365, 0.18770815, 0.31305395, 0.43780235, 0.80293465, 1.16728525, 2.23905825, 3.31225225", \
                            "0.07208499583, 0.08716459583, 0.1034684958, 0.1184735958, 0.1620985958, 0.2052589958, 0.3308211958, 0.4557346958, 0.8212544958, 1.186042896, 2.254342896, 3.326298896", \
                            "0.08391304167, 0.1017344417, 0.1209448417, 0.1362862417, 0.1797804417, 0.2229484417, 0.3486318417, 0.4736443417, 0.8394219417, 1.204491542, 2.273867542, 3.345422542", \
                            "0.1044302333, 0.1271941333, 0.1515775333, 0.1707750333, 0.2155128333, 0.2585957333, 0.3843394333, 0.5095030333, 0.8756368333, 1.241052833, 2.311774833, 3.380768833", \
                            "0.1502499667, 0.1846012667, 0.2212450667, 0.2498832667, 0.3127377667, 0.3601511667, 0.4856474667, 0.6108549667, 0.9773506667, 1.343214667, 2.415449667, 3.486479667", \
                            "0.1871416, 0.2309923, 0.2778962, 0.3145348, 0.39458, 0.4545419, 0.5875635, 0.7126595, 1.0792215, 1.4451925, 2.5181165, 3.5898705", \
                            "0.27079475, 0.33521475, 0.40521375, 0.46022675, 0.58051175, 0.67013375, 0.86025975, 1.00065475, 1.36683975, 1.73281575, 2.80623475, 3.87882475", \
                            "0.340589, 0.420468, 0.508503, 0.578286, 0.731738, 0.846282, 1.088445, 1.265953, 1.655227, 2.020996, 3.094396, 4.167236", \
                            "0.5075761667, 0.6188231667, 0.7442811667, 0.8455971667, 1.072375167, 1.243618167, 1.606935167, 1.872192167, 2.427428167, 2.834388167, 3.907009167, 4.979719167", \
                            "0.6546783333, 0.7886883333, 0.9416743333, 1.066549333, 1.349759333, 1.566179333, 2.028927333, 2.367616333, 3.074646333, 3.588868333, 4.720746333, 5.792983333");
                }
                rise_transition ("grid_13x12_aaedba1b") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.01965553, 0.0335252, 0.05387015, 0.07421777, 0.13392853, 0.19363444, 0.3688717, 0.5441316, 1.058392, 1.5726902, 3.0820177, 4.591135", \
                            "0.01965571, 0.03352522, 0.05387327, 0.0742101, 0.13392337, 0.1936393, 0.368893, 0.5441404, 1.0584994, 1.5728594, 3.0824919, 4.592297", \
                            "0.02163527, 0.03371526, 0.0538734, 0.0742135, 0.1339286, 0.1936435, 0.3688895, 0.5441158, 1.0584218, 1.5727677, 3.0826428, 4.592365", \
                            "0.0265125, 0.0365177, 0.0544294, 0.0742124, 0.1339301, 0.19363, 0.3688853, 0.5441282, 1.0584875, 1.5727913, 3.0824347, 4.59244", \
                            "0.0339696, 0.0429618, 0.058275, 0.0759662, 0.1339308, 0.1936398, 0.3688897, 0.5441379, 1.0584979, 1.572875, 3.082493, 4.592429", \
                            "0.0403129, 0.0510287, 0.0641512, 0.0800851, 0.1343448, 0.1936237, 0.3688622, 0.5441415, 1.0584797, 1.5728647, 3.082606, 4.592125", \
                            "0.0520831, 0.0649594, 0.079444, 0.0923705, 0.1399942, 0.1948352, 0.3688894, 0.5441345, 1.058435, 1.5728628, 3.082662, 4.592377", \
                            "0.0806057, 0.0991117, 0.1191369, 0.1353258, 0.1740965, 0.2177046, 0.3720923, 0.5441373, 1.0585071, 1.572729, 3.082638, 4.592223", \
                            "0.104675, 0.1284803, 0.1535435, 0.1733851, 0.2186202, 0.2560494, 0.3908912, 0.54935, 1.058466, 1.572856, 3.082578, 4.592399", \
                            "0.15969, 0.196655, 0.234955, 0.264305, 0.328323, 0.37747, 0.491489, 0.617499, 1.068432, 1.572894, 3.082587, 4.592363", \
                            "0.204782, 0.25259, 0.302686, 0.340874, 0.42253, 0.483329, 0.617577, 0.727065, 1.121866, 1.587453, 3.082489, 4.592306", \
                            "0.3098, 0.380071, 0.456596, 0.516027, 0.642553, 0.734307, 0.926629, 1.070599, 1.40424, 1.776339, 3.106974, 4.592346", \
                            "0.400487, 0.486484, 0.58296, 0.659335, 0.824422, 0.944076, 1.190592, 1.369852, 1.760028, 2.081444, 3.251273, 4.626339");
                }
                cell_fall ("grid_16x14_1b8f9862") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00098378, 0.00146756, 0.0028875, 0.00430744, 0.00639128, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.02510162667, 0.02991787667, 0.03453847667, 0.04760923667, 0.06040137667, 0.07900651667, 0.09752876667, 0.1344645667, 0.2427707667, 0.3512406667, 0.6694373667, 0.9875946667, 1.921430667, 2.855276667", \
                            "0.03074788, 0.03566462, 0.04041506, 0.05380912, 0.06680775, 0.08560155, 0.10424835, 0.14135905, 0.24982235, 0.35805365, 0.67543105, 0.99362175, 1.92747775, 2.86135075", \
                            "0.03949724, 0.04494559, 0.0496404, 0.0630995, 0.0762131, 0.0951461, 0.1138919, 0.1511368, 0.2598313, 0.3682391, 0.6859472, 1.0034205, 1.9366755, 2.8705565", \
                            "0.04617455, 0.05282895, 0.05862375, 0.07273415, 0.08585625, 0.10484245, 0.12364215, 0.16097065, 0.26980135, 0.37830425, 0.69623095, 1.01371525, 1.94664125, 2.88052625", \
                            "0.05951814167, 0.06889584167, 0.07703484167, 0.09673314167, 0.1127921417, 0.1327242417, 0.1515303417, 0.1889283417, 0.2979575417, 0.4065959417, 0.7248437417, 1.042748542, 1.974601542, 2.906500542", \
                            "0.06868833333, 0.08030603333, 0.09036813333, 0.1146444333, 0.1343586333, 0.1586873333, 0.1796383333, 0.2171942333, 0.3262381333, 0.4349295333, 0.7533246333, 1.071387833, 2.004009833, 2.936229833", \
                            "0.07782895, 0.09217895, 0.10457865, 0.13439855, 0.15852405, 0.18819675, 0.21362325, 0.25687635, 0.36627725, 0.47495695, 0.79342275, 1.11158375, 2.04473275, 2.97721975", \
                            "0.08423616667, 0.1009974667, 0.1154615667, 0.1501782667, 0.1781966667, 0.2125560667, 0.2419365667, 0.2917253667, 0.4065297667, 0.5151241667, 0.8335606667, 1.151750667, 2.085144667, 3.017936667", \
                            "0.0920738, 0.1130389, 0.131114, 0.1743983, 0.2092183, 0.2517983, 0.2880865, 0.3493194, 0.4858775, 0.5958425, 0.9140085, 1.2321745, 2.1657135, 3.0988865", \
                            "0.096412225, 0.122387825, 0.144782825, 0.198378125, 0.241421625, 0.293937625, 0.338574625, 0.413665625, 0.579916625, 0.708015625, 1.027723625, 1.345675625, 2.279138625, 3.212472625", \
                            "0.09610175, 0.12637775, 0.15250875, 0.21507775, 0.26532275, 0.32655875, 0.37855075, 0.46581675, 0.65824175, 0.80566675, 1.14187075, 1.45946375, 2.39263575, 3.32594275", \
                            "0.087386, 0.124911, 0.157367, 0.235272, 0.297927, 0.374299, 0.439097, 0.547638, 0.785831, 0.967129, 1.366799, 1.687876, 2.619995, 3.553083", \
                            "0.06459508333, 0.1104300833, 0.1501900833, 0.2459680833, 0.3232450833, 0.4175970833, 0.4976790833, 0.6318190833, 0.9252900833, 1.147576083, 1.633888083, 2.006130083, 2.941194083, 3.873512083", \
                            "0.03465516667, 0.08742516667, 0.1333171667, 0.2442441667, 0.3339981667, 0.4438091667, 0.5371481667, 0.6935441667, 1.035474167, 1.293851167, 1.856604167, 2.284801167, 3.263431167, 4.194610167", \
                            "0.00015325, 0.05895625, 0.11021125, 0.23441625, 0.33521025, 0.45877025, 0.56390825, 0.74028525, 1.12601525, 1.41709925, 2.04927725, 2.52834125, 3.58654325, 4.51640725", \
                            "-0.03756966667, 0.02662633333, 0.08267433333, 0.2188293333, 0.3295803333, 0.4655583333, 0.5814803333, 0.7761153333, 1.202026333, 1.523297333, 2.219676333, 2.745966333, 3.901883333, 4.838944333");
                }
                fall_transition ("grid_16x14_1b8f9862") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00098378, 0.00146756, 0.0028875, 0.00430744, 0.00639128, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.01753418, 0.02330467, 0.02906587, 0.04595234, 0.0628172, 0.08756129, 0.11230483, 0.16177595, 0.3069395, 0.4521245, 0.8782557, 1.3042918, 2.554988, 3.805644", \
                            "0.01748211, 0.02328581, 0.02905901, 0.04595123, 0.06282111, 0.08755792, 0.11230498, 0.1617769, 0.3069455, 0.4521062, 0.8781599, 1.3042475, 2.5550281, 3.805649", \
                            "0.02112086, 0.02559507, 0.0304735, 0.04609169, 0.0628147, 0.0875667, 0.1123006, 0.1617733, 0.3069628, 0.4521039, 0.8782559, 1.3043416, 2.5548628, 3.805574", \
                            "0.0257156, 0.0306752, 0.0347746, 0.0485215, 0.0637723, 0.0875749, 0.1122947, 0.1617658, 0.3069411, 0.4521033, 0.8781606, 1.3043538, 2.5549893, 3.805425", \
                            "0.0362393, 0.0425316, 0.0481552, 0.0624954, 0.0746355, 0.0945333, 0.1161622, 0.1624439, 0.3069556, 0.4521201, 0.8782538, 1.3043603, 2.5549642, 3.805731", \
                            "0.0460242, 0.0533804, 0.0598554, 0.0760502, 0.0899999, 0.1079574, 0.1269286, 0.1688167, 0.3069605, 0.45214, 0.8782037, 1.3043633, 2.55498, 3.805567", \
                            "0.0585875, 0.0674004, 0.0750088, 0.093701, 0.1094656, 0.1298187, 0.1479867, 0.1848351, 0.3116676, 0.4521601, 0.8781949, 1.3042607, 2.554825, 3.805642", \
                            "0.0701121, 0.0802624, 0.0889631, 0.1100085, 0.1275037, 0.149799, 0.1698074, 0.2056992, 0.3226514, 0.4558521, 0.8781857, 1.3043379, 2.555029, 3.805641", \
                            "0.0910003, 0.1036001, 0.1142888, 0.1397324, 0.1604455, 0.1864503, 0.2093672, 0.2499323, 0.3563116, 0.4765076, 0.878419, 1.30423, 2.554797, 3.805688", \
                            "0.1172417, 0.132891, 0.1460938, 0.1771662, 0.2020414, 0.2327734, 0.2594972, 0.30607, 0.418114, 0.524307, 0.893102, 1.304473, 2.554781, 3.805347", \
                            "0.141033, 0.159426, 0.174885, 0.211066, 0.239792, 0.274921, 0.305134, 0.357311, 0.480457, 0.584575, 0.925054, 1.315139, 2.554828, 3.805656", \
                            "0.183903, 0.207091, 0.226604, 0.272052, 0.307766, 0.350928, 0.387639, 0.450039, 0.59361, 0.711024, 1.020851, 1.373569, 2.555551, 3.805438", \
                            "0.237683, 0.266602, 0.291022, 0.347904, 0.392376, 0.445811, 0.490738, 0.566174, 0.735869, 0.871321, 1.195363, 1.507544, 2.593943, 3.805867", \
                            "0.286747, 0.320565, 0.349247, 0.41622, 0.468631, 0.531299, 0.583841, 0.671298, 0.865052, 1.017144, 1.373784, 1.676472, 2.681186, 3.832089", \
                            "0.332796, 0.370897, 0.403335, 0.479401, 0.539028, 0.610284, 0.669793, 0.768554, 0.98478, 1.152405, 1.539903, 1.859894, 2.801255, 3.896086", \
                            "0.376719, 0.41859, 0.454433, 0.538747, 0.605075, 0.684339, 0.750485, 0.85986, 1.097467, 1.280105, 1.696402, 2.036362, 2.945694, 3.988484");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_12x12_2a93373a") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.03819819667, 0.04874888667, 0.06372562667, 0.07846413667, 0.1212261667, 0.1636636667, 0.2881362667, 0.4130114667, 0.7787938667, 1.144454667, 2.217668667, 3.290902667", \
                            "0.04619067, 0.05692526, 0.07210055, 0.08697995, 0.13002125, 0.17270455, 0.29734815, 0.42146515, 0.78598805, 1.15168175, 2.22493575, 3.29815075", \
                            "0.07092425, 0.08158395, 0.09680755, 0.11177455, 0.15506665, 0.19794265, 0.32300715, 0.44766195, 0.81267105, 1.17696825, 2.24876025, 3.32193625", \
                            "0.08809809583, 0.09949529583, 0.1146272958, 0.1295658958, 0.1728763958, 0.2157999958, 0.3410014958, 0.4657613958, 0.8310981958, 1.195819896, 2.263686896, 3.335643896", \
                            "0.1032136417, 0.1166545417, 0.1326146417, 0.1475136417, 0.1907843417, 0.2337224417, 0.3589930417, 0.4838286417, 0.8493891417, 1.214326542, 2.283494542, 3.355048542", \
                            "0.1296492333, 0.1466474333, 0.1667460333, 0.1835005333, 0.2268092333, 0.2697120333, 0.3950370333, 0.5199476333, 0.8857528333, 1.251044833, 2.321580833, 3.390346833", \
                            "0.1894084667, 0.2147976667, 0.2447358667, 0.2695391667, 0.3267203667, 0.3717307667, 0.4969407667, 0.6218675667, 0.9879126667, 1.353531667, 2.425494667, 3.496371667", \
                            "0.2378047, 0.2702095, 0.3084295, 0.3400657, 0.4127189, 0.4691055, 0.5991755, 0.7240475, 1.0900865, 1.4557805, 2.5283405, 3.5999525", \
                            "0.34662575, 0.39477275, 0.45195475, 0.49946275, 0.60838875, 0.69248775, 0.87531675, 1.01255075, 1.37837775, 1.74404575, 2.81687475, 3.88938275", \
                            "0.435542, 0.495999, 0.568374, 0.628777, 0.767789, 0.875198, 1.107924, 1.281248, 1.667071, 2.032602, 3.105386, 4.177929", \
                            "0.6417391667, 0.7278651667, 0.8325551667, 0.9209581667, 1.127165167, 1.287796167, 1.636760167, 1.895550167, 2.442831167, 2.846508167, 3.918718167, 4.991071167", \
                            "0.8178453333, 0.9228763333, 1.051555333, 1.161275333, 1.419632333, 1.622960333, 2.067504333, 2.397861333, 3.094550333, 3.604323333, 4.732737333, 5.804716333");
                }
                rise_transition ("grid_12x12_2a93373a") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00146756, 0.0028875, 0.00430744, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.214299, 0.319682");
                    values ("0.02796375, 0.04194687, 0.06239159, 0.082822, 0.14269686, 0.20251909, 0.378003, 0.5534078, 1.0679638, 1.5825667, 3.0925089, 4.602355", \
                            "0.02796597, 0.04194497, 0.06239792, 0.08282258, 0.14269173, 0.2025239, 0.3779882, 0.5534152, 1.0680341, 1.5825554, 3.092461, 4.602424", \
                            "0.0302388, 0.0427467, 0.0623907, 0.0828193, 0.1426953, 0.2025346, 0.3779926, 0.553403, 1.0680212, 1.5824802, 3.0923707, 4.60249", \
                            "0.0359387, 0.0467991, 0.064483, 0.0834482, 0.1427021, 0.2025135, 0.3780176, 0.5534134, 1.0680288, 1.5825663, 3.09242, 4.60248", \
                            "0.0425851, 0.0527826, 0.0687467, 0.0862888, 0.1427634, 0.2025341, 0.3780068, 0.5534152, 1.0679894, 1.5825512, 3.092517, 4.602197", \
                            "0.0542254, 0.0667059, 0.0811474, 0.0961978, 0.1469302, 0.2031459, 0.3780122, 0.5533955, 1.067952, 1.5825415, 3.092588, 4.602431", \
                            "0.0830283, 0.1006011, 0.1203936, 0.1366163, 0.1771975, 0.2231229, 0.3804719, 0.5533748, 1.0680447, 1.582435, 3.092574, 4.602283", \
                            "0.10793, 0.1301159, 0.1546538, 0.1743962, 0.2198974, 0.2588819, 0.3976878, 0.557813, 1.067963, 1.582557, 3.092512, 4.602492", \
                            "0.166006, 0.199866, 0.236563, 0.265405, 0.32928, 0.378518, 0.494395, 0.62298, 1.077002, 1.582579, 3.09255, 4.602147", \
                            "0.213445, 0.257567, 0.305316, 0.342473, 0.423432, 0.48436, 0.618927, 0.729925, 1.12901, 1.5962, 3.092419, 4.60244", \
                            "0.319709, 0.387393, 0.461608, 0.51963, 0.64428, 0.735409, 0.927753, 1.072024, 1.407497, 1.782136, 3.116187, 4.602457", \
                            "0.40635, 0.492329, 0.587886, 0.663447, 0.826834, 0.945811, 1.191743, 1.371056, 1.761853, 2.084802, 3.258879, 4.635786");
                }
                cell_fall ("grid_14x14_f6b5b69b") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00098378, 0.00146756, 0.00217753, 0.0028875, 0.00430744, 0.00639128, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.319682");
                    values ("0.03052814667, 0.03518953667, 0.03970712667, 0.04620914667, 0.05263290667, 0.06536623667, 0.08393766667, 0.1024462667, 0.1393715667, 0.2476969667, 0.3562246667, 0.6743965667, 0.9925696667, 2.860242667", \
                            "0.03687438, 0.04166852, 0.04631186, 0.05296338, 0.05949918, 0.07238755, 0.09110415, 0.10971115, 0.14679855, 0.25517055, 0.36323845, 0.68068375, 0.99886775, 2.86658575", \
                            "0.05203185, 0.05761865, 0.06281205, 0.06987915, 0.07651955, 0.08957165, 0.10846995, 0.12720865, 0.16446665, 0.27324455, 0.38179055, 0.70002365, 1.01766725, 2.88848825", \
                            "0.06738304167, 0.07451534167, 0.08095694167, 0.08961234167, 0.09763404167, 0.1124590417, 0.1323345417, 0.1511972417, 0.1886269417, 0.2976636417, 0.4063124417, 0.7247234417, 1.042759542, 2.912882542", \
                            "0.07887563333, 0.08765923333, 0.09545563333, 0.1057177333, 0.1150366333, 0.1319132333, 0.1541637333, 0.1746444333, 0.2126947333, 0.3219872333, 0.4307574333, 0.7493109333, 1.067532833, 2.935538833", \
                            "0.1002252667, 0.1132674667, 0.1246766667, 0.1394233667, 0.1525079667, 0.1754044667, 0.2041826667, 0.2296384667, 0.2751314667, 0.3902214667, 0.4993871667, 0.8184226667, 1.136875667, 3.004381667", \
                            "0.1127205, 0.129548, 0.1441807, 0.1629699, 0.1795203, 0.2081836, 0.24355, 0.2740973, 0.3270761, 0.4555929, 0.5676975, 0.8873335, 1.2060535, 3.0742105", \
                            "0.122095625, 0.143757325, 0.162498125, 0.186439025, 0.207415625, 0.243486625, 0.287520625, 0.325046625, 0.388715625, 0.536171625, 0.659920625, 0.984113625, 1.303229625, 3.172067625", \
                            "0.12552875, 0.15159875, 0.17408375, 0.20271875, 0.22773275, 0.27057575, 0.32258775, 0.36662275, 0.44061975, 0.60714175, 0.74250375, 1.08048875, 1.40018675, 3.26983775", \
                            "0.122049, 0.155915, 0.185053, 0.222066, 0.254305, 0.309316, 0.375713, 0.431599, 0.524644, 0.728537, 0.887166, 1.265255, 1.593266, 3.465068", \
                            "0.1047730833, 0.1477380833, 0.1847340833, 0.2317550833, 0.2727200833, 0.3425920833, 0.4267370833, 0.4973400833, 0.6142640833, 0.8669550833, 1.058265083, 1.492913083, 1.854641083, 3.739389083", \
                            "0.08045916667, 0.1308121667, 0.1743121667, 0.2297551667, 0.2781611667, 0.3608721667, 0.4606041667, 0.5442441667, 0.6825671667, 0.9796991667, 1.202105167, 1.693331167, 2.088928167, 4.012953167", \
                            "0.05216125, 0.10881025, 0.15787425, 0.22059025, 0.27548825, 0.36952625, 0.48315025, 0.57856625, 0.73642225, 1.07455325, 1.32608925, 1.87314925, 2.30248825, 4.28583125", \
                            "0.02103433333, 0.08323633333, 0.1372473333, 0.2064353333, 0.2671233333, 0.3713343333, 0.4976153333, 0.6038073333, 0.7796213333, 1.155952333, 1.435027333, 2.036254333, 2.499540333, 4.557851333");
                }
                fall_transition ("grid_14x14_f6b5b69b") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00098378, 0.00146756, 0.00217753, 0.0028875, 0.00430744, 0.00639128, 0.00847512, 0.0126428, 0.02487545, 0.0371081, 0.07301205, 0.108916, 0.319682");
                    values ("0.01754204, 0.02330721, 0.02906721, 0.03751276, 0.0459499, 0.06281649, 0.08756274, 0.11229705, 0.1617682, 0.3069637, 0.4521341, 0.8782384, 1.3042342, 3.804698", \
                            "0.0175659, 0.02331563, 0.02907021, 0.0375137, 0.04595169, 0.06281764, 0.08756731, 0.1123038, 0.1617627, 0.3069636, 0.4521434, 0.87823, 1.3043162, 3.805688", \
                            "0.0217532, 0.0267024, 0.0317205, 0.0393863, 0.0472508, 0.0633594, 0.0875938, 0.1123053, 0.1617724, 0.3069617, 0.4521347, 0.8782159, 1.3043642, 3.805534", \
                            "0.0292473, 0.0347927, 0.0401162, 0.0476779, 0.0550344, 0.0693426, 0.0916465, 0.1147725, 0.1624252, 0.306958, 0.4521164, 0.8782533, 1.3043602, 3.805722", \
                            "0.0368468, 0.0428582, 0.0485117, 0.056428, 0.0640306, 0.0787234, 0.0994751, 0.1210346, 0.1664013, 0.3070877, 0.4521023, 0.8781767, 1.3043471, 3.805563", \
                            "0.0571221, 0.0645571, 0.0713557, 0.0805467, 0.0891073, 0.105095, 0.1270629, 0.1481703, 0.1891155, 0.3175607, 0.4555361, 0.8782512, 1.304331, 3.805492", \
                            "0.0760424, 0.0847793, 0.0926549, 0.1031516, 0.112786, 0.130392, 0.153931, 0.1760068, 0.2181143, 0.3385256, 0.4688841, 0.879132, 1.304308, 3.805432", \
                            "0.1012663, 0.1115921, 0.1208285, 0.1330301, 0.1440913, 0.1639741, 0.1899565, 0.213758, 0.258027, 0.378822, 0.498971, 0.890281, 1.305453, 3.805714", \
                            "0.125347, 0.136997, 0.147444, 0.16116, 0.173538, 0.19565, 0.224069, 0.249719, 0.296475, 0.42054, 0.538577, 0.910899, 1.314669, 3.805488", \
                            "0.170817, 0.184717, 0.197222, 0.213701, 0.228482, 0.254625, 0.287787, 0.317126, 0.36939, 0.50176, 0.62324, 0.972226, 1.353011, 3.805536", \
                            "0.229381, 0.246049, 0.261166, 0.281152, 0.299092, 0.3306, 0.370012, 0.404378, 0.464426, 0.610087, 0.738271, 1.088174, 1.438929, 3.807775", \
                            "0.281824, 0.301295, 0.319027, 0.342425, 0.363421, 0.400156, 0.445666, 0.484975, 0.552647, 0.712425, 0.848481, 1.208012, 1.551056, 3.832203", \
                            "0.329206, 0.351472, 0.37178, 0.398633, 0.422667, 0.464591, 0.516205, 0.560407, 0.635617, 0.809405, 0.953914, 1.325282, 1.67311, 3.875907", \
                            "0.372706, 0.397673, 0.420559, 0.450763, 0.477779, 0.524771, 0.582375, 0.631463, 0.714257, 0.901965, 1.055191, 1.43985, 1.793121, 3.936452");
                }
            }
        }
    }
}
