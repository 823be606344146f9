/* Written by abceff lib -corner tt -cells nand3_1 */
/* stamp f0cc2a49918854caf5843b37826ec388a66b9e722666ad17db65e09500243091 */
library ("abceff_nand3_1_tt") {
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
    lu_table_template ("grid_10x7_bf292ab9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_11x10_13b1185d") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_11x8_449228d6") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0394499, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_9x8_367ff748") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_9x9_73b32d85") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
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
            capacitance        : 0.002495489167;
            rise_capacitance   : 0.0024956;
            fall_capacitance   : 0.002495378333;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.002565400833;
            rise_capacitance   : 0.002581083333;
            fall_capacitance   : 0.002549718333;
        }
        pin ("C") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.002444763889;
            rise_capacitance   : 0.002461305556;
            fall_capacitance   : 0.002428222222;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A) | (!B) | (!C)";
            max_capacitance    : 0.1368180851;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x8_449228d6") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.03600721667, 0.04223980667, 0.05780165667, 0.09686536667, 0.1963054667, 0.3243984667, 0.4524416667, 1.112281667", \
                            "0.04116829667, 0.04747684667, 0.06326730667, 0.1027022667, 0.2025267667, 0.3304749667, 0.4581467667, 1.117773167", \
                            "0.05421708333, 0.06042918333, 0.07621858333, 0.1159528833, 0.2162877833, 0.3445683833, 0.4724723833, 1.129843583", \
                            "0.06975095833, 0.07617275833, 0.09175615833, 0.1314584583, 0.2320537583, 0.3605732583, 0.4886875583, 1.147239458", \
                            "0.08313303333, 0.09093653333, 0.1076744333, 0.1472004333, 0.2478768333, 0.3765397333, 0.5047773333, 1.163823333", \
                            "0.1091116833, 0.1193932833, 0.1414050833, 0.1840959833, 0.2846130833, 0.4134089833, 0.5418016833, 1.201579583", \
                            "0.1310629333, 0.1434863333, 0.1699914333, 0.2205336333, 0.3216440333, 0.4504104333, 0.5788748333, 1.239043833", \
                            "0.1734977, 0.1900335, 0.2253207, 0.2921528, 0.4077611, 0.5362282, 0.6646175, 1.3251325", \
                            "0.2095773667, 0.2294638667, 0.2720732667, 0.3528313667, 0.4909461667, 0.6225441667, 0.7507501667, 1.411201167", \
                            "0.2808490833, 0.3067350833, 0.3627950833, 0.4701520833, 0.6533080833, 0.8178730833, 0.9502800833, 1.609955083", \
                            "0.343379, 0.373891, 0.440474, 0.569423, 0.790751, 0.988681, 1.144701, 1.809209");
                }
                rise_transition ("grid_11x8_449228d6") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.03324425, 0.04151916, 0.06283743, 0.11777724, 0.2593464, 0.4417871, 0.6241819, 1.5645288", \
                            "0.03324564, 0.04151879, 0.06284098, 0.11777887, 0.2593635, 0.4418075, 0.6242366, 1.5644832", \
                            "0.03413844, 0.04175242, 0.0628395, 0.117778, 0.2593598, 0.4418044, 0.6242658, 1.5645995", \
                            "0.039459, 0.045855, 0.0643151, 0.1177673, 0.2593604, 0.4417855, 0.6242501, 1.5646478", \
                            "0.04695, 0.0523224, 0.068631, 0.1183359, 0.2593628, 0.441781, 0.6242262, 1.564595", \
                            "0.0628623, 0.0694181, 0.0838911, 0.1261433, 0.259339, 0.4417986, 0.6242061, 1.5646467", \
                            "0.0767743, 0.084393, 0.1012253, 0.1391896, 0.2622031, 0.4418101, 0.6242169, 1.5646157", \
                            "0.104345, 0.1143676, 0.1358612, 0.1784052, 0.2827365, 0.4463428, 0.6242549, 1.564505", \
                            "0.1278118, 0.1400581, 0.1660183, 0.2157868, 0.3145483, 0.463504, 0.630425, 1.564604", \
                            "0.173001, 0.189625, 0.224871, 0.290611, 0.405527, 0.531, 0.676125, 1.564632", \
                            "0.211437, 0.231495, 0.274546, 0.354898, 0.490963, 0.619758, 0.747403, 1.573873");
                }
                cell_fall ("grid_11x10_13b1185d") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.03595820667, 0.04214832667, 0.05784954667, 0.07786400667, 0.09778656667, 0.1489680667, 0.2000950667, 0.3319942667, 0.4638478667, 1.143386667", \
                            "0.03941587667, 0.04571381667, 0.06161532667, 0.08178586667, 0.1018103667, 0.1531544667, 0.2043501667, 0.3360376667, 0.4678596667, 1.147485167", \
                            "0.04849938333, 0.05476488333, 0.07079198333, 0.09112788333, 0.1112762833, 0.1628294833, 0.2141623833, 0.3461194833, 0.4778733833, 1.156880583", \
                            "0.05841705833, 0.06565255833, 0.08188905833, 0.1022226583, 0.1224135583, 0.1740770583, 0.2254938583, 0.3575962583, 0.4894746583, 1.167868458", \
                            "0.06571563333, 0.07421273333, 0.09299333333, 0.1135771333, 0.1337404333, 0.1854265333, 0.2368797333, 0.3690676333, 0.5010173333, 1.180053333", \
                            "0.07740808333, 0.08833138333, 0.1123351833, 0.1380174833, 0.1602358833, 0.2119278833, 0.2633523833, 0.3955847833, 0.5275911833, 1.207017583", \
                            "0.08502223333, 0.09796933333, 0.1263518333, 0.1565930333, 0.1826146333, 0.2388369333, 0.2901151333, 0.4222459333, 0.5542556333, 1.233837833", \
                            "0.0945636, 0.1113134, 0.1479999, 0.1869547, 0.2203213, 0.2917559, 0.3511507, 0.4842554, 0.6160625, 1.2955585", \
                            "0.09795956667, 0.1177832667, 0.1612572667, 0.2074220667, 0.2469176667, 0.3311787667, 0.4008370667, 0.5469381667, 0.6783581667, 1.357371167", \
                            "0.09426608333, 0.1196570833, 0.1755440833, 0.2350970833, 0.2860950833, 0.3947410833, 0.4841370833, 0.6697460833, 0.8209340833, 1.500528083", \
                            "0.082006, 0.111761, 0.177451, 0.247718, 0.308025, 0.436666, 0.54247, 0.761376, 0.938565, 1.644581");
                }
                fall_transition ("grid_11x10_13b1185d") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.03549088, 0.04358448, 0.06436735, 0.09111325, 0.11783034, 0.18666898, 0.2555008, 0.4328611, 0.6101837, 1.5241384", \
                            "0.03539852, 0.04353571, 0.06436586, 0.09111219, 0.11782871, 0.18667438, 0.2555014, 0.4328457, 0.6101732, 1.5242233", \
                            "0.03671415, 0.04410535, 0.06414697, 0.0910747, 0.1178315, 0.1866591, 0.25549, 0.4328587, 0.6101707, 1.5243007", \
                            "0.042971, 0.0493373, 0.0670493, 0.0917778, 0.1177527, 0.186671, 0.2555014, 0.4328453, 0.610194, 1.5242183", \
                            "0.0494341, 0.0567736, 0.0728045, 0.0954913, 0.1197935, 0.1865726, 0.2554977, 0.4328513, 0.6102083, 1.5242813", \
                            "0.0624524, 0.0705933, 0.0893793, 0.1102749, 0.1314244, 0.1915336, 0.2564995, 0.4328608, 0.6101451, 1.5242916", \
                            "0.0746526, 0.0836925, 0.1041923, 0.1273748, 0.1481172, 0.2029225, 0.2633727, 0.4329362, 0.6102071, 1.5243002", \
                            "0.0994264, 0.1105889, 0.1351934, 0.1621177, 0.1861277, 0.2409869, 0.293728, 0.4460069, 0.6127986, 1.52425", \
                            "0.1208678, 0.1340134, 0.1626094, 0.1932531, 0.2201235, 0.2803818, 0.3339465, 0.4732444, 0.6286533, 1.524247", \
                            "0.1631296, 0.1801096, 0.2168782, 0.255561, 0.288741, 0.360837, 0.422789, 0.56206, 0.697946, 1.527789", \
                            "0.19983, 0.219885, 0.263424, 0.30919, 0.348151, 0.431479, 0.501565, 0.655004, 0.790089, 1.558792");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x8_449228d6") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.04685622667, 0.05293139667, 0.06831461667, 0.1072882667, 0.2067311667, 0.3348838667, 0.4629588667, 1.122824667", \
                            "0.05205280667, 0.05822997667, 0.07380716667, 0.1130618667, 0.2128146667, 0.3406987667, 0.4682971667, 1.127918167", \
                            "0.06494678333, 0.07115428333, 0.08685888333, 0.1264115833, 0.2265975833, 0.3548285833, 0.4827264833, 1.139806583", \
                            "0.08063105833, 0.08677525833, 0.1024205583, 0.1420311583, 0.2424493583, 0.3708703583, 0.4989848583, 1.157433458", \
                            "0.09624663333, 0.1027970333, 0.1183122333, 0.1578499333, 0.2583560333, 0.3869016333, 0.5151071333, 1.174045333", \
                            "0.1266334833, 0.1351988833, 0.1543974833, 0.1948162833, 0.2952441833, 0.4239065833, 0.5522297833, 1.211853583", \
                            "0.1524060333, 0.1626989333, 0.1857050333, 0.2320740333, 0.3323759333, 0.4610346333, 0.5893888333, 1.249407833", \
                            "0.2022363, 0.2159072, 0.2464238, 0.3074393, 0.4186181, 0.5470105, 0.6753225, 1.3356045", \
                            "0.2444147667, 0.2609026667, 0.2977424667, 0.3713886667, 0.5032201667, 0.6334141667, 0.7615611667, 1.421754167", \
                            "0.3268010833, 0.3484540833, 0.3971610833, 0.4950750833, 0.6695710833, 0.8301340833, 0.9612520833, 1.620678083", \
                            "0.398068, 0.423758, 0.481898, 0.599702, 0.810499, 1.003445, 1.156996, 1.820056");
                }
                rise_transition ("grid_11x8_449228d6") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.04129903, 0.04960148, 0.07098419, 0.12604968, 0.2678432, 0.4504005, 0.6329571, 1.573573", \
                            "0.04129468, 0.04959594, 0.07098469, 0.12604728, 0.2678399, 0.4504395, 0.6329741, 1.5735149", \
                            "0.04128113, 0.049597, 0.0709801, 0.1260536, 0.2678213, 0.450439, 0.6329843, 1.5735805", \
                            "0.0442792, 0.051571, 0.0714135, 0.1260497, 0.2678162, 0.4504318, 0.6329655, 1.5736396", \
                            "0.0498202, 0.056319, 0.0744371, 0.126151, 0.2678199, 0.4504144, 0.6329285, 1.5735948", \
                            "0.0655821, 0.0720495, 0.0870833, 0.1322694, 0.267842, 0.4504383, 0.6329535, 1.5736404", \
                            "0.0796218, 0.0870339, 0.103735, 0.143811, 0.269903, 0.450419, 0.6329732, 1.5736027", \
                            "0.1079411, 0.1175225, 0.1384898, 0.1808372, 0.2886583, 0.4541994, 0.6329244, 1.573515", \
                            "0.1322954, 0.1439183, 0.1690065, 0.2182667, 0.318918, 0.4702993, 0.638455, 1.573623", \
                            "0.17934, 0.195155, 0.22902, 0.293477, 0.408137, 0.535603, 0.682338, 1.573649", \
                            "0.218753, 0.238112, 0.279736, 0.358383, 0.493492, 0.622607, 0.752165, 1.582278");
                }
                cell_fall ("grid_9x9_73b32d85") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04523399667, 0.05139498667, 0.06705920667, 0.08705896667, 0.1069811667, 0.1581832667, 0.2093270667, 0.4730969667, 1.152639667", \
                            "0.04905839667, 0.05532150667, 0.07115976667, 0.09129466667, 0.1112992667, 0.1626272667, 0.2137839667, 0.4771995667, 1.156725167", \
                            "0.05744258333, 0.06378408333, 0.07980228333, 0.1001008833, 0.1202243833, 0.1717489833, 0.2230808833, 0.4869983833, 1.165482583", \
                            "0.07349843333, 0.08116673333, 0.09923363333, 0.1200916333, 0.1403827333, 0.1921975333, 0.2437058333, 0.5079710333, 1.187402333", \
                            "0.09553093333, 0.1067512333, 0.1316515333, 0.1587961333, 0.1829958333, 0.2390033333, 0.2909460333, 0.5560639333, 1.236245833", \
                            "0.1078633, 0.1226656, 0.1551973, 0.1899116, 0.2198607, 0.2855428, 0.3431884, 0.6111935, 1.2920825", \
                            "0.1133599667, 0.1312141667, 0.1703247667, 0.2118265667, 0.2473478667, 0.3235954667, 0.3880541667, 0.6660121667, 1.347786167", \
                            "0.1129260833, 0.1365630833, 0.1882490833, 0.2429050833, 0.2894530833, 0.3882100833, 0.4694440833, 0.7881430833, 1.475593083", \
                            "0.102934, 0.131221, 0.193128, 0.258636, 0.314418, 0.43247, 0.529, 0.893712, 1.60261");
                }
                fall_transition ("grid_9x9_73b32d85") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03553317, 0.04359982, 0.06437576, 0.09111351, 0.11783342, 0.18666977, 0.2554785, 0.6102102, 1.524265", \
                            "0.03553991, 0.04360681, 0.06437697, 0.09111321, 0.11782587, 0.1866749, 0.2554773, 0.6102119, 1.5241973", \
                            "0.03624263, 0.04390551, 0.0644185, 0.0911177, 0.1178353, 0.1866572, 0.2555013, 0.610212, 1.5242322", \
                            "0.0450757, 0.0518499, 0.0695526, 0.0940098, 0.1193417, 0.1866817, 0.2554943, 0.6101605, 1.5242024", \
                            "0.0663671, 0.0741947, 0.0929203, 0.115737, 0.1376458, 0.1970868, 0.2608352, 0.6102118, 1.5242865", \
                            "0.088922, 0.0980365, 0.1191631, 0.1436372, 0.1665852, 0.2232571, 0.2803301, 0.6124756, 1.524206", \
                            "0.109288, 0.1196548, 0.1433106, 0.1700596, 0.1945296, 0.2529028, 0.3089151, 0.6223561, 1.524307", \
                            "0.1508651, 0.1637072, 0.1927667, 0.224829, 0.25341, 0.318448, 0.377467, 0.667865, 1.527634", \
                            "0.187632, 0.202503, 0.236248, 0.273299, 0.305904, 0.378475, 0.442313, 0.733804, 1.547272");
                }
            }
            timing () {
                related_pin  : "C";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_10x7_bf292ab9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.05252853667, 0.05877298667, 0.07448709667, 0.1139351667, 0.2139810667, 0.4705666667, 1.130804667", \
                            "0.05802921667, 0.06432343667, 0.08012376667, 0.1197288667, 0.2198908667, 0.4755773667, 1.135520167", \
                            "0.07133878333, 0.07767608333, 0.09357718333, 0.1333562833, 0.2337807833, 0.4901411833, 1.147225583", \
                            "0.1034620333, 0.1096207333, 0.1254325333, 0.1652582333, 0.2658824333, 0.5226840333, 1.181739333", \
                            "0.1371427833, 0.1449259833, 0.1627009833, 0.2024774833, 0.3030595833, 0.5600014833, 1.219647583", \
                            "0.1657285333, 0.1750242333, 0.1961940333, 0.2400075333, 0.3404005333, 0.5973411333, 1.257272833", \
                            "0.2211221, 0.2333802, 0.2612461, 0.3186175, 0.4269092, 0.6835685, 1.3436585", \
                            "0.2679931667, 0.2827465667, 0.3163132667, 0.3853415667, 0.5125581667, 0.7700351667, 1.429967167", \
                            "0.3592490833, 0.3786220833, 0.4229750833, 0.5145550833, 0.6825670833, 0.9700190833, 1.629215083", \
                            "0.437645, 0.460703, 0.513697, 0.623878, 0.826657, 1.166881, 1.828821");
                }
                rise_transition ("grid_10x7_bf292ab9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04893708, 0.05724116, 0.07860312, 0.13362796, 0.2754344, 0.6407234, 1.5815833", \
                            "0.04892795, 0.05723481, 0.07859778, 0.13361749, 0.2754421, 0.6407314, 1.5815164", \
                            "0.0487985, 0.0571781, 0.0785921, 0.1336283, 0.2754235, 0.6407433, 1.5815962", \
                            "0.0544143, 0.0615181, 0.0806705, 0.1335988, 0.2754298, 0.6406841, 1.5815995", \
                            "0.0689321, 0.0750213, 0.0912775, 0.1383879, 0.2754257, 0.6407171, 1.5816499", \
                            "0.0830015, 0.0902376, 0.1065188, 0.1486593, 0.2770168, 0.6407385, 1.5816087", \
                            "0.1116891, 0.1209187, 0.1414072, 0.1833374, 0.294278, 0.6407189, 1.58153", \
                            "0.1366465, 0.1477123, 0.1720824, 0.2208061, 0.3231509, 0.645604, 1.581636", \
                            "0.185144, 0.200152, 0.232819, 0.29619, 0.410515, 0.688052, 1.581661", \
                            "0.225774, 0.24423, 0.284308, 0.361356, 0.495871, 0.756466, 1.589958");
                }
                cell_fall ("grid_9x8_367ff748") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04793516667, 0.05407248667, 0.06969968667, 0.1095572667, 0.1606962667, 0.2118707667, 0.4755300667, 1.155086667", \
                            "0.05179871667, 0.05802831667, 0.07382386667, 0.1139153667, 0.1652638667, 0.2165399667, 0.4794939667, 1.159186167", \
                            "0.05939998333, 0.06569798333, 0.08165188333, 0.1220109833, 0.1735136833, 0.2248656833, 0.4891357833, 1.166706583", \
                            "0.07305563333, 0.08010593333, 0.09726683333, 0.1381296333, 0.1898384333, 0.2412965333, 0.5055939333, 1.185379333", \
                            "0.09294763333, 0.1021490333, 0.1233296333, 0.1706215333, 0.2255045333, 0.2774080333, 0.5421577333, 1.222338833", \
                            "0.1049363, 0.1169548, 0.143761, 0.199385, 0.2603652, 0.3165026, 0.5840084, 1.2645245", \
                            "0.1102835667, 0.1248834667, 0.1571585667, 0.2220255667, 0.2895164667, 0.3499488667, 0.6256631667, 1.306709167", \
                            "0.1090170833, 0.1288010833, 0.1721790833, 0.2574870833, 0.3417030833, 0.4128320833, 0.7165550833, 1.403563083", \
                            "0.097233, 0.121464, 0.174383, 0.277717, 0.378292, 0.461175, 0.794409, 1.499996");
                }
                fall_transition ("grid_9x8_367ff748") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03553688, 0.04360608, 0.06437569, 0.11782994, 0.1866722, 0.2555014, 0.6102103, 1.5243111", \
                            "0.03554173, 0.0436054, 0.0643725, 0.11782377, 0.1866584, 0.255502, 0.6102068, 1.5242273", \
                            "0.03581216, 0.0437382, 0.0643978, 0.117831, 0.186674, 0.2554875, 0.6102076, 1.5242163", \
                            "0.0412585, 0.0486115, 0.06762, 0.1188838, 0.1867131, 0.2555003, 0.6101643, 1.5242297", \
                            "0.0567259, 0.0642541, 0.0832488, 0.131387, 0.194367, 0.2598926, 0.6102104, 1.524286", \
                            "0.0756299, 0.0836928, 0.1033045, 0.1513175, 0.2123978, 0.273754, 0.6129039, 1.5243017", \
                            "0.0936894, 0.1025053, 0.1234151, 0.1723576, 0.2330846, 0.2936375, 0.621307, 1.524309", \
                            "0.13234, 0.1428401, 0.1671318, 0.220662, 0.282822, 0.342997, 0.654465, 1.52932", \
                            "0.168216, 0.180029, 0.207424, 0.266419, 0.33208, 0.393482, 0.70157, 1.547094");
                }
            }
        }
    }
}
