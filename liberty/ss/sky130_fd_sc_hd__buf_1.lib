/* Written by abceff lib -corner ss -cells buf_1 */
/* stamp 9cb3a21d1855de7af0a354d402639ad118ff170a5573ef7e58965d72d041d4da */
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
    lu_table_template ("grid_12x8_3e0dd2ed") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
        index_2 ("0.0005, 0.0014309, 0.00409496, 0.00790698, 0.011719, 0.0335374, 0.0959773, 0.274668");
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
            capacitance        : 0.001593607812;
            rise_capacitance   : 0.0015943625;
            fall_capacitance   : 0.001592853125;
        }
        pin ("X") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(A)";
            max_capacitance    : 0.08110769197;
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("grid_12x8_3e0dd2ed") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.0014309, 0.00409496, 0.00790698, 0.011719, 0.0335374, 0.0959773, 0.274668");
                    values ("0.05211574667, 0.06638743667, 0.1029143667, 0.1530440667, 0.2027654667, 0.4878410667, 1.301889667, 3.631130667", \
                            "0.0593036, 0.07341535, 0.10997875, 0.16032765, 0.21021955, 0.49428725, 1.30771075, 3.63703175", \
                            "0.07931245, 0.09314485, 0.12967365, 0.18031275, 0.23042345, 0.51558485, 1.32414925, 3.65421325", \
                            "0.1001990417, 0.1143331417, 0.1510960417, 0.2017718417, 0.2519716417, 0.5373166417, 1.349529542, 3.685282542", \
                            "0.1161969333, 0.1304939333, 0.1673601333, 0.2183251333, 0.2685271333, 0.5540001333, 1.370473833, 3.679074833", \
                            "0.1489714667, 0.1639940667, 0.2009452667, 0.2518998667, 0.3024114667, 0.5882978667, 1.403505667, 3.734485667", \
                            "0.1719694, 0.1879673, 0.2253024, 0.2761368, 0.3265667, 0.6129605, 1.4282465, 3.7625195", \
                            "0.21139475, 0.23100675, 0.27045875, 0.32125075, 0.37150175, 0.65774875, 1.47356775, 3.81228075", \
                            "0.231452, 0.254687, 0.297463, 0.34866, 0.398812, 0.68477, 1.500829, 3.836556", \
                            "0.2428330833, 0.2704870833, 0.3188750833, 0.3714030833, 0.4215730833, 0.7073670833, 1.523068083, 3.852440083", \
                            "0.2424301667, 0.2739101667, 0.3280151667, 0.3826961667, 0.4331301667, 0.7189531667, 1.534664167, 3.868640167", \
                            "0.2210933333, 0.2589543333, 0.3235083333, 0.3842303333, 0.4360073333, 0.7224673333, 1.538628333, 3.871335333");
                }
                rise_transition ("grid_12x8_3e0dd2ed") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2 ("0.0005, 0.0014309, 0.00409496, 0.00790698, 0.011719, 0.0335374, 0.0959773, 0.274668");
                    values ("0.01961381, 0.0363231, 0.08504542, 0.1550275, 0.2250206, 0.6255693, 1.7718622, 5.052002", \
                            "0.01962157, 0.03633309, 0.0850505, 0.155033, 0.2250104, 0.6255438, 1.7719196, 5.052053", \
                            "0.0199101, 0.0364475, 0.0850553, 0.1550384, 0.225024, 0.6255814, 1.771843, 5.051976", \
                            "0.0212047, 0.0375928, 0.0855213, 0.1550923, 0.2250309, 0.6255709, 1.7718565, 5.051848", \
                            "0.0222676, 0.0382168, 0.0861614, 0.1556269, 0.2253449, 0.6256178, 1.7719184, 5.052415", \
                            "0.0255541, 0.0404827, 0.0870169, 0.1564822, 0.2262895, 0.6258986, 1.7719242, 5.052118", \
                            "0.0292124, 0.0431629, 0.0880979, 0.1568545, 0.2266617, 0.626547, 1.771927, 5.052083", \
                            "0.039323, 0.052068, 0.092408, 0.15861, 0.227545, 0.627566, 1.772707, 5.051975", \
                            "0.048139, 0.061342, 0.098218, 0.161304, 0.229003, 0.62793, 1.773379, 5.052285", \
                            "0.058903, 0.073485, 0.107923, 0.166522, 0.232009, 0.628784, 1.774061, 5.052736", \
                            "0.068357, 0.084389, 0.118349, 0.173107, 0.236084, 0.629988, 1.774701, 5.053319", \
                            "0.084702, 0.103556, 0.139317, 0.188756, 0.246861, 0.633359, 1.776139, 5.054375");
                }
                cell_fall ("grid_10x7_c432a696") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.0014309, 0.00409496, 0.011719, 0.0335374, 0.0959773, 0.274668");
                    values ("0.06545601667, 0.07508417667, 0.09578656667, 0.1464296667, 0.2871843667, 0.6902040667, 1.844578667", \
                            "0.07317295, 0.08275465, 0.10346265, 0.15416935, 0.29500085, 0.69574315, 1.84991775", \
                            "0.09753715, 0.10700275, 0.12773765, 0.17859615, 0.31970945, 0.72253365, 1.87395225", \
                            "0.1605503333, 0.1707622333, 0.1927097333, 0.2442204333, 0.3855139333, 0.7886460333, 1.944170833", \
                            "0.2255790667, 0.2372942667, 0.2608546667, 0.3143073667, 0.4565217667, 0.8595516667, 2.014539667", \
                            "0.2775135, 0.2908622, 0.3161114, 0.3706983, 0.5138805, 0.9169955, 2.0706855", \
                            "0.39180775, 0.40897675, 0.43941075, 0.49745675, 0.64100775, 1.04591075, 2.19891875", \
                            "0.483065, 0.50314, 0.538225, 0.600233, 0.744698, 1.149136, 2.303204", \
                            "0.6895071667, 0.7154771667, 0.7604591667, 0.8344121667, 0.9832441667, 1.386987167, 2.541938167", \
                            "0.8619573333, 0.8922823333, 0.9447273333, 1.029529333, 1.184801333, 1.589171333, 2.743369333");
                }
                fall_transition ("grid_10x7_c432a696") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 3.387385, 5");
                    index_2 ("0.0005, 0.0014309, 0.00409496, 0.011719, 0.0335374, 0.0959773, 0.274668");
                    values ("0.01390728, 0.02193039, 0.04376891, 0.1073357, 0.2940421, 0.8305756, 2.3661444", \
                            "0.01391216, 0.021942, 0.0437759, 0.1073346, 0.2940422, 0.8306291, 2.3661168", \
                            "0.0139788, 0.0220397, 0.0438326, 0.1073354, 0.2940702, 0.8306298, 2.3661323", \
                            "0.0167257, 0.0246172, 0.0458147, 0.1078749, 0.2940728, 0.8305966, 2.366196", \
                            "0.0216707, 0.029099, 0.0496221, 0.1111142, 0.2950665, 0.8306439, 2.366149", \
                            "0.0262546, 0.0337218, 0.0532279, 0.1129984, 0.2965994, 0.830688, 2.366206", \
                            "0.036854, 0.045389, 0.063765, 0.11895, 0.298766, 0.833149, 2.366255", \
                            "0.045311, 0.054915, 0.073874, 0.125567, 0.300693, 0.834737, 2.367196", \
                            "0.063703, 0.075605, 0.097621, 0.145426, 0.308054, 0.836084, 2.370184", \
                            "0.07823, 0.0919, 0.116598, 0.165008, 0.317759, 0.838631, 2.371854");
                }
            }
        }
    }
}
