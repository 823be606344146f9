/* Written by abceff lib -corner tt -cells buf_1 */
/* stamp c5c9bf3339311d99313fb082483401020fa45d6a50302c7cab5ed003ee32e401 */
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
    lu_table_template ("grid_8x7_06ae1c77") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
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
            capacitance        : 0.001639744167;
            rise_capacitance   : 0.00164065;
            fall_capacitance   : 0.001638838333;
        }
        pin ("X") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(A)";
            max_capacitance    : 0.113029254;
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_9x7_f3b739ff") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values ("0.03484845667, 0.04319847667, 0.06239860667, 0.1082558667, 0.2222667667, 0.5107629667, 1.238048667", \
                            "0.03940759667, 0.04761439667, 0.06673461667, 0.1128119667, 0.2271841667, 0.5150202667, 1.242184167", \
                            "0.04892958333, 0.05699838333, 0.07600338333, 0.1222125833, 0.2368244833, 0.5261139833, 1.246777583", \
                            "0.06197653333, 0.07016603333, 0.08924363333, 0.1356094333, 0.2504586333, 0.5391301333, 1.266031333", \
                            "0.07678963333, 0.08545923333, 0.1045237333, 0.1507824333, 0.2660586333, 0.5548150333, 1.282917833", \
                            "0.0835241, 0.0931276, 0.112573, 0.1586403, 0.2738048, 0.5627959, 1.2897885", \
                            "0.08493536667, 0.09562856667, 0.1157595667, 0.1617537667, 0.2767626667, 0.5660041667, 1.294158167", \
                            "0.07791888333, 0.09089548333, 0.1133720833, 0.1596850833, 0.2744460833, 0.5634770833, 1.291695083", \
                            "0.063076, 0.077977, 0.10313, 0.150451, 0.265122, 0.554022, 1.282814");
                }
                rise_transition ("grid_9x7_f3b739ff") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values ("0.01358167, 0.02344294, 0.04880574, 0.11312979, 0.275634, 0.6861484, 1.7233805", \
                            "0.01359209, 0.02345491, 0.04880778, 0.1131322, 0.2756467, 0.6861211, 1.7231209", \
                            "0.01398808, 0.0236141, 0.048828, 0.1131345, 0.2756226, 0.6861412, 1.7231643", \
                            "0.0150766, 0.0244832, 0.0494704, 0.1133883, 0.2756454, 0.686175, 1.7231965", \
                            "0.0179845, 0.0264372, 0.0501945, 0.1139344, 0.2761671, 0.6861913, 1.7232395", \
                            "0.0215424, 0.0292834, 0.0514894, 0.1141875, 0.2765672, 0.686573, 1.7231627", \
                            "0.024802, 0.0323499, 0.05319, 0.1146079, 0.2766798, 0.6868846, 1.723353", \
                            "0.0311862, 0.0392558, 0.0581342, 0.116182, 0.277015, 0.687335, 1.723779", \
                            "0.036642, 0.045482, 0.063777, 0.118569, 0.277669, 0.687573, 1.724141");
                }
                cell_fall ("grid_8x7_06ae1c77") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values ("0.04461169667, 0.04998311667, 0.06040944667, 0.08214186667, 0.1335179667, 0.2623317667, 0.5879275667", \
                            "0.04990558667, 0.05524085667, 0.06565041667, 0.08739726667, 0.1388258667, 0.2676776667, 0.5924658667", \
                            "0.06339448333, 0.06867718333, 0.07908288333, 0.1008928833, 0.1524017833, 0.2814668833, 0.6070790833", \
                            "0.09229103333, 0.09790743333, 0.1087997333, 0.1309286333, 0.1825476333, 0.3116318333, 0.6373405333", \
                            "0.1396294333, 0.1465153333, 0.1586875333, 0.1822110333, 0.2349368333, 0.3641129333, 0.6899156333", \
                            "0.2154057667, 0.2245866667, 0.2400458667, 0.2661769667, 0.3197738667, 0.4496831667, 0.7759241667", \
                            "0.2838290833, 0.2947250833, 0.3130280833, 0.3424610833, 0.3975630833, 0.5272580833, 0.8540780833", \
                            "0.34411, 0.356297, 0.376809, 0.409323, 0.466305, 0.596093, 0.922533");
                }
                fall_transition ("grid_8x7_06ae1c77") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values ("0.00933347, 0.01360819, 0.02375666, 0.04921671, 0.11560499, 0.2858715, 0.7164602", \
                            "0.0093407, 0.01362145, 0.02376382, 0.04921371, 0.1156072, 0.285866, 0.7165427", \
                            "0.0093916, 0.0136879, 0.0238167, 0.0492337, 0.1156086, 0.2858542, 0.7165506", \
                            "0.0110084, 0.0151635, 0.0249209, 0.0496779, 0.1156705, 0.2858655, 0.7165294", \
                            "0.0154466, 0.0194105, 0.0285172, 0.0525694, 0.1173374, 0.2861236, 0.7165484", \
                            "0.022828, 0.0276651, 0.0365826, 0.0580504, 0.1198102, 0.2880721, 0.7172882", \
                            "0.028799, 0.034488, 0.044344, 0.064617, 0.122823, 0.288709, 0.718532", \
                            "0.033615, 0.039967, 0.050762, 0.070957, 0.126291, 0.289522, 0.719303");
                }
            }
        }
    }
}
