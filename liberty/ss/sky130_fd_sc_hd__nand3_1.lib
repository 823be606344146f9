/* Written by abceff lib -corner ss -cells nand3_1 */
/* stamp 2ec98e5871a3c17987f30fee5bffce52b61a7e8c1db0997f46db57e596981f70 */
library ("abceff_nand3_1_ss") {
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
    lu_table_template ("grid_12x11_6df8f9cf") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
    }
    lu_table_template ("grid_13x11_31ef7d19") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
        index_2 ("0.0005, 0.00137787, 0.00258745, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.218974");
    }
    lu_table_template ("grid_13x11_7fe7489b") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
    }
    lu_table_template ("grid_14x12_ba2b1071") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.00137787, 0.00258745, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
    }
    lu_table_template ("grid_15x12_89bcbec7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
        index_2 ("0.0005, 0.00137787, 0.00258745, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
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
            capacitance        : 0.002004691875;
            rise_capacitance   : 0.002004625;
            fall_capacitance   : 0.00200475875;
        }
        pin ("B") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.001955051562;
            rise_capacitance   : 0.00197425625;
            fall_capacitance   : 0.001935846875;
        }
        pin ("C") {
            direction          : "input";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            capacitance        : 0.001948881875;
            rise_capacitance   : 0.00197010625;
            fall_capacitance   : 0.0019276575;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A) | (!B) | (!C)";
            max_capacitance    : 0.08439156563;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_14x12_ba2b1071") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00258745, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.03041658667, 0.04051211667, 0.05354001667, 0.06620296667, 0.1005373667, 0.1345708667, 0.2280655667, 0.3215906667, 0.5794346667, 0.8372029667, 1.547624667, 2.257938667", \
                            "0.03823488, 0.04841396, 0.06175146, 0.07467015, 0.10942415, 0.14371865, 0.23752545, 0.33096765, 0.58773985, 0.84544065, 1.55590675, 2.26623675", \
                            "0.0503456, 0.0602859, 0.0736089, 0.0866196, 0.121652, 0.1561383, 0.2502652, 0.3439392, 0.6013353, 0.8582932, 1.5664085, 2.2768105", \
                            "0.06240795, 0.07263195, 0.08582585, 0.09881725, 0.13394745, 0.16854695, 0.26287905, 0.35670475, 0.61441245, 0.87156845, 1.57941925, 2.28979025", \
                            "0.07674849583, 0.08963759583, 0.1034118958, 0.1163193958, 0.1514295958, 0.1861041958, 0.2806456958, 0.3746009958, 0.6326054958, 0.8900230958, 1.597984896, 2.304855896", \
                            "0.08934854167, 0.1045466417, 0.1207911417, 0.1340578417, 0.1690842417, 0.2037736417, 0.2984357417, 0.3924877417, 0.6506652417, 0.9083205417, 1.617017542, 2.324344542", \
                            "0.1112559333, 0.1306102333, 0.1511984333, 0.1679582333, 0.2047538333, 0.2393785333, 0.3341200333, 0.4282866333, 0.6867525333, 0.9446138333, 1.654052833, 2.362485833", \
                            "0.1603109667, 0.1894518667, 0.2203269667, 0.2453270667, 0.2986722667, 0.3399972667, 0.4353401667, 0.5295708667, 0.7883516667, 1.046517667, 1.756811667, 2.466220667", \
                            "0.1997915, 0.2370169, 0.2765281, 0.3084886, 0.3764923, 0.4288508, 0.5371955, 0.6313265, 0.8901045, 1.1483855, 1.8590495, 2.5689595", \
                            "0.28871975, 0.34369275, 0.40270675, 0.45069875, 0.55289475, 0.63132075, 0.79193275, 0.91277875, 1.17771075, 1.43595075, 2.14687575, 2.85717975", \
                            "0.362089, 0.430593, 0.504925, 0.565795, 0.696132, 0.796363, 1.001292, 1.154704, 1.465863, 1.724157, 2.434923, 3.145388", \
                            "0.4527670833, 0.5365140833, 0.6283320833, 0.7042180833, 0.8679540833, 0.9945950833, 1.254000083, 1.447802083, 1.838501083, 2.130363083, 2.841107083, 3.551461083", \
                            "0.5349431667, 0.6312321667, 0.7375931667, 0.8259961667, 1.018329167, 1.167964167, 1.475444167, 1.705436167, 2.167767167, 2.511391167, 3.247693167, 3.957814167", \
                            "0.6847903333, 0.8014823333, 0.9316253333, 1.040735333, 1.280640333, 1.469339333, 1.860342333, 2.153985333, 2.744011333, 3.180549333, 4.059039333, 4.771313333");
                }
                rise_transition ("grid_14x12_ba2b1071") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00258745, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.0235105, 0.0360891, 0.05342152, 0.07074342, 0.11851006, 0.16627006, 0.2978704, 0.4294522, 0.792108, 1.1546106, 2.1539534, 3.1532765", \
                            "0.02350871, 0.0360888, 0.05341817, 0.07074789, 0.11850235, 0.1662557, 0.297865, 0.4294696, 0.7921061, 1.1547621, 2.1540978, 3.1534371", \
                            "0.02467128, 0.03609525, 0.0534186, 0.0707448, 0.1184943, 0.1662579, 0.2978667, 0.4294447, 0.7920341, 1.1546832, 2.154039, 3.1534643", \
                            "0.0288323, 0.03845, 0.0538995, 0.0707495, 0.1184929, 0.166262, 0.2978561, 0.4294173, 0.7921059, 1.1547234, 2.1539227, 3.1532596", \
                            "0.0367568, 0.0444543, 0.0576709, 0.0726655, 0.1184992, 0.1662562, 0.2978494, 0.4294335, 0.792034, 1.1547561, 2.1540788, 3.153308", \
                            "0.0435137, 0.0522715, 0.0635446, 0.0769628, 0.1195144, 0.1662555, 0.2978368, 0.429446, 0.7921037, 1.1546492, 2.154138, 3.153416", \
                            "0.0560683, 0.0668667, 0.0789045, 0.0896742, 0.1264902, 0.1689342, 0.2978452, 0.4294554, 0.7920722, 1.1547045, 2.1540146, 3.153483", \
                            "0.08672, 0.1020781, 0.1186875, 0.1325692, 0.1638648, 0.1964617, 0.3061481, 0.4302046, 0.7920812, 1.154697, 2.153966, 3.153415", \
                            "0.112779, 0.1324182, 0.1532063, 0.1702387, 0.2078795, 0.2385411, 0.3318433, 0.4436394, 0.792096, 1.154745, 2.154081, 3.153322", \
                            "0.172825, 0.203309, 0.234968, 0.260247, 0.314023, 0.356111, 0.447367, 0.532118, 0.824281, 1.159902, 2.153997, 3.153429", \
                            "0.222203, 0.261772, 0.303153, 0.336075, 0.404793, 0.457516, 0.568243, 0.655977, 0.904014, 1.20499, 2.154124, 3.15316", \
                            "0.282489, 0.332642, 0.385876, 0.42848, 0.516999, 0.58376, 0.720397, 0.825839, 1.059413, 1.31847, 2.18356, 3.153474", \
                            "0.336528, 0.395402, 0.458795, 0.509951, 0.616786, 0.696824, 0.85839, 0.980439, 1.23903, 1.46833, 2.258606, 3.174078", \
                            "0.434105, 0.506935, 0.587083, 0.652712, 0.79173, 0.896527, 1.105035, 1.258996, 1.574859, 1.821719, 2.493633, 3.31201");
                }
                cell_fall ("grid_15x12_89bcbec7") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00137787, 0.00258745, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.03689593667, 0.04924119667, 0.06555497667, 0.08156838667, 0.1252175667, 0.1686148667, 0.2881726667, 0.4078226667, 0.7372453667, 1.066643667, 1.974306667, 2.881994667", \
                            "0.04128211, 0.05400045, 0.07073685, 0.08703765, 0.13112835, 0.17477985, 0.29446165, 0.41383665, 0.74258335, 1.07201375, 1.97970875, 2.88741775", \
                            "0.0495014, 0.062023, 0.0788892, 0.0953558, 0.1397858, 0.1836506, 0.3036702, 0.4232733, 0.7523361, 1.0809395, 1.9883585, 2.8960645", \
                            "0.05803705, 0.07083805, 0.08754225, 0.10404135, 0.14863335, 0.19262375, 0.31286495, 0.43260965, 0.76185845, 1.09042825, 1.99777525, 2.90551125", \
                            "0.07526104167, 0.09284034167, 0.1127185417, 0.1296955417, 0.1741882417, 0.2183090417, 0.3388692417, 0.4588379417, 0.7885342417, 1.117771542, 2.023522542, 2.929894542", \
                            "0.08746933333, 0.1089341333, 0.1330452333, 0.1535308333, 0.2003926333, 0.2444401333, 0.3650608333, 0.4851368333, 0.8150688333, 1.144475833, 2.051176833, 2.957675833", \
                            "0.1095066667, 0.1398277667, 0.1736144667, 0.2020846667, 0.2658544667, 0.3178429667, 0.4397685667, 0.5597666667, 0.8898596667, 1.219484667, 2.127011667, 3.033848667", \
                            "0.1223372, 0.1598404, 0.2015146, 0.2365229, 0.3144836, 0.3775077, 0.5154155, 0.6351465, 0.9649645, 1.2945965, 2.2023145, 3.1095525", \
                            "0.132471325, 0.178483125, 0.229567625, 0.272404625, 0.367476625, 0.443925625, 0.609497625, 0.741972625, 1.071309625, 1.400712625, 2.308376625, 3.215752625", \
                            "0.13711375, 0.19042075, 0.24961875, 0.29925475, 0.40925775, 0.49747675, 0.68758875, 0.83846275, 1.17826575, 1.50723075, 2.41456575, 3.32195975", \
                            "0.136914, 0.202445, 0.275408, 0.336628, 0.472345, 0.580939, 0.813872, 0.997275, 1.391254, 1.721413, 2.627521, 3.534549", \
                            "0.1243510833, 0.2038610833, 0.2926760833, 0.3674030833, 0.5333350833, 0.6661630833, 0.9504100833, 1.173134083, 1.647096083, 2.021751083, 2.928816083, 3.834872083", \
                            "0.1034211667, 0.1946391667, 0.2967921667, 0.3829291667, 0.5746241667, 0.7282861667, 1.057102167, 1.314245167, 1.858829167, 2.286052167, 3.231523167, 4.136173167", \
                            "0.07716925, 0.17857625, 0.29241025, 0.38858625, 0.60299325, 0.77517925, 1.14388225, 1.43201425, 2.04064325, 2.51590725, 3.53537025, 4.43844225", \
                            "0.04715633333, 0.1576763333, 0.2819793333, 0.3871483333, 0.6220533333, 0.8110683333, 1.216099333, 1.532684333, 2.200338333, 2.720137333, 3.828374333, 4.741620333");
                }
                fall_transition ("grid_15x12_89bcbec7") {
                    index_1 ("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00137787, 0.00258745, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.03274963, 0.04816704, 0.06930064, 0.09038154, 0.14838502, 0.20634104, 0.3659788, 0.5256176, 0.9654972, 1.405307, 2.6173923, 3.8297", \
                            "0.03250437, 0.04809735, 0.06928559, 0.09037671, 0.1483797, 0.2063246, 0.3659839, 0.5256138, 0.9654741, 1.405332, 2.61747, 3.829683", \
                            "0.03311692, 0.04777216, 0.0691238, 0.0903425, 0.1483859, 0.2063463, 0.3659936, 0.5256278, 0.9654559, 1.4053236, 2.6172798, 3.829637", \
                            "0.0368635, 0.0498996, 0.0694617, 0.0900672, 0.1483663, 0.2063378, 0.3660077, 0.5256369, 0.9654839, 1.4053949, 2.6174257, 3.829526", \
                            "0.0480826, 0.0629191, 0.0791407, 0.096557, 0.1494407, 0.2061877, 0.3659983, 0.5256296, 0.9654842, 1.4053029, 2.6175158, 3.829687", \
                            "0.0583086, 0.074242, 0.0933985, 0.1096018, 0.1569871, 0.2094715, 0.3659685, 0.5256189, 0.9655225, 1.4053864, 2.617441, 3.829595", \
                            "0.0850578, 0.1049536, 0.1276951, 0.1477227, 0.1958339, 0.2394491, 0.3760649, 0.527021, 0.9655255, 1.4052786, 2.617543, 3.829618", \
                            "0.1084488, 0.1323629, 0.1589323, 0.1817382, 0.2352082, 0.2818666, 0.4048121, 0.543094, 0.9655, 1.405354, 2.617322, 3.829634", \
                            "0.137615, 0.1667375, 0.1984789, 0.2251764, 0.2861229, 0.337975, 0.461126, 0.58513, 0.976713, 1.405382, 2.617347, 3.829398", \
                            "0.163851, 0.19766, 0.234229, 0.264648, 0.332971, 0.389882, 0.522247, 0.640553, 1.005301, 1.413995, 2.617368, 3.829699", \
                            "0.210678, 0.252766, 0.298041, 0.335376, 0.417507, 0.484336, 0.634764, 0.763049, 1.095044, 1.4675, 2.618138, 3.82957", \
                            "0.268823, 0.320789, 0.376722, 0.422647, 0.522711, 0.602508, 0.777377, 0.921834, 1.261125, 1.595517, 2.658857, 3.830531", \
                            "0.321437, 0.38182, 0.447057, 0.50063, 0.616862, 0.708741, 0.906869, 1.067208, 1.43406, 1.758014, 2.74687, 3.861687", \
                            "0.370483, 0.438309, 0.511812, 0.572231, 0.703347, 0.806523, 1.026552, 1.202315, 1.596442, 1.93422, 2.86718, 3.93033", \
                            "0.416985, 0.491461, 0.572479, 0.639233, 0.784016, 0.897766, 1.138928, 1.329312, 1.750011, 2.104926, 3.011799, 4.025944");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_13x11_7fe7489b") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.04213211667, 0.05166062667, 0.07702045667, 0.1113228667, 0.1453849667, 0.2390252667, 0.3325331667, 0.5904981667, 0.8483441667, 1.558814667, 2.269140667", \
                            "0.05006121, 0.05982364, 0.08556635, 0.12013695, 0.15437545, 0.24815925, 0.34159775, 0.59816295, 0.85591705, 1.56642175, 2.27674875", \
                            "0.07428565, 0.08406155, 0.11005915, 0.14495125, 0.17941715, 0.27361425, 0.36737325, 0.62505385, 0.88216915, 1.59008225, 2.30047725", \
                            "0.09175099583, 0.1017483958, 0.1276709958, 0.1626103958, 0.1971445958, 0.2914873958, 0.3853614958, 0.6432797958, 0.9006808958, 1.608491896, 2.315155896", \
                            "0.1073546417, 0.1190984417, 0.1454693417, 0.1803917417, 0.2149523417, 0.3093915417, 0.4033383417, 0.6614161417, 0.9189995417, 1.627641542, 2.334906542", \
                            "0.1346924333, 0.1495121333, 0.1811213333, 0.2162135333, 0.2507591333, 0.3452735333, 0.4393153333, 0.6975845333, 0.9553688333, 1.664729833, 2.373135833", \
                            "0.1966247667, 0.2187183667, 0.2655986667, 0.3137427667, 0.3523396667, 0.4468651667, 0.5409505667, 0.7994736667, 1.057508667, 1.767659667, 2.477053667", \
                            "0.2468319, 0.2750015, 0.3348111, 0.3960134, 0.4448315, 0.5489305, 0.6429365, 0.9014645, 1.1595835, 1.8700455, 2.5798805", \
                            "0.35951175, 0.40147475, 0.49112175, 0.58290775, 0.65584875, 0.80911275, 0.92649275, 1.18947075, 1.44750875, 2.15813975, 2.86835475", \
                            "0.451221, 0.504068, 0.617781, 0.734914, 0.828086, 1.023495, 1.172423, 1.478001, 1.735933, 2.446436, 3.156713", \
                            "0.5626840833, 0.6280030833, 0.7699530833, 0.9174000833, 1.035155083, 1.282413083, 1.470456083, 1.853927083, 2.142580083, 2.852852083, 3.563014083", \
                            "0.6621641667, 0.7378431667, 0.9036001667, 1.077136167, 1.216321167, 1.509487167, 1.732551167, 2.186210167, 2.525947167, 3.259633167, 3.969502167", \
                            "0.8404243333, 0.9331233333, 1.138204333, 1.355514333, 1.531411333, 1.904297333, 2.189019333, 2.767912333, 3.199365333, 4.071698333, 4.783249333");
                }
                rise_transition ("grid_13x11_7fe7489b") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.115429325, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.0318673, 0.04452863, 0.07934675, 0.12724673, 0.17510735, 0.306909, 0.4386378, 0.8015099, 1.1642273, 2.1638454, 3.1633656", \
                            "0.03186827, 0.0445335, 0.07934006, 0.12724659, 0.1751038, 0.3068952, 0.43864, 0.8015237, 1.1643099, 2.1638616, 3.16337", \
                            "0.0334428, 0.0450195, 0.0793405, 0.1272362, 0.1751027, 0.3069093, 0.438619, 0.8015176, 1.1642671, 2.1637116, 3.1632195", \
                            "0.0385609, 0.0486635, 0.0800131, 0.1272344, 0.1751084, 0.3068798, 0.4386041, 0.8014609, 1.1643129, 2.1638514, 3.163221", \
                            "0.0454946, 0.0543801, 0.0829532, 0.1275797, 0.1751086, 0.30691, 0.4386134, 0.8015246, 1.1642108, 2.1639146, 3.163328", \
                            "0.0578368, 0.068466, 0.0931815, 0.1328734, 0.1767343, 0.3069043, 0.4386362, 0.8015076, 1.1642773, 2.1638213, 3.163419", \
                            "0.0884454, 0.1033295, 0.1337578, 0.1660629, 0.20096, 0.3136711, 0.4390852, 0.8014738, 1.1642417, 2.163765, 3.163383", \
                            "0.1150331, 0.1337146, 0.1712104, 0.2090674, 0.2402663, 0.3375312, 0.4511771, 0.801529, 1.164312, 2.163888, 3.163287", \
                            "0.177363, 0.205822, 0.261222, 0.314832, 0.357147, 0.448719, 0.536072, 0.831633, 1.168959, 2.163846, 3.163416", \
                            "0.228693, 0.265783, 0.337618, 0.40576, 0.458348, 0.569461, 0.657602, 0.909411, 1.212548, 2.163911, 3.163177", \
                            "0.290386, 0.338166, 0.430975, 0.518354, 0.584654, 0.721433, 0.827177, 1.062448, 1.323962, 2.192351, 3.163414", \
                            "0.344333, 0.401474, 0.513305, 0.618485, 0.698066, 0.859402, 0.981527, 1.240693, 1.472226, 2.266211, 3.183461", \
                            "0.438722, 0.511595, 0.65645, 0.794235, 0.898191, 1.106138, 1.260072, 1.576282, 1.823733, 2.499447, 3.319763");
                }
                cell_fall ("grid_13x11_31ef7d19") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00137787, 0.00258745, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.218974");
                    values ("0.04855188667, 0.06063395667, 0.07677844667, 0.09271596667, 0.1362806667, 0.1796755667, 0.2992629667, 0.4188753667, 0.7482985667, 1.077685667, 2.893011667", \
                            "0.05402975, 0.06646441, 0.08294805, 0.09910445, 0.14302825, 0.18657915, 0.30614765, 0.42549335, 0.75461185, 1.08403075, 2.89941275", \
                            "0.06989785, 0.08253085, 0.09920685, 0.11556725, 0.15991055, 0.20377785, 0.32389195, 0.44363665, 0.77310085, 1.10154225, 2.91915825", \
                            "0.1016924333, 0.1194675333, 0.1405713333, 0.1596221333, 0.2065354333, 0.2507313333, 0.3714376333, 0.4915200333, 0.8214958333, 1.151076833, 2.967039833", \
                            "0.1292757667, 0.1544898667, 0.1831389667, 0.2077295667, 0.2650727667, 0.3150230667, 0.4384082667, 0.5588711667, 0.8894146667, 1.219241667, 3.034599667", \
                            "0.1465891, 0.1784222, 0.214192, 0.2444815, 0.3129364, 0.3700735, 0.5046345, 0.6261045, 0.9572195, 1.2873235, 3.1035335", \
                            "0.161566425, 0.201695725, 0.246434625, 0.284026625, 0.367708625, 0.435583625, 0.588199625, 0.719390625, 1.052521625, 1.383057625, 3.199971625", \
                            "0.16982675, 0.21740075, 0.27020375, 0.31437775, 0.41206575, 0.49043675, 0.66186075, 0.80448175, 1.14755175, 1.47859075, 3.29639075", \
                            "0.174717, 0.235296, 0.302269, 0.358087, 0.480768, 0.578248, 0.786899, 0.953366, 1.332943, 1.669036, 3.488907", \
                            "0.1675440833, 0.2432390833, 0.3269520833, 0.3966990833, 0.5496650833, 0.6706840833, 0.9271100833, 1.127438083, 1.563348083, 1.930343083, 3.759475083", \
                            "0.1521391667, 0.2402111667, 0.3379321667, 0.4195301667, 0.5986671667, 0.7403391667, 1.039524167, 1.271460167, 1.764766167, 2.166124167, 4.029286167", \
                            "0.13204325, 0.23066825, 0.34046325, 0.43238225, 0.63471325, 0.79489825, 1.13290825, 1.39401325, 1.94343625, 2.38006625, 4.29840725", \
                            "0.1086543333, 0.2166013333, 0.3371253333, 0.4382703333, 0.6614683333, 0.8385333333, 1.212278333, 1.500502333, 2.103583333, 2.576080333, 4.566786333");
                }
                fall_transition ("grid_13x11_31ef7d19") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00137787, 0.00258745, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.218974");
                    values ("0.03283357, 0.04819412, 0.06930201, 0.0903832, 0.14838449, 0.2063324, 0.3660014, 0.5255866, 0.9654868, 1.4053922, 3.829467", \
                            "0.03284889, 0.04819921, 0.0693059, 0.09038266, 0.1483726, 0.2063429, 0.3660061, 0.525591, 0.9655144, 1.405394, 3.829701", \
                            "0.0351923, 0.049384, 0.0695739, 0.0904397, 0.1483765, 0.2063448, 0.3660028, 0.5256172, 0.9655139, 1.405333, 3.829647", \
                            "0.0515585, 0.066022, 0.0848759, 0.1023559, 0.1542235, 0.2089371, 0.3660004, 0.5256379, 0.9655105, 1.4053372, 3.829665", \
                            "0.0744802, 0.0910192, 0.1114023, 0.1303375, 0.179738, 0.2278535, 0.3733741, 0.5273228, 0.9655248, 1.4052824, 3.829623", \
                            "0.0960177, 0.1148221, 0.1374129, 0.1578392, 0.2090369, 0.2574079, 0.3917334, 0.5380954, 0.965707, 1.405259, 3.829585", \
                            "0.1243729, 0.1461798, 0.1718434, 0.194584, 0.249745, 0.299879, 0.430301, 0.565345, 0.97455, 1.405654, 3.829588", \
                            "0.151, 0.175518, 0.204091, 0.229136, 0.288692, 0.341354, 0.474576, 0.603257, 0.993193, 1.412957, 3.829611", \
                            "0.200485, 0.229652, 0.263562, 0.292965, 0.361303, 0.419879, 0.561361, 0.692218, 1.052739, 1.448306, 3.829633", \
                            "0.263363, 0.298289, 0.338983, 0.374053, 0.454328, 0.521431, 0.677366, 0.815201, 1.170553, 1.533862, 3.831793", \
                            "0.319523, 0.359869, 0.406934, 0.447412, 0.539187, 0.614733, 0.785903, 0.932933, 1.297818, 1.647967, 3.855851", \
                            "0.370176, 0.415839, 0.469114, 0.514792, 0.617711, 0.701568, 0.888147, 1.044655, 1.422631, 1.776291, 3.901496", \
                            "0.416774, 0.467424, 0.526636, 0.577357, 0.691127, 0.783088, 0.984965, 1.151648, 1.544539, 1.903747, 3.964709");
                }
            }
            timing () {
                related_pin  : "C";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_12x11_6df8f9cf") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.04854014667, 0.05858567667, 0.08481736667, 0.1197380667, 0.1541304667, 0.2477026667, 0.3422226667, 0.6006151667, 0.8586892667, 1.569455667, 2.279919667", \
                            "0.05681458, 0.06696325, 0.09335725, 0.12842835, 0.16297635, 0.25721795, 0.35090045, 0.60758925, 0.86561585, 1.57638375, 2.28685175", \
                            "0.08146935, 0.09169315, 0.11829755, 0.15356045, 0.18824155, 0.28277705, 0.37674335, 0.63471225, 0.89198415, 1.60017025, 2.31068525", \
                            "0.1172396417, 0.1277366417, 0.1540337417, 0.1893547417, 0.2241047417, 0.3187915417, 0.4128783417, 0.6711794417, 0.9288855417, 1.637720542, 2.345025542", \
                            "0.1482234333, 0.1613474333, 0.1902259333, 0.2253837333, 0.2601395333, 0.3548803333, 0.4490197333, 0.7074676333, 0.9653388333, 1.674832833, 2.383320833", \
                            "0.2189013667, 0.2381180667, 0.2804549667, 0.3254232667, 0.3622165667, 0.4568719667, 0.5510273667, 0.8096116667, 1.067686667, 1.777912667, 2.487373667", \
                            "0.2765264, 0.3008647, 0.3545603, 0.4114859, 0.4578412, 0.5591625, 0.6532795, 0.9118395, 1.1699595, 1.8804325, 2.5902785", \
                            "0.40640175, 0.44241375, 0.52245875, 0.60743675, 0.67641575, 0.82403675, 0.93860175, 1.20027275, 1.45829875, 2.16879975, 2.87900675", \
                            "0.511949, 0.557308, 0.658778, 0.767068, 0.855087, 1.043046, 1.188251, 1.489081, 1.747025, 2.457407, 3.167529", \
                            "0.6395310833, 0.6958610833, 0.8226820833, 0.9589430833, 1.070136083, 1.307727083, 1.490953083, 1.868139083, 2.153956083, 2.864142083, 3.574157083", \
                            "0.7526351667, 0.8180891667, 0.9664431667, 1.126983167, 1.258353167, 1.539990167, 1.757217167, 2.203288167, 2.539540167, 3.271081167, 3.980874167", \
                            "0.9536653333, 1.034218333, 1.218448333, 1.419795333, 1.585827333, 1.944033333, 2.221204333, 2.790097333, 3.217045333, 4.083750333, 4.794842333");
                }
                rise_transition ("grid_12x11_6df8f9cf") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.00137787, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.14921755, 0.218974");
                    values ("0.04018958, 0.05290902, 0.08768821, 0.13553421, 0.18337459, 0.3152088, 0.4470082, 0.8100359, 1.1729147, 2.1727456, 3.1724477", \
                            "0.04016958, 0.05289866, 0.08768756, 0.13553443, 0.1833725, 0.3151875, 0.4470008, 0.8100608, 1.1729822, 2.1727906, 3.1724117", \
                            "0.0400961, 0.0525791, 0.0876528, 0.1355312, 0.1833766, 0.3152027, 0.4469939, 0.8100501, 1.1729276, 2.172633, 3.1722987", \
                            "0.0484955, 0.0587652, 0.0895479, 0.1355146, 0.1833642, 0.3152062, 0.4469739, 0.8100613, 1.1728948, 2.1728277, 3.172394", \
                            "0.0609864, 0.0710933, 0.0977245, 0.1393545, 0.1842623, 0.3152084, 0.4469767, 0.8100538, 1.1729576, 2.1727469, 3.172492", \
                            "0.0914606, 0.1056658, 0.1356298, 0.1688787, 0.2055092, 0.3207169, 0.4472365, 0.8099876, 1.1728822, 2.17266, 3.17245", \
                            "0.1181917, 0.1359852, 0.1726781, 0.2104203, 0.2422547, 0.3427686, 0.4579941, 0.81005, 1.172969, 2.172792, 3.172344", \
                            "0.181995, 0.208651, 0.262331, 0.315494, 0.357824, 0.449814, 0.539472, 0.838483, 1.177127, 2.172785, 3.172491", \
                            "0.235289, 0.269767, 0.338899, 0.406104, 0.45863, 0.570105, 0.658479, 0.91429, 1.219258, 2.172793, 3.172287", \
                            "0.299566, 0.343957, 0.432918, 0.518747, 0.584765, 0.721702, 0.827578, 1.064794, 1.328738, 2.200419, 3.172455", \
                            "0.355716, 0.408861, 0.515942, 0.619243, 0.698136, 0.859341, 0.981909, 1.241431, 1.475258, 2.27286, 3.191878", \
                            "0.452902, 0.52125, 0.660452, 0.795526, 0.898399, 1.105711, 1.259809, 1.577026, 1.824798, 2.50425, 3.326596");
                }
                cell_fall ("grid_13x11_31ef7d19") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00137787, 0.00258745, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.218974");
                    values ("0.05319849667, 0.06528825667, 0.08144630667, 0.09739006667, 0.1409662667, 0.1843880667, 0.3039747667, 0.4236151667, 0.7530370667, 1.082422667, 2.897762667", \
                            "0.05904717, 0.07148655, 0.08797835, 0.10414755, 0.14809335, 0.19172985, 0.31162405, 0.43095075, 0.75924565, 1.08866475, 2.90404875", \
                            "0.07423225, 0.08671345, 0.10338035, 0.11974765, 0.16410755, 0.20798525, 0.32815785, 0.44798475, 0.77807965, 1.10595425, 2.92571225", \
                            "0.1045669333, 0.1198824333, 0.1391563333, 0.1571999333, 0.2032898333, 0.2474070333, 0.3680364333, 0.4881062333, 0.8181848333, 1.147937833, 2.964573833", \
                            "0.1329891667, 0.1527739667, 0.1763907667, 0.1977444667, 0.2507360667, 0.2991414667, 0.4221882667, 0.5425040667, 0.8728996667, 1.202730667, 3.019139667", \
                            "0.1521637, 0.1768707, 0.2054431, 0.230414, 0.2901614, 0.3433094, 0.4750115, 0.5966795, 0.9274405, 1.2574475, 3.0737125", \
                            "0.169688025, 0.201077125, 0.236761625, 0.267245625, 0.337230625, 0.397059625, 0.541000625, 0.670734625, 1.004121625, 1.334390625, 3.151193625", \
                            "0.18000275, 0.21769875, 0.26017275, 0.29609875, 0.37687475, 0.44374075, 0.59973275, 0.73754675, 1.08064475, 1.41121375, 3.22850475", \
                            "0.187092, 0.236508, 0.2916, 0.337723, 0.439591, 0.521302, 0.70224, 0.855679, 1.226765, 1.564547, 3.383061", \
                            "0.1789330833, 0.2432090833, 0.3142880833, 0.3733890833, 0.5025640833, 0.6045700833, 0.8223620833, 0.9981940833, 1.407234083, 1.770052083, 3.600497083", \
                            "0.1591281667, 0.2365271667, 0.3218131667, 0.3925261667, 0.5464241667, 0.6671561667, 0.9213031667, 1.120586167, 1.567289167, 1.954127167, 3.817537167", \
                            "0.13309925, 0.22197925, 0.31989625, 0.40105325, 0.57747625, 0.71553925, 1.00411325, 1.22711325, 1.71233525, 2.12256925, 4.03417925", \
                            "0.1037053333, 0.2025653333, 0.3116903333, 0.4022673333, 0.5993033333, 0.7534063333, 1.074502333, 1.320746333, 1.845257333, 2.278766333, 4.250434333");
                }
                fall_transition ("grid_13x11_31ef7d19") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
                    index_2 ("0.0005, 0.00137787, 0.00258745, 0.00379703, 0.007130315, 0.0104636, 0.01964925, 0.0288349, 0.054148, 0.0794611, 0.218974");
                    values ("0.03283284, 0.04819255, 0.06930649, 0.0903829, 0.14838675, 0.2063387, 0.3659926, 0.525639, 0.9655202, 1.4053927, 3.828851", \
                            "0.03284635, 0.04819784, 0.06930689, 0.09037826, 0.1483866, 0.206343, 0.3659674, 0.5256436, 0.9654715, 1.4053788, 3.829692", \
                            "0.0338432, 0.0485841, 0.0693874, 0.0903961, 0.1483821, 0.2063364, 0.3659861, 0.5256441, 0.965468, 1.4052746, 3.829678", \
                            "0.0446194, 0.0594237, 0.0791923, 0.0981952, 0.1524229, 0.2082298, 0.366007, 0.5256419, 0.9655243, 1.4053658, 3.82965", \
                            "0.0611965, 0.076726, 0.0972409, 0.1171487, 0.1703372, 0.2223033, 0.3723353, 0.5275302, 0.9654869, 1.4053934, 3.829461", \
                            "0.0786751, 0.0952354, 0.116461, 0.1367478, 0.1905883, 0.2430587, 0.3866775, 0.5368203, 0.966146, 1.405333, 3.829386", \
                            "0.1031273, 0.1214824, 0.1441793, 0.1652943, 0.2200436, 0.272913, 0.415297, 0.55833, 0.975087, 1.406705, 3.829591", \
                            "0.127078, 0.147242, 0.171658, 0.193899, 0.250054, 0.303319, 0.446296, 0.586886, 0.99127, 1.414651, 3.829694", \
                            "0.173758, 0.197097, 0.224971, 0.249722, 0.309957, 0.364917, 0.50901, 0.650317, 1.038445, 1.44606, 3.829538", \
                            "0.23737, 0.264201, 0.296317, 0.324598, 0.391516, 0.45038, 0.598203, 0.740194, 1.126028, 1.513702, 3.835862", \
                            "0.298497, 0.327984, 0.363746, 0.395357, 0.469306, 0.53276, 0.686848, 0.830603, 1.217232, 1.60095, 3.862472", \
                            "0.356675, 0.388403, 0.427609, 0.462428, 0.543337, 0.611875, 0.773619, 0.92047, 1.308479, 1.692709, 3.904444", \
                            "0.411341, 0.445469, 0.48811, 0.526034, 0.614093, 0.687754, 0.858117, 1.009083, 1.400093, 1.784384, 3.958617");
                }
            }
        }
    }
}
