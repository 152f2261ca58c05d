/* Written by aver-reset (python -m aver) from its own ngspice runs of sky130_fd_sc_hd__dfrtp_1 at tt_100C_1v80_vth_10y on the capacitance-only extraction. Do not edit: rerun the study. */
library ("aver_reset__tt_100C_1v80_vth_10y") {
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
            value : 0.08527170844;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.07526725805;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07606320886;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.06477273093;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.05689584272;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.09290570969;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.08264780735;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.06879903990;
            when : "!RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07908843892;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.06416000699;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.06060023264;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.08786398796;
            when : "RESET_B&CLK&D&Q";
        }
        area : 25.02400000;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        cell_leakage_power : 0.07452799771;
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
            capacitance : 0.002101370556;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002101564444;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002101176667;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.06270000000, 0.1781000000, 0.5000000000, 1.500000000");
                    values("0.2374044080, 0.2447672092, 0.2968333259, 0.8333333300, 2.500000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.1094000000, 0.5000000000, 1.500000000");
                    values("0.1655012320, 0.1823333288, 0.8333333300, 2.500000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.00000000;
            }
        }
        pin ("D") {
            capacitance : 0.002171541389;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002170965556;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002172117222;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.02810000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("0.1106068121, 0.1171634513, 0.1318816809, 0.1790855338, 0.2267534476, 0.3145330306, 0.4262390104, 0.6044107547", \
                        "0.09325403596, 0.09980268905, 0.1145185885, 0.1618218414, 0.2096957063, 0.2969787286, 0.4078571356, 0.5853783761", \
                        "0.06517417500, 0.07162033892, 0.08617648637, 0.1332540359, 0.1806688727, 0.2668529578, 0.3770414962, 0.5541522394", \
                        "0.04432492774, 0.05078625714, 0.06532888470, 0.1122711565, 0.1591046558, 0.2442726305, 0.3540066107, 0.5310978053", \
                        "0.01572563587, 0.02234184306, 0.03707031339, 0.08381567062, 0.1299416858, 0.2138754658, 0.3228320687, 0.4993548775", \
                        "0.004953065478, 0.01161912095, 0.02644469632, 0.07316324714, 0.1190480903, 0.2024799135, 0.3110070589, 0.4874967925", \
                        "-0.01175658349, -0.004990847818, 0.01001527424, 0.05669879692, 0.1022056079, 0.1848728834, 0.2928034483, 0.4688448198", \
                        "-0.02372681969, -0.01692296205, -0.001804793692, 0.04483972711, 0.09002682122, 0.1720686354, 0.2795325264, 0.4551603618", \
                        "-0.03808465131, -0.03128346799, -0.01614883065, 0.03034411827, 0.07498774303, 0.1559319017, 0.2625644980, 0.4374678147");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("0.07913072130, 0.09733245509, 0.1081314758, 0.1273860910, 0.1505248625, 0.1821958250, 0.2115378139, 0.2378846898", \
                        "0.05897253373, 0.07723926770, 0.08812702443, 0.1075405664, 0.1306265276, 0.1620996559, 0.1911603834, 0.2170517159", \
                        "0.04860318285, 0.06704279794, 0.07793757533, 0.09697297563, 0.1194627626, 0.1500765445, 0.1784682416, 0.2037499274", \
                        "0.03487580507, 0.05335884276, 0.06418756833, 0.08264860658, 0.1040019776, 0.1329870050, 0.1598083141, 0.1833980939", \
                        "0.02329858289, 0.04166322926, 0.05234374370, 0.07036491501, 0.09098902806, 0.1184077711, 0.1434969652, 0.1648813894", \
                        "0.01164605919, 0.02966970761, 0.04012963107, 0.05772556892, 0.07786717388, 0.1041527643, 0.1276121324, 0.1466871498", \
                        "0.005714243044, 0.02337938564, 0.03358087185, 0.05080679378, 0.07067470246, 0.09634092164, 0.1187542693, 0.1362636936", \
                        "0.005757306099, 0.02318828085, 0.03326021870, 0.05029170298, 0.07005821380, 0.09559391354, 0.1176133830, 0.1347453528", \
                        "0.01157112297, 0.02862245633, 0.03845065609, 0.05517455230, 0.07478092430, 0.1002845119, 0.1218496625, 0.1381660871");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.3548000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("-0.02688157559, -0.04796325806, -0.09384775765, -0.1365270577, -0.1620791206, -0.2072813942, -0.2931107801, -0.4271034629", \
                        "-0.01072322993, -0.03111765961, -0.07639927180, -0.1191125451, -0.1447393207, -0.1903036979, -0.2771861363, -0.4134788054", \
                        "0.01866849544, -0.002725862919, -0.04767184183, -0.09010024424, -0.1158874047, -0.1619497264, -0.2509012681, -0.3931239946", \
                        "0.04021882001, 0.01808597288, -0.02714434547, -0.06950985411, -0.09537989261, -0.1416617219, -0.2314007878, -0.3761222826", \
                        "0.06896334678, 0.04650924039, 0.001016984956, -0.04121651923, -0.06712322294, -0.1135883429, -0.2039353391, -0.3509039403", \
                        "0.07930845575, 0.05690640661, 0.01141148822, -0.03069269160, -0.05656404115, -0.1029868800, -0.1935210158, -0.3410174126", \
                        "0.09467930793, 0.07254965020, 0.02727726721, -0.01453511758, -0.04027027331, -0.08660041557, -0.1772194945, -0.3254319859", \
                        "0.1051894352, 0.08337219256, 0.03843527757, -0.003033309397, -0.02858222958, -0.07470353122, -0.1651919526, -0.3138205805", \
                        "0.1169792667, 0.09572406355, 0.05155291019, 0.01075978495, -0.01437429512, -0.06001328759, -0.1497538094, -0.2985470392");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.055500000, 1.500000000");
                    values("-0.03991585556, -0.05796185602, -0.06877208547, -0.08680339907, -0.1061530233, -0.1308712177, -0.1509661089, -0.1577365247, -0.1615851312", \
                        "-0.02476992874, -0.04335324953, -0.05412412104, -0.07149890264, -0.09025380919, -0.1143233979, -0.1339228288, -0.1405393959, -0.1442900900", \
                        "-0.007252111997, -0.02564910888, -0.03626305226, -0.05343619017, -0.07144603213, -0.09445053212, -0.1131118641, -0.1193758481, -0.1227971803", \
                        "0.002325805298, -0.01581779717, -0.02627749124, -0.04328826683, -0.06120245072, -0.08388784116, -0.1022269688, -0.1083771229, -0.1117721722", \
                        "0.01261575590, -0.005162864465, -0.01532570160, -0.03200877704, -0.05021198853, -0.07270066156, -0.09078314856, -0.09677842122, -0.1002331286", \
                        "0.01526597011, -0.002292078543, -0.01232228878, -0.02903051755, -0.04715068260, -0.06959637032, -0.08770543618, -0.09375991368, -0.09717499243", \
                        "0.01756597396, 0.0003664389651, -0.009527627526, -0.02605967073, -0.04442184995, -0.06695671368, -0.08485071382, -0.09089931493, -0.09444282130", \
                        "0.01704144066, 0.00009817026665, -0.009644020139, -0.02604161762, -0.04445653533, -0.06716649500, -0.08501363119, -0.09107759692, -0.09466866591", \
                        "0.01049051236, -0.006088264531, -0.01554554230, -0.03163041700, -0.05013925267, -0.07319517783, -0.09118109329, -0.09722647211, -0.1008584975");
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
                    values("0.3544588665, 0.3631375665, 0.3811187665, 0.4157631665, 0.4845897665, 0.6420201665, 1.051243667", \
                        "0.3588554825, 0.3675365825, 0.3855182825, 0.4201637825, 0.4889910825, 0.6464209825, 1.055645182", \
                        "0.3691040595, 0.3777959595, 0.3957761595, 0.4304280595, 0.4992610595, 0.6566889595, 1.065911559", \
                        "0.3926182417, 0.4013090417, 0.4193042417, 0.4539629417, 0.5227934417, 0.6802205417, 1.089442342", \
                        "0.4346606283, 0.4433540283, 0.4613542283, 0.4960112283, 0.5648465283, 0.7222737283, 1.131495828", \
                        "0.4887841333, 0.4974681333, 0.5154641333, 0.5501421333, 0.6189741333, 0.7764021333, 1.185624133", \
                        "0.5450990000, 0.5537820000, 0.5717760000, 0.6064500000, 0.6752860000, 0.8327140000, 1.241938000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001337400000, 0.003577300000, 0.009568580000, 0.02559410000, 0.06845930000, 0.1831150000");
                    values("0.3099648665, 0.3197409665, 0.3414373665, 0.3895481665, 0.5065596665, 0.8132491665, 1.631203666", \
                        "0.3144026825, 0.3241788825, 0.3458759825, 0.3939864825, 0.5109963825, 0.8176844825, 1.635639182", \
                        "0.3248021595, 0.3345850595, 0.3562911595, 0.4043995595, 0.5214031595, 0.8280882595, 1.646040559", \
                        "0.3487321417, 0.3585207417, 0.3802416417, 0.4283496417, 0.5453488417, 0.8520344417, 1.669986342", \
                        "0.3922420283, 0.4020304283, 0.4237624283, 0.4718687283, 0.5888691283, 0.8955558283, 1.713508828", \
                        "0.4490591333, 0.4588531333, 0.4805881333, 0.5287011333, 0.6456971333, 0.9523911333, 1.770349133", \
                        "0.5102180000, 0.5200260000, 0.5417690000, 0.5898920000, 0.7068890000, 1.013596000, 1.831566000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001337400000, 0.003577300000, 0.009568580000, 0.02559410000, 0.06845930000, 0.1831150000");
                    values("0.03196270000, 0.03757260000, 0.04979040000, 0.07752970000, 0.1470322000, 0.3407464000, 0.8822745000", \
                        "0.03198390000, 0.03759510000, 0.04980540000, 0.07754560000, 0.1470392000, 0.3407491000, 0.8822748000", \
                        "0.03199930000, 0.03767020000, 0.04992860000, 0.07761200000, 0.1470630000, 0.3407557000, 0.8822787000", \
                        "0.03198460000, 0.03766990000, 0.04995150000, 0.07766680000, 0.1470958000, 0.3407681000, 0.8822802000", \
                        "0.03201260000, 0.03766820000, 0.04995170000, 0.07763200000, 0.1470909000, 0.3407629000, 0.8822761000", \
                        "0.03199000000, 0.03760100000, 0.04987200000, 0.07766900000, 0.1470890000, 0.3407670000, 0.8822820000", \
                        "0.03200700000, 0.03760800000, 0.04987700000, 0.07766300000, 0.1470940000, 0.3407690000, 0.8822800000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001337400000, 0.003577300000, 0.009568580000, 0.02559410000, 0.06845930000, 0.1831150000");
                    values("0.03508260000, 0.04365540000, 0.06499320000, 0.1217813000, 0.2815396000, 0.7203645000, 1.898473900", \
                        "0.03511110000, 0.04367850000, 0.06501000000, 0.1217885000, 0.2815419000, 0.7203654000, 1.898475300", \
                        "0.03520490000, 0.04379370000, 0.06510300000, 0.1218173000, 0.2815510000, 0.7203682000, 1.898476600", \
                        "0.03516940000, 0.04373880000, 0.06512510000, 0.1218305000, 0.2815454000, 0.7203712000, 1.898478800", \
                        "0.03517290000, 0.04381030000, 0.06512260000, 0.1218390000, 0.2815495000, 0.7203722000, 1.898477000", \
                        "0.03525200000, 0.04382390000, 0.06517000000, 0.1218560000, 0.2815550000, 0.7203740000, 1.898478000", \
                        "0.03534500000, 0.04391700000, 0.06527400000, 0.1219140000, 0.2815860000, 0.7203730000, 1.898479000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001337400000, 0.003577300000, 0.009568580000, 0.02559410000, 0.06845930000, 0.1831150000");
                    values("0.1610776665, 0.1702505665, 0.1894727665, 0.2272221665, 0.2976977665, 0.4554465665, 0.8649327665", \
                        "0.1654532825, 0.1746309825, 0.1938631825, 0.2316270825, 0.3021239825, 0.4599000825, 0.8693591825", \
                        "0.1768114595, 0.1859820595, 0.2051966595, 0.2429548595, 0.3134931595, 0.4713233595, 0.8807546595", \
                        "0.2056926417, 0.2148485417, 0.2340425417, 0.2717439417, 0.3423056417, 0.5003010417, 0.9096053417", \
                        "0.2761933283, 0.2852602283, 0.3043294283, 0.3419513283, 0.4124584283, 0.5708414283, 0.9797438283", \
                        "0.4137952333, 0.4246942333, 0.4469771333, 0.4888981333, 0.5610221333, 0.7202161333, 1.128611133", \
                        "0.6338450000, 0.6477870000, 0.6762860000, 0.7293220000, 0.8069870000, 0.9718670000, 1.380209000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001337400000, 0.003577300000, 0.009568580000, 0.02559410000, 0.06845930000, 0.1831150000");
                    values("0.03392380000, 0.04003940000, 0.05362650000, 0.08326970000, 0.1489821000, 0.3473320000, 0.8814881000", \
                        "0.03395150000, 0.04006400000, 0.05366300000, 0.08329830000, 0.1490094000, 0.3473229000, 0.8814628000", \
                        "0.03399880000, 0.04015900000, 0.05381680000, 0.08340660000, 0.1490705000, 0.3473166000, 0.8814402000", \
                        "0.03402430000, 0.04016090000, 0.05385550000, 0.08349310000, 0.1492303000, 0.3472571000, 0.8813017000", \
                        "0.03419290000, 0.04029680000, 0.05405520000, 0.08358630000, 0.1498958000, 0.3468704000, 0.8808457000", \
                        "0.04540250000, 0.05182480000, 0.06555290000, 0.09260690000, 0.1574850000, 0.3469980000, 0.8803970000", \
                        "0.06508900000, 0.07299100000, 0.08981800000, 0.1158680000, 0.1789850000, 0.3527670000, 0.8810830000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.003911396389;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.003989142778;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003833650000;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.1733000000, 0.5000000000, 0.8333000000, 1.500000000");
                    index_2("0.01000000000, 0.1733000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("0.2831594308, 0.3148245451, 0.4147441275, 0.5066961598, 0.6625000000", \
                        "0.3361852537, 0.3679356564, 0.4674134864, 0.5588326910, 0.7132875878", \
                        "0.4006591600, 0.4321855262, 0.5297992267, 0.6197954092, 0.7717424431", \
                        "0.4389206705, 0.4702735371, 0.5661250527, 0.6552167800, 0.8056018540", \
                        "0.4848103598, 0.5154704021, 0.6083156919, 0.6955981025, 0.8443115234");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
        }
    }
}
