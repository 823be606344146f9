/* Written by abceff lib -corner tt -cells xnor2_1 */
/* stamp 806949c5ed6220013a0e5ca288445b3304ec766467028f56a952f5cad092339d */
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
    lu_table_template ("grid_8x7_f6a1520b") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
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
            capacitance        : 0.004489236111;
            rise_capacitance   : 0.004496822222;
            fall_capacitance   : 0.00448165;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.0045977125;
            rise_capacitance   : 0.00459115;
            fall_capacitance   : 0.004604275;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A&!B) | (A&B)";
            max_capacitance    : 0.06807296828;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.09410596667, 0.1042947667, 0.1270931667, 0.1779607667, 0.2921598667, 0.5527977667, 1.143510667", \
                            "0.09900376667, 0.1092992667, 0.1322953667, 0.1835513667, 0.2984504667, 0.5579895667, 1.148810167", \
                            "0.1112346833, 0.1215466833, 0.1446217833, 0.1961190833, 0.3114762833, 0.5719984833, 1.159420583", \
                            "0.1384371333, 0.1486816333, 0.1716677333, 0.2231176333, 0.3386488333, 0.5993808333, 1.190857333", \
                            "0.1958592333, 0.2075082333, 0.2324289333, 0.2842251333, 0.3997461333, 0.6606568333, 1.252137833", \
                            "0.2971840667, 0.3132893667, 0.3466737667, 0.4126300667, 0.5398031667, 0.8015721667, 1.393551167", \
                            "0.467701, 0.49244, 0.543094, 0.639844, 0.812894, 1.120501, 1.719307");
                }
                rise_transition ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.07617238, 0.0895251, 0.11988678, 0.1888885, 0.3457685, 0.7023231, 1.5135049", \
                            "0.07616496, 0.08952134, 0.1198852, 0.1888891, 0.3457507, 0.7023059, 1.5134885", \
                            "0.0761471, 0.0895011, 0.1198886, 0.1888955, 0.3457263, 0.7023643, 1.5133028", \
                            "0.0766385, 0.0895656, 0.1198273, 0.1888814, 0.3457483, 0.7023549, 1.5133836", \
                            "0.0915402, 0.1030014, 0.1298683, 0.1936235, 0.3457352, 0.7023587, 1.5134107", \
                            "0.1323169, 0.1454611, 0.1737338, 0.2338517, 0.3690075, 0.70564, 1.513288", \
                            "0.214644, 0.231889, 0.267557, 0.338221, 0.477658, 0.774848, 1.526201");
                }
                cell_fall ("grid_9x7_aabbe583") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.03638674667, 0.04028436667, 0.04881092667, 0.06742814667, 0.1085463667, 0.2007249667, 0.4098747667", \
                            "0.04133625667, 0.04526603667, 0.05384205667, 0.07251276667, 0.1136680667, 0.2059478667, 0.4146769667", \
                            "0.05088838333, 0.05483558333, 0.06346448333, 0.08223238333, 0.1234949833, 0.2159047833, 0.4251531833", \
                            "0.06756863333, 0.07234633333, 0.08229063333, 0.1024086333, 0.1440553333, 0.2367084333, 0.4460543333", \
                            "0.09041053333, 0.09741673333, 0.1116094333, 0.1386246333, 0.1884416333, 0.2842593333, 0.4942406333", \
                            "0.1039902, 0.1132227, 0.1318734, 0.166889, 0.2284329, 0.3368165, 0.5494442", \
                            "0.1107008667, 0.1218839667, 0.1444366667, 0.1865891667, 0.2596168667, 0.3822156667, 0.6042121667", \
                            "0.1122100833, 0.1272630833, 0.1575580833, 0.2138940833, 0.3103310833, 0.4661380833, 0.7227690833", \
                            "0.102751, 0.121117, 0.158036, 0.226534, 0.343203, 0.529495, 0.823323");
                }
                fall_transition ("grid_9x7_aabbe583") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0243023, 0.029056, 0.03971838, 0.06365306, 0.11770715, 0.2404798, 0.5198471", \
                            "0.02440538, 0.02917256, 0.03983855, 0.06374615, 0.11774886, 0.24048, 0.5198583", \
                            "0.02493921, 0.02955075, 0.03997792, 0.0637665, 0.1177678, 0.2405084, 0.5198548", \
                            "0.0312821, 0.0357174, 0.0453589, 0.0669622, 0.1185657, 0.2405088, 0.519858", \
                            "0.0484777, 0.0536992, 0.0645952, 0.0868275, 0.1332245, 0.2452515, 0.5198044", \
                            "0.0667123, 0.0730427, 0.0859437, 0.1109961, 0.1596688, 0.2630688, 0.523739", \
                            "0.083352, 0.0907001, 0.1055387, 0.1336971, 0.1858734, 0.2893849, 0.5353537", \
                            "0.1180797, 0.1274143, 0.146143, 0.180986, 0.24238, 0.353677, 0.583225", \
                            "0.149712, 0.160692, 0.182708, 0.223409, 0.293738, 0.415233, 0.648412");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_f6a1520b") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.07707943667, 0.08292776667, 0.09522556667, 0.1210076667, 0.1770109667, 0.3029953667, 0.5902896667", \
                            "0.08126036667, 0.08710846667, 0.09941246667, 0.1252540667, 0.1814034667, 0.3074614667, 0.5941664667", \
                            "0.08993538333, 0.09574018333, 0.1079879833, 0.1338483833, 0.1901689833, 0.3166303833, 0.6040596833", \
                            "0.1083479333, 0.1141857333, 0.1264574333, 0.1524024333, 0.2089960333, 0.3357652333, 0.6232439333", \
                            "0.1369530333, 0.1430816333, 0.1557668333, 0.1821377333, 0.2392414333, 0.3663846333, 0.6540609333", \
                            "0.1696459667, 0.1765467667, 0.1902581667, 0.2174797667, 0.2747643667, 0.4023640667, 0.6906451667", \
                            "0.1833600833, 0.1913290833, 0.2065530833, 0.2351480833, 0.2929270833, 0.4204480833, 0.7089250833", \
                            "0.184856, 0.193848, 0.210742, 0.241083, 0.299689, 0.427172, 0.715594");
                }
                rise_transition ("grid_8x7_f6a1520b") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.02819257, 0.03444834, 0.0488565, 0.0824629, 0.1606503, 0.3402338, 0.7494265", \
                            "0.02820448, 0.0344675, 0.0488807, 0.0824979, 0.1607255, 0.340293, 0.7496459", \
                            "0.0282422, 0.0345084, 0.0489215, 0.0825181, 0.1607349, 0.3403203, 0.7495671", \
                            "0.0290096, 0.0351654, 0.0493589, 0.082688, 0.1607614, 0.3403318, 0.749618", \
                            "0.0316416, 0.0376644, 0.0515137, 0.0842083, 0.1615178, 0.3405624, 0.7496507", \
                            "0.038139, 0.0437164, 0.0565463, 0.087386, 0.1628847, 0.3413969, 0.7501193", \
                            "0.045675, 0.051105, 0.063139, 0.091956, 0.164832, 0.341822, 0.750624", \
                            "0.052469, 0.058112, 0.069934, 0.097208, 0.167369, 0.342464, 0.750921");
                }
                cell_fall ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.08706566667, 0.09196216667, 0.1019373667, 0.1219422667, 0.1636199667, 0.2555547667, 0.4645912667", \
                            "0.09254826667, 0.09744516667, 0.1074254667, 0.1274473667, 0.1691786667, 0.2613536667, 0.4697247667", \
                            "0.1058716833, 0.1107534833, 0.1207169833, 0.1407443833, 0.1825176833, 0.2748005833, 0.4836650833", \
                            "0.1376375333, 0.1424846333, 0.1524126333, 0.1724523333, 0.2143197333, 0.3067582333, 0.5159344333", \
                            "0.2034241333, 0.2086070333, 0.2190248333, 0.2396464333, 0.2818686333, 0.3744340333, 0.5837232333", \
                            "0.3123351667, 0.3187352667, 0.3309889667, 0.3535254667, 0.3972289667, 0.4903851667, 0.6998791667", \
                            "0.489029, 0.497585, 0.513604, 0.541369, 0.58922, 0.683515, 0.892902");
                }
                fall_transition ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.02341805, 0.02797067, 0.0380199, 0.0605844, 0.112809, 0.2344483, 0.5134073", \
                            "0.0234224, 0.0279719, 0.0380189, 0.0605831, 0.112812, 0.2344472, 0.5134387", \
                            "0.0234443, 0.0279952, 0.0380495, 0.0606018, 0.1128106, 0.2344471, 0.5134434", \
                            "0.0235987, 0.0281492, 0.0381801, 0.0606785, 0.1128286, 0.2344409, 0.5134437", \
                            "0.0267884, 0.0311037, 0.0407314, 0.0625249, 0.1136644, 0.2345584, 0.5134571", \
                            "0.0357157, 0.0398786, 0.0488062, 0.0689575, 0.1175942, 0.2363808, 0.51406", \
                            "0.051248, 0.055964, 0.065331, 0.084273, 0.128051, 0.240449, 0.515521");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_aabbe583") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.08128025667, 0.09158216667, 0.1145510667, 0.1655821667, 0.2797169667, 0.5405159667, 1.131260667", \
                            "0.08451886667, 0.09497126667, 0.1182158667, 0.1697670667, 0.2848547667, 0.5440728667, 1.134945167", \
                            "0.09532388333, 0.1057573833, 0.1290621833, 0.1808906833, 0.2966011833, 0.5568888833, 1.145398583", \
                            "0.1240253333, 0.1342909333, 0.1573368333, 0.2089339333, 0.3247645333, 0.5857124333, 1.176223333", \
                            "0.1878202333, 0.2002341333, 0.2256378333, 0.2768208333, 0.3919601333, 0.6527614333, 1.244122833", \
                            "0.2449051, 0.2607619, 0.2931622, 0.3548517, 0.470982, 0.7310165, 1.3222385", \
                            "0.2928544667, 0.3115627667, 0.3498065667, 0.4224956667, 0.5508401667, 0.8099701667, 1.400648167", \
                            "0.3859340833, 0.4097930833, 0.4588130833, 0.5522510833, 0.7166120833, 0.9936380833, 1.582471083", \
                            "0.466185, 0.49399, 0.551337, 0.661396, 0.855643, 1.176045, 1.765415");
                }
                rise_transition ("grid_9x7_aabbe583") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.07604135, 0.08943268, 0.11985546, 0.18889354, 0.3457506, 0.7023859, 1.5133761", \
                            "0.07600626, 0.08941417, 0.11982768, 0.1888922, 0.3457504, 0.7023335, 1.5134401", \
                            "0.0758408, 0.089301, 0.1198076, 0.1888825, 0.3457415, 0.7023648, 1.5134242", \
                            "0.0775813, 0.0900626, 0.1193834, 0.1887878, 0.3457467, 0.7023286, 1.5133452", \
                            "0.1028695, 0.1134079, 0.1373103, 0.1963957, 0.3455851, 0.7023077, 1.5133355", \
                            "0.1296665, 0.1433424, 0.1709786, 0.2242531, 0.3573795, 0.7023242, 1.513339", \
                            "0.1536779, 0.1693689, 0.2007596, 0.2600187, 0.3815602, 0.705664, 1.513346", \
                            "0.200121, 0.220294, 0.260018, 0.332755, 0.460338, 0.745168, 1.513389", \
                            "0.238456, 0.262421, 0.309723, 0.395335, 0.541551, 0.810925, 1.527875");
                }
                cell_fall ("grid_11x9_6f2f4bb8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.0695901");
                    values ("0.02957467667, 0.03329065667, 0.04151681667, 0.05977156667, 0.08023987667, 0.1005575667, 0.1465548667, 0.1925132667, 0.4013625667", \
                            "0.03456095667, 0.03842569667, 0.04687062667, 0.06536423667, 0.08594376667, 0.1063256667, 0.1524283667, 0.1983656667, 0.4069311667", \
                            "0.04373999333, 0.04778748333, 0.05643078333, 0.07520478333, 0.09596248333, 0.1164486833, 0.1626931833, 0.2087371833, 0.4178405833", \
                            "0.05721963333, 0.06265813333, 0.07356203333, 0.09468693333, 0.1160091333, 0.1367347333, 0.1833102333, 0.2295118333, 0.4388109333", \
                            "0.06662768333, 0.07363108333, 0.08741268333, 0.1128529833, 0.1372675833, 0.1594581833, 0.2066318833, 0.2531027833, 0.4628102833", \
                            "0.07252063333, 0.08094183333, 0.09743403333, 0.1273413333, 0.1550641333, 0.1795694333, 0.2297181333, 0.2765246333, 0.4867514333", \
                            "0.0787926, 0.0900889, 0.1120714, 0.1514077, 0.1869038, 0.2171496, 0.2760704, 0.3281701, 0.5416719", \
                            "0.07911686667, 0.09294706667, 0.1197416667, 0.1673617667, 0.2099588667, 0.2458566667, 0.3140943667, 0.3723984667, 0.5961301667", \
                            "0.075079925, 0.091559725, 0.123361925, 0.179570325, 0.229557625, 0.271458625, 0.350225625, 0.416059625, 0.657411625", \
                            "0.06789028333, 0.08680568333, 0.1232020833, 0.1872580833, 0.2440120833, 0.2914300833, 0.3800760833, 0.4534220833, 0.7135850833", \
                            "0.047361, 0.070696, 0.115372, 0.193554, 0.262476, 0.31984, 0.426496, 0.513954, 0.812838");
                }
                fall_transition ("grid_11x9_6f2f4bb8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.009663515, 0.0134283, 0.02199875, 0.0305692, 0.0695901");
                    values ("0.01766148, 0.02245345, 0.03324308, 0.05740006, 0.08456631, 0.1115966, 0.17297193, 0.2342906, 0.5134193", \
                            "0.01789146, 0.02270562, 0.03351508, 0.05763304, 0.08472752, 0.1117134, 0.1730155, 0.2343071, 0.5134474", \
                            "0.01911949, 0.02355436, 0.03388695, 0.0577335, 0.0848421, 0.1118116, 0.1730952, 0.2343649, 0.5134541", \
                            "0.026608, 0.0310042, 0.040577, 0.061527, 0.0867954, 0.1127545, 0.1731906, 0.2344678, 0.5134971", \
                            "0.0356028, 0.0404503, 0.0506247, 0.0718152, 0.0947332, 0.1186385, 0.1760358, 0.2354336, 0.5135434", \
                            "0.0442127, 0.0496304, 0.0606971, 0.0828069, 0.1060933, 0.1286222, 0.1824203, 0.2395247, 0.5136424", \
                            "0.0624765, 0.0691229, 0.0824037, 0.1075567, 0.1324626, 0.1557587, 0.2067618, 0.258011, 0.5176631", \
                            "0.0792902, 0.086964, 0.1022347, 0.1306025, 0.1577883, 0.1824557, 0.2347407, 0.2850864, 0.5296539", \
                            "0.0976047, 0.1062522, 0.1234902, 0.1552912, 0.1852004, 0.2117782, 0.266514, 0.3178194, 0.550799", \
                            "0.1151736, 0.1246322, 0.1435385, 0.1784577, 0.211001, 0.239564, 0.297232, 0.350095, 0.578289", \
                            "0.148841, 0.159528, 0.181188, 0.221504, 0.258874, 0.291321, 0.355298, 0.412079, 0.644027");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_8x7_f6a1520b") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.07603621667, 0.08188706667, 0.09416426667, 0.1198247667, 0.1755232667, 0.3011936667, 0.5883110667", \
                            "0.07992096667, 0.08576106667, 0.09802776667, 0.1237371667, 0.1795793667, 0.3053752667, 0.5920131667", \
                            "0.08961098333, 0.09537508333, 0.1075401833, 0.1332716833, 0.1894044833, 0.3155748833, 0.6023891833", \
                            "0.1107345333, 0.1165654333, 0.1287890333, 0.1546402333, 0.2111611333, 0.3378498333, 0.6250625333", \
                            "0.1393480333, 0.1454156333, 0.1580187333, 0.1843920333, 0.2419050333, 0.3691368333, 0.6567481333", \
                            "0.1699469667, 0.1768064667, 0.1903201667, 0.2171772667, 0.2742857667, 0.4022681667, 0.6912181667", \
                            "0.1811610833, 0.1891930833, 0.2043380833, 0.2324410833, 0.2896640833, 0.4172040833, 0.7063320833", \
                            "0.180532, 0.189596, 0.206493, 0.236383, 0.294154, 0.421398, 0.710191");
                }
                rise_transition ("grid_8x7_f6a1520b") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.02820817, 0.03447341, 0.04888897, 0.0825111, 0.1607492, 0.3403313, 0.7496209", \
                            "0.02821341, 0.03448109, 0.0488954, 0.0825217, 0.1607175, 0.3403359, 0.7496703", \
                            "0.0282702, 0.0345454, 0.0489593, 0.0825383, 0.1607443, 0.3403129, 0.7495891", \
                            "0.0295197, 0.0356407, 0.0496641, 0.0828204, 0.1607892, 0.3403586, 0.7495863", \
                            "0.0321325, 0.038085, 0.0519177, 0.0848472, 0.1623393, 0.3409058, 0.7496576", \
                            "0.0396679, 0.0448877, 0.0571627, 0.0876201, 0.163327, 0.3426107, 0.7509861", \
                            "0.048026, 0.053119, 0.06439, 0.092271, 0.16496, 0.342516, 0.751985", \
                            "0.055254, 0.060633, 0.071732, 0.097801, 0.167331, 0.342957, 0.752144");
                }
                cell_fall ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.08876576667, 0.09291086667, 0.1016836667, 0.1201954667, 0.1605153667, 0.2514768667, 0.4598022667", \
                            "0.09337826667, 0.09752816667, 0.1063161667, 0.1248670667, 0.1652559667, 0.2565007667, 0.4641698667", \
                            "0.1056731833, 0.1098462833, 0.1186968833, 0.1373571833, 0.1778579833, 0.2691929833, 0.4775583833", \
                            "0.1362091333, 0.1404891333, 0.1495379333, 0.1684916333, 0.2092807333, 0.3007871333, 0.5091564333", \
                            "0.1964590333, 0.2012681333, 0.2111816333, 0.2312512333, 0.2729183333, 0.3646638333, 0.5732286333", \
                            "0.2947669667, 0.3008003667, 0.3126145667, 0.3348948667, 0.3784279667, 0.4714641667, 0.6806091667", \
                            "0.45512, 0.463288, 0.478929, 0.506689, 0.554928, 0.649349, 0.858656");
                }
                fall_transition ("grid_7x7_31613f58") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.02842104, 0.03314035, 0.04348293, 0.0663985, 0.1188889, 0.2406622, 0.5198249", \
                            "0.0284546, 0.0331735, 0.0435004, 0.0664157, 0.1188916, 0.240663, 0.5198517", \
                            "0.0285797, 0.0332738, 0.0435693, 0.066442, 0.1188936, 0.2406603, 0.5198579", \
                            "0.0290646, 0.0337005, 0.0438716, 0.0665858, 0.1189266, 0.2406455, 0.5198572", \
                            "0.0304796, 0.0351774, 0.045416, 0.068073, 0.1196918, 0.2409015, 0.5198191", \
                            "0.0364688, 0.0411519, 0.0509036, 0.0720015, 0.121439, 0.2411834, 0.5195269", \
                            "0.050087, 0.055567, 0.066187, 0.086624, 0.131247, 0.243572, 0.519124");
                }
            }
        }
    }
}
