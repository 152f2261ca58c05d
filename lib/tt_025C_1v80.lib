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
                    values("0.2387561375, 0.2493861807, 0.2643313713, 0.3143333277, 0.8333333300, 2.500000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.1054000000, 0.5000000000, 1.500000000");
                    values("0.1592130162, 0.1756666658, 0.8333333300, 2.500000000");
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
                    values("0.1122091899, 0.1193732539, 0.1353448732, 0.1859273190, 0.2371216987, 0.3340238061, 0.4612231692, 0.6677970266", \
                        "0.09346183614, 0.1006945248, 0.1165953769, 0.1672453762, 0.2187087917, 0.3148878187, 0.4410576178, 0.6467536533", \
                        "0.06369265626, 0.07072483533, 0.08641875167, 0.1368641735, 0.1879154405, 0.2828650052, 0.4080027823, 0.6124208580", \
                        "0.04135873715, 0.04840270870, 0.06406448051, 0.1143484724, 0.1648923310, 0.2585669403, 0.3830457528, 0.5872180736", \
                        "0.009433241632, 0.01668648166, 0.03260741215, 0.08270010294, 0.1324376865, 0.2245911349, 0.3479279348, 0.5513421358", \
                        "-0.003209450589, 0.004199962718, 0.02029785759, 0.07049660568, 0.1200027541, 0.2114982260, 0.3343436183, 0.5374687447", \
                        "-0.02325492718, -0.01578107090, 0.0005858708703, 0.05110318387, 0.1002742432, 0.1908791939, 0.3128313287, 0.5152727049", \
                        "-0.03827592706, -0.03072741017, -0.01424385154, 0.03635677954, 0.08543579192, 0.1753208190, 0.2966896605, 0.4984494357", \
                        "-0.05768585999, -0.05016775590, -0.03367830768, 0.01688522465, 0.06557530220, 0.1545355804, 0.2750616070, 0.4756601546");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.02810000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.3548000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("-0.02671869314, -0.03369998211, -0.04952586820, -0.09885421923, -0.1453866860, -0.1736694872, -0.2241307489, -0.3201681020, -0.4639809693", \
                        "-0.009822080756, -0.01661919904, -0.03187032492, -0.08055471228, -0.1271748215, -0.1556690855, -0.2066396625, -0.3043368547, -0.4520636642", \
                        "0.02102894199, 0.01350046035, -0.002401369736, -0.05073308477, -0.09701639247, -0.1257267918, -0.1775607306, -0.2786932817, -0.4389506945", \
                        "0.04424878951, 0.03651062030, 0.01997079070, -0.02883818851, -0.07504691728, -0.1038119470, -0.1559675702, -0.2583787167, -0.4232857357", \
                        "0.07680906559, 0.06896167182, 0.05209289196, 0.002594904218, -0.04375951051, -0.07257366355, -0.1249272767, -0.2283056144, -0.3967506793", \
                        "0.08900055729, 0.08116722311, 0.06433927587, 0.01468352362, -0.03169619053, -0.06049642019, -0.1129626084, -0.2164835633, -0.3858307703", \
                        "0.1078547918, 0.1000831187, 0.08344500153, 0.03388120719, -0.01247701897, -0.04129100429, -0.09387660160, -0.1977097576, -0.3680346308", \
                        "0.1214974673, 0.1138133533, 0.09738600204, 0.04812806113, 0.001898290073, -0.02683977891, -0.07933743185, -0.1834505646, -0.3542261029", \
                        "0.1387269213, 0.1311440551, 0.1150663438, 0.06652835344, 0.02076099652, -0.007729646465, -0.06012068291, -0.1639612040, -0.3355664139");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.055500000, 1.500000000");
                    values("-0.03729706967, -0.05661964460, -0.06819587472, -0.08757531693, -0.1090486863, -0.1385860936, -0.1654816839, -0.1765320234, -0.1882899685", \
                        "-0.02126777170, -0.04106856391, -0.05263028559, -0.07132485411, -0.09230169506, -0.1210221681, -0.1474900067, -0.1583985822, -0.1701117956", \
                        "-0.002678271864, -0.02224852600, -0.03350728754, -0.05215602076, -0.07247676706, -0.1001113203, -0.1256453201, -0.1362149280, -0.1475355618", \
                        "0.008279860690, -0.01111037471, -0.02214014207, -0.04070595346, -0.06095136406, -0.08825772695, -0.1134153976, -0.1238111321, -0.1350563592", \
                        "0.02072794431, 0.002072597505, -0.008809577935, -0.02699993810, -0.04743652409, -0.07454513022, -0.09938066818, -0.1096287427, -0.1208819355", \
                        "0.02454554429, 0.005910632988, -0.004677813457, -0.02278075522, -0.04326731755, -0.07043707857, -0.09512089791, -0.1053487005, -0.1166254185", \
                        "0.02856523309, 0.01040596375, -0.00009809318114, -0.01799212922, -0.03846387824, -0.06580111720, -0.09044372661, -0.1006314265, -0.1118093658", \
                        "0.02946839227, 0.01145599872, 0.001144729340, -0.01645737705, -0.03696096902, -0.06437923780, -0.08907172452, -0.09925484764, -0.1104902245", \
                        "0.02506821520, 0.007330000574, -0.002741928757, -0.02001244327, -0.04054657718, -0.06810456025, -0.09292341355, -0.1030415616, -0.1143673115");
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
                    values("0.03181280000, 0.03717500000, 0.04907530000, 0.07566210000, 0.1305561000, 0.2996465000, 0.7494406000", \
                        "0.03184540000, 0.03721360000, 0.04910890000, 0.07568760000, 0.1305809000, 0.2996383000, 0.7493872000", \
                        "0.03187430000, 0.03729150000, 0.04918710000, 0.07576310000, 0.1306488000, 0.2996413000, 0.7493370000", \
                        "0.03187390000, 0.03725590000, 0.04927890000, 0.07585170000, 0.1307456000, 0.2996079000, 0.7490986000", \
                        "0.03194450000, 0.03736290000, 0.04935970000, 0.07593040000, 0.1311537000, 0.2993336000, 0.7481710000", \
                        "0.04181790000, 0.04737220000, 0.05908820000, 0.08347700000, 0.1367870000, 0.2995750000, 0.7470980000", \
                        "0.06190400000, 0.06916600000, 0.08398300000, 0.1084020000, 0.1589730000, 0.3073230000, 0.7476280000");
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
                    values("0.2767334191, 0.2809785700, 0.3110608893, 0.4213703474, 0.5243144758, 0.6987304687", \
                        "0.3327301111, 0.3370818187, 0.3670574854, 0.4771807496, 0.5793488528, 0.7521403925", \
                        "0.4025037757, 0.4068709779, 0.4367355733, 0.5448881755, 0.6455116522, 0.8155832175", \
                        "0.4456439219, 0.4500806688, 0.4797077968, 0.5861070766, 0.6857127511, 0.8538898702", \
                        "0.4992847265, 0.5035905642, 0.5326676456, 0.6360238897, 0.7334397762, 0.8990478516");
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
