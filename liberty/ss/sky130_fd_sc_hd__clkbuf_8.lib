/* Written by abceff lib -corner ss -cells clkbuf_8 */
/* stamp b1cd9d497a00642a22eedd9170334092c135bd180211e7bae2466767197a4de5 */
library ("abceff_clkbuf_8_ss") {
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
    lu_table_template ("grid_10x7_c0b92bd6") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00199066, 0.00792546, 0.0315538, 0.125626, 0.500156, 1.99128");
    }
    lu_table_template ("grid_10x9_61e4fa9c") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
        index_2 ("0.0005, 0.00199066, 0.00792546, 0.01973963, 0.0315538, 0.125626, 0.312891, 0.500156, 1.99128");
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        area : 13.7632;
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
            capacitance        : 0.003312008437;
            rise_capacitance   : 0.0033242;
            fall_capacitance   : 0.003299816875;
        }
        pin ("X") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(A)";
            max_capacitance    : 0.8300460088;
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_10x7_c0b92bd6") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00199066, 0.00792546, 0.0315538, 0.125626, 0.500156, 1.99128");
                    values ("0.1032822667, 0.1081202667, 0.1226252667, 0.1617916667, 0.2854762667, 0.7629446667, 2.661313667", \
                            "0.11074135, 0.11557875, 0.13008515, 0.16926875, 0.29313585, 0.76915315, 2.66757475", \
                            "0.13233255, 0.13716915, 0.15166795, 0.19076875, 0.31475625, 0.79194135, 2.68886625", \
                            "0.1945890333, 0.1994553333, 0.2139490333, 0.2529774333, 0.3770922333, 0.8546578333, 2.748983833", \
                            "0.2645303667, 0.2705243667, 0.2874484667, 0.3292321667, 0.4541788667, 0.9321676667, 2.829736667", \
                            "0.3183616, 0.3253721, 0.3447833, 0.3898121, 0.5164835, 0.9943455, 2.8940635", \
                            "0.43040675, 0.43967275, 0.46506175, 0.51950175, 0.65119075, 1.12927475, 3.02828375", \
                            "0.512434, 0.523432, 0.553642, 0.617045, 0.754908, 1.232897, 3.13159", \
                            "0.6706951667, 0.6850961667, 0.7255511667, 0.8100121667, 0.9691861667, 1.448044167, 3.345687167", \
                            "0.7748443333, 0.7915723333, 0.8394293333, 0.9405863333, 1.122775333, 1.605127333, 3.501507333");
                }
                rise_transition ("grid_10x7_c0b92bd6") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00199066, 0.00792546, 0.0315538, 0.125626, 0.500156, 1.99128");
                    values ("0.0212872, 0.0244366, 0.0354833, 0.0751297, 0.2384568, 0.9083313, 3.578515", \
                            "0.0212887, 0.0244339, 0.0354799, 0.0751284, 0.2384526, 0.9083472, 3.578475", \
                            "0.021288, 0.024438, 0.0354849, 0.075152, 0.2384897, 0.9083302, 3.578484", \
                            "0.0224419, 0.0254325, 0.0361904, 0.0755081, 0.2385177, 0.9083941, 3.578536", \
                            "0.0297298, 0.0326911, 0.0427791, 0.0797266, 0.2392283, 0.9083814, 3.578795", \
                            "0.0361327, 0.039337, 0.0494627, 0.0848458, 0.2410394, 0.908416, 3.578741", \
                            "0.051064, 0.055034, 0.066561, 0.09968, 0.246743, 0.909444, 3.578795", \
                            "0.063436, 0.068087, 0.08123, 0.114617, 0.253307, 0.910546, 3.578775", \
                            "0.091657, 0.097797, 0.11507, 0.153507, 0.276236, 0.914008, 3.580032", \
                            "0.114805, 0.121925, 0.142653, 0.186973, 0.30344, 0.918404, 3.581378");
                }
                cell_fall ("grid_10x9_61e4fa9c") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00199066, 0.00792546, 0.01973963, 0.0315538, 0.125626, 0.312891, 0.500156, 1.99128");
                    values ("0.1228581667, 0.1274214667, 0.1412545667, 0.1614005667, 0.1779607667, 0.2851297667, 0.4856530667, 0.6856765667, 2.277514667", \
                            "0.13158985, 0.13615255, 0.14998655, 0.17014365, 0.18672565, 0.29412855, 0.49437105, 0.69339715, 2.28543675", \
                            "0.15661795, 0.16117765, 0.17499765, 0.19511515, 0.21168195, 0.31918425, 0.51982095, 0.71952105, 2.30952925", \
                            "0.2283701333, 0.2329080333, 0.2466300333, 0.2665964333, 0.2830931333, 0.3907011333, 0.5916754333, 0.7917880333, 2.382010833", \
                            "0.3238138667, 0.3287908667, 0.3433945667, 0.3640335667, 0.3807675667, 0.4887184667, 0.6898306667, 0.8899666667, 2.480844667", \
                            "0.4029992, 0.4087084, 0.4251135, 0.4474076, 0.4650885, 0.5750345, 0.7760685, 0.9762235, 2.5678105", \
                            "0.57980975, 0.58721175, 0.60822675, 0.63535875, 0.65559375, 0.77108375, 0.97326875, 1.17333075, 2.76498075", \
                            "0.720428, 0.729175, 0.75391, 0.785499, 0.808473, 0.929839, 1.132572, 1.33285, 2.924094", \
                            "1.026431167, 1.037907167, 1.070567167, 1.112118167, 1.141828167, 1.281902167, 1.487704167, 1.687358167, 3.278186167", \
                            "1.264728333, 1.278081333, 1.316551333, 1.365684333, 1.400728333, 1.559901333, 1.770671333, 1.970003333, 3.559467333");
                }
                fall_transition ("grid_10x9_61e4fa9c") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.00199066, 0.00792546, 0.01973963, 0.0315538, 0.125626, 0.312891, 0.500156, 1.99128");
                    values ("0.0211314, 0.0239945, 0.0334396, 0.0498021, 0.0654621, 0.1926931, 0.4567826, 0.7231911, 2.8459374", \
                            "0.0211297, 0.0239951, 0.0334365, 0.0498042, 0.0654634, 0.1926844, 0.4568105, 0.7231627, 2.846218", \
                            "0.0211316, 0.0239957, 0.0334426, 0.0498263, 0.0654913, 0.1926977, 0.4568139, 0.7231866, 2.84627", \
                            "0.0211594, 0.024041, 0.0335523, 0.0499945, 0.0656659, 0.1927246, 0.4568233, 0.7232229, 2.846065", \
                            "0.0252265, 0.0280072, 0.0369836, 0.0525288, 0.0675998, 0.193092, 0.4568393, 0.723225, 2.846136", \
                            "0.0307815, 0.0337666, 0.0428161, 0.0579651, 0.07263, 0.195111, 0.457007, 0.723176, 2.846242", \
                            "0.044367, 0.048019, 0.05827, 0.073, 0.086502, 0.202729, 0.460095, 0.724666, 2.846277", \
                            "0.056007, 0.060204, 0.071815, 0.087375, 0.100414, 0.21043, 0.46328, 0.726705, 2.846263", \
                            "0.083288, 0.088584, 0.103345, 0.122108, 0.136314, 0.234864, 0.472835, 0.731792, 2.848543", \
                            "0.105903, 0.11194, 0.129123, 0.150754, 0.166661, 0.26147, 0.48464, 0.737767, 2.850648");
                }
            }
        }
    }
}
