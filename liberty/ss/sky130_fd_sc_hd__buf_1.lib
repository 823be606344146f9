/* Written by abceff lib -corner ss -cells buf_1 */
/* stamp 4af53ab7a626bdd2aae0eddd96b7f87d099bf0db110a9d69f1886f6a26f55871 */
library ("abceff_buf_1_ss") {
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
    lu_table_template ("grid_10x7_c432a696") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.0014309, 0.00409496, 0.011719, 0.0335374, 0.0959773, 0.274668");
    }
    cell ("sky130_fd_sc_hd__buf_1") {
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
            capacitance        : 0.002187795937;
            rise_capacitance   : 0.002188575;
            fall_capacitance   : 0.002187016875;
        }
        pin ("X") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(A)";
            max_capacitance    : 0.08027974548;
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_10x7_c432a696") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.0014309, 0.00409496, 0.011719, 0.0335374, 0.0959773, 0.274668");
                    values ("0.08242106667, 0.09612436667, 0.1326880667, 0.2330159667, 0.5175914667, 1.332908667, 3.662100667", \
                            "0.08966505, 0.10333365, 0.13995225, 0.24052985, 0.52453765, 1.33868375, 3.66788475", \
                            "0.11058185, 0.12405735, 0.16057685, 0.26157225, 0.54630015, 1.35882725, 3.68643825", \
                            "0.1586891333, 0.1724193333, 0.2092109333, 0.3103553333, 0.5961332333, 1.410445833, 3.738958833", \
                            "0.2034579667, 0.2176059667, 0.2545845667, 0.3564541667, 0.6424326667, 1.457027667, 3.777573667", \
                            "0.2366881, 0.2513925, 0.2887179, 0.3903644, 0.6769925, 1.4924135, 3.8303945", \
                            "0.30059875, 0.31736675, 0.35644475, 0.45799675, 0.74466575, 1.56040175, 3.88732175", \
                            "0.340971, 0.360233, 0.401934, 0.503966, 0.790231, 1.606649, 3.936238", \
                            "0.3965641667, 0.4221701667, 0.4735311667, 0.5798631667, 0.8655461667, 1.681397167, 4.014868167", \
                            "0.4094453333, 0.4401663333, 0.5009833333, 0.6151353333, 0.9011523333, 1.716845333, 4.049934333");
                }
                rise_transition ("grid_10x7_c432a696") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.0014309, 0.00409496, 0.011719, 0.0335374, 0.0959773, 0.274668");
                    values ("0.03524578, 0.05187593, 0.100316, 0.2401499, 0.6406907, 1.7870546, 5.0672", \
                            "0.0352507, 0.051882, 0.1003237, 0.2401507, 0.6406829, 1.7869909, 5.067203", \
                            "0.0353289, 0.0519368, 0.100336, 0.240172, 0.6406672, 1.7868803, 5.067135", \
                            "0.0375151, 0.0537658, 0.1011927, 0.24021, 0.6406945, 1.7870043, 5.066832", \
                            "0.0407069, 0.0561377, 0.102785, 0.2413937, 0.6407921, 1.786977, 5.066936", \
                            "0.0441965, 0.0588821, 0.1041316, 0.2421763, 0.641645, 1.78701, 5.067192", \
                            "0.054877, 0.067929, 0.10924, 0.243437, 0.64299, 1.787811, 5.067324", \
                            "0.065361, 0.077817, 0.115805, 0.245367, 0.643523, 1.788695, 5.067333", \
                            "0.090608, 0.104329, 0.138208, 0.254339, 0.64533, 1.790327, 5.068837", \
                            "0.111391, 0.127012, 0.161659, 0.267421, 0.648447, 1.791437, 5.069467");
                }
                cell_fall ("grid_10x7_c432a696") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.0014309, 0.00409496, 0.011719, 0.0335374, 0.0959773, 0.274668");
                    values ("0.1032749667, 0.1126604667, 0.1344224667, 0.1867073667, 0.3277776667, 0.7307131667, 1.885557667", \
                            "0.11059895, 0.11998025, 0.14176365, 0.19411475, 0.33542135, 0.73604535, 1.89038875", \
                            "0.13424265, 0.14356595, 0.16534405, 0.21778645, 0.35929535, 0.76188235, 1.91386925", \
                            "0.2036740333, 0.2130654333, 0.2350362333, 0.2877924333, 0.4295812333, 0.8324528333, 1.982378833", \
                            "0.2838062667, 0.2943935667, 0.3182867667, 0.3731145667, 0.5152526667, 0.9184456667, 2.071242667", \
                            "0.348586, 0.360308, 0.3858449, 0.442304, 0.5860815, 0.9891145, 2.1425335", \
                            "0.49183575, 0.50661075, 0.53699275, 0.59802175, 0.74359175, 1.14834875, 2.30120775", \
                            "0.60555, 0.622802, 0.657712, 0.723634, 0.871239, 1.276173, 2.429703", \
                            "0.8579651667, 0.8802881667, 0.9250261667, 1.004845167, 1.160130167, 1.564577167, 2.719652167", \
                            "1.063458333, 1.089500333, 1.141581333, 1.233278333, 1.398213333, 1.803546333, 2.957619333");
                }
                fall_transition ("grid_10x7_c432a696") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.0014309, 0.00409496, 0.011719, 0.0335374, 0.0959773, 0.274668");
                    values ("0.02498, 0.0329816, 0.054775, 0.11716, 0.3022436, 0.8385314, 2.3736845", \
                            "0.0249876, 0.0329895, 0.0547799, 0.1171447, 0.3022437, 0.8384889, 2.3738402", \
                            "0.0250463, 0.0330575, 0.0548307, 0.1171689, 0.3022288, 0.8385352, 2.3740139", \
                            "0.0261376, 0.0339452, 0.0553643, 0.1173308, 0.3022593, 0.8384961, 2.374071", \
                            "0.0318411, 0.0394574, 0.0603038, 0.1203115, 0.3026325, 0.8384956, 2.373944", \
                            "0.0372281, 0.0446736, 0.0647933, 0.1238823, 0.3045536, 0.838542, 2.374156", \
                            "0.050659, 0.058544, 0.077631, 0.132521, 0.308868, 0.840807, 2.373959", \
                            "0.061756, 0.070408, 0.089914, 0.141769, 0.312249, 0.842936, 2.374876", \
                            "0.086062, 0.096567, 0.118972, 0.16822, 0.324403, 0.845431, 2.378463", \
                            "0.105021, 0.116965, 0.141968, 0.192906, 0.338942, 0.848433, 2.38058");
                }
            }
        }
    }
}
