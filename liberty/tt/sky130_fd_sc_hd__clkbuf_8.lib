/* Written by abceff lib -corner tt -cells clkbuf_8 */
/* stamp 02effc103ee272488de974d4480c2b2234a1aa192980e011466defc87d46f8d6 */
library ("abceff_clkbuf_8_tt") {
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
    lu_table_template ("grid_9x7_615785e8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
    }
    lu_table_template ("grid_9x7_f1c2a68d") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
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
            capacitance        : 0.004231960556;
            rise_capacitance   : 0.004245683333;
            fall_capacitance   : 0.004218237778;
        }
        pin ("X") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(A)";
            max_capacitance    : 0.909128;
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_f1c2a68d") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
                    values ("0.08248046667, 0.08468626667, 0.09141756667, 0.1100302667, 0.1626310667, 0.3345658667, 0.9323559667", \
                            "0.08713216667, 0.08933746667, 0.09606996667, 0.1146823667, 0.1673182667, 0.3392299667, 0.9365635667", \
                            "0.09809448333, 0.1002989833, 0.1070338833, 0.1256188833, 0.1782226833, 0.3503249833, 0.9472615833", \
                            "0.1240809333, 0.1262708333, 0.1329516333, 0.1514340333, 0.2039374333, 0.3762104333, 0.9731083333", \
                            "0.1709789333, 0.1735848333, 0.1812381333, 0.2010365333, 0.2542339333, 0.4264434333, 1.024140833", \
                            "0.205553, 0.2086407, 0.2176109, 0.2396006, 0.2942261, 0.4665875, 1.0642915", \
                            "0.2301991667, 0.2336686667, 0.2437521667, 0.2679909667, 0.3243210667, 0.4967121667, 1.094212167", \
                            "0.2674730833, 0.2715910833, 0.2836600833, 0.3124870833, 0.3735490833, 0.5460820833, 1.143381083", \
                            "0.289598, 0.294179, 0.307729, 0.340284, 0.406555, 0.579788, 1.176659");
                }
                rise_transition ("grid_9x7_f1c2a68d") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
                    values ("0.02094849, 0.02259074, 0.02809439, 0.0465081, 0.1127162, 0.3545888, 1.2053165", \
                            "0.0209498, 0.0225914, 0.0280967, 0.0465129, 0.1127178, 0.3545911, 1.2053695", \
                            "0.0209508, 0.0225918, 0.0280976, 0.0465285, 0.1127255, 0.3546151, 1.2053723", \
                            "0.0211412, 0.0227792, 0.0282836, 0.0466739, 0.1127706, 0.3546092, 1.2053397", \
                            "0.0275239, 0.0290019, 0.0339009, 0.0506467, 0.1141935, 0.3546747, 1.2053594", \
                            "0.034191, 0.0357985, 0.0407596, 0.0564244, 0.1170206, 0.3552249, 1.2054436", \
                            "0.0397929, 0.0415603, 0.0468748, 0.0621875, 0.1200232, 0.3559038, 1.20546", \
                            "0.050353, 0.052456, 0.058678, 0.074717, 0.127734, 0.357511, 1.20606", \
                            "0.059042, 0.061405, 0.068423, 0.085826, 0.136177, 0.359341, 1.206584");
                }
                cell_fall ("grid_9x7_615785e8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
                    values ("0.1048676667, 0.1070976667, 0.1137735667, 0.1311022667, 0.1737517667, 0.2960988667, 0.7127392667", \
                            "0.1105375667, 0.1127650667, 0.1194397667, 0.1367719667, 0.1794542667, 0.3019875667, 0.7173942667", \
                            "0.1239767833, 0.1262016833, 0.1328703833, 0.1501799833, 0.1928638833, 0.3155017833, 0.7314527833", \
                            "0.1558430333, 0.1580643333, 0.1647135333, 0.1819571333, 0.2245975333, 0.3473456333, 0.7640369333", \
                            "0.1930340833, 0.1952437833, 0.2018527833, 0.2190418833, 0.2616741833, 0.3845299833, 0.8012671833", \
                            "0.2284000333, 0.2307248333, 0.2376242333, 0.2551273333, 0.2979225333, 0.4208483333, 0.8376358333", \
                            "0.3543714667, 0.3573905667, 0.3663110667, 0.3881887667, 0.4357791667, 0.5607381667, 0.9772351667", \
                            "0.4641550833, 0.4676970833, 0.4782470833, 0.5041840833, 0.5579110833, 0.6857730833, 1.102373083", \
                            "0.55599, 0.559909, 0.571657, 0.600765, 0.660289, 0.791708, 1.208269");
                }
                fall_transition ("grid_9x7_615785e8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
                    values ("0.0222064, 0.0235794, 0.0278323, 0.0405482, 0.0819366, 0.2329467, 0.7802933", \
                            "0.0222064, 0.023578, 0.0278317, 0.0405483, 0.081941, 0.2329563, 0.7803148", \
                            "0.0222061, 0.0235796, 0.027835, 0.0405567, 0.0819387, 0.2329513, 0.7802491", \
                            "0.0222131, 0.02359, 0.0278582, 0.0406225, 0.0819958, 0.2329708, 0.7803072", \
                            "0.022441, 0.0238193, 0.0280955, 0.0408425, 0.0821097, 0.2329833, 0.7802857", \
                            "0.0248136, 0.0261087, 0.0300927, 0.0421256, 0.0826092, 0.2330584, 0.7802795", \
                            "0.0366782, 0.0382609, 0.042933, 0.0549698, 0.0916007, 0.235822, 0.78027", \
                            "0.047518, 0.049328, 0.054747, 0.068182, 0.103044, 0.240576, 0.781292", \
                            "0.056674, 0.058629, 0.064593, 0.079439, 0.114359, 0.245621, 0.782435");
                }
            }
        }
    }
}
