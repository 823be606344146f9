/* Written by abceff lib -corner ss -cells inv_1 */
/* stamp 36328fe31262769bd27ee45edcb69b24050e0482c1dfae2f4ec53d1dcd254225 */
library ("abceff_inv_1_ss") {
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
    lu_table_template ("grid_14x14_28c9ba97") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00101476, 0.00152952, 0.00310418, 0.00467884, 0.00949577, 0.0143127, 0.0216803, 0.0290479, 0.0437831, 0.08885855, 0.133934, 0.271821, 0.409708");
    }
    lu_table_template ("grid_17x18_894f92d1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.48856775, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
        index_2 ("0.0005, 0.00075738, 0.00101476, 0.00152952, 0.00231685, 0.00310418, 0.00467884, 0.007087305, 0.00949577, 0.0143127, 0.0216803, 0.0290479, 0.0437831, 0.066320825, 0.08885855, 0.133934, 0.271821, 0.409708");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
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
            capacitance        : 0.002005;
            rise_capacitance   : 0.0020049625;
            fall_capacitance   : 0.0020050375;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A)";
            max_capacitance    : 0.1040192933;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_14x14_28c9ba97") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00101476, 0.00152952, 0.00310418, 0.00467884, 0.00949577, 0.0143127, 0.0216803, 0.0290479, 0.0437831, 0.08885855, 0.133934, 0.271821, 0.409708");
                    values ("0.02340979667, 0.02955374667, 0.03537353667, 0.05230221667, 0.06872199667, 0.1181216667, 0.1671515667, 0.2416915667, 0.3171268667, 0.4672127667, 0.9262609667, 1.385253667, 2.789291667, 4.193350667", \
                            "0.03156907, 0.03742926, 0.04315786, 0.06019033, 0.07681155, 0.12667825, 0.17601645, 0.25113595, 0.32606045, 0.47558055, 0.93376215, 1.39280275, 2.79686375, 4.20095675", \
                            "0.04410744, 0.0498324, 0.0553985, 0.0722221, 0.0888237, 0.1388706, 0.1883912, 0.2637345, 0.3388674, 0.4888037, 0.9461635, 1.4031765, 2.8073015, 4.2113335", \
                            "0.05449185, 0.06201485, 0.06807375, 0.08469965, 0.10121455, 0.15124235, 0.20084025, 0.27630425, 0.35154205, 0.50165175, 0.95972025, 1.41681425, 2.82052925, 4.22467625", \
                            "0.06701029583, 0.07649589583, 0.08426349583, 0.1025921958, 0.1189909958, 0.1689026958, 0.2185151958, 0.2940606958, 0.3693771958, 0.5196632958, 0.9782018958, 1.435722896, 2.834585896, 4.238695896", \
                            "0.07795644167, 0.08922534167, 0.09842054167, 0.1201107417, 0.1369607417, 0.1867319417, 0.2363129417, 0.3118839417, 0.3872419417, 0.5376429417, 0.9965145417, 1.454524542, 2.853758542, 4.257913542", \
                            "0.09689633333, 0.1113552333, 0.1231276333, 0.1507279333, 0.1718036333, 0.2226969333, 0.2721776333, 0.3477109333, 0.4230981333, 0.5735851333, 1.032808833, 1.491281833, 2.890848833, 4.291860833", \
                            "0.1390878667, 0.1609410667, 0.1787400667, 0.2203296667, 0.2518176667, 0.3218626667, 0.3741115667, 0.4494280667, 0.5247347667, 0.6752106667, 1.134791667, 1.593772667, 2.996016667, 4.396169667", \
                            "0.1731191, 0.2009175, 0.2236598, 0.2769112, 0.3172133, 0.4064044, 0.4718815, 0.5516945, 0.6268725, 0.7772375, 1.2367945, 1.6959465, 3.0989655, 4.5003925", \
                            "0.25110675, 0.29139975, 0.32484675, 0.40418575, 0.46470675, 0.59871875, 0.69644175, 0.81335975, 0.90847475, 1.06561075, 1.52477175, 1.98384375, 3.38766075, 4.79069375", \
                            "0.317171, 0.36662, 0.408074, 0.507636, 0.584379, 0.755364, 0.880213, 1.029189, 1.149885, 1.344962, 1.813347, 2.272238, 3.675969, 5.079449", \
                            "0.4008380833, 0.4603310833, 0.5106650833, 0.6330720833, 0.7286190833, 0.9436430833, 1.101564083, 1.290035083, 1.442488083, 1.687831083, 2.220348083, 2.678953083, 4.082402083, 5.485819083", \
                            "0.4783391667, 0.5459471667, 0.6034841667, 0.7446441667, 0.8558601667, 1.108618167, 1.295453167, 1.518996167, 1.699771167, 1.990370167, 2.615723167, 3.086027167, 4.488994167, 5.892274167", \
                            "0.6230233333, 0.7035633333, 0.7726493333, 0.9440443333, 1.080836333, 1.396559333, 1.632874333, 1.917392333, 2.148137333, 2.519059333, 3.313615333, 3.885938333, 5.302754333, 6.705703333");
                }
                rise_transition ("grid_14x14_28c9ba97") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00101476, 0.00152952, 0.00310418, 0.00467884, 0.00949577, 0.0143127, 0.0216803, 0.0290479, 0.0437831, 0.08885855, 0.133934, 0.271821, 0.409708");
                    values ("0.01579641, 0.02318084, 0.03056144, 0.05313256, 0.07569002, 0.14471195, 0.21372153, 0.3192563, 0.4247837, 0.6358976, 1.2814785, 1.9272441, 3.902082, 5.875559", \
                            "0.01579762, 0.02318125, 0.03056174, 0.05313046, 0.0756966, 0.14471381, 0.2137254, 0.3192778, 0.4248268, 0.635922, 1.2816436, 1.9274073, 3.902604, 5.877352", \
                            "0.01884852, 0.02463602, 0.0311081, 0.0531305, 0.0756975, 0.1447, 0.2137159, 0.3192757, 0.424827, 0.6359044, 1.2815718, 1.9272962, 3.902356, 5.877961", \
                            "0.0244836, 0.028922, 0.0343657, 0.0538959, 0.075698, 0.1447141, 0.2137158, 0.3192713, 0.4248153, 0.6359204, 1.281654, 1.9273194, 3.902785, 5.877679", \
                            "0.0307329, 0.0367596, 0.0412766, 0.0579384, 0.077526, 0.1447049, 0.2137147, 0.3192717, 0.4248264, 0.6359314, 1.2816921, 1.92743, 3.902641, 5.87807", \
                            "0.0365773, 0.0433881, 0.0491065, 0.0639127, 0.0816142, 0.1449291, 0.2137251, 0.3192651, 0.4248291, 0.6359131, 1.2815968, 1.9274601, 3.902707, 5.877721", \
                            "0.0474196, 0.0556993, 0.0625564, 0.0792821, 0.0937319, 0.1498099, 0.2142882, 0.3192621, 0.424815, 0.6359173, 1.2816784, 1.927297, 3.902859, 5.878034", \
                            "0.0734392, 0.0856436, 0.095455, 0.1185262, 0.1365614, 0.1817815, 0.2341799, 0.3260619, 0.425902, 0.6358683, 1.2816509, 1.927454, 3.902577, 5.878249", \
                            "0.0951727, 0.1110235, 0.1235987, 0.1525639, 0.1746513, 0.2258819, 0.2698508, 0.3498052, 0.4400968, 0.637508, 1.281615, 1.927384, 3.90278, 5.878257", \
                            "0.144434, 0.168966, 0.188541, 0.232919, 0.26568, 0.337824, 0.392214, 0.460733, 0.529563, 0.691421, 1.283386, 1.927416, 3.902824, 5.878205", \
                            "0.184836, 0.216152, 0.241527, 0.299558, 0.34214, 0.43393, 0.500982, 0.583493, 0.653535, 0.789378, 1.318515, 1.929645, 3.902843, 5.878201", \
                            "0.234666, 0.27341, 0.305391, 0.379898, 0.435075, 0.552969, 0.637002, 0.738204, 0.822, 0.963222, 1.419111, 1.975159, 3.902824, 5.878257", \
                            "0.280029, 0.324605, 0.361914, 0.450339, 0.516712, 0.65886, 0.759243, 0.878008, 0.975072, 1.136239, 1.557505, 2.065027, 3.904041, 5.878112", \
                            "0.363678, 0.417027, 0.462673, 0.573545, 0.658879, 0.844517, 0.97543, 1.128248, 1.250765, 1.449337, 1.89932, 2.326096, 3.982333, 5.878923");
                }
                cell_fall ("grid_17x18_894f92d1") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.48856775, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00075738, 0.00101476, 0.00152952, 0.00231685, 0.00310418, 0.00467884, 0.007087305, 0.00949577, 0.0143127, 0.0216803, 0.0290479, 0.0437831, 0.066320825, 0.08885855, 0.133934, 0.271821, 0.409708");
                    values ("0.01430324667, 0.01579177667, 0.01722460667, 0.01998037667, 0.02403932667, 0.02800767667, 0.03582963667, 0.04767937667, 0.05947882667, 0.08301666667, 0.1189462667, 0.1548374667, 0.2266370667, 0.3367494667, 0.4468002667, 0.6669158667, 1.340221667, 2.013445667", \
                            "0.02115764, 0.0229045, 0.02440149, 0.02719607, 0.03134011, 0.03538427, 0.04331506, 0.0552639, 0.06712415, 0.09074225, 0.12676445, 0.16274205, 0.23461755, 0.34443155, 0.45416765, 0.67361605, 1.34693775, 2.02019875", \
                            "0.02787622, 0.03040587, 0.03266979, 0.03663494, 0.04173606, 0.0460574, 0.0540233, 0.0660327, 0.0779375, 0.1016138, 0.1376945, 0.1737123, 0.2456694, 0.3556237, 0.4655107, 0.6851251, 1.3566875, 2.0300025", \
                            "0.03281345, 0.03597635, 0.03880985, 0.04377545, 0.05016775, 0.05562425, 0.06482265, 0.07689505, 0.08881415, 0.11252055, 0.14863285, 0.18467085, 0.25666445, 0.36667985, 0.47663525, 0.69640015, 1.36777525, 2.04086325", \
                            "0.04241374167, 0.04703404167, 0.05116384167, 0.05839684167, 0.06770194167, 0.07563894167, 0.08898504167, 0.1055555417, 0.1194133417, 0.1434261417, 0.1795448417, 0.2156023417, 0.2876360417, 0.3977183417, 0.5077411417, 0.7276812417, 1.399975542, 2.071364542", \
                            "0.04869113333, 0.05453833333, 0.05975663333, 0.06887523333, 0.08057693333, 0.09054323333, 0.1072798333, 0.1280085333, 0.1452856333, 0.1739341333, 0.2106123333, 0.2466430333, 0.3186600333, 0.4287470333, 0.5387916333, 0.7588063333, 1.431424833, 2.103461833", \
                            "0.05448755, 0.06185265, 0.06841605, 0.07986015, 0.09451455, 0.10696195, 0.12781725, 0.15358435, 0.17500705, 0.21040625, 0.25382275, 0.29054035, 0.36246955, 0.47251015, 0.58254645, 0.80258375, 1.47541375, 2.14788475", \
                            "0.05804456667, 0.06677236667, 0.07454156667, 0.08806976667, 0.1053621667, 0.1200264667, 0.1445463667, 0.1747721667, 0.1998540667, 0.2412166667, 0.2917727667, 0.3336809667, 0.4064113667, 0.5163654667, 0.6263567667, 0.8463666667, 1.519279667, 2.191902667", \
                            "0.0610357, 0.0721697, 0.082073, 0.0993016, 0.1212858, 0.1398879, 0.170908, 0.2090101, 0.2405358, 0.2923604, 0.3554685, 0.4075609, 0.4933775, 0.6043055, 0.7141585, 0.9340415, 1.6069185, 2.2797475", \
                            "0.059651125, 0.073683325, 0.086174525, 0.107902625, 0.135624325, 0.159057125, 0.198069825, 0.245854625, 0.285272625, 0.349862625, 0.428212625, 0.492672625, 0.598464625, 0.727541625, 0.838210625, 1.057778625, 1.730409625, 2.403225625", \
                            "0.05437575, 0.07089975, 0.08563375, 0.11130275, 0.14407575, 0.17179075, 0.21791175, 0.27433675, 0.32078675, 0.39674375, 0.48862175, 0.56402675, 0.68744375, 0.83754275, 0.96159875, 1.18181275, 1.85399475, 2.52675175", \
                            "0.046584875, 0.065323875, 0.082054875, 0.111255875, 0.148583875, 0.180183875, 0.232781875, 0.297100875, 0.350005875, 0.436382875, 0.540647875, 0.626027875, 0.765552875, 0.934769875, 1.074311875, 1.306124875, 1.977703875, 2.650313875", \
                            "0.037008, 0.057749, 0.076288, 0.108703, 0.150204, 0.185377, 0.243971, 0.315639, 0.374551, 0.470624, 0.586435, 0.681122, 0.835571, 1.022575, 1.176451, 1.429618, 2.10159, 2.773918", \
                            "0.003728083333, 0.02928008333, 0.05221008333, 0.09244108333, 0.1442180833, 0.1882530833, 0.2618270833, 0.3519640833, 0.4260890833, 0.5468460833, 0.6919690833, 0.8103180833, 1.002687083, 1.234581083, 1.424744083, 1.736227083, 2.451284083, 3.122702083", \
                            "-0.03553683333, -0.005983833333, 0.02061916667, 0.06743716667, 0.1279381667, 0.1795681667, 0.2660941667, 0.3724091667, 0.4599481667, 0.6025651667, 0.7738261667, 0.9132281667, 1.139310167, 1.411078167, 1.633301167, 1.996389167, 2.801821167, 3.472228167", \
                            "-0.07858375, -0.04556475, -0.01577975, 0.03678725, 0.10497125, 0.16331825, 0.26136525, 0.38217625, 0.48185325, 0.64440225, 0.83955225, 0.99824725, 1.25518825, 1.56342225, 1.81499725, 2.22514925, 3.13153925, 3.82245825", \
                            "-0.1242666667, -0.08818666667, -0.05557866667, 0.002130333333, 0.07719033333, 0.1416053333, 0.2501083333, 0.3841813333, 0.4950013333, 0.6759233333, 0.8932223333, 1.069912333, 1.355708333, 1.697887333, 1.976745333, 2.430627333, 3.430676333, 4.173304333");
                }
                fall_transition ("grid_17x18_894f92d1") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.48856775, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00075738, 0.00101476, 0.00152952, 0.00231685, 0.00310418, 0.00467884, 0.007087305, 0.00949577, 0.0143127, 0.0216803, 0.0290479, 0.0437831, 0.066320825, 0.08885855, 0.133934, 0.271821, 0.409708");
                    values ("0.00700296, 0.0086767, 0.01035233, 0.01370459, 0.01883156, 0.02395796, 0.03421451, 0.04989913, 0.06558553, 0.09694853, 0.14493833, 0.19292256, 0.2888851, 0.4356647, 0.5824417, 0.8759835, 1.7738932, 2.6717263", \
                            "0.0087628, 0.00997299, 0.01129833, 0.01417567, 0.01891678, 0.02395821, 0.03421466, 0.0498997, 0.06558357, 0.09695032, 0.14493863, 0.1929023, 0.2888735, 0.4356671, 0.5824399, 0.8759779, 1.7738743, 2.6720222", \
                            "0.01319128, 0.01477326, 0.016217, 0.01876985, 0.02233571, 0.02637609, 0.03526599, 0.05002053, 0.0655855, 0.0969568, 0.1449353, 0.1929123, 0.2888653, 0.435664, 0.5823869, 0.8760015, 1.773995, 2.6719132", \
                            "0.01700752, 0.0189101, 0.0206296, 0.0237053, 0.0278018, 0.0313241, 0.0388944, 0.0521046, 0.0664284, 0.0969558, 0.1449313, 0.1929192, 0.288888, 0.4356604, 0.5824391, 0.8759547, 1.7740198, 2.6720003", \
                            "0.0264988, 0.0291616, 0.0315414, 0.0357305, 0.041214, 0.0459908, 0.0542926, 0.0650998, 0.0764779, 0.1022818, 0.1461272, 0.1929226, 0.2888879, 0.4356286, 0.5824399, 0.8760079, 1.7739427, 2.6719451", \
                            "0.0349224, 0.0382273, 0.0411624, 0.0462931, 0.0529309, 0.0586694, 0.0685527, 0.0812515, 0.0922622, 0.1141885, 0.1533224, 0.1963285, 0.2888977, 0.4356654, 0.5824408, 0.8759865, 1.7739446, 2.671928", \
                            "0.0457527, 0.0498634, 0.053489, 0.0597697, 0.067825, 0.074729, 0.0865328, 0.1015669, 0.1144897, 0.1367015, 0.1702143, 0.2085878, 0.2936864, 0.4356705, 0.5824483, 0.8760049, 1.7739795, 2.671931", \
                            "0.0557752, 0.0606186, 0.0648609, 0.0721896, 0.0815097, 0.0894682, 0.1029511, 0.1200576, 0.134651, 0.1596457, 0.1919814, 0.226257, 0.304733, 0.4388301, 0.5824439, 0.8760101, 1.774003, 2.672022", \
                            "0.0741991, 0.0803657, 0.0857515, 0.0949677, 0.1065721, 0.1163835, 0.132879, 0.1535805, 0.1711409, 0.2009285, 0.2387989, 0.2713391, 0.3383739, 0.4585634, 0.5910506, 0.875987, 1.774021, 2.672015", \
                            "0.097681, 0.1055177, 0.1123394, 0.1239767, 0.1384922, 0.1506615, 0.1709021, 0.1960052, 0.2171239, 0.2526932, 0.297545, 0.335856, 0.401564, 0.505165, 0.623905, 0.88698, 1.773898, 2.672006", \
                            "0.1191871, 0.128551, 0.136696, 0.150542, 0.167777, 0.182099, 0.205777, 0.234853, 0.25916, 0.299825, 0.350841, 0.394215, 0.468044, 0.565363, 0.671959, 0.915499, 1.774007, 2.671825", \
                            "0.139292, 0.15005, 0.159424, 0.175342, 0.19512, 0.211506, 0.238435, 0.271222, 0.298493, 0.343814, 0.400375, 0.448321, 0.529651, 0.633163, 0.730426, 0.956091, 1.777364, 2.671936", \
                            "0.158329, 0.170383, 0.180905, 0.198792, 0.220995, 0.239362, 0.269362, 0.305744, 0.335781, 0.385516, 0.447233, 0.499396, 0.58755, 0.699337, 0.795856, 1.00565, 1.791499, 2.672045", \
                            "0.207967, 0.223233, 0.236618, 0.259542, 0.288021, 0.31154, 0.349801, 0.395589, 0.432914, 0.494074, 0.568972, 0.631629, 0.73688, 0.869352, 0.98251, 1.177892, 1.874539, 2.693", \
                            "0.253729, 0.271696, 0.287561, 0.314862, 0.348972, 0.377202, 0.423017, 0.477654, 0.521821, 0.593437, 0.680217, 0.752376, 0.872706, 1.023137, 1.151212, 1.368855, 2.00142, 2.762746", \
                            "0.296994, 0.317288, 0.335326, 0.366521, 0.405702, 0.438242, 0.49115, 0.554089, 0.604794, 0.686351, 0.784358, 0.86519, 0.999326, 1.166173, 1.307559, 1.547105, 2.158142, 2.867347", \
                            "0.338581, 0.360896, 0.380816, 0.41551, 0.459341, 0.495883, 0.555462, 0.626241, 0.683183, 0.774289, 0.882951, 0.972097, 1.119082, 1.301059, 1.454754, 1.71458, 2.336386, 2.997888");
                }
            }
        }
    }
}
