/* Written by abceff lib -corner tt -cells nand3_1 */
/* stamp c1cbb68865113140910b8bef43110e41ba3fbca7a7ce9cff904ff3ce3f132781 */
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
    lu_table_template ("grid_11x12_689af7bf") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_11x8_449228d6") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0394499, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_11x9_69cca4ba") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_12x10_3dbad384") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
        index_2 ("0.0005, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
    }
    lu_table_template ("grid_12x12_2f39bd80") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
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
            capacitance        : 0.002056404444;
            rise_capacitance   : 0.002056272222;
            fall_capacitance   : 0.002056536667;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.002006;
            rise_capacitance   : 0.0020217;
            fall_capacitance   : 0.0019903;
        }
        pin ("C") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.002000259722;
            rise_capacitance   : 0.0020174;
            fall_capacitance   : 0.001983119444;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A) | (!B) | (!C)";
            max_capacitance    : 0.1387398465;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x9_69cca4ba") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.02208466667, 0.02883886667, 0.04489174667, 0.08417206667, 0.1339781667, 0.1836892667, 0.3117136667, 0.4397784667, 1.099590667", \
                            "0.02740286667, 0.03401410667, 0.05022438667, 0.08992856667, 0.1400308667, 0.1898305667, 0.3177627667, 0.4454596667, 1.105032167", \
                            "0.04045463333, 0.04729428333, 0.06321308333, 0.1031434833, 0.1535532833, 0.2035593833, 0.3318305833, 0.4597463833, 1.117150583", \
                            "0.05236715833, 0.06147345833, 0.07892345833, 0.1186817583, 0.1692025583, 0.2193315583, 0.3478426583, 0.4759422583, 1.134525458", \
                            "0.06244793333, 0.07338503333, 0.09427163333, 0.1344845333, 0.1849941333, 0.2351764333, 0.3638173333, 0.4920491333, 1.151082333", \
                            "0.08188388333, 0.09643208333, 0.1240120833, 0.1715301833, 0.2218140833, 0.2719712833, 0.4007352833, 0.5291029833, 1.188841583", \
                            "0.09831253333, 0.1158861333, 0.1492118333, 0.2062127333, 0.2590267333, 0.3090692333, 0.4377926333, 0.5662080333, 1.226295833", \
                            "0.1304997, 0.1536171, 0.1979159, 0.2735564, 0.3414535, 0.3953023, 0.523674, 0.6520295, 1.3124325", \
                            "0.1585354667, 0.1859653667, 0.2391361667, 0.3305578667, 0.4123081667, 0.4766431667, 0.6100671667, 0.7382211667, 1.398549167", \
                            "0.2156850833, 0.2506680833, 0.3196790833, 0.4407470833, 0.5495460833, 0.6346990833, 0.8038890833, 0.9378530833, 1.597382083", \
                            "0.267338, 0.308151, 0.389383, 0.53415, 0.66553, 0.768459, 0.972088, 1.130851, 1.796706");
                }
                rise_transition ("grid_11x9_69cca4ba") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.01663672, 0.02491183, 0.0462354, 0.10118271, 0.17198235, 0.2427555, 0.425216, 0.6076286, 1.5479757", \
                            "0.01663564, 0.02491246, 0.04623754, 0.10118214, 0.17197966, 0.2427726, 0.4252046, 0.6076488, 1.5479629", \
                            "0.02092723, 0.02713008, 0.04634276, 0.1011831, 0.1719832, 0.242775, 0.4252011, 0.6076762, 1.5480414", \
                            "0.0282508, 0.0339513, 0.0498935, 0.1011775, 0.171976, 0.2427615, 0.4251974, 0.6076746, 1.548081", \
                            "0.0342922, 0.0412747, 0.0558562, 0.1026968, 0.1719742, 0.2427507, 0.4252179, 0.6076639, 1.5480037", \
                            "0.0466619, 0.0554902, 0.0730219, 0.1125161, 0.1747374, 0.2428662, 0.4251967, 0.6076561, 1.5480554", \
                            "0.0573612, 0.06801, 0.0885011, 0.1272664, 0.1832756, 0.2467541, 0.4252021, 0.6076457, 1.5480448", \
                            "0.0780815, 0.0925263, 0.1196157, 0.1668193, 0.2149788, 0.2692832, 0.4308065, 0.6077374, 1.547958", \
                            "0.0956232, 0.1132402, 0.1463494, 0.2023647, 0.2549948, 0.3027115, 0.4491525, 0.61493, 1.54799", \
                            "0.130277, 0.153378, 0.198098, 0.273106, 0.339949, 0.394111, 0.51896, 0.66243, 1.548004", \
                            "0.160925, 0.187968, 0.241747, 0.333598, 0.414105, 0.47757, 0.609188, 0.735299, 1.558123");
                }
                cell_fall ("grid_12x12_2f39bd80") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.02206882667, 0.02542066667, 0.02867503667, 0.03680130667, 0.04473699667, 0.06486704667, 0.08482766667, 0.1360161667, 0.1871768667, 0.3190501667, 0.4509042667, 1.130435667", \
                            "0.02537137667, 0.02873475667, 0.03203739667, 0.04031425667, 0.04837804667, 0.06871979667, 0.08880216667, 0.1401915667, 0.1914061667, 0.3230904667, 0.4549062667, 1.134542167", \
                            "0.03354744333, 0.03754084333, 0.04117733333, 0.04944228333, 0.05751858333, 0.07802278333, 0.09824308333, 0.1498582833, 0.2012049833, 0.3331663833, 0.4649309833, 1.143936583", \
                            "0.03949675833, 0.04457545833, 0.04918595833, 0.05960445833, 0.06862945833, 0.08915825833, 0.1094009583, 0.1611148583, 0.2125415583, 0.3446497583, 0.4765219583, 1.154953458", \
                            "0.04353873333, 0.04953213333, 0.05496533333, 0.06721503333, 0.07778053333, 0.1006255333, 0.1207793333, 0.1724845333, 0.2239418333, 0.3561200333, 0.4880646333, 1.167091333", \
                            "0.04900448333, 0.05674998333, 0.06376128333, 0.07952318333, 0.09306948333, 0.1221349833, 0.1463050833, 0.1990688833, 0.2504682833, 0.3826663833, 0.5146647833, 1.194069583", \
                            "0.05146393333, 0.06065603333, 0.06897483333, 0.08766193333, 0.1036984333, 0.1380051333, 0.1663972333, 0.2258849333, 0.2773004333, 0.4093690333, 0.5413452333, 1.220882833", \
                            "0.0514583, 0.0633045, 0.0740393, 0.0981908, 0.118926, 0.163205, 0.199699, 0.2754956, 0.3371681, 0.4714748, 0.6032175, 1.2826225", \
                            "0.04725746667, 0.06120056667, 0.07385686667, 0.1023881667, 0.1269266667, 0.1793943667, 0.2226246667, 0.3121259667, 0.3845497667, 0.5341841667, 0.6655921667, 1.344474167", \
                            "0.039562925, 0.055529525, 0.070037325, 0.102795325, 0.131034525, 0.191551125, 0.241456525, 0.344726625, 0.428032625, 0.599022625, 0.738017625, 1.415950625", \
                            "0.02992598333, 0.04763968333, 0.06374328333, 0.1001530833, 0.1315970833, 0.1991180833, 0.2549100833, 0.3703750833, 0.4634390833, 0.6537700833, 0.8073130833, 1.487682083", \
                            "0.006963, 0.027634, 0.046443, 0.089037, 0.125905, 0.20536, 0.271236, 0.407929, 0.518083, 0.742702, 0.922722, 1.631812");
                }
                fall_transition ("grid_12x12_2f39bd80") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.01892365, 0.02300763, 0.02707139, 0.03749555, 0.04789329, 0.07463866, 0.10135224, 0.170196, 0.23902193, 0.4163747, 0.5937113, 1.5076752", \
                            "0.01869576, 0.02275532, 0.02691238, 0.03744851, 0.04787757, 0.07463837, 0.10135947, 0.17018619, 0.239021, 0.416371, 0.5937005, 1.5077549", \
                            "0.02354776, 0.02661678, 0.02987077, 0.03883396, 0.04838631, 0.07453205, 0.1013491, 0.1701983, 0.2390091, 0.4163659, 0.5937029, 1.5078178", \
                            "0.0283323, 0.0325746, 0.0365629, 0.0450352, 0.0532742, 0.0765928, 0.101768, 0.170195, 0.239004, 0.4163768, 0.5937224, 1.5077162", \
                            "0.0332043, 0.0377388, 0.0419451, 0.0518819, 0.0604832, 0.0816355, 0.1049139, 0.1702826, 0.2389973, 0.4163473, 0.593727, 1.5078039", \
                            "0.0438568, 0.0492278, 0.0541135, 0.0653891, 0.0754393, 0.0984219, 0.1186509, 0.1768241, 0.2407429, 0.4163399, 0.5937072, 1.5078128", \
                            "0.0533332, 0.0595983, 0.0652315, 0.077947, 0.0891068, 0.1140803, 0.1362033, 0.1895616, 0.2487527, 0.4166765, 0.5936796, 1.5078195", \
                            "0.0721696, 0.08024, 0.0874607, 0.1034732, 0.1171826, 0.1469193, 0.1723482, 0.229149, 0.2811614, 0.4313176, 0.5969863, 1.5077239", \
                            "0.0885275, 0.0980842, 0.106633, 0.1255892, 0.1416949, 0.1760307, 0.20484, 0.2674269, 0.3221628, 0.4598271, 0.6139135, 1.507798", \
                            "0.1056329, 0.1166251, 0.1264738, 0.1483617, 0.1669364, 0.2062854, 0.238789, 0.3080681, 0.3671392, 0.502641, 0.645243, 1.507721", \
                            "0.1215462, 0.1337403, 0.1447067, 0.1691535, 0.1899198, 0.2338495, 0.269941, 0.34565, 0.409311, 0.550326, 0.685239, 1.51159", \
                            "0.151055, 0.165304, 0.178158, 0.20691, 0.231453, 0.283475, 0.326047, 0.414197, 0.486499, 0.642364, 0.77831, 1.543775");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x9_69cca4ba") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.03114372667, 0.03742567667, 0.05298462667, 0.09199776667, 0.1417479667, 0.1913647667, 0.3194540667, 0.4475132667, 1.107345667", \
                            "0.03631371667, 0.04269363667, 0.05847511667, 0.09779566667, 0.1477645667, 0.1974954667, 0.3253484667, 0.4529254667, 1.112450167", \
                            "0.04954558333, 0.05585138333, 0.07166008333, 0.1112357833, 0.1614336833, 0.2113384833, 0.3395042833, 0.4673482833, 1.124435583", \
                            "0.06456695833, 0.07167755833, 0.08741735833, 0.1269689583, 0.1772651583, 0.2272596583, 0.3556010583, 0.4836378583, 1.142040458", \
                            "0.07734103333, 0.08579583333, 0.1034765333, 0.1428948333, 0.1931973333, 0.2432314333, 0.3716776333, 0.4998108333, 1.158667333", \
                            "0.1021080833, 0.1132411833, 0.1364248833, 0.1800657833, 0.2302305833, 0.2802542833, 0.4087779833, 0.5370165833, 1.196507583", \
                            "0.1230270333, 0.1364624333, 0.1643727333, 0.2162795333, 0.2675611333, 0.3175002333, 0.4459773333, 0.5742553333, 1.234070833", \
                            "0.1635664, 0.1813554, 0.2184575, 0.2871095, 0.3516101, 0.4039225, 0.5321228, 0.6603115, 1.3203585", \
                            "0.1981834667, 0.2194744667, 0.2641770667, 0.3471087667, 0.4246597667, 0.4868461667, 0.6186451667, 0.7466691667, 1.406591167", \
                            "0.2670230833, 0.2945600833, 0.3531020833, 0.4631340833, 0.5662370833, 0.6484390833, 0.8139010833, 0.9465330833, 1.605657083", \
                            "0.327847, 0.360212, 0.429492, 0.561428, 0.685936, 0.785253, 0.984278, 1.140796, 1.805143");
                }
                rise_transition ("grid_11x9_69cca4ba") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.02328699, 0.03161262, 0.05302573, 0.10810608, 0.17901081, 0.24985779, 0.4324437, 0.6149238, 1.5554737", \
                            "0.02328516, 0.03161379, 0.05302555, 0.10810715, 0.17900979, 0.2498753, 0.4324361, 0.6149463, 1.5554511", \
                            "0.024768, 0.03225229, 0.0530261, 0.1081019, 0.1790041, 0.2498797, 0.4324335, 0.6149777, 1.5555358", \
                            "0.0306219, 0.036874, 0.0550446, 0.1081053, 0.1789998, 0.2498789, 0.4324132, 0.6149759, 1.5555744", \
                            "0.0370423, 0.0436444, 0.0597018, 0.1089616, 0.1789937, 0.2498773, 0.4324274, 0.6149603, 1.5555036", \
                            "0.0497734, 0.058128, 0.0753201, 0.1172832, 0.1810563, 0.249889, 0.4324213, 0.6149465, 1.5555712", \
                            "0.0610472, 0.0709458, 0.090865, 0.1306604, 0.1886773, 0.253135, 0.4324482, 0.6149295, 1.5555583", \
                            "0.083243, 0.0964822, 0.1223649, 0.1690553, 0.2184752, 0.2741555, 0.4373798, 0.6149922, 1.555465", \
                            "0.1019664, 0.1181942, 0.1496706, 0.2047765, 0.2572736, 0.3062513, 0.4548898, 0.621534, 1.555525", \
                            "0.137857, 0.159847, 0.202692, 0.276027, 0.342418, 0.396446, 0.522779, 0.667684, 1.555551", \
                            "0.168197, 0.194831, 0.247191, 0.337003, 0.416763, 0.480058, 0.611559, 0.739393, 1.565133");
                }
                cell_fall ("grid_11x12_689af7bf") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.02891774667, 0.03218747667, 0.03537531667, 0.04339011667, 0.05126705667, 0.07132608667, 0.09125496667, 0.1424411667, 0.1936190667, 0.3254724667, 0.4573287667, 1.136864667", \
                            "0.03247469667, 0.03580888667, 0.03906174667, 0.04722093667, 0.05520122667, 0.07542956667, 0.09546036667, 0.1468131667, 0.1980542667, 0.3299844667, 0.4613510667, 1.140966167", \
                            "0.04002828333, 0.04381029333, 0.04731688333, 0.05564188333, 0.06371288333, 0.08412578333, 0.1042856833, 0.1558222833, 0.2071446833, 0.3391057833, 0.4709696833, 1.149560583", \
                            "0.05150823333, 0.05654743333, 0.06118223333, 0.07191083333, 0.08157333333, 0.1040231333, 0.1244477333, 0.1762990333, 0.2278021333, 0.3600337333, 0.4920186333, 1.171393333", \
                            "0.05891968333, 0.06550268333, 0.07150718333, 0.08514528333, 0.09702568333, 0.1232728833, 0.1463456833, 0.1997931833, 0.2515055833, 0.3840073833, 0.5161292833, 1.195933583", \
                            "0.06294553333, 0.07088153333, 0.07810123333, 0.09442123333, 0.1085200333, 0.1390244333, 0.1648967333, 0.2227047333, 0.2750880333, 0.4079013333, 0.5401721333, 1.220320833", \
                            "0.06546, 0.0760345, 0.085633, 0.1072426, 0.1257975, 0.1654548, 0.1982341, 0.2674192, 0.3264327, 0.4626664, 0.5953621, 1.2761485", \
                            "0.06283416667, 0.07561216667, 0.08719596667, 0.1132529667, 0.1355878667, 0.1831471667, 0.2222193667, 0.3032740667, 0.3699162667, 0.5164661667, 0.6501951667, 1.331904167", \
                            "0.056373525, 0.071316225, 0.084867925, 0.115341925, 0.141453325, 0.196998125, 0.242514525, 0.336314625, 0.412152625, 0.572706625, 0.712838625, 1.395936625", \
                            "0.04769718333, 0.06452478333, 0.07978618333, 0.1141120833, 0.1435460833, 0.2061770833, 0.2574760833, 0.3628920833, 0.4475740833, 0.6229940833, 0.7716520833, 1.459771083", \
                            "0.026531, 0.046499, 0.064623, 0.105471, 0.14057, 0.215425, 0.27682, 0.402853, 0.503612, 0.70877, 0.875913, 1.586815");
                }
                fall_transition ("grid_11x12_689af7bf") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00089429, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.01903945, 0.02307828, 0.02711329, 0.03750962, 0.04789832, 0.07463682, 0.10136069, 0.17019078, 0.2390209, 0.416334, 0.5936993, 1.5077312", \
                            "0.0191087, 0.02311667, 0.02714018, 0.0375205, 0.04790193, 0.07463597, 0.10135155, 0.1701963, 0.2390219, 0.4163737, 0.5937103, 1.507665", \
                            "0.02181292, 0.02529782, 0.02891426, 0.0385289, 0.04838646, 0.0746665, 0.1013625, 0.1701871, 0.2390095, 0.4163586, 0.5937042, 1.5077854", \
                            "0.0306937, 0.0344986, 0.0381892, 0.0474034, 0.056027, 0.0791824, 0.1038981, 0.1704168, 0.2390202, 0.4163686, 0.5937127, 1.5077694", \
                            "0.0405206, 0.0447818, 0.0488343, 0.0586139, 0.0678207, 0.0905465, 0.1125349, 0.1747313, 0.2405587, 0.416359, 0.5936902, 1.5078038", \
                            "0.0496968, 0.0544494, 0.0589189, 0.0695612, 0.0793451, 0.102713, 0.1250139, 0.1827892, 0.2455484, 0.4168894, 0.5936595, 1.5078208", \
                            "0.0688227, 0.0746173, 0.0800273, 0.0926543, 0.1040263, 0.1300925, 0.1536604, 0.2106682, 0.2668323, 0.4262947, 0.5964791, 1.5076833", \
                            "0.0860662, 0.0927306, 0.0989501, 0.1134323, 0.1263357, 0.1553554, 0.1809535, 0.2402774, 0.2963216, 0.4447621, 0.6070447, 1.507809", \
                            "0.1044277, 0.1119018, 0.1189219, 0.1352683, 0.1498212, 0.1821738, 0.2102309, 0.2733921, 0.3310297, 0.474139, 0.627318, 1.507896", \
                            "0.1215988, 0.1297732, 0.1374504, 0.1554809, 0.1715277, 0.2070501, 0.237536, 0.304877, 0.364835, 0.508926, 0.654237, 1.511427", \
                            "0.153204, 0.162552, 0.171417, 0.192332, 0.211051, 0.252415, 0.287549, 0.363468, 0.428852, 0.579167, 0.721362, 1.53171");
                }
            }
            timing () {
                related_pin  : "C";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x8_449228d6") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.03650831667, 0.04300340667, 0.05894299667, 0.09845676667, 0.1982714667, 0.3265924667, 0.4547799667, 1.114880667", \
                            "0.04198017667, 0.04854467667, 0.06460521667, 0.1042774667, 0.2043377667, 0.3323133667, 0.4599253667, 1.119651167", \
                            "0.05539328333, 0.06197888333, 0.07812238333, 0.1179633833, 0.2182798833, 0.3465542833, 0.4744930833, 1.131489583", \
                            "0.07161905833, 0.07801155833, 0.09404775833, 0.1339165583, 0.2343499583, 0.3627516583, 0.4908414583, 1.149343458", \
                            "0.08625263333, 0.09380593333, 0.1101964333, 0.1499904333, 0.2504554333, 0.3789249333, 0.5070791333, 1.166010333", \
                            "0.1147537833, 0.1245445833, 0.1455801833, 0.1873372833, 0.2877087833, 0.4162156833, 0.5444394833, 1.203913583", \
                            "0.1388976333, 0.1506225333, 0.1757914333, 0.2245090333, 0.3251152333, 0.4535860333, 0.5818120333, 1.241535833", \
                            "0.1856527, 0.2010872, 0.2343301, 0.2984513, 0.4117423, 0.5399648, 0.6681205, 1.3279905", \
                            "0.2253719667, 0.2438524667, 0.2838522667, 0.3611313667, 0.4959521667, 0.6266471667, 0.7546301667, 1.414345167", \
                            "0.3035670833, 0.3275430833, 0.3799910833, 0.4824190833, 0.6608590833, 0.8231620833, 0.9547220833, 1.613662083", \
                            "0.371773, 0.400043, 0.462305, 0.58519, 0.800536, 0.995613, 1.150143, 1.813317");
                }
                rise_transition ("grid_11x8_449228d6") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0394499, 0.0568433, 0.146494");
                    values ("0.02981109, 0.03819585, 0.0596143, 0.11466849, 0.256472, 0.4391513, 0.6216983, 1.5624714", \
                            "0.0297964, 0.03819112, 0.05961664, 0.11467204, 0.2564906, 0.4391419, 0.6217258, 1.5624384", \
                            "0.03004197, 0.03813704, 0.0595934, 0.114672, 0.2564938, 0.4391391, 0.621756, 1.5625278", \
                            "0.0340035, 0.0411548, 0.0605905, 0.1146582, 0.2564937, 0.439119, 0.6217486, 1.5625659", \
                            "0.0402858, 0.0465363, 0.0641872, 0.1150911, 0.2564937, 0.4391284, 0.6217278, 1.5624984", \
                            "0.0531413, 0.0611212, 0.0777609, 0.1220523, 0.2564755, 0.4391411, 0.6217064, 1.5625635", \
                            "0.0647369, 0.0740882, 0.0934116, 0.1341932, 0.2591005, 0.4391539, 0.6217083, 1.5625634", \
                            "0.0879235, 0.1002427, 0.1250926, 0.1712519, 0.2787424, 0.443414, 0.6217541, 1.56244", \
                            "0.1077155, 0.1227262, 0.152753, 0.2069387, 0.3095467, 0.460065, 0.627734, 1.56253", \
                            "0.145639, 0.166088, 0.206796, 0.278438, 0.398423, 0.526268, 0.672587, 1.562559", \
                            "0.177359, 0.202239, 0.252206, 0.339921, 0.482047, 0.613668, 0.742868, 1.571687");
                }
                cell_fall ("grid_12x10_3dbad384") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03186553667, 0.03832634667, 0.04634122667, 0.05421319667, 0.07426579667, 0.09420026667, 0.1454064667, 0.1965473667, 0.4601141667, 1.139652667", \
                            "0.03530933667, 0.04189973667, 0.05006443667, 0.05805038667, 0.07828776667, 0.09832496667, 0.1496807667, 0.2010171667, 0.4639233667, 1.143822167", \
                            "0.04228888333, 0.04913048333, 0.05737688333, 0.06543728333, 0.08585148333, 0.1060118833, 0.1575656833, 0.2089202833, 0.4731513833, 1.151166583", \
                            "0.05296303333, 0.06114913333, 0.07073793333, 0.07973093333, 0.1014103333, 0.1217799333, 0.1735472333, 0.2250174333, 0.4893019333, 1.169107333", \
                            "0.06059868333, 0.07070948333, 0.08202588333, 0.09227588333, 0.1162587833, 0.1383996833, 0.1914811833, 0.2430734833, 0.5075661833, 1.187424583", \
                            "0.06505213333, 0.07715533333, 0.09044433333, 0.1021768333, 0.1286882333, 0.1525314333, 0.2086606333, 0.2610260333, 0.5257813333, 1.205911833", \
                            "0.0684253, 0.0846926, 0.1023251, 0.117612, 0.1507793, 0.1789856, 0.242154, 0.2992478, 0.567629, 1.2481215", \
                            "0.06622216667, 0.08617166667, 0.1076759667, 0.1262107667, 0.1659666667, 0.1990054667, 0.2698656667, 0.3316826667, 0.6092731667, 1.290294167", \
                            "0.059672525, 0.083442125, 0.108958825, 0.130875625, 0.177614025, 0.216073925, 0.296461625, 0.364028625, 0.656271625, 1.338769625", \
                            "0.05035488333, 0.07760598333, 0.1067720833, 0.1317660833, 0.1848990833, 0.2284160833, 0.3183320833, 0.3920840833, 0.6994240833, 1.387178083", \
                            "0.03919854167, 0.06963954167, 0.1021555417, 0.1299765417, 0.1890125417, 0.2372425417, 0.3363205417, 0.4164675417, 0.7392445417, 1.435437542", \
                            "0.026767, 0.060147, 0.095752, 0.126194, 0.190726, 0.243369, 0.351153, 0.437669, 0.776319, 1.483635");
                }
                fall_transition ("grid_12x10_3dbad384") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00230473, 0.00332088, 0.00593967, 0.00855846, 0.01530748, 0.0220565, 0.0568433, 0.146494");
                    values ("0.01904197, 0.02711643, 0.03751171, 0.04789878, 0.07463926, 0.10135782, 0.17018801, 0.2390016, 0.5937219, 1.5078188", \
                            "0.01907346, 0.02712749, 0.03751641, 0.04789842, 0.07463835, 0.1013531, 0.1701962, 0.2389957, 0.5937257, 1.5076864", \
                            "0.02046111, 0.02799902, 0.03796772, 0.04808019, 0.0746494, 0.1013581, 0.170195, 0.2390077, 0.5937217, 1.5077705", \
                            "0.0265695, 0.034022, 0.043576, 0.0529594, 0.0775913, 0.1031009, 0.1704338, 0.2390095, 0.5937266, 1.5077899", \
                            "0.0343893, 0.0419466, 0.0514895, 0.0609185, 0.0850678, 0.1089972, 0.1736928, 0.2404166, 0.5937152, 1.5078195", \
                            "0.0422912, 0.0502475, 0.0600006, 0.0694849, 0.093499, 0.1173651, 0.1793722, 0.2443089, 0.5936679, 1.5077418", \
                            "0.0596368, 0.0687913, 0.0795903, 0.0896801, 0.114217, 0.1379546, 0.1986004, 0.25943, 0.5968998, 1.5077635", \
                            "0.0759348, 0.0862135, 0.0981813, 0.1091626, 0.1350675, 0.1593119, 0.219813, 0.2800203, 0.6057232, 1.50778", \
                            "0.0938789, 0.1052439, 0.1184307, 0.1304703, 0.1582499, 0.1835834, 0.2449194, 0.3047756, 0.620804, 1.508608", \
                            "0.111237, 0.1234208, 0.1376962, 0.1506997, 0.1804562, 0.207098, 0.269989, 0.330142, 0.640115, 1.513174", \
                            "0.128116, 0.140962, 0.156161, 0.170046, 0.201713, 0.229788, 0.294714, 0.355541, 0.663289, 1.52095", \
                            "0.144574, 0.157946, 0.173941, 0.18866, 0.222171, 0.251644, 0.318862, 0.380713, 0.688068, 1.53129");
                }
            }
        }
    }
}
