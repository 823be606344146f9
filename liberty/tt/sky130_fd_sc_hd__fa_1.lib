/* Written by abceff lib -corner tt -cells fa_1 */
/* stamp 08b6bc68c1fd74f1e6e6ae4cba08c15c077c5513f4c639cfc30590925106aac4 */
library ("abceff_fa_1_tt") {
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
    lu_table_template ("grid_7x7_9cbfb908") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
    }
    lu_table_template ("grid_7x7_e09d1d69") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
    }
    lu_table_template ("grid_8x7_543adc7b") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
    }
    lu_table_template ("grid_8x7_981840dc") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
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
            capacitance        : 0.007587066667;
            rise_capacitance   : 0.007678055556;
            fall_capacitance   : 0.007496077778;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.006497613889;
            rise_capacitance   : 0.006589444444;
            fall_capacitance   : 0.006405783333;
        }
        pin ("CIN") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.005043746111;
            rise_capacitance   : 0.005070255556;
            fall_capacitance   : 0.005017236667;
        }
        pin ("COUT") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(A&B) | (A&CIN) | (B&CIN)";
            max_capacitance    : 0.1409924784;
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_981840dc") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.1379569667, 0.1471107667, 0.1673468667, 0.2123044667, 0.3200636667, 0.5957811667, 1.307454667", \
                            "0.1426604667, 0.1517694667, 0.1719382667, 0.2167990667, 0.3247260667, 0.5995773667, 1.311767167", \
                            "0.1522353833, 0.1613441833, 0.1815154833, 0.2263882833, 0.3341792833, 0.6100937833, 1.319929583", \
                            "0.1724849333, 0.1815873333, 0.2017301333, 0.2465205333, 0.3542224333, 0.6301313333, 1.342299333", \
                            "0.2138638333, 0.2233510333, 0.2441414333, 0.2893156333, 0.3970003333, 0.6729492333, 1.384257833", \
                            "0.2774187667, 0.2879052667, 0.3101591667, 0.3571497667, 0.4664041667, 0.7433571667, 1.455242167", \
                            "0.3214710833, 0.3333350833, 0.3576180833, 0.4065500833, 0.5163780833, 0.7940990833, 1.506675083", \
                            "0.349279, 0.362248, 0.388248, 0.439337, 0.550121, 0.827563, 1.541292");
                }
                rise_transition ("grid_8x7_981840dc") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0334075, 0.041645, 0.0622151, 0.1160779, 0.2623019, 0.6504279, 1.6607254", \
                            "0.0334024, 0.0416445, 0.0622127, 0.1160715, 0.262293, 0.6503958, 1.6606091", \
                            "0.0334038, 0.0416429, 0.0622014, 0.116056, 0.2622641, 0.6503803, 1.6606658", \
                            "0.0333695, 0.0416081, 0.0621933, 0.1160699, 0.2622825, 0.6503912, 1.660612", \
                            "0.0353493, 0.0436636, 0.0639942, 0.117047, 0.2624472, 0.6503433, 1.660662", \
                            "0.0406702, 0.0488032, 0.0687835, 0.1209694, 0.2656267, 0.65158, 1.660527", \
                            "0.047744, 0.05584, 0.075079, 0.125247, 0.2669, 0.653372, 1.661574", \
                            "0.054374, 0.062791, 0.081792, 0.1301, 0.268745, 0.654154, 1.66269");
                }
                cell_fall ("grid_7x7_e09d1d69") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.4056680667, 0.4185791667, 0.4443613667, 0.4910739667, 0.5733625667, 0.7251262667, 1.051538667", \
                            "0.4073962667, 0.4202900667, 0.4460974667, 0.4929346667, 0.5752400667, 0.7286687667, 1.051651167", \
                            "0.4140630833, 0.4269808833, 0.4527709833, 0.4995321833, 0.5818608833, 0.7353153833, 1.060841583", \
                            "0.4334799333, 0.4463840333, 0.4721549333, 0.5189110333, 0.6012044333, 0.7546667333, 1.079981333", \
                            "0.4870409333, 0.4999397333, 0.5257050333, 0.5724819333, 0.6547282333, 0.8081908333, 1.133549833", \
                            "0.6198561667, 0.6327191667, 0.6584411667, 0.7051551667, 0.7873751667, 0.9408851667, 1.266343167", \
                            "0.881337, 0.896135, 0.925498, 0.977741, 1.066754, 1.227067, 1.555892");
                }
                fall_transition ("grid_7x7_e09d1d69") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0587641, 0.0660745, 0.0811357, 0.1109016, 0.1737876, 0.3165705, 0.6946788", \
                            "0.0587642, 0.0660698, 0.0811304, 0.1108977, 0.1737922, 0.3165741, 0.6946528", \
                            "0.0587624, 0.0660649, 0.0811311, 0.1108953, 0.1738061, 0.3165587, 0.6946741", \
                            "0.0587585, 0.0660664, 0.0811284, 0.1108919, 0.1738118, 0.3165619, 0.6946727", \
                            "0.0587499, 0.0660604, 0.0811267, 0.1109006, 0.1738175, 0.3165466, 0.694585", \
                            "0.058933, 0.066252, 0.081345, 0.111124, 0.173999, 0.31662, 0.694566", \
                            "0.071877, 0.079762, 0.09569, 0.126002, 0.188975, 0.328511, 0.699437");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_981840dc") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.1279123667, 0.1370671667, 0.1573056667, 0.2022601667, 0.3100707667, 0.5858575667, 1.298181667", \
                            "0.1326036667, 0.1417587667, 0.1620008667, 0.2069815667, 0.3148567667, 0.5903483667, 1.302715167", \
                            "0.1431829833, 0.1523370833, 0.1725791833, 0.2175590833, 0.3254945833, 0.6009824833, 1.312095583", \
                            "0.1676505333, 0.1767930333, 0.1969968333, 0.2418732333, 0.3497446333, 0.6255747333, 1.337199333", \
                            "0.2198169333, 0.2292128333, 0.2497697333, 0.2947457333, 0.4025005333, 0.6784150333, 1.390327833", \
                            "0.2914700667, 0.3021676667, 0.3244458667, 0.3710582667, 0.4797611667, 0.7561561667, 1.468230167", \
                            "0.3373080833, 0.3497790833, 0.3746250833, 0.4233610833, 0.5324730833, 0.8092830833, 1.521797083", \
                            "0.364352, 0.37838, 0.405934, 0.457303, 0.567247, 0.843679, 1.556955");
                }
                rise_transition ("grid_8x7_981840dc") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0350092, 0.0433686, 0.0639934, 0.1172712, 0.2623291, 0.6504, 1.6606269", \
                            "0.0350051, 0.0433692, 0.0639949, 0.1172679, 0.262292, 0.6503664, 1.6605951", \
                            "0.0349822, 0.0433518, 0.063972, 0.1172741, 0.262294, 0.6503843, 1.6606879", \
                            "0.0349156, 0.0433006, 0.0639793, 0.1172871, 0.2623093, 0.650363, 1.6606376", \
                            "0.0373959, 0.0459991, 0.0667284, 0.1191342, 0.2626115, 0.6503545, 1.6605834", \
                            "0.0432759, 0.0509625, 0.0719294, 0.1241138, 0.2667655, 0.6517586, 1.660657", \
                            "0.052098, 0.059759, 0.078125, 0.129156, 0.268861, 0.653784, 1.661356", \
                            "0.059616, 0.067885, 0.085815, 0.1344, 0.271517, 0.654599, 1.66271");
                }
                cell_fall ("grid_7x7_e09d1d69") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.3723646667, 0.3852947667, 0.4111030667, 0.4578972667, 0.5403863667, 0.6925684667, 1.019091667", \
                            "0.3749416667, 0.3878583667, 0.4136674667, 0.4604956667, 0.5428548667, 0.6963020667, 1.020022167", \
                            "0.3822263833, 0.3951277833, 0.4209060833, 0.4677220833, 0.5500803833, 0.7034605833, 1.028754583", \
                            "0.4045978333, 0.4174962333, 0.4432677333, 0.4900564333, 0.5723850333, 0.7257754333, 1.050972333", \
                            "0.4676507333, 0.4805406333, 0.5062990333, 0.5530666333, 0.6353849333, 0.7887848333, 1.114082833", \
                            "0.6259991667, 0.6388661667, 0.6645761667, 0.7112581667, 0.7935181667, 0.9469611667, 1.272388167", \
                            "0.946035, 0.961648, 0.992447, 1.046289, 1.135611, 1.294398, 1.621478");
                }
                fall_transition ("grid_7x7_e09d1d69") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0587669, 0.0660777, 0.081144, 0.1130129, 0.1810419, 0.326113, 0.7010785", \
                            "0.058752, 0.0660621, 0.0811274, 0.1130143, 0.1810256, 0.3261072, 0.7010779", \
                            "0.0587474, 0.0660541, 0.0811184, 0.1129874, 0.1810167, 0.3261243, 0.7010673", \
                            "0.058744, 0.0660533, 0.0811239, 0.1129263, 0.1809741, 0.32611, 0.7010195", \
                            "0.0587324, 0.0660394, 0.0811102, 0.1127635, 0.1808356, 0.3260328, 0.7010397", \
                            "0.058791, 0.066124, 0.08125, 0.112926, 0.180807, 0.325938, 0.70095", \
                            "0.078039, 0.086013, 0.10172, 0.1304, 0.194636, 0.340701, 0.708388");
                }
            }
            timing () {
                related_pin  : "CIN";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_981840dc") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.1221785667, 0.1312832667, 0.1516187667, 0.1975713667, 0.3054707667, 0.5809462667, 1.292745667", \
                            "0.1268145667, 0.1359211667, 0.1562356667, 0.2022173667, 0.3102076667, 0.5853749667, 1.297058167", \
                            "0.1374200833, 0.1465272833, 0.1668007833, 0.2127639833, 0.3208246833, 0.5960134833, 1.307243583", \
                            "0.1620295333, 0.1711209333, 0.1912610333, 0.2370935333, 0.3451285333, 0.6207220333, 1.331718333", \
                            "0.2128244333, 0.2222404333, 0.2428645333, 0.2883173333, 0.3963627333, 0.6721098333, 1.383616833", \
                            "0.2807568667, 0.2915348667, 0.3139141667, 0.3606933667, 0.4702401667, 0.7466461667, 1.458495167", \
                            "0.3232140833, 0.3358410833, 0.3609250833, 0.4098750833, 0.5205000833, 0.7973850833, 1.509641083", \
                            "0.347317, 0.361539, 0.389453, 0.441145, 0.553373, 0.829973, 1.54297");
                }
                rise_transition ("grid_8x7_981840dc") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0354879, 0.0437429, 0.0642331, 0.1173936, 0.2621878, 0.6502695, 1.6603339", \
                            "0.0354906, 0.0437465, 0.0642338, 0.117396, 0.2621812, 0.6502643, 1.6603768", \
                            "0.0354944, 0.0437432, 0.0642364, 0.1174046, 0.26217, 0.6502471, 1.660428", \
                            "0.0355014, 0.0437706, 0.0642943, 0.1174708, 0.2621844, 0.6502323, 1.6603846", \
                            "0.0387049, 0.0467654, 0.0667048, 0.1187969, 0.2625349, 0.6501798, 1.6603097", \
                            "0.0490197, 0.0564553, 0.0748655, 0.1245435, 0.2659582, 0.651189, 1.660151", \
                            "0.059492, 0.067378, 0.085131, 0.131477, 0.268555, 0.652717, 1.6609", \
                            "0.068036, 0.076803, 0.095103, 0.139312, 0.271686, 0.65356, 1.661777");
                }
                cell_fall ("grid_7x7_e09d1d69") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.3412295667, 0.3539160667, 0.3792896667, 0.4254828667, 0.5079499667, 0.6612509667, 0.9870096667", \
                            "0.3440396667, 0.3567250667, 0.3821121667, 0.4283439667, 0.5107981667, 0.6644692667, 0.9884611667", \
                            "0.3520713833, 0.3647424833, 0.3901172833, 0.4363543833, 0.5188248833, 0.6725406833, 0.9978225833", \
                            "0.3761137333, 0.3887811333, 0.4141337333, 0.4603466333, 0.5428209333, 0.6965635333, 1.021992333", \
                            "0.4411169333, 0.4537758333, 0.4791113333, 0.5252897333, 0.6077512333, 0.7615158333, 1.087072833", \
                            "0.6008471667, 0.6134661667, 0.6387431667, 0.6848291667, 0.7672431667, 0.9210281667, 1.246699167", \
                            "0.911215, 0.926846, 0.957761, 1.011964, 1.102665, 1.262681, 1.590479");
                }
                fall_transition ("grid_7x7_e09d1d69") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0571654, 0.0644422, 0.0800731, 0.1158606, 0.1842561, 0.3276227, 0.7013812", \
                            "0.0571596, 0.0644396, 0.0800766, 0.1158625, 0.1842536, 0.327623, 0.7014751", \
                            "0.0571555, 0.0644419, 0.0800706, 0.1158605, 0.1842681, 0.3276015, 0.7014498", \
                            "0.0571554, 0.064438, 0.0800751, 0.1158779, 0.1842616, 0.3275814, 0.7014192", \
                            "0.0571332, 0.0644137, 0.080079, 0.1159079, 0.1843401, 0.3276286, 0.7014025", \
                            "0.057297, 0.064605, 0.081065, 0.116696, 0.184894, 0.327823, 0.701515", \
                            "0.078784, 0.087519, 0.106032, 0.143253, 0.209099, 0.343184, 0.706902");
                }
            }
        }
        pin ("SUM") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
            max_capacitance    : 0.1408301033;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.5666561667, 0.5762638667, 0.5968926667, 0.6415099667, 0.7476875667, 1.020136667, 1.727268667", \
                            "0.5683710667, 0.5779824667, 0.5985826667, 0.6432913667, 0.7498715667, 1.020432167, 1.726880167", \
                            "0.5750093833, 0.5846256833, 0.6052773833, 0.6499230833, 0.7565970833, 1.028893583, 1.728738583", \
                            "0.5944106333, 0.6040275333, 0.6246719333, 0.6693458333, 0.7760080333, 1.048656333, 1.755134333", \
                            "0.6478935333, 0.6575061333, 0.6781434333, 0.7228684333, 0.8295268333, 1.102184833, 1.808586833", \
                            "0.7806951667, 0.7897291667, 0.8103671667, 0.8551071667, 0.9617691667, 1.234453167, 1.941259167", \
                            "1.057608, 1.06752, 1.088491, 1.133423, 1.239994, 1.512661, 2.219531");
                }
                rise_transition ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.0398801, 0.0470931, 0.0659917, 0.1176336, 0.2612005, 0.6459018, 1.650857", \
                            "0.0398795, 0.0470927, 0.0659863, 0.1176332, 0.261208, 0.6458958, 1.650821", \
                            "0.0398739, 0.0470832, 0.06598, 0.1176224, 0.2611866, 0.6459162, 1.650918", \
                            "0.0398769, 0.047092, 0.0659924, 0.1176192, 0.2611992, 0.6458966, 1.65082", \
                            "0.0398822, 0.0471008, 0.0659983, 0.1176181, 0.2611988, 0.645924, 1.650806", \
                            "0.03996, 0.047164, 0.066043, 0.117664, 0.261214, 0.645921, 1.650774", \
                            "0.042009, 0.049, 0.067403, 0.118338, 0.261377, 0.645977, 1.650955");
                }
                cell_fall ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.3648497667, 0.3746132667, 0.3942896667, 0.4308186667, 0.4980868667, 0.6329129667, 0.9465541667", \
                            "0.3696014667, 0.3793642667, 0.3990401667, 0.4355619667, 0.5028562667, 0.6377257667, 0.9504521667", \
                            "0.3791089833, 0.3888735833, 0.4085484833, 0.4450719833, 0.5123845833, 0.6473584833, 0.9610505833", \
                            "0.3983079333, 0.4080738333, 0.4277456333, 0.4642551333, 0.5315469333, 0.6665075333, 0.9800413333", \
                            "0.4380564333, 0.4478207333, 0.4674906333, 0.5039871333, 0.5712696333, 0.7062247333, 1.019689833", \
                            "0.5056781667, 0.5153851667, 0.5349411667, 0.5713031667, 0.6385451667, 0.7734921667, 1.086948167", \
                            "0.591142, 0.600896, 0.620549, 0.656969, 0.724113, 0.858741, 1.171299");
                }
                fall_transition ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.0459069, 0.0514227, 0.0661545, 0.0967916, 0.156814, 0.2984196, 0.6828813", \
                            "0.0459029, 0.0514209, 0.0661524, 0.0968076, 0.1568256, 0.2984879, 0.6829712", \
                            "0.0459071, 0.0514221, 0.0661423, 0.0967738, 0.1567925, 0.2984617, 0.6829808", \
                            "0.045906, 0.0514234, 0.06613, 0.0967576, 0.1567765, 0.2984347, 0.6829497", \
                            "0.045915, 0.0514269, 0.0661483, 0.0967563, 0.1567884, 0.2984801, 0.6829566", \
                            "0.045732, 0.05122, 0.065892, 0.096408, 0.156552, 0.298411, 0.682951", \
                            "0.046084, 0.051579, 0.06637, 0.096869, 0.156644, 0.297781, 0.681491");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_543adc7b") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.1396590667, 0.1490663667, 0.1698348667, 0.2154200667, 0.3228230667, 0.5956643667, 1.302385667", \
                            "0.1438149667, 0.1532298667, 0.1740073667, 0.2196354667, 0.3273632667, 0.5991497667, 1.306523167", \
                            "0.1517994833, 0.1612166833, 0.1819924833, 0.2276271833, 0.3352780833, 0.6084142833, 1.313472583", \
                            "0.1677369333, 0.1771465333, 0.1978987333, 0.2434740333, 0.3510804333, 0.6241408333, 1.332334333", \
                            "0.1993746333, 0.2090480333, 0.2302151333, 0.2761501333, 0.3837817333, 0.6567910333, 1.364083833", \
                            "0.2496208667, 0.2600134667, 0.2823008667, 0.3294791667, 0.4379851667, 0.7115591667, 1.418679167", \
                            "0.2845720833, 0.2959390833, 0.3196940833, 0.3683640833, 0.4774630833, 0.7511400833, 1.458732083", \
                            "0.304437, 0.316917, 0.342371, 0.392742, 0.502634, 0.776127, 1.484201");
                }
                rise_transition ("grid_8x7_543adc7b") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.0360062, 0.0444309, 0.0652019, 0.1186123, 0.262734, 0.6473632, 1.6527543", \
                            "0.0360064, 0.0444302, 0.0652, 0.1186205, 0.2627436, 0.6473632, 1.6526519", \
                            "0.0360047, 0.044422, 0.0651948, 0.1186134, 0.2627402, 0.647345, 1.6526458", \
                            "0.036, 0.0444239, 0.0652023, 0.1186387, 0.2627513, 0.6473759, 1.6526557", \
                            "0.0375483, 0.045959, 0.0666258, 0.1195437, 0.2630007, 0.6473755, 1.6527532", \
                            "0.0417335, 0.0501153, 0.0705187, 0.1226914, 0.2650468, 0.6482274, 1.65278", \
                            "0.047458, 0.055692, 0.075513, 0.126268, 0.266403, 0.648995, 1.653416", \
                            "0.053441, 0.06174, 0.08108, 0.13029, 0.268093, 0.649396, 1.653992");
                }
                cell_fall ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.4549180667, 0.4677569667, 0.4931715667, 0.5390466667, 0.6198998667, 0.7690609667, 1.095904667", \
                            "0.4566091667, 0.4694509667, 0.4949513667, 0.5408535667, 0.6217701667, 0.7732157667, 1.095866167", \
                            "0.4643935833, 0.4772069833, 0.5026705833, 0.5485633833, 0.6294725833, 0.7809416833, 1.106647583", \
                            "0.4858624333, 0.4986766333, 0.5241213333, 0.5699717333, 0.6508536333, 0.8023237333, 1.127813333", \
                            "0.5366221333, 0.5494209333, 0.5748519333, 0.6207662333, 0.7016062333, 0.8530808333, 1.178549833", \
                            "0.6491161667, 0.6618851667, 0.6872721667, 0.7330871667, 0.8139491667, 0.9654501667, 1.290993167", \
                            "0.868825, 0.88278, 0.910386, 0.959572, 1.044716, 1.200709, 1.529017");
                }
                fall_transition ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.0669873, 0.0736321, 0.0873539, 0.1154015, 0.1758827, 0.3189104, 0.6984892", \
                            "0.0669861, 0.0736315, 0.0873505, 0.1154006, 0.1758807, 0.3188946, 0.6984031", \
                            "0.0669868, 0.0736368, 0.0873518, 0.1154005, 0.1758865, 0.3189132, 0.6984787", \
                            "0.0669845, 0.0736322, 0.0873547, 0.1153993, 0.1758754, 0.3188669, 0.69845", \
                            "0.0669771, 0.073621, 0.0873422, 0.1153958, 0.1759025, 0.318919, 0.698516", \
                            "0.066861, 0.073531, 0.087309, 0.115457, 0.175995, 0.318989, 0.698518", \
                            "0.076493, 0.083381, 0.097417, 0.125643, 0.1858, 0.327078, 0.702484");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.5309669667, 0.5405784667, 0.5612372667, 0.6059435667, 0.7127133667, 0.9852996667, 1.692176667", \
                            "0.5335325667, 0.5431355667, 0.5637657667, 0.6084832667, 0.7150877667, 0.9863741667, 1.693127167", \
                            "0.5407678833, 0.5503782833, 0.5710175833, 0.6157262833, 0.7223638833, 0.9947965833, 1.695996583", \
                            "0.5630876333, 0.5726967333, 0.5933409333, 0.6380655333, 0.7447028333, 1.017238333, 1.723617333", \
                            "0.6259934333, 0.6355974333, 0.6562274333, 0.7009638333, 0.8076408333, 1.080270833, 1.786890833", \
                            "0.7837261667, 0.7933401667, 0.8139851667, 0.8587361667, 0.9654091667, 1.238082167, 1.944637167", \
                            "1.12517, 1.135121, 1.156149, 1.201111, 1.307697, 1.580367, 2.287194");
                }
                rise_transition ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.0396057, 0.0469345, 0.0659435, 0.1176411, 0.2613426, 0.6464654, 1.6512545", \
                            "0.0395936, 0.046932, 0.0659401, 0.1176409, 0.2613564, 0.646494, 1.6512579", \
                            "0.0395936, 0.0469317, 0.0659426, 0.1176414, 0.2613433, 0.6464854, 1.6513164", \
                            "0.0395995, 0.0469275, 0.0659327, 0.1176423, 0.2613464, 0.6464776, 1.651271", \
                            "0.0396026, 0.046936, 0.0659482, 0.1176472, 0.2613265, 0.64646, 1.651312", \
                            "0.039654, 0.046988, 0.065987, 0.117663, 0.261353, 0.646488, 1.65136", \
                            "0.042014, 0.049102, 0.067535, 0.118429, 0.261481, 0.646431, 1.651269");
                }
                cell_fall ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.3824470667, 0.3925221667, 0.4127417667, 0.4500033667, 0.5181518667, 0.6539666667, 0.9687678667", \
                            "0.3883144667, 0.3983923667, 0.4186219667, 0.4559008667, 0.5241105667, 0.6599946667, 0.9737241667", \
                            "0.3980268833, 0.4081073833, 0.4283337833, 0.4656239833, 0.5338715833, 0.6698985833, 0.9846515833", \
                            "0.4144055333, 0.4244752333, 0.4446787333, 0.4819344333, 0.5501637333, 0.6861679333, 1.000642333", \
                            "0.4490696333, 0.4591396333, 0.4793397333, 0.5165860333, 0.5848164333, 0.7208051333, 1.035177833", \
                            "0.5112041667, 0.5211021667, 0.5409831667, 0.5778141667, 0.6456781667, 0.7814061667, 1.095628167", \
                            "0.584405, 0.594243, 0.614039, 0.650692, 0.721291, 0.86222, 1.178405");
                }
                fall_transition ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.0482682, 0.0537549, 0.0656647, 0.0955039, 0.1555761, 0.2979528, 0.682832", \
                            "0.0483063, 0.0537973, 0.065663, 0.0954882, 0.1555644, 0.297926, 0.6828344", \
                            "0.0483326, 0.0538206, 0.0656609, 0.0954912, 0.1555772, 0.297914, 0.6828167", \
                            "0.0483354, 0.0538254, 0.0656567, 0.0954928, 0.1555771, 0.2979555, 0.682791", \
                            "0.0483532, 0.0538417, 0.0656718, 0.0954999, 0.1555844, 0.2979515, 0.6827843", \
                            "0.047274, 0.052745, 0.06559, 0.095417, 0.155531, 0.297951, 0.682859", \
                            "0.046744, 0.05225, 0.06609, 0.09601, 0.155832, 0.29759, 0.681795");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_543adc7b") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.1339206667, 0.1433443667, 0.1641361667, 0.2097934667, 0.3173534667, 0.5903852667, 1.297918667", \
                            "0.1380787667, 0.1475038667, 0.1683010667, 0.2139744667, 0.3216214667, 0.5939976667, 1.301633167", \
                            "0.1469731833, 0.1563973833, 0.1771935833, 0.2228586833, 0.3305481833, 0.6035556833, 1.309391583", \
                            "0.1671842333, 0.1765981333, 0.1973610333, 0.2429467333, 0.3506016333, 0.6237665333, 1.330975333", \
                            "0.2090292333, 0.2186896333, 0.2398458333, 0.2856955333, 0.3933305333, 0.6665203333, 1.373703833", \
                            "0.2716660667, 0.2821181667, 0.3043693667, 0.3513329667, 0.4597321667, 0.7336031667, 1.441177167", \
                            "0.3129410833, 0.3245990833, 0.3485280833, 0.3969500833, 0.5056300833, 0.7794450833, 1.487668083", \
                            "0.336854, 0.349785, 0.375691, 0.425898, 0.535163, 0.808523, 1.517272");
                }
                rise_transition ("grid_8x7_543adc7b") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.036055, 0.0444815, 0.0652707, 0.1187389, 0.262948, 0.6477295, 1.6531487", \
                            "0.0360558, 0.0444776, 0.0652703, 0.11874, 0.2629449, 0.6476872, 1.6529835", \
                            "0.0360525, 0.044478, 0.0652651, 0.1187481, 0.2629628, 0.6477231, 1.6532141", \
                            "0.03602, 0.0444536, 0.0652638, 0.1187625, 0.2629702, 0.6477199, 1.6531719", \
                            "0.0377054, 0.0461127, 0.066708, 0.1196138, 0.2631886, 0.6477773, 1.653263", \
                            "0.0430971, 0.0511535, 0.0710266, 0.1227689, 0.2653224, 0.648753, 1.65336", \
                            "0.050303, 0.0581, 0.076936, 0.126542, 0.266399, 0.649653, 1.654235", \
                            "0.057067, 0.065082, 0.083401, 0.13089, 0.267927, 0.649829, 1.655044");
                }
                cell_fall ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.4368503667, 0.4497437667, 0.4753109667, 0.5213496667, 0.6023656667, 0.7524121667, 1.079781667", \
                            "0.4388265667, 0.4516990667, 0.4772902667, 0.5233582667, 0.6044675667, 0.7562635667, 1.080198167", \
                            "0.4472714833, 0.4601457833, 0.4857153833, 0.5318163833, 0.6129342833, 0.7647681833, 1.090587583", \
                            "0.4700037333, 0.4828757333, 0.5084509333, 0.5545206333, 0.6356487333, 0.7874987333, 1.113518333", \
                            "0.5258611333, 0.5387360333, 0.5643155333, 0.6104188333, 0.6916122333, 0.8434978333, 1.169606833", \
                            "0.6576231667, 0.6705171667, 0.6961211667, 0.7422641667, 0.8235681667, 0.9756701667, 1.302022167", \
                            "0.924691, 0.939046, 0.967398, 1.017586, 1.103774, 1.260971, 1.590448");
                }
                fall_transition ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.0673928, 0.0740652, 0.0878106, 0.1159194, 0.1765024, 0.3197016, 0.6995605", \
                            "0.0674029, 0.0740696, 0.0878201, 0.1159266, 0.1765099, 0.3197159, 0.6994823", \
                            "0.0674092, 0.0740797, 0.0878379, 0.1159353, 0.1765036, 0.3197263, 0.6995523", \
                            "0.0674349, 0.0741052, 0.0878644, 0.115968, 0.1765374, 0.3197178, 0.6995834", \
                            "0.067501, 0.0741719, 0.0879294, 0.1160449, 0.176665, 0.319841, 0.699666", \
                            "0.067807, 0.074501, 0.088302, 0.116474, 0.177099, 0.32021, 0.69992", \
                            "0.080047, 0.086994, 0.101004, 0.128934, 0.188576, 0.329531, 0.704626");
                }
            }
            timing () {
                related_pin  : "CIN";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.5026022667, 0.5113333667, 0.5306255667, 0.5739422667, 0.6799198667, 0.9526367667, 1.659395667", \
                            "0.5053679667, 0.5141042667, 0.5334054667, 0.5767683667, 0.6828769667, 0.9542583667, 1.660828167", \
                            "0.5133692833, 0.5221051833, 0.5414117833, 0.5847866833, 0.6909608833, 0.9633765833, 1.665901583", \
                            "0.5373732333, 0.5461049333, 0.5654109333, 0.6087990333, 0.7150088333, 0.9876153333, 1.693980333", \
                            "0.6021169333, 0.6108517333, 0.6301452333, 0.6735309333, 0.7797768333, 1.052476833, 1.758790833", \
                            "0.7602681667, 0.7690171667, 0.7883231667, 0.8317241667, 0.9379641667, 1.210716167, 1.917943167", \
                            "1.092867, 1.101899, 1.121517, 1.165069, 1.271204, 1.544065, 2.251288");
                }
                rise_transition ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.0365446, 0.0439503, 0.0633159, 0.1161471, 0.2613787, 0.6464802, 1.6513627", \
                            "0.0365386, 0.0439494, 0.0633115, 0.1161501, 0.2613966, 0.6464872, 1.6513285", \
                            "0.0365476, 0.0439508, 0.0633109, 0.1161316, 0.2613821, 0.6464995, 1.6512257", \
                            "0.0365476, 0.0439521, 0.0633162, 0.1161468, 0.2613916, 0.6465172, 1.651266", \
                            "0.0365693, 0.0439707, 0.063324, 0.1161602, 0.2613899, 0.6465043, 1.651308", \
                            "0.036708, 0.044094, 0.06341, 0.116195, 0.261407, 0.646493, 1.651186", \
                            "0.039703, 0.046759, 0.065352, 0.117241, 0.262151, 0.647113, 1.651535");
                }
                cell_fall ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.3785104667, 0.3885962667, 0.4088299667, 0.4461064667, 0.5142626667, 0.6500532667, 0.9649744667", \
                            "0.3833530667, 0.3934373667, 0.4136755667, 0.4509610667, 0.5191736667, 0.6550398667, 0.9693419667", \
                            "0.3935808833, 0.4036611833, 0.4238882833, 0.4611680833, 0.5293955833, 0.6653441833, 0.9794935833", \
                            "0.4143475333, 0.4244163333, 0.4446173333, 0.4818653333, 0.5500827333, 0.6860540333, 1.000325333", \
                            "0.4582690333, 0.4683361333, 0.4885350333, 0.5257726333, 0.5939912333, 0.7299799333, 1.044334833", \
                            "0.5250531667, 0.5350111667, 0.5552081667, 0.5927371667, 0.6613461667, 0.7976381667, 1.112090167", \
                            "0.594805, 0.604516, 0.624235, 0.661056, 0.729223, 0.866136, 1.18367");
                }
                fall_transition ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.0483337, 0.0538226, 0.0656139, 0.0908511, 0.1479211, 0.2907636, 0.6805524", \
                            "0.0483334, 0.0538277, 0.0656065, 0.0908387, 0.1479247, 0.2907898, 0.6805522", \
                            "0.048337, 0.0538281, 0.0656083, 0.0908515, 0.1479255, 0.2907865, 0.6804692", \
                            "0.0483363, 0.0538256, 0.0656174, 0.0908455, 0.1479318, 0.2907757, 0.6805521", \
                            "0.0483491, 0.0538436, 0.065626, 0.0908638, 0.1479413, 0.2907797, 0.6805237", \
                            "0.047464, 0.053272, 0.06564, 0.091448, 0.148662, 0.291269, 0.680687", \
                            "0.045658, 0.051406, 0.063739, 0.089852, 0.148122, 0.293144, 0.686418");
                }
            }
            timing () {
                related_pin  : "CIN";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_543adc7b") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.1318387667, 0.1412555667, 0.1620276667, 0.2076309667, 0.3151396667, 0.5880531667, 1.295473667", \
                            "0.1361701667, 0.1455835667, 0.1663560667, 0.2119791667, 0.3195284667, 0.5921017667, 1.299442167", \
                            "0.1459140833, 0.1553271833, 0.1760994833, 0.2217197833, 0.3293273833, 0.6019218833, 1.308092583", \
                            "0.1685652333, 0.1779753333, 0.1987226333, 0.2442529333, 0.3517994333, 0.6247320333, 1.331479333", \
                            "0.2161227333, 0.2257069333, 0.2468022333, 0.2925079333, 0.4000142333, 0.6730918333, 1.379926833", \
                            "0.2801839667, 0.2904613667, 0.3123335667, 0.3588732667, 0.4673161667, 0.7413581667, 1.448931167", \
                            "0.3197440833, 0.3314620833, 0.3551140833, 0.4028150833, 0.5110470833, 0.7852700833, 1.493605083", \
                            "0.3414, 0.3545, 0.380398, 0.429828, 0.538266, 0.811748, 1.520899");
                }
                rise_transition ("grid_8x7_543adc7b") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.0360301, 0.0444501, 0.0652275, 0.1186706, 0.2627965, 0.6475057, 1.6528629", \
                            "0.03602, 0.0444386, 0.0652112, 0.1186386, 0.2627761, 0.6474222, 1.6525911", \
                            "0.0360163, 0.0444319, 0.0652021, 0.1186197, 0.2627511, 0.6473759, 1.6527046", \
                            "0.0359931, 0.0444113, 0.0652022, 0.1186447, 0.262743, 0.6473773, 1.6526535", \
                            "0.0375627, 0.0460446, 0.0666555, 0.1195074, 0.262957, 0.6473714, 1.6527483", \
                            "0.0439253, 0.0515494, 0.0709535, 0.1227218, 0.2658486, 0.648842, 1.652752", \
                            "0.052464, 0.059759, 0.077565, 0.126342, 0.266579, 0.65041, 1.654043", \
                            "0.059983, 0.06764, 0.084884, 0.130888, 0.267855, 0.650666, 1.655316");
                }
                cell_fall ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.4311948667, 0.4440881667, 0.4696288667, 0.5155832667, 0.5968309667, 0.7461258667, 1.073515667", \
                            "0.4304097667, 0.4432695667, 0.4688201667, 0.5148150667, 0.5957869667, 0.7474122667, 1.070172167", \
                            "0.4326814833, 0.4454988833, 0.4709754833, 0.5169321833, 0.5978488833, 0.7493491833, 1.074984583", \
                            "0.4494768333, 0.4622841333, 0.4877199333, 0.5335992333, 0.6144833333, 0.7659493333, 1.091280333", \
                            "0.5068221333, 0.5196265333, 0.5450565333, 0.5909316333, 0.6717480333, 0.8232078333, 1.148636833", \
                            "0.6559331667, 0.6687141667, 0.6940881667, 0.7398641667, 0.8206691667, 0.9721391667, 1.297681167", \
                            "0.971196, 0.985943, 1.014857, 1.064897, 1.149358, 1.304398, 1.63151");
                }
                fall_transition ("grid_7x7_9cbfb908") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values ("0.0670586, 0.073712, 0.0874383, 0.1154934, 0.1759873, 0.3190571, 0.698633", \
                            "0.067001, 0.0736566, 0.087372, 0.1154255, 0.1759196, 0.318962, 0.6985607", \
                            "0.0669898, 0.0736389, 0.0873575, 0.1154055, 0.1758708, 0.3189165, 0.6985278", \
                            "0.0669782, 0.0736285, 0.087347, 0.1153924, 0.1758945, 0.318915, 0.6984127", \
                            "0.0669727, 0.0736207, 0.0873367, 0.1153999, 0.1759211, 0.318881, 0.698508", \
                            "0.066848, 0.073515, 0.087293, 0.115445, 0.176033, 0.318994, 0.698535", \
                            "0.084033, 0.090791, 0.103988, 0.129415, 0.186394, 0.32616, 0.70126");
                }
            }
        }
    }
}
