/* Written by aver-reset (python -m aver) from its own ngspice runs of sky130_fd_sc_hd__dfrtp_1 at tt_100C_1v80 on the capacitance-only extraction. Do not edit: rerun the study. */
library ("aver_reset__tt_100C_1v80") {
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
    operating_conditions ("tt_100C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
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
    nom_temperature : 100.00000000;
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
    default_operating_conditions : "tt_100C_1v80";

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        leakage_power () {
            value : 0.1021626986;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.09352344368;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.09780892502;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.08410846707;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07528255987;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.1065598953;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.09435441959;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.09054470142;
            when : "!RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.09660079143;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.08254676786;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07993595317;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.1015214210;
            when : "RESET_B&CLK&D&Q";
        }
        area : 25.02400000;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        cell_leakage_power : 0.09207917033;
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
            capacitance : 0.002112004167;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002112179444;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002111828889;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.06270000000, 0.1682000000, 0.5000000000, 1.500000000");
                    values("0.2286678382, 0.2354479295, 0.2803333243, 0.8333333300, 2.500000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.1072000000, 0.5000000000, 1.500000000");
                    values("0.1610476929, 0.1786666642, 0.8333333300, 2.500000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.00000000;
            }
        }
        pin ("D") {
            capacitance : 0.002178490833;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002177942222;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002179039444;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.02810000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("0.1045876449, 0.1110471055, 0.1254894187, 0.1717000768, 0.2179335295, 0.3014450308, 0.4055373951, 0.5700693262", \
                        "0.08717392636, 0.09362376604, 0.1080670053, 0.1544243995, 0.2006998399, 0.2836308969, 0.3870621400, 0.5509591192", \
                        "0.05866814542, 0.06502079887, 0.07931146666, 0.1253830107, 0.1710808830, 0.2529312988, 0.3557484698, 0.5193343849", \
                        "0.03730821137, 0.04368029679, 0.05796831358, 0.1039027674, 0.1490240046, 0.2299161041, 0.3321950147, 0.4957694342", \
                        "0.007591457744, 0.01412412730, 0.02860075067, 0.07422789412, 0.1186423242, 0.1983758511, 0.2999387866, 0.4630090220", \
                        "-0.003747891652, 0.002789850251, 0.01733607214, 0.06289041524, 0.1070906637, 0.1863891480, 0.2875178946, 0.4504985185", \
                        "-0.02165057086, -0.01498787336, -0.0002735174602, 0.04523228161, 0.08889740833, 0.1674113166, 0.2680361776, 0.4305472763", \
                        "-0.03483911176, -0.02819950435, -0.01340181832, 0.03195498569, 0.07526661179, 0.1531580031, 0.2532530386, 0.4155074118", \
                        "-0.05205320200, -0.04532579962, -0.03055622107, 0.01457250724, 0.05718882218, 0.1339673334, 0.2332270046, 0.3948407216");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("0.07658223558, 0.09475847334, 0.1056709376, 0.1249892322, 0.1482852716, 0.1804089676, 0.2107150041, 0.2398793390", \
                        "0.05663855769, 0.07493947829, 0.08592684279, 0.1053954198, 0.1285348014, 0.1603426028, 0.1903497460, 0.2190627942", \
                        "0.04658434158, 0.06513183120, 0.07600878770, 0.09510285001, 0.1175421604, 0.1484499734, 0.1777462001, 0.2058244930", \
                        "0.03313006119, 0.05162312576, 0.06249926699, 0.08102532794, 0.1024341331, 0.1316508493, 0.1594424641, 0.1857499887", \
                        "0.02136583367, 0.03969709719, 0.05048115476, 0.06857956146, 0.08930438755, 0.1171159188, 0.1432084956, 0.1674310468", \
                        "0.008821542921, 0.02688476720, 0.03738954757, 0.05503582023, 0.07533666176, 0.1020463121, 0.1266294421, 0.1487881702", \
                        "0.0007651928630, 0.01844016565, 0.02866591921, 0.04610449179, 0.06604933201, 0.09216049178, 0.1157676385, 0.1365903046", \
                        "-0.0007172504462, 0.01674156171, 0.02687637773, 0.04401982391, 0.06394658756, 0.08996715311, 0.1131761828, 0.1335488837", \
                        "0.001728811297, 0.01884315249, 0.02869638529, 0.04555564559, 0.06536184352, 0.09148384804, 0.1141507346, 0.1338439134");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.3548000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("-0.02346113246, -0.04417888206, -0.08860219054, -0.1292653767, -0.1531538229, -0.1952446826, -0.2745884373, -0.3981206804", \
                        "-0.007354033411, -0.02738286359, -0.07112922515, -0.1118680745, -0.1359109806, -0.1783513041, -0.2586150410, -0.3842241741", \
                        "0.02246396775, 0.001365955420, -0.04223055750, -0.08266856075, -0.1067690384, -0.1498027641, -0.2318886400, -0.3624588112", \
                        "0.04421692292, 0.02237544274, -0.02140498197, -0.06177663045, -0.08607125129, -0.1291687163, -0.2120262576, -0.3448963399", \
                        "0.07332280870, 0.05139683573, 0.007416216984, -0.03275797369, -0.05709190918, -0.1003795864, -0.1838133572, -0.3187014625", \
                        "0.08396558652, 0.06214604736, 0.01823830229, -0.02178835706, -0.04608012545, -0.08930355557, -0.1729756244, -0.3083699397", \
                        "0.1001311862, 0.07863391346, 0.03501899238, -0.004616185263, -0.02879695944, -0.07193032340, -0.1555812341, -0.2916277038", \
                        "0.1116147741, 0.09044915867, 0.04721189612, 0.007975783859, -0.01600649480, -0.05879119026, -0.1423759740, -0.2789454334", \
                        "0.1257709266, 0.1051473925, 0.06266757681, 0.02419259394, 0.0005965281615, -0.04156024986, -0.1243714504, -0.2610484991");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.055500000, 1.500000000");
                    values("-0.03927632258, -0.05740478768, -0.06839229347, -0.08646498865, -0.1058346842, -0.1309337177, -0.1522527111, -0.1599498499, -0.1659488098", \
                        "-0.02424694032, -0.04268185018, -0.05343709174, -0.07112828948, -0.08991842194, -0.1145050366, -0.1352826306, -0.1428511615, -0.1487575994", \
                        "-0.006421636721, -0.02481109710, -0.03525040977, -0.05260666089, -0.07087175915, -0.09441560003, -0.1143494542, -0.1216220998, -0.1273305882", \
                        "0.003626692049, -0.01453115629, -0.02490954262, -0.04196372098, -0.06029690064, -0.08351312178, -0.1031487959, -0.1103486630, -0.1161189053", \
                        "0.01499198818, -0.002710684016, -0.01297964670, -0.02982020567, -0.04818845237, -0.07129208037, -0.09066116210, -0.09778345924, -0.1037316648", \
                        "0.01827612305, 0.0007565717432, -0.009348041921, -0.02622125164, -0.04451609363, -0.06772822947, -0.08699568106, -0.09409105224, -0.1001645001", \
                        "0.02200062934, 0.004799069092, -0.005167633175, -0.02184084620, -0.04045729486, -0.06357302381, -0.08288493482, -0.08998661733, -0.09609010083", \
                        "0.02303558426, 0.006072397336, -0.003711258204, -0.02035559461, -0.03895015559, -0.06230272498, -0.08163661524, -0.08872724393, -0.09490501392", \
                        "0.01992273617, 0.003274863866, -0.006278565805, -0.02255574430, -0.04135303568, -0.06506087225, -0.08451257240, -0.09180347035, -0.09807214107");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1831150000;
            max_transition : 1.499072000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001337400000, 0.003577300000, 0.009568580000, 0.02559410000, 0.06845930000, 0.1831150000");
                    values("0.3428031665, 0.3512217665, 0.3687888665, 0.4028874665, 0.4710898665, 0.6281232665, 1.037311666", \
                        "0.3471845825, 0.3556024825, 0.3731718825, 0.4072714825, 0.4754751825, 0.6325081825, 1.041697182", \
                        "0.3574348595, 0.3658565595, 0.3834363595, 0.4175384595, 0.4857454595, 0.6427763595, 1.051962559", \
                        "0.3809966417, 0.3894259417, 0.4069978417, 0.4411203417, 0.5093297417, 0.6663600417, 1.075546342", \
                        "0.4232292283, 0.4316620283, 0.4492384283, 0.4833659283, 0.5515716283, 0.7086017283, 1.117787828", \
                        "0.4784721333, 0.4868861333, 0.5044691333, 0.5385981333, 0.6068101333, 0.7638411333, 1.173028133", \
                        "0.5392450000, 0.5476750000, 0.5652500000, 0.5993750000, 0.6675890000, 0.8246210000, 1.233808000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001337400000, 0.003577300000, 0.009568580000, 0.02559410000, 0.06845930000, 0.1831150000");
                    values("0.3012596665, 0.3107204665, 0.3316189665, 0.3775723665, 0.4884602665, 0.7785211665, 1.552073666", \
                        "0.3056801825, 0.3151421825, 0.3360418825, 0.3819949825, 0.4928811825, 0.7829406825, 1.556493182", \
                        "0.3160699595, 0.3255391595, 0.3464494595, 0.3924002595, 0.5032798595, 0.7933363595, 1.566886559", \
                        "0.3400279417, 0.3494993417, 0.3704279417, 0.4163811417, 0.5272571417, 0.8173110417, 1.590860342", \
                        "0.3836436283, 0.3931205283, 0.4140532283, 0.4600072283, 0.5708817283, 0.8609378283, 1.634487828", \
                        "0.4413771333, 0.4508571333, 0.4717971333, 0.5177531333, 0.6286261333, 0.9186901333, 1.692245133", \
                        "0.5067920000, 0.5162830000, 0.5372350000, 0.5832000000, 0.6940810000, 0.9841580000, 1.757724000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001337400000, 0.003577300000, 0.009568580000, 0.02559410000, 0.06845930000, 0.1831150000");
                    values("0.03097520000, 0.03652780000, 0.04870640000, 0.07639190000, 0.1459574000, 0.3401636000, 0.8821039000", \
                        "0.03101030000, 0.03655610000, 0.04873040000, 0.07641150000, 0.1459661000, 0.3401661000, 0.8821045000", \
                        "0.03103770000, 0.03662360000, 0.04886100000, 0.07646440000, 0.1459811000, 0.3401770000, 0.8821085000", \
                        "0.03099010000, 0.03662210000, 0.04881430000, 0.07654160000, 0.1460192000, 0.3401826000, 0.8821104000", \
                        "0.03102790000, 0.03662730000, 0.04883790000, 0.07652960000, 0.1460283000, 0.3401849000, 0.8821093000", \
                        "0.03104800000, 0.03656700000, 0.04879300000, 0.07649700000, 0.1460080000, 0.3401760000, 0.8821070000", \
                        "0.03102200000, 0.03663400000, 0.04884600000, 0.07654300000, 0.1460170000, 0.3401820000, 0.8821110000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001337400000, 0.003577300000, 0.009568580000, 0.02559410000, 0.06845930000, 0.1831150000");
                    values("0.03429920000, 0.04251060000, 0.06281090000, 0.1165162000, 0.2677108000, 0.6840284000, 1.802354700", \
                        "0.03434740000, 0.04254990000, 0.06283210000, 0.1165234000, 0.2677124000, 0.6840281000, 1.802355900", \
                        "0.03442030000, 0.04260430000, 0.06289150000, 0.1165724000, 0.2677257000, 0.6840329000, 1.802358000", \
                        "0.03440990000, 0.04266080000, 0.06295730000, 0.1165682000, 0.2677222000, 0.6840357000, 1.802357900", \
                        "0.03442640000, 0.04260160000, 0.06295710000, 0.1165760000, 0.2677198000, 0.6840355000, 1.802358000", \
                        "0.03446490000, 0.04264520000, 0.06297900000, 0.1166000000, 0.2677330000, 0.6840370000, 1.802360000", \
                        "0.03451000000, 0.04279100000, 0.06309600000, 0.1166530000, 0.2677650000, 0.6840400000, 1.802361000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001337400000, 0.003577300000, 0.009568580000, 0.02559410000, 0.06845930000, 0.1831150000");
                    values("0.1543053665, 0.1631703665, 0.1818954665, 0.2189316665, 0.2887072665, 0.4464171665, 0.8555555665", \
                        "0.1586252825, 0.1674913825, 0.1862250825, 0.2232742825, 0.2930706825, 0.4507997825, 0.8599193825", \
                        "0.1697918595, 0.1786617595, 0.1973647595, 0.2344112595, 0.3042475595, 0.4620208595, 0.8711199595", \
                        "0.1981282417, 0.2069857417, 0.2256610417, 0.2626485417, 0.3325039417, 0.4904154417, 0.8994123417", \
                        "0.2670452283, 0.2758197283, 0.2943787283, 0.3312834283, 0.4010746283, 0.5592544283, 0.9679738283", \
                        "0.3963804333, 0.4070207333, 0.4289138333, 0.4704571333, 0.5420881333, 0.7011351333, 1.109471133", \
                        "0.5996590000, 0.6130840000, 0.6407720000, 0.6927250000, 0.7693990000, 0.9338780000, 1.342290000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001337400000, 0.003577300000, 0.009568580000, 0.02559410000, 0.06845930000, 0.1831150000");
                    values("0.03277440000, 0.03880690000, 0.05230550000, 0.08179230000, 0.1480484000, 0.3464523000, 0.8810398000", \
                        "0.03280700000, 0.03884080000, 0.05233230000, 0.08181890000, 0.1480806000, 0.3464433000, 0.8810225000", \
                        "0.03283430000, 0.03894090000, 0.05245960000, 0.08191910000, 0.1481374000, 0.3464372000, 0.8810062000", \
                        "0.03284690000, 0.03894480000, 0.05253010000, 0.08199400000, 0.1483321000, 0.3463586000, 0.8808863000", \
                        "0.03323960000, 0.03928230000, 0.05284550000, 0.08216860000, 0.1492505000, 0.3459140000, 0.8805325000", \
                        "0.04488630000, 0.05124090000, 0.06495800000, 0.09197520000, 0.1576550000, 0.3462010000, 0.8802320000", \
                        "0.06395700000, 0.07167700000, 0.08834400000, 0.1141570000, 0.1777820000, 0.3510900000, 0.8810290000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.003925767500;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.004003885000;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003847650000;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.1733000000, 0.5000000000, 0.8333000000, 1.500000000");
                    index_2("0.01000000000, 0.1733000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("0.2719726562, 0.3030310730, 0.3989238150, 0.4845769606, 0.6289062500", \
                        "0.3252330200, 0.3562487441, 0.4516009465, 0.5367429592, 0.6797667013", \
                        "0.3905029100, 0.4212744133, 0.5145648517, 0.5983272451, 0.7389299431", \
                        "0.4301646960, 0.4607134317, 0.5521431191, 0.6350444515, 0.7741719907", \
                        "0.4799804687, 0.5097378295, 0.5979641294, 0.6795179463, 0.8167724609");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.2555000000, 0.5000000000, 1.500000000");
                    values("0.2924938154, 0.4258333389, 0.8333333300, 2.500000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.00000000;
            }
        }
    }
}
