/* Written by abceff lib -corner tt -cells inv_1 */
/* stamp 7fea4951546ba693b1f3fb24aeb69527a0b5a777b011c0495770399e0fa44420 */
library ("abceff_inv_1_tt") {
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
    lu_table_template ("grid_11x9_90b4ccce") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.181284");
    }
    lu_table_template ("grid_12x15_bd3ddd06") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
        index_2 ("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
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
            capacitance        : 0.002423050833;
            rise_capacitance   : 0.0024232;
            fall_capacitance   : 0.002422901667;
        }
        pin ("Y") {
            direction          : "output";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            function           : "(!A)";
            max_capacitance    : 0.1378822961;
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("grid_11x9_90b4ccce") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.181284");
                    values ("0.02490372667, 0.03164707667, 0.04887641667, 0.09333676667, 0.1519234667, 0.2104785667, 0.3667875667, 0.5230749667, 1.357532667", \
                            "0.03022101667, 0.03683541667, 0.05408083667, 0.09886656667, 0.1577882667, 0.2164029667, 0.3724229667, 0.5281081667, 1.362626167", \
                            "0.04396370333, 0.05036978333, 0.06730548333, 0.1120652833, 0.1712064833, 0.2300296833, 0.3864982833, 0.5425381833, 1.374228583", \
                            "0.05707505833, 0.06559795833, 0.08327705833, 0.1277814583, 0.1869128583, 0.2458024583, 0.4024940583, 0.5588020583, 1.391387458", \
                            "0.06820463333, 0.07845053333, 0.09932953333, 0.1437681333, 0.2028101333, 0.2617005333, 0.4184885333, 0.5749096333, 1.407908333", \
                            "0.08969808333, 0.1033505833, 0.1309168833, 0.1811220833, 0.2398896833, 0.2986742833, 0.4554657833, 0.6119863833, 1.446047583", \
                            "0.1078665333, 0.1243903333, 0.1577078333, 0.2175727333, 0.2773120333, 0.3359629333, 0.4926150333, 0.6491595333, 1.483665833", \
                            "0.1433711, 0.165213, 0.2095638, 0.2888919, 0.3627291, 0.4225094, 0.5787641, 0.7351565, 1.5698845", \
                            "0.1741723667, 0.2001584667, 0.2534911667, 0.3493419667, 0.4380638667, 0.5078111667, 0.6653201667, 0.8214971667, 1.656090167", \
                            "0.2368610833, 0.2699870833, 0.3393420833, 0.4664040833, 0.5842910833, 0.6762620833, 0.8648740833, 1.021385083, 1.855098083", \
                            "0.293613, 0.332093, 0.413639, 0.565732, 0.708094, 0.819119, 1.045441, 1.221412, 2.054481");
                }
                rise_transition ("grid_11x9_90b4ccce") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.181284");
                    values ("0.02019599, 0.02896116, 0.0523628, 0.11483722, 0.1982336, 0.2816449, 0.5043507, 0.7270253, 1.9163757", \
                            "0.020196, 0.02896022, 0.05236014, 0.11483391, 0.1982352, 0.2816369, 0.5043388, 0.7270504, 1.9164132", \
                            "0.02357082, 0.03069206, 0.05236466, 0.1148377, 0.1982476, 0.2816564, 0.5043582, 0.7270928, 1.9163566", \
                            "0.0311468, 0.0368027, 0.0553712, 0.1148359, 0.198246, 0.2816552, 0.5043694, 0.7270755, 1.9165433", \
                            "0.0374578, 0.0444848, 0.0607495, 0.1157475, 0.1982503, 0.2816492, 0.5043513, 0.7270394, 1.916521", \
                            "0.0504877, 0.0592052, 0.0775883, 0.1241545, 0.1997027, 0.2816585, 0.5043576, 0.7270924, 1.9165246", \
                            "0.061809, 0.0722134, 0.0934825, 0.1375363, 0.2065518, 0.2836466, 0.5043741, 0.7270658, 1.9164261", \
                            "0.0836587, 0.0977219, 0.1255638, 0.1766161, 0.2346113, 0.3019891, 0.5063858, 0.7270502, 1.916527", \
                            "0.1019073, 0.1191791, 0.1531612, 0.2133544, 0.2722757, 0.3317184, 0.5197131, 0.729325, 1.916511", \
                            "0.137144, 0.160132, 0.206391, 0.286553, 0.360558, 0.420773, 0.579115, 0.764759, 1.916397", \
                            "0.167682, 0.19479, 0.250816, 0.349073, 0.437713, 0.507736, 0.661578, 0.826939, 1.91735");
                }
                cell_fall ("grid_12x15_bd3ddd06") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values ("0.01371048667, 0.01516854667, 0.01659664667, 0.02032638667, 0.02399276667, 0.02884224667, 0.03366523667, 0.04327370667, 0.05606712667, 0.06884127667, 0.09436246667, 0.1624679667, 0.2304506667, 0.4125986667, 0.5946690667", \
                            "0.01826930667, 0.01983395667, 0.02127306667, 0.02504367667, 0.02874731667, 0.03363543667, 0.03848720667, 0.04813530667, 0.06096222667, 0.07376176667, 0.09932256667, 0.1674788667, 0.2355645667, 0.4173661667, 0.5993270667", \
                            "0.02483055333, 0.02738338333, 0.02969600333, 0.03505595333, 0.03962501333, 0.04492728333, 0.04978388333, 0.05945228333, 0.07230648333, 0.08512638333, 0.1107203833, 0.1789464833, 0.2471119833, 0.4289905833, 0.6107784833", \
                            "0.02924885833, 0.03261885833, 0.03567245833, 0.04275045833, 0.04877605833, 0.05576985833, 0.06194085833, 0.07266525833, 0.08550765833, 0.09831815833, 0.1239101583, 0.1921500583, 0.2603365583, 0.4423109583, 0.6241784583", \
                            "0.03210183333, 0.03615683333, 0.03982913333, 0.04833983333, 0.05558403333, 0.06398103333, 0.07138003333, 0.08420963333, 0.09872073333, 0.1116065333, 0.1371631333, 0.2053798333, 0.2735657333, 0.4555681333, 0.6375029333", \
                            "0.03555228333, 0.04092308333, 0.04578448333, 0.05703938333, 0.06661068333, 0.07769598333, 0.08745328333, 0.1043244833, 0.1233333833, 0.1397870833, 0.1679368833, 0.2359989833, 0.3041296833, 0.4861201833, 0.6680923833", \
                            "0.03652573333, 0.04299683333, 0.04885613333, 0.06241583333, 0.07393873333, 0.08727553333, 0.09900603333, 0.1192694333, 0.1420653333, 0.1617483333, 0.1953313333, 0.2667881333, 0.3348091333, 0.5167026333, 0.6986608333", \
                            "0.0338854, 0.0424489, 0.0502055, 0.0681624, 0.0834232, 0.1010779, 0.1165915, 0.1433633, 0.1734209, 0.1993203, 0.2433603, 0.3342816, 0.4059642, 0.5874174, 0.7692275", \
                            "0.02744566667, 0.03773316667, 0.04705316667, 0.06865816667, 0.08702516667, 0.1082886667, 0.1269718667, 0.1592019667, 0.1953483667, 0.2264706667, 0.2793064667, 0.3880260667, 0.4729991667, 0.6584511667, 0.8400021667", \
                            "0.017327525, 0.029313525, 0.040185825, 0.065413625, 0.086889325, 0.111761225, 0.133638725, 0.171359425, 0.213666425, 0.250066725, 0.311812625, 0.438533625, 0.537302625, 0.740717625, 0.921856625", \
                            "0.005309383333, 0.01879128333, 0.03103038333, 0.05946188333, 0.08368628333, 0.1117740833, 0.1364840833, 0.1791300833, 0.2269570833, 0.2681070833, 0.3378400833, 0.4807820833, 0.5919660833, 0.8199890833, 1.003997083", \
                            "-0.022394, -0.006342, 0.00825, 0.042223, 0.07124, 0.104934, 0.134605, 0.185895, 0.243458, 0.292985, 0.376923, 0.548637, 0.681856, 0.954071, 1.166116");
                }
                fall_transition ("grid_12x15_bd3ddd06") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values ("0.00807911, 0.00983839, 0.01160059, 0.01630747, 0.0210156, 0.02730203, 0.0335917, 0.04617102, 0.06296673, 0.07976208, 0.11335317, 0.20305289, 0.292752, 0.5322979, 0.7717807", \
                            "0.00944669, 0.01084532, 0.01233016, 0.0165624, 0.02103684, 0.02730297, 0.03359193, 0.04616878, 0.06296867, 0.07976239, 0.11335067, 0.2030432, 0.2927622, 0.5322823, 0.7717819", \
                            "0.01539825, 0.01704773, 0.01856509, 0.02213577, 0.02544417, 0.03036232, 0.03565734, 0.04697883, 0.06304041, 0.079764, 0.1133555, 0.2030585, 0.2927623, 0.5322841, 0.7718091", \
                            "0.0210653, 0.0231469, 0.0250466, 0.0295257, 0.033432, 0.0380815, 0.0423561, 0.051926, 0.0660997, 0.0812624, 0.1134431, 0.2030561, 0.2927624, 0.5322975, 0.7718339", \
                            "0.0260919, 0.0285547, 0.030791, 0.0360152, 0.0405397, 0.045888, 0.050708, 0.0593702, 0.0718847, 0.0856649, 0.1155628, 0.2030524, 0.2927575, 0.5322979, 0.7718339", \
                            "0.036243, 0.0394619, 0.042365, 0.0490835, 0.0548412, 0.0615748, 0.0676012, 0.0782199, 0.0905258, 0.1018355, 0.1272045, 0.2059909, 0.2927858, 0.5322897, 0.7718196", \
                            "0.0451786, 0.0490422, 0.0525238, 0.0605423, 0.0673626, 0.0753033, 0.0823563, 0.0947275, 0.108965, 0.1215428, 0.1443419, 0.2154323, 0.2964529, 0.5322449, 0.7717947", \
                            "0.0632837, 0.0683907, 0.072985, 0.0835263, 0.0924384, 0.1027555, 0.1118495, 0.1276703, 0.1456837, 0.1614828, 0.1889341, 0.2510259, 0.3206963, 0.5361453, 0.7718389", \
                            "0.0793775, 0.0855259, 0.0910467, 0.1037178, 0.1144054, 0.1267391, 0.1375923, 0.1563701, 0.1776342, 0.1961864, 0.2282059, 0.296657, 0.3578262, 0.5541262, 0.776013", \
                            "0.0964539, 0.1036284, 0.1100818, 0.1248921, 0.1373966, 0.1517953, 0.1644209, 0.1862271, 0.2108491, 0.2322051, 0.2689238, 0.3466577, 0.409759, 0.58692, 0.794229", \
                            "0.1124519, 0.1205417, 0.1278203, 0.1445626, 0.158681, 0.1749294, 0.1891762, 0.2137401, 0.2413837, 0.265306, 0.3063, 0.392582, 0.462077, 0.628463, 0.822492", \
                            "0.1423, 0.151992, 0.160719, 0.180848, 0.197819, 0.217371, 0.234506, 0.263986, 0.297033, 0.325542, 0.374186, 0.475699, 0.556705, 0.7292, 0.899665");
                }
            }
        }
    }
}
