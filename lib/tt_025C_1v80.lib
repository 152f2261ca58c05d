/* Written by aver-reset (python -m aver) from its own ngspice runs of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the capacitance-only extraction. Do not edit: rerun the study. */
library ("aver_reset__tt_025C_1v80") {
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    default_operating_conditions : "tt_025C_1v80";

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        leakage_power () {
            value : 0.02036545151;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.01639737408;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.01215685053;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.01563307921;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.01933781572;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.02027898318;
            when : "!RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.01801801052;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.01224335165;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.01634587622;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.02360178615;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.01787281104;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.01797134004;
            when : "!RESET_B&!CLK&D&!Q";
        }
        area : 25.02400000;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        cell_leakage_power : 0.01751856082;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.002070944722;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002071000556;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002070888889;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.06950000000, 0.1092000000, 0.1886000000, 0.5000000000, 1.500000000");
                    values("0.2388346357, 0.2493477701, 0.2643974566, 0.3143333277, 0.8333333300, 2.500000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.1054000000, 0.5000000000, 1.500000000");
                    values("0.1592286787, 0.1756666658, 0.8333333300, 2.500000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.00000000;
            }
        }
        pin ("D") {
            capacitance : 0.002152496389;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002152236111;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002152756667;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.02810000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("0.1122597656, 0.1193254931, 0.1353772008, 0.1859539149, 0.2371327295, 0.3339976930, 0.4612063974, 0.6677421875", \
                        "0.09354171377, 0.1005799588, 0.1165765496, 0.1671913221, 0.2186733536, 0.3149371512, 0.4410739598, 0.6467684796", \
                        "0.06374283216, 0.07067554270, 0.08645412928, 0.1369253967, 0.1879591642, 0.2829115537, 0.4080016941, 0.6123866555", \
                        "0.04135656814, 0.04839384344, 0.06411971803, 0.1143539488, 0.1648622337, 0.2585802585, 0.3829845680, 0.5872301482", \
                        "0.009525934616, 0.01675676125, 0.03255922558, 0.08270643721, 0.1324261655, 0.2245623775, 0.3479132972, 0.5514463808", \
                        "-0.003139786270, 0.004165143305, 0.02029989989, 0.07046642982, 0.1199644063, 0.2115485381, 0.3343594088, 0.5374916315", \
                        "-0.02322252809, -0.01581378886, 0.0005764843978, 0.05107489869, 0.1002855856, 0.1907708592, 0.3127518766, 0.5152539943", \
                        "-0.03817864638, -0.03069475785, -0.01418995785, 0.03645525096, 0.08540539409, 0.1753460185, 0.2967862505, 0.4984576438", \
                        "-0.05759667969, -0.05013040825, -0.03365454342, 0.01699248116, 0.06561238433, 0.1546808345, 0.2751192379, 0.4756513672");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.02810000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.3548000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("-0.02671484375, -0.03362897690, -0.04956001466, -0.09888754553, -0.1453916362, -0.1736613007, -0.2240449678, -0.3201984059, -0.4640283203", \
                        "-0.009776631861, -0.01652118289, -0.03192565540, -0.08055852285, -0.1271897646, -0.1556701759, -0.2066417473, -0.3042940019, -0.4520595194", \
                        "0.02087949529, 0.01353480851, -0.002448394855, -0.05075261904, -0.09707177888, -0.1257349976, -0.1775936226, -0.2788201121, -0.4389831882", \
                        "0.04428815104, 0.03652675807, 0.02000991899, -0.02880366517, -0.07507369602, -0.1037328833, -0.1559368866, -0.2583733008, -0.4232934163", \
                        "0.07687612731, 0.06905663651, 0.05211902433, 0.002575833638, -0.04375253324, -0.07255433106, -0.1248231900, -0.2282077938, -0.3967541946", \
                        "0.08903391086, 0.08119685739, 0.06434160461, 0.01468381964, -0.03174710453, -0.06039639229, -0.1129410482, -0.2164546828, -0.3857799649", \
                        "0.1078383238, 0.1000801014, 0.08347459764, 0.03383844743, -0.01253238982, -0.04133051476, -0.09386952663, -0.1976359606, -0.3679979118", \
                        "0.1216015640, 0.1138442330, 0.09738788952, 0.04807641759, 0.001934284703, -0.02676463722, -0.07946125389, -0.1834057016, -0.3542791399", \
                        "0.1386210937, 0.1310943750, 0.1150628894, 0.06650351185, 0.02082363782, -0.007773049751, -0.06006493813, -0.1640029600, -0.3354804687");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.055500000, 1.500000000");
                    values("-0.03727929687, -0.05657631184, -0.06819787238, -0.08751623609, -0.1091575863, -0.1384725383, -0.1655199464, -0.1764800369, -0.1881972656", \
                        "-0.02127404122, -0.04106043270, -0.05244569945, -0.07136709632, -0.09235433103, -0.1209332699, -0.1474666755, -0.1583502820, -0.1700178185", \
                        "-0.002512648015, -0.02220419671, -0.03349178618, -0.05212946511, -0.07245792732, -0.1001617824, -0.1256016689, -0.1360636185, -0.1475015297", \
                        "0.008303432687, -0.01109913731, -0.02222537290, -0.04066769728, -0.06092493385, -0.08821672582, -0.1134238410, -0.1238509637, -0.1349743729", \
                        "0.02075287725, 0.002103031679, -0.008814711341, -0.02706095651, -0.04735283452, -0.07450768032, -0.09928346454, -0.1096165712, -0.1207146537", \
                        "0.02449723249, 0.005968547423, -0.004627257253, -0.02286896654, -0.04316850140, -0.07048961412, -0.09518366427, -0.1054199413, -0.1165491491", \
                        "0.02866583067, 0.01033293547, -0.0001192582544, -0.01791296380, -0.03854983516, -0.06579115660, -0.09035906374, -0.1006327210, -0.1118149371", \
                        "0.02944918958, 0.01144267174, 0.001099114962, -0.01640049859, -0.03693116891, -0.06433126612, -0.08910553225, -0.09918743232, -0.1105276622", \
                        "0.02515527344, 0.007318164223, -0.002767075933, -0.02002723744, -0.04051706199, -0.06795471765, -0.09286282617, -0.1030270288, -0.1142490234");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1748760000;
            max_transition : 1.501018000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001327180000, 0.003522810000, 0.009350820000, 0.02482040000, 0.06588240000, 0.1748760000");
                    values("0.3473343665, 0.3555132665, 0.3720213665, 0.4031956665, 0.4641443665, 0.6008492665, 0.9512601665", \
                        "0.3520301825, 0.3602125825, 0.3767176825, 0.4078949825, 0.4688441825, 0.6055488825, 0.9559609825", \
                        "0.3628864595, 0.3710643595, 0.3875793595, 0.4187671595, 0.4797185595, 0.6164218595, 0.9668315595", \
                        "0.3877427417, 0.3959254417, 0.4124459417, 0.4436348417, 0.5045914417, 0.6412939417, 0.9917033417", \
                        "0.4326284283, 0.4408165283, 0.4573346283, 0.4885366283, 0.5494911283, 0.6861945283, 1.036603828", \
                        "0.4933641333, 0.5015481333, 0.5180671333, 0.5492771333, 0.6102321333, 0.7469361333, 1.097346133", \
                        "0.5618370000, 0.5700080000, 0.5865250000, 0.6177390000, 0.6786920000, 0.8153970000, 1.165807000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001327180000, 0.003522810000, 0.009350820000, 0.02482040000, 0.06588240000, 0.1748760000");
                    values("0.3007079665, 0.3099726665, 0.3306822665, 0.3775749665, 0.4935459665, 0.7967394665, 1.599242666", \
                        "0.3054458825, 0.3147114825, 0.3354212825, 0.3823134825, 0.4982827825, 0.8014750825, 1.603979182", \
                        "0.3164889595, 0.3257587595, 0.3464784595, 0.3933670595, 0.5093293595, 0.8125166595, 1.615019559", \
                        "0.3417975417, 0.3510685417, 0.3718012417, 0.4186841417, 0.5346428417, 0.8378350417, 1.640336342", \
                        "0.3880869283, 0.3973637283, 0.4181087283, 0.4649991283, 0.5809571283, 0.8841468283, 1.686650828", \
                        "0.4513011333, 0.4605811333, 0.4813331333, 0.5282221333, 0.6441761333, 0.9473741333, 1.749881133", \
                        "0.5240710000, 0.5333600000, 0.5541180000, 0.6010090000, 0.7169610000, 1.020170000, 1.822689000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001327180000, 0.003522810000, 0.009350820000, 0.02482040000, 0.06588240000, 0.1748760000");
                    values("0.03009320000, 0.03500890000, 0.04562970000, 0.06971810000, 0.1292545000, 0.2928928000, 0.7486513000", \
                        "0.03010870000, 0.03502740000, 0.04565880000, 0.06973210000, 0.1292601000, 0.2928950000, 0.7486520000", \
                        "0.03010380000, 0.03504460000, 0.04574090000, 0.06984080000, 0.1293123000, 0.2929133000, 0.7486541000", \
                        "0.03012100000, 0.03507900000, 0.04575480000, 0.06988170000, 0.1292980000, 0.2929109000, 0.7486584000", \
                        "0.03014060000, 0.03508280000, 0.04575540000, 0.06985500000, 0.1293258000, 0.2929172000, 0.7486592000", \
                        "0.03011400000, 0.03507400000, 0.04572000000, 0.06988300000, 0.1292900000, 0.2929150000, 0.7486600000", \
                        "0.03015000000, 0.03507100000, 0.04569100000, 0.06987500000, 0.1293140000, 0.2929180000, 0.7486610000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001327180000, 0.003522810000, 0.009350820000, 0.02482040000, 0.06588240000, 0.1748760000");
                    values("0.03240720000, 0.04077880000, 0.06198870000, 0.1190810000, 0.2778578000, 0.7075037000, 1.850560900", \
                        "0.03242440000, 0.04079680000, 0.06199820000, 0.1190902000, 0.2778596000, 0.7075043000, 1.850560100", \
                        "0.03250570000, 0.04090930000, 0.06205810000, 0.1191108000, 0.2778680000, 0.7075049000, 1.850563700", \
                        "0.03250810000, 0.04086650000, 0.06209760000, 0.1191152000, 0.2778736000, 0.7075112000, 1.850562200", \
                        "0.03247260000, 0.04090540000, 0.06215000000, 0.1191536000, 0.2778702000, 0.7075053000, 1.850562000", \
                        "0.03255350000, 0.04093000000, 0.06216400000, 0.1191470000, 0.2778730000, 0.7075120000, 1.850563000", \
                        "0.03261300000, 0.04099400000, 0.06219600000, 0.1191730000, 0.2778860000, 0.7075130000, 1.850563000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001327180000, 0.003522810000, 0.009350820000, 0.02482040000, 0.06588240000, 0.1748760000");
                    values("0.1599423665, 0.1685524665, 0.1861693665, 0.2201890665, 0.2835030665, 0.4184585665, 0.7706324665", \
                        "0.1647405825, 0.1733547825, 0.1909842825, 0.2250166825, 0.2883541825, 0.4233685825, 0.7754860825", \
                        "0.1771050595, 0.1857163595, 0.2033207595, 0.2373579595, 0.3007297595, 0.4358308595, 0.7878909595", \
                        "0.2082721417, 0.2168719417, 0.2344668417, 0.2684591417, 0.3318599417, 0.4672329417, 0.8190594417", \
                        "0.2837597283, 0.2922979283, 0.3097738283, 0.3437088283, 0.4070792283, 0.5433197283, 0.8942658283", \
                        "0.4379201333, 0.4482211333, 0.4686301333, 0.5062071333, 0.5711041333, 0.7085551333, 1.058404133", \
                        "0.6912170000, 0.7051660000, 0.7326560000, 0.7821160000, 0.8541130000, 0.9970990000, 1.346664000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001327180000, 0.003522810000, 0.009350820000, 0.02482040000, 0.06588240000, 0.1748760000");
                    values("0.03181280000, 0.03717500000, 0.04907530000, 0.07566210000, 0.1300877000, 0.2996465000, 0.7494406000", \
                        "0.03184540000, 0.03721360000, 0.04910890000, 0.07568760000, 0.1301106000, 0.2996383000, 0.7493872000", \
                        "0.03187430000, 0.03729150000, 0.04918710000, 0.07576310000, 0.1301961000, 0.2996413000, 0.7493370000", \
                        "0.03187390000, 0.03725590000, 0.04927890000, 0.07585170000, 0.1302150000, 0.2996079000, 0.7490986000", \
                        "0.03194450000, 0.03736290000, 0.04935970000, 0.07593040000, 0.1301855000, 0.2993336000, 0.7481710000", \
                        "0.04181790000, 0.04737220000, 0.05908820000, 0.08347700000, 0.1328170000, 0.2995750000, 0.7470980000", \
                        "0.06190400000, 0.06916600000, 0.08398300000, 0.1084020000, 0.1449660000, 0.3073230000, 0.7476280000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.003868978889;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.003945860000;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003792097778;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.1733000000, 0.5000000000, 0.8333000000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1733000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("0.2767333984, 0.2809785500, 0.3110608709, 0.4213703335, 0.5243144666, 0.6987304687", \
                        "0.3327216268, 0.3371627336, 0.3671981710, 0.4771794758, 0.5793480036, 0.7521403925", \
                        "0.4024548422, 0.4068353219, 0.4368152282, 0.5448843813, 0.6455091226, 0.8155832175", \
                        "0.4456687124, 0.4500460795, 0.4796810900, 0.5861007111, 0.6857085072, 0.8538898702", \
                        "0.4992675781, 0.5035740419, 0.5326523766, 0.6360123807, 0.7334321031, 0.8990478516");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.1036000000, 0.2907000000, 0.5000000000, 1.500000000");
                    values("0.3057262373, 0.3543988452, 0.4845000095, 0.8333333300, 2.500000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.00000000;
            }
        }
    }
}
