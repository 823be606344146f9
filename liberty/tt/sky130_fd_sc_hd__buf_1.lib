/* Written by abceff lib -corner tt -cells buf_1 */
/* stamp 6f8e07ce2d02f06f11e9cf63e52d38f1bf4a555a5221df8153e0a972d7ba5a45 */
library ("abceff_buf_1_tt") {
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
    lu_table_template ("grid_7x7_cec4d18a") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
    }
    lu_table_template ("grid_9x7_f3b739ff") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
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
            capacitance        : 0.002233788611;
            rise_capacitance   : 0.002235033333;
            fall_capacitance   : 0.002232543889;
        }
        pin ("X") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(A)";
            max_capacitance    : 0.1122524005;
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_f3b739ff") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values ("0.05366889667, 0.06168012667, 0.08079996667, 0.1269183667, 0.2411216667, 0.5302472667, 1.257514667", \
                            "0.05824286667, 0.06620438667, 0.08527626667, 0.1314852667, 0.2460221667, 0.5342138667, 1.261540167", \
                            "0.06891028333, 0.07674898333, 0.09570238333, 0.1420125833, 0.2567361833, 0.5437949833, 1.270836583", \
                            "0.08730503333, 0.09522543333, 0.1142657333, 0.1605458333, 0.2755985333, 0.5644700333, 1.288142333", \
                            "0.1106993333, 0.1188505333, 0.1378820333, 0.1842988333, 0.2997088333, 0.5885659333, 1.317348833", \
                            "0.1252497, 0.1338931, 0.1532248, 0.1994607, 0.3148663, 0.6040335, 1.3325685", \
                            "0.1332828667, 0.1425704667, 0.1624239667, 0.2086219667, 0.3238215667, 0.6132671667, 1.342000167", \
                            "0.1385830833, 0.1495290833, 0.1711970833, 0.2177990833, 0.3326210833, 0.6218660833, 1.350467083", \
                            "0.133607, 0.146047, 0.169951, 0.217596, 0.332211, 0.621222, 1.350371");
                }
                rise_transition ("grid_9x7_f3b739ff") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values ("0.02386546, 0.03368871, 0.05891037, 0.12314715, 0.2856395, 0.6961851, 1.7333061", \
                            "0.02387339, 0.03369042, 0.05890818, 0.1231528, 0.2856296, 0.6961749, 1.7332737", \
                            "0.023943, 0.0337403, 0.0589227, 0.1231502, 0.2856466, 0.6961538, 1.7333082", \
                            "0.0251405, 0.0347563, 0.0594616, 0.1232257, 0.2856581, 0.6961773, 1.7332911", \
                            "0.0278538, 0.0367263, 0.0606375, 0.1241961, 0.2861358, 0.6962084, 1.7331588", \
                            "0.0314784, 0.0396153, 0.0622065, 0.1245587, 0.2866954, 0.6966133, 1.7332363", \
                            "0.0351571, 0.042825, 0.0641677, 0.1251432, 0.2868943, 0.696961, 1.733388", \
                            "0.042995, 0.050407, 0.069694, 0.127183, 0.287244, 0.697559, 1.73399", \
                            "0.049791, 0.057571, 0.075893, 0.130122, 0.28785, 0.697825, 1.734392");
                }
                cell_fall ("grid_7x7_cec4d18a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values ("0.06835688667, 0.07362595667, 0.08459356667, 0.1074619667, 0.1595535667, 0.2884817667, 0.6140570667", \
                            "0.07325966667, 0.07851476667, 0.08947676667, 0.1123576667, 0.1644951667, 0.2934234667, 0.6175337667", \
                            "0.08628418333, 0.09150858333, 0.1024556833, 0.1253670833, 0.1775577833, 0.3066236833, 0.6322715833", \
                            "0.1177377333, 0.1229645333, 0.1339644333, 0.1570011333, 0.2093133333, 0.3384673333, 0.6638289333", \
                            "0.1757014333, 0.1818356333, 0.1941357333, 0.2186665333, 0.2719739333, 0.4011803333, 0.7270368333", \
                            "0.2682727667, 0.2762990667, 0.2916333667, 0.3193641667, 0.3747484667, 0.5051631667, 0.8311221667", \
                            "0.419263, 0.429915, 0.450188, 0.485096, 0.545917, 0.677026, 1.003535");
                }
                fall_transition ("grid_7x7_cec4d18a") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values ("0.01643437, 0.0206923, 0.03087005, 0.05594763, 0.121149, 0.2906556, 0.721249", \
                            "0.01644397, 0.02070257, 0.0308785, 0.0559567, 0.121148, 0.2906518, 0.721263", \
                            "0.0164879, 0.0207519, 0.0309214, 0.0559683, 0.121149, 0.2906272, 0.7212723", \
                            "0.0169798, 0.0211749, 0.0312179, 0.0561101, 0.1211762, 0.2906569, 0.7212272", \
                            "0.0221529, 0.0261193, 0.0355828, 0.0595178, 0.1226716, 0.2907514, 0.7212534", \
                            "0.0317716, 0.0361943, 0.0454063, 0.0671577, 0.1272545, 0.2932007, 0.721856", \
                            "0.046245, 0.051884, 0.06285, 0.084137, 0.137765, 0.29641, 0.724361");
                }
            }
        }
    }
}
