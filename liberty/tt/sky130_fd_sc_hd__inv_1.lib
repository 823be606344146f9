/* Written by abceff lib -corner tt -cells inv_1 */
/* stamp d49bdf01a797e11c1d9ad960d0ea41b7cacd12d2b1a37f0801a005c759e60e4f */
library ("abceff_inv_1_tt") {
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
    lu_table_template ("grid_11x11_04126738") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.181284");
    }
    lu_table_template ("grid_15x16_12907182") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
        index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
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
            capacitance        : 0.002056281944;
            rise_capacitance   : 0.002056261111;
            fall_capacitance   : 0.002056302778;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A)";
            max_capacitance    : 0.1387269088;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x11_04126738") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.181284");
                    values ("0.01722675667, 0.02427138667, 0.03316967667, 0.04178460667, 0.06423177667, 0.08635926667, 0.1449648667, 0.2034948667, 0.3597922667, 0.5160812667, 1.350539667", \
                            "0.02295894667, 0.02965708667, 0.03841469667, 0.04702702667, 0.06961972667, 0.09190026667, 0.1508373667, 0.2094527667, 0.3654702667, 0.5211354667, 1.355636167", \
                            "0.03495919333, 0.04336894333, 0.05194098333, 0.06039048333, 0.08284458333, 0.1051558833, 0.1642908833, 0.2231077833, 0.3795616833, 0.5355986833, 1.367240583", \
                            "0.04534825833, 0.05642035833, 0.06752425833, 0.07647205833, 0.09870505833, 0.1209245583, 0.1800323583, 0.2389125583, 0.3955843583, 0.5518748583, 1.384425458", \
                            "0.05410233333, 0.06749343333, 0.08083443333, 0.09163433333, 0.1148417333, 0.1369582333, 0.1959652333, 0.2548317333, 0.4115936333, 0.5679964333, 1.400973333", \
                            "0.07099608333, 0.08887888333, 0.1066452833, 0.1209343833, 0.1507817833, 0.1743792833, 0.2331014833, 0.2918663833, 0.4486009833, 0.6051100833, 1.439120583", \
                            "0.08542663333, 0.1069607333, 0.1284628333, 0.1457464333, 0.1816798333, 0.2098885333, 0.2705616333, 0.3291807333, 0.4857955333, 0.6423000333, 1.476763833", \
                            "0.1143224, 0.1423197, 0.1707519, 0.1937578, 0.2415891, 0.278903, 0.3552785, 0.4157873, 0.5719828, 0.7283495, 1.5629945", \
                            "0.1401619667, 0.1730242667, 0.2068829667, 0.2345127667, 0.2922774667, 0.3373773667, 0.4292267667, 0.5004491667, 0.6585921667, 0.8147341667, 1.649204167", \
                            "0.1944010833, 0.2355550833, 0.2787830833, 0.3146300833, 0.3906930833, 0.4506200833, 0.5727160833, 0.6667230833, 0.8578240833, 1.014673083, 1.848277083", \
                            "0.244828, 0.292204, 0.342471, 0.38454, 0.474894, 0.546804, 0.694187, 0.807703, 1.037106, 1.21449, 2.047701");
                }
                rise_transition ("grid_11x11_04126738") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.181284");
                    values ("0.01128918, 0.02006495, 0.03177151, 0.04347196, 0.07471149, 0.10595231, 0.18934959, 0.272762, 0.495466, 0.7181179, 1.907432", \
                            "0.01161418, 0.02006495, 0.03177191, 0.04347127, 0.07471302, 0.10595011, 0.18934959, 0.2727447, 0.4954383, 0.7181895, 1.9075018", \
                            "0.01790212, 0.02362748, 0.03323716, 0.04388737, 0.0747121, 0.1059482, 0.1893615, 0.2727647, 0.4954604, 0.7182024, 1.9074639", \
                            "0.0235251, 0.0311568, 0.038945, 0.0479925, 0.0756707, 0.1059507, 0.1893595, 0.272767, 0.4954559, 0.7181772, 1.9076549", \
                            "0.0287217, 0.037471, 0.0465862, 0.0542842, 0.0792278, 0.1074153, 0.1893486, 0.2727679, 0.4954497, 0.7181425, 1.9076258", \
                            "0.0391151, 0.0504722, 0.0618208, 0.0712583, 0.0927073, 0.1168696, 0.1913083, 0.2727581, 0.4954829, 0.7182018, 1.907645", \
                            "0.0479054, 0.061743, 0.0752732, 0.0862439, 0.1100367, 0.1311307, 0.1987726, 0.2752234, 0.4954772, 0.7181931, 1.9075374", \
                            "0.0647288, 0.0835119, 0.1017653, 0.1162014, 0.1462379, 0.170456, 0.2280727, 0.2945777, 0.4978443, 0.7181511, 1.907647", \
                            "0.0790217, 0.101683, 0.1240844, 0.1417687, 0.1778788, 0.2061855, 0.2666088, 0.3251538, 0.5117716, 0.720715, 1.907665", \
                            "0.107843, 0.136808, 0.166683, 0.190716, 0.239751, 0.277249, 0.353629, 0.414841, 0.572391, 0.757046, 1.907494", \
                            "0.134032, 0.167264, 0.202613, 0.23166, 0.291755, 0.337707, 0.429543, 0.500951, 0.655598, 0.820066, 1.908478");
                }
                cell_fall ("grid_15x16_12907182") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values ("0.01026689667, 0.01183684667, 0.01333802667, 0.01527478667, 0.01716460667, 0.02086909667, 0.02574016667, 0.03057297667, 0.04018979667, 0.05298701667, 0.06576258667, 0.09128486667, 0.1593888667, 0.2273745667, 0.4095144667, 0.5915858667", \
                            "0.01387464667, 0.01603405667, 0.01787247667, 0.01996285667, 0.02186745667, 0.02560952667, 0.03052428667, 0.03538886667, 0.04504856667, 0.05788168667, 0.07068277667, 0.09624456667, 0.1644017667, 0.2324889667, 0.4142851667, 0.5962441667", \
                            "0.016342765, 0.019182475, 0.021607925, 0.024421455, 0.026898835, 0.031189745, 0.036137005, 0.041010485, 0.050689315, 0.063541975, 0.076357675, 0.101940875, 0.170144375, 0.238280975, 0.420041175, 0.601511475", \
                            "0.01803314333, 0.02143774333, 0.02434908333, 0.02772958333, 0.03070720333, 0.03585981333, 0.04167187333, 0.04669998333, 0.05637388333, 0.06923088333, 0.08205278333, 0.1076467833, 0.1758707833, 0.2440338833, 0.4259128833, 0.6077023833", \
                            "0.02038165833, 0.02487175833, 0.02870885833, 0.03316665833, 0.03709675833, 0.04389435833, 0.05154715833, 0.05816085833, 0.06945315833, 0.08244675833, 0.09525405833, 0.1208412583, 0.1890787583, 0.2572606583, 0.4392325583, 0.6210997583", \
                            "0.02149493333, 0.02690083333, 0.03151623333, 0.03687673333, 0.04160013333, 0.04977173333, 0.05896573333, 0.06690103333, 0.08041833333, 0.09548003333, 0.1085574333, 0.1341025333, 0.2023125333, 0.2704950333, 0.4524904333, 0.6344250333", \
                            "0.02160198333, 0.02876798333, 0.03488228333, 0.04197858333, 0.04822648333, 0.05902878333, 0.07117068333, 0.08163898333, 0.09942938333, 0.1191749833, 0.1361007833, 0.1648313833, 0.2329405833, 0.3010673833, 0.4830479833, 0.6650164833", \
                            "0.01978303333, 0.02841943333, 0.03578973333, 0.04433913333, 0.05186583333, 0.06487333333, 0.07948553333, 0.09207573333, 0.1134515333, 0.1371314333, 0.1573872333, 0.1916808333, 0.2637432333, 0.3317556333, 0.5136347333, 0.6955879333", \
                            "0.01631016667, 0.02641466667, 0.03504196667, 0.04505336667, 0.05387026667, 0.06910126667, 0.08620866667, 0.1009418667, 0.1259380667, 0.1535991667, 0.1772287667, 0.2171533667, 0.2991089667, 0.3672677667, 0.5489574667, 0.7308511667", \
                            "0.0118673, 0.0232777, 0.0330179, 0.044332, 0.0542992, 0.0715215, 0.0908681, 0.1075263, 0.1357754, 0.1670156, 0.1936741, 0.2386654, 0.3307777, 0.40293, 0.5843575, 0.7661595", \
                            "0.001121566667, 0.01479096667, 0.02647776667, 0.04006096667, 0.05204146667, 0.07276436667, 0.09606076667, 0.1161127667, 0.1501277667, 0.1877100667, 0.2197527667, 0.2737327667, 0.3838853667, 0.4695651667, 0.6554101667, 0.8369471667", \
                            "-0.013226475, 0.002651125, 0.016253325, 0.032084925, 0.046058225, 0.070264225, 0.097504325, 0.120978125, 0.160792425, 0.204784225, 0.242265225, 0.305354625, 0.433779625, 0.533356625, 0.737692625, 0.918810625", \
                            "-0.02891771667, -0.01112421667, 0.004149283333, 0.02195598333, 0.03768748333, 0.06497188333, 0.09571308333, 0.1222290833, 0.1672250833, 0.2169550833, 0.2593220833, 0.3305980833, 0.4754580833, 0.5875350833, 0.8166870833, 1.000962083", \
                            "-0.04554645833, -0.02605045833, -0.009279458333, 0.01030054167, 0.02761854167, 0.05768554167, 0.09159554167, 0.1208705417, 0.1705945417, 0.2255745417, 0.2724125417, 0.3512005417, 0.5111745417, 0.6347715417, 0.8869075417, 1.083373542", \
                            "-0.062855, -0.041822, -0.023689, -0.002497, 0.016276, 0.048892, 0.085725, 0.117543, 0.171634, 0.231474, 0.282476, 0.368249, 0.54231, 0.676624, 0.950215, 1.162899");
                }
                fall_transition ("grid_15x16_12907182") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values ("0.00448664, 0.00623086, 0.00799494, 0.0103496, 0.01270555, 0.01741711, 0.02370802, 0.02999832, 0.04257653, 0.05936949, 0.07616478, 0.1097569, 0.19945758, 0.2891566, 0.5287077, 0.7681823", \
                            "0.00687417, 0.00825274, 0.00949358, 0.0113544, 0.01336086, 0.01764313, 0.02370642, 0.0299985, 0.04257714, 0.05937029, 0.07616618, 0.10975525, 0.1994489, 0.289169, 0.5286951, 0.7681963", \
                            "0.00929903, 0.01111297, 0.01269545, 0.01458339, 0.01619112, 0.01973981, 0.02501607, 0.03066682, 0.04263368, 0.05937475, 0.07617077, 0.10976449, 0.1994667, 0.2891708, 0.5286919, 0.7682462", \
                            "0.01151288, 0.01363552, 0.01546807, 0.01763799, 0.01959484, 0.02300558, 0.02759248, 0.0326708, 0.04371674, 0.05955482, 0.0761695, 0.1097546, 0.1994625, 0.2891715, 0.5286968, 0.7682133", \
                            "0.01606219, 0.01880951, 0.0211487, 0.0238879, 0.0263252, 0.0306297, 0.0356199, 0.0400041, 0.049176, 0.0630397, 0.0780042, 0.1099271, 0.1994544, 0.2891677, 0.5287075, 0.7682415", \
                            "0.0200923, 0.0233934, 0.0261821, 0.0294144, 0.0322793, 0.0372895, 0.0430535, 0.0481517, 0.0570463, 0.0691835, 0.0827138, 0.1122972, 0.1994496, 0.2891565, 0.5287039, 0.7682447", \
                            "0.0282689, 0.0326489, 0.0363267, 0.0405555, 0.044264, 0.0507025, 0.0580071, 0.0643962, 0.0754874, 0.0881648, 0.0994861, 0.1244246, 0.2026777, 0.2892179, 0.5286685, 0.7682332", \
                            "0.0355444, 0.040832, 0.0452574, 0.0503329, 0.0547788, 0.0624391, 0.0710738, 0.0785938, 0.0915411, 0.1062259, 0.1190909, 0.1419633, 0.2124043, 0.2931246, 0.5286703, 0.7682123", \
                            "0.0432718, 0.0494562, 0.0546358, 0.0605739, 0.065763, 0.074678, 0.0846978, 0.093364, 0.1082351, 0.1249808, 0.1395862, 0.1649367, 0.228629, 0.3033784, 0.528903, 0.7682383", \
                            "0.0505236, 0.0575011, 0.0633539, 0.0700604, 0.0759195, 0.0859738, 0.0972444, 0.1069732, 0.1235869, 0.1422167, 0.1583895, 0.1863517, 0.2485417, 0.3178389, 0.532729, 0.7682491", \
                            "0.0640711, 0.0724234, 0.0794501, 0.0875109, 0.0945587, 0.1066449, 0.1201453, 0.1317631, 0.1515202, 0.1735322, 0.1925507, 0.2251878, 0.2943201, 0.3553187, 0.5509426, 0.772572", \
                            "0.078628, 0.088324, 0.0965197, 0.1059462, 0.1141726, 0.1283019, 0.1440821, 0.1576106, 0.1805971, 0.206088, 0.2280366, 0.2654545, 0.3441153, 0.407597, 0.584017, 0.791021", \
                            "0.0924313, 0.1033013, 0.1125096, 0.1231379, 0.1324398, 0.1484017, 0.1662224, 0.1814965, 0.2073809, 0.2360561, 0.260605, 0.302418, 0.389665, 0.459605, 0.625933, 0.819512", \
                            "0.1056935, 0.1176029, 0.127737, 0.139459, 0.149718, 0.16735, 0.18705, 0.203929, 0.232509, 0.264093, 0.291115, 0.336955, 0.432153, 0.508118, 0.674135, 0.855342", \
                            "0.118582, 0.131403, 0.142384, 0.155096, 0.166253, 0.185433, 0.206861, 0.22526, 0.256337, 0.290651, 0.31995, 0.369595, 0.472326, 0.553793, 0.727009, 0.896988");
                }
            }
        }
    }
}
