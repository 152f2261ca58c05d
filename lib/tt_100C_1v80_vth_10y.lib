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
                    values("0.2374003096, 0.2447642388, 0.2968333259, 0.8333333300, 2.500000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.1094000000, 0.5000000000, 1.500000000");
                    values("0.1655289717, 0.1823333288, 0.8333333300, 2.500000000");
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
                    values("0.1106513672, 0.1172460756, 0.1319771069, 0.1791510183, 0.2267880992, 0.3145619822, 0.4263230783, 0.6044345703", \
                        "0.09337731706, 0.09976076226, 0.1146316358, 0.1618692564, 0.2096539357, 0.2969710990, 0.4077973033, 0.5854587200", \
                        "0.06524651071, 0.07158885875, 0.08629621662, 0.1332476279, 0.1805740392, 0.2668993232, 0.3769496319, 0.5541828047", \
                        "0.04437489638, 0.05074473585, 0.06530863896, 0.1123134995, 0.1591662015, 0.2443900593, 0.3539089702, 0.5311704377", \
                        "0.01585753329, 0.02228456614, 0.03712938868, 0.08378533916, 0.1299248668, 0.2139735929, 0.3228459508, 0.4993786572", \
                        "0.004941122631, 0.01161689984, 0.02646148666, 0.07312494562, 0.1191638428, 0.2024618835, 0.3110853914, 0.4875231638", \
                        "-0.01177659784, -0.004918508703, 0.009958496203, 0.05669069389, 0.1023048006, 0.1848759646, 0.2928835154, 0.4687716728", \
                        "-0.02378368445, -0.01690788263, -0.001706849248, 0.04479770261, 0.09000348363, 0.1721418599, 0.2795106250, 0.4551990200", \
                        "-0.03804394531, -0.03125397357, -0.01613444460, 0.03032414031, 0.07507871832, 0.1559249030, 0.2626307823, 0.4374550781");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("0.07906347656, 0.09728193290, 0.1081220977, 0.1273430972, 0.1504988477, 0.1821764104, 0.2115632144, 0.2378437500", \
                        "0.05889953464, 0.07717244385, 0.08811132905, 0.1075515994, 0.1306576867, 0.1620521126, 0.1912434480, 0.2170642165", \
                        "0.04870236383, 0.06707399345, 0.07795363784, 0.09708792663, 0.1194598705, 0.1500414385, 0.1784883632, 0.2037675103", \
                        "0.03496719630, 0.05343959263, 0.06420075543, 0.08272308102, 0.1040359437, 0.1328707158, 0.1597988959, 0.1833849069", \
                        "0.02323260937, 0.04162961756, 0.05222264604, 0.07026956260, 0.09095738379, 0.1183711520, 0.1435442351, 0.1648894046", \
                        "0.01172098495, 0.02978975000, 0.04012238477, 0.05776076520, 0.07788135142, 0.1042269861, 0.1276793460, 0.1467537424", \
                        "0.005615155750, 0.02333846567, 0.03354628629, 0.05085483096, 0.07062927753, 0.09622926345, 0.1187760306, 0.1362723082", \
                        "0.005803549558, 0.02323017803, 0.03331620281, 0.05025933669, 0.07014278752, 0.09566698517, 0.1175676108, 0.1346922276", \
                        "0.01154003906, 0.02868372015, 0.03843136488, 0.05516046633, 0.07491007952, 0.1002804570, 0.1219182377, 0.1381435547");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.3548000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("-0.02693847656, -0.04807093659, -0.09384982752, -0.1365594364, -0.1620107272, -0.2071527304, -0.2930627622, -0.4271357422", \
                        "-0.01065451760, -0.03106609799, -0.07642609073, -0.1191668277, -0.1447886818, -0.1903160540, -0.2771968827, -0.4134255717", \
                        "0.01858265843, -0.002661880670, -0.04757606911, -0.09005275755, -0.1159423391, -0.1620720387, -0.2509614287, -0.3931146791", \
                        "0.04014933337, 0.01817525937, -0.02716354749, -0.06956943163, -0.09534002105, -0.1416577863, -0.2314935730, -0.3760785094", \
                        "0.06907052879, 0.04653741831, 0.001087210681, -0.04114822544, -0.06716912262, -0.1135063309, -0.2038903068, -0.3509320011", \
                        "0.07937450340, 0.05692019431, 0.01147783288, -0.03065075189, -0.05664569828, -0.1030625355, -0.1934833287, -0.3409723173", \
                        "0.09470694055, 0.07248210297, 0.02739934799, -0.01460627938, -0.04025416787, -0.08668849678, -0.1771693725, -0.3253665055", \
                        "0.1051361614, 0.08336111575, 0.03848075842, -0.003087779106, -0.02855013746, -0.07466531284, -0.1651679163, -0.3138186221", \
                        "0.1169345703, 0.09579046462, 0.05150209776, 0.01070349755, -0.01430822559, -0.06000682283, -0.1498364061, -0.2984267578");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.055500000, 1.500000000");
                    values("-0.03990722656, -0.05806495585, -0.06892629452, -0.08680913775, -0.1061052425, -0.1308385198, -0.1509907788, -0.1576837237, -0.1615449219", \
                        "-0.02470679417, -0.04335748622, -0.05398492411, -0.07153617570, -0.09018133542, -0.1141686293, -0.1338217930, -0.1405954805, -0.1442389632", \
                        "-0.007232720879, -0.02555671060, -0.03627876165, -0.05341036374, -0.07145997069, -0.09445413647, -0.1130861960, -0.1193131273, -0.1227927589", \
                        "0.002369115813, -0.01585565071, -0.02626009919, -0.04320592760, -0.06121842021, -0.08393109227, -0.1021996747, -0.1082538543, -0.1117253313", \
                        "0.01256449900, -0.005169145544, -0.01518916695, -0.03217001001, -0.05018972686, -0.07272506997, -0.09070871286, -0.09674134679, -0.1002412503", \
                        "0.01529965716, -0.002317951456, -0.01230109409, -0.02905507170, -0.04731645118, -0.06965295510, -0.08758162607, -0.09361770732, -0.09707627067", \
                        "0.01751428065, 0.0004477038125, -0.009519819373, -0.02609351805, -0.04438239981, -0.06687517311, -0.08488995250, -0.09082231193, -0.09435771256", \
                        "0.01696823511, 0.00005352870300, -0.009582200823, -0.02604115987, -0.04444834845, -0.06715932747, -0.08512810153, -0.09113448114, -0.09466259560", \
                        "0.01064550781, -0.005980317674, -0.01556990803, -0.03153292899, -0.05011817449, -0.07324290190, -0.09118656887, -0.09727841377, -0.1008369141");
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
                        "0.03511110000, 0.04367850000, 0.06501000000, 0.1217885000, 0.2815419000, 0.7203654000, 1.898474700", \
                        "0.03520490000, 0.04379370000, 0.06510300000, 0.1218173000, 0.2815510000, 0.7203652000, 1.898475900", \
                        "0.03516940000, 0.04371500000, 0.06509240000, 0.1218305000, 0.2815446000, 0.7203712000, 1.898478800", \
                        "0.03517290000, 0.04381030000, 0.06506960000, 0.1218390000, 0.2815495000, 0.7203722000, 1.898475000", \
                        "0.03525200000, 0.04382390000, 0.06514800000, 0.1218560000, 0.2815550000, 0.7203740000, 1.898478000", \
                        "0.03534500000, 0.04386000000, 0.06527400000, 0.1219140000, 0.2815860000, 0.7203730000, 1.898479000");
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
                    values("0.03392380000, 0.04003940000, 0.05362650000, 0.08326970000, 0.1470731000, 0.3473320000, 0.8814881000", \
                        "0.03395150000, 0.04006400000, 0.05366300000, 0.08329830000, 0.1470974000, 0.3473229000, 0.8814628000", \
                        "0.03399880000, 0.04015900000, 0.05381680000, 0.08340660000, 0.1471768000, 0.3473166000, 0.8814402000", \
                        "0.03402430000, 0.04016090000, 0.05385550000, 0.08349310000, 0.1471867000, 0.3472571000, 0.8813017000", \
                        "0.03419290000, 0.04029680000, 0.05405520000, 0.08358630000, 0.1471478000, 0.3468704000, 0.8808457000", \
                        "0.04540250000, 0.05182480000, 0.06555290000, 0.09260690000, 0.1501960000, 0.3469980000, 0.8803970000", \
                        "0.06508900000, 0.07299100000, 0.08981800000, 0.1158680000, 0.1606700000, 0.3527670000, 0.8810830000");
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
                    values("0.2833007812, 0.3147312883, 0.4147441275, 0.5066961598, 0.6625000000", \
                        "0.3361581697, 0.3678288121, 0.4674134864, 0.5588326910, 0.7132875878", \
                        "0.4007294725, 0.4322230667, 0.5297992267, 0.6197954092, 0.7717424431", \
                        "0.4389505331, 0.4701288080, 0.5661250527, 0.6552167800, 0.8056018540", \
                        "0.4848632812, 0.5153181867, 0.6083156919, 0.6955981025, 0.8443115234");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.2752000000, 0.5000000000, 1.500000000");
                    values("0.3082750654, 0.4586666755, 0.8333333300, 2.500000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.00000000;
            }
        }
    }
}
