/* Written by abceff lib -corner tt -cells clkbuf_8 */
/* stamp 00e6435f8f105e1dc96671ba365bfbe2fefc458d10d38766dea4decceed06c32 */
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
    lu_table_template ("grid_8x7_30239715") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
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
            capacitance        : 0.003393521944;
            rise_capacitance   : 0.003412455556;
            fall_capacitance   : 0.003374588333;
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
                    values ("0.06361725667, 0.06627259667, 0.07362304667, 0.09226166667, 0.1441003667, 0.3156011667, 0.9128963667", \
                            "0.06825238667, 0.07090676667, 0.07825646667, 0.09689166667, 0.1487661667, 0.3202607667, 0.9173905667", \
                            "0.07924368333, 0.08189468333, 0.08924508333, 0.1078330833, 0.1596734833, 0.3314110833, 0.9283210833", \
                            "0.1047975333, 0.1074953333, 0.1148730333, 0.1334065333, 0.1851855333, 0.3570285333, 0.9531173333", \
                            "0.1442824333, 0.1478040333, 0.1569682333, 0.1776307333, 0.2304085333, 0.4022970333, 1.000095833", \
                            "0.1722281, 0.1764191, 0.1873437, 0.210776, 0.265087, 0.4371264, 1.0345265", \
                            "0.1914505667, 0.1961378667, 0.2084556667, 0.2345423667, 0.2907154667, 0.4627091667, 1.060157167", \
                            "0.2187430833, 0.2242190833, 0.2389150833, 0.2701790833, 0.3313970833, 0.5035370833, 1.100917083", \
                            "0.232917, 0.23891, 0.255315, 0.290713, 0.357358, 0.530148, 1.127178");
                }
                rise_transition ("grid_9x7_f1c2a68d") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
                    values ("0.01375352, 0.0155492, 0.02125585, 0.03973729, 0.1064146, 0.3489635, 1.1998346", \
                            "0.01375336, 0.01554926, 0.02125272, 0.0397362, 0.1064301, 0.3489756, 1.199804", \
                            "0.013753, 0.0155488, 0.0212597, 0.0397595, 0.1064327, 0.3489623, 1.1997562", \
                            "0.0146852, 0.0163721, 0.0218388, 0.0400639, 0.1064938, 0.3489801, 1.1998496", \
                            "0.0206946, 0.0225398, 0.0278298, 0.044395, 0.1080296, 0.349033, 1.1998396", \
                            "0.0259856, 0.0281407, 0.0339742, 0.0498045, 0.1103678, 0.3495518, 1.1998433", \
                            "0.0303338, 0.0327571, 0.0392318, 0.0551245, 0.1129579, 0.350037, 1.199887", \
                            "0.038514, 0.041379, 0.049151, 0.066446, 0.119727, 0.35117, 1.200365", \
                            "0.045318, 0.048439, 0.057241, 0.07631, 0.127213, 0.352511, 1.200755");
                }
                cell_fall ("grid_8x7_30239715") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
                    values ("0.08361316667, 0.08628156667, 0.09354946667, 0.1106785667, 0.1516997667, 0.2726986667, 0.6891666667", \
                            "0.08932756667, 0.09199306667, 0.09925816667, 0.1163856667, 0.1574354667, 0.2786255667, 0.6938484667", \
                            "0.1028698833, 0.1055346833, 0.1127907833, 0.1298909833, 0.1709366833, 0.2922370833, 0.7081023833", \
                            "0.1349144333, 0.1375734333, 0.1448058333, 0.1618208333, 0.2028345333, 0.3242681333, 0.7409326333", \
                            "0.2041825333, 0.2071741333, 0.2151732333, 0.2331704333, 0.2747353333, 0.3963317333, 0.8129838333", \
                            "0.3188674667, 0.3227936667, 0.3333620667, 0.3563575667, 0.4029126667, 0.5264271667, 0.9429031667", \
                            "0.4187950833, 0.4233870833, 0.4359050833, 0.4633900833, 0.5160490833, 0.6418600833, 1.058536083", \
                            "0.502642, 0.507692, 0.521617, 0.552571, 0.61099, 0.739722, 1.156216");
                }
                fall_transition ("grid_8x7_30239715") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
                    values ("0.01454524, 0.01620045, 0.0207505, 0.0334049, 0.0748957, 0.2275067, 0.7756809", \
                            "0.0145441, 0.0161997, 0.020751, 0.0334105, 0.0748994, 0.2275214, 0.7756942", \
                            "0.0145455, 0.0162005, 0.0207496, 0.0334219, 0.074907, 0.2275269, 0.775638", \
                            "0.0145494, 0.016208, 0.0207802, 0.0335005, 0.074956, 0.2275243, 0.7756721", \
                            "0.0179643, 0.0196734, 0.0241762, 0.036048, 0.0759579, 0.2276027, 0.775694", \
                            "0.0272295, 0.0293996, 0.0350878, 0.0475489, 0.0839757, 0.2301135, 0.775725", \
                            "0.035666, 0.038114, 0.044798, 0.059083, 0.093699, 0.233512, 0.776621", \
                            "0.042805, 0.045403, 0.052771, 0.068768, 0.103369, 0.237227, 0.777522");
                }
            }
        }
    }
}
