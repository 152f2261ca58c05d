/* Written by aver-reset (python -m aver) from its own ngspice runs of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the kit's plain SPICE. Do not edit: rerun the study. */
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
            value : 0.02061052969;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.01665492588;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.01243398431;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.01592376855;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.01960240876;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.02055595069;
            when : "!RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.01825802556;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.01248855160;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.01662194601;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.02389094547;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.01815425622;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.01822560618;
            when : "!RESET_B&!CLK&D&!Q";
        }
        area : 25.02400000;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        cell_leakage_power : 0.01778507491;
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
            capacitance : 0.001331421111;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001331488333;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001331353889;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.03730000000, 0.09190000000, 0.5000000000, 1.500000000");
                    values("0.1291562556, 0.1309284784, 0.1531666784, 0.8333333300, 2.500000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.04870000000, 0.5000000000, 1.500000000");
                    values("0.07746106610, 0.08116670264, 0.8333333300, 2.500000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.00000000;
            }
        }
        pin ("D") {
            capacitance : 0.001091030278;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001090373889;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001091686667;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("0.08436036289, 0.1083175679, 0.1591967832, 0.2075523332, 0.2894240742, 0.3911096751, 0.5532381144", \
                        "0.06548476349, 0.08947402241, 0.1406620434, 0.1889556317, 0.2701712780, 0.3715296665, 0.5338581988", \
                        "0.04529597019, 0.06921257825, 0.1204497946, 0.1681094736, 0.2490865740, 0.3505349615, 0.5144340584", \
                        "0.03272854985, 0.05678085512, 0.1078006077, 0.1551360401, 0.2358257581, 0.3373704793, 0.5022655384", \
                        "0.01750812645, 0.04201950184, 0.09267035945, 0.1392280748, 0.2193884356, 0.3210148849, 0.4868997205", \
                        "0.01269122630, 0.03737572093, 0.08789255879, 0.1341496134, 0.2141633833, 0.3157700685, 0.4818454957", \
                        "0.006724806931, 0.03171172374, 0.08215647314, 0.1280758346, 0.2077164041, 0.3090599410, 0.4754306649", \
                        "0.004538546620, 0.02967935887, 0.07997596043, 0.1256941785, 0.2051007871, 0.3063110639, 0.4727942049", \
                        "0.007772907554, 0.03277103535, 0.08285417469, 0.1282804534, 0.2073923692, 0.3083842597, 0.4750014429");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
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
                    values("0.1818814665, 0.1902208665, 0.2052239665, 0.2324714665, 0.2879486665, 0.4212525665, 0.7713522665", \
                        "0.1864996825, 0.1948444825, 0.2098464825, 0.2370970825, 0.2925741825, 0.4258771825, 0.7759771825", \
                        "0.1972807595, 0.2056292595, 0.2206405595, 0.2479115595, 0.3033928595, 0.4366924595, 0.7867911595", \
                        "0.2170080417, 0.2253491417, 0.2403731417, 0.2676986417, 0.3231874417, 0.4564858417, 0.8065833417", \
                        "0.2432307283, 0.2515778283, 0.2666009283, 0.2939453283, 0.3494393283, 0.4827359283, 0.8328348283", \
                        "0.2719127333, 0.2802589333, 0.2952795333, 0.3225931333, 0.3780998333, 0.5113981333, 0.8614961333", \
                        "0.2851360000, 0.2934750000, 0.3084980000, 0.3358010000, 0.3912850000, 0.5245850000, 0.8746840000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001327180000, 0.003522810000, 0.009350820000, 0.02482040000, 0.06588240000, 0.1748760000");
                    values("0.1629009665, 0.1723159665, 0.1923006665, 0.2378730665, 0.3530575665, 0.6558453665, 1.458151667", \
                        "0.1675508825, 0.1769667825, 0.1969498825, 0.2425213825, 0.3577040825, 0.6604912825, 1.462797182", \
                        "0.1781643595, 0.1875933595, 0.2076415595, 0.2532065595, 0.3683793595, 0.6711624595, 1.473468559", \
                        "0.1986120417, 0.2080417417, 0.2280869417, 0.2736777417, 0.3888491417, 0.6916356417, 1.493939342", \
                        "0.2267384283, 0.2361657283, 0.2561984283, 0.3017822283, 0.4169544283, 0.7197436283, 1.522049828", \
                        "0.2590655333, 0.2684954333, 0.2885282333, 0.3341100333, 0.4492821333, 0.7520781333, 1.554387133", \
                        "0.2809260000, 0.2903650000, 0.3103960000, 0.3559670000, 0.4711420000, 0.7739590000, 1.576281000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001327180000, 0.003522810000, 0.009350820000, 0.02482040000, 0.06588240000, 0.1748760000");
                    values("0.01871870000, 0.02347930000, 0.03324490000, 0.05641130000, 0.1166432000, 0.2850043000, 0.7442653000", \
                        "0.01874270000, 0.02351990000, 0.03328000000, 0.05642860000, 0.1166479000, 0.2850054000, 0.7442659000", \
                        "0.01873130000, 0.02352580000, 0.03332510000, 0.05653020000, 0.1167008000, 0.2850193000, 0.7442683000", \
                        "0.01873880000, 0.02349390000, 0.03327620000, 0.05658440000, 0.1167153000, 0.2850244000, 0.7442715000", \
                        "0.01873730000, 0.02352100000, 0.03333520000, 0.05653910000, 0.1167022000, 0.2850237000, 0.7442732000", \
                        "0.01872040000, 0.02352190000, 0.03333820000, 0.05657150000, 0.1167185000, 0.2850263000, 0.7442720000", \
                        "0.01873700000, 0.02351100000, 0.03333700000, 0.05657700000, 0.1167160000, 0.2850240000, 0.7442710000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001327180000, 0.003522810000, 0.009350820000, 0.02482040000, 0.06588240000, 0.1748760000");
                    values("0.01901850000, 0.02769380000, 0.04919320000, 0.1075871000, 0.2683274000, 0.6987780000, 1.841940400", \
                        "0.01905760000, 0.02772220000, 0.04921210000, 0.1075881000, 0.2683296000, 0.6987788000, 1.841941000", \
                        "0.01904330000, 0.02775070000, 0.04929690000, 0.1076198000, 0.2683369000, 0.6987804000, 1.841942800", \
                        "0.01907490000, 0.02776710000, 0.04931260000, 0.1076289000, 0.2683346000, 0.6987824000, 1.841943800", \
                        "0.01904410000, 0.02773500000, 0.04925990000, 0.1076368000, 0.2683355000, 0.6987821000, 1.841943800", \
                        "0.01908890000, 0.02776900000, 0.04933580000, 0.1076402000, 0.2683393000, 0.6987830000, 1.841945000", \
                        "0.01914500000, 0.02784500000, 0.04938700000, 0.1076740000, 0.2683450000, 0.6987820000, 1.841944000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001327180000, 0.003522810000, 0.009350820000, 0.02482040000, 0.06588240000, 0.1748760000");
                    values("0.1052361665, 0.1141725665, 0.1305629665, 0.1601918665, 0.2142928665, 0.3488397665, 0.6984031665", \
                        "0.1107068825, 0.1196318825, 0.1360258825, 0.1656592825, 0.2197702825, 0.3543137825, 0.7038780825", \
                        "0.1241500595, 0.1330705595, 0.1494338595, 0.1790295595, 0.2331675595, 0.3676957595, 0.7172637595", \
                        "0.1564440417, 0.1654383417, 0.1817107417, 0.2112653417, 0.2654302417, 0.3998892417, 0.7494928417", \
                        "0.2310591283, 0.2403312283, 0.2567103283, 0.2863248283, 0.3404760283, 0.4748152283, 0.8245188283", \
                        "0.3635135333, 0.3758496333, 0.3968669333, 0.4308984333, 0.4870061333, 0.6207921333, 0.9704121333", \
                        "0.5805570000, 0.5972040000, 0.6256730000, 0.6685040000, 0.7308930000, 0.8637540000, 1.213397000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000000, 0.001327180000, 0.003522810000, 0.009350820000, 0.02482040000, 0.06588240000, 0.1748760000");
                    values("0.02046100000, 0.02583940000, 0.03673740000, 0.05867520000, 0.1198455000, 0.2871360000, 0.7426726000", \
                        "0.02048200000, 0.02586440000, 0.03675550000, 0.05869610000, 0.1198647000, 0.2871255000, 0.7426728000", \
                        "0.02047120000, 0.02586530000, 0.03682800000, 0.05876880000, 0.1199241000, 0.2871040000, 0.7426746000", \
                        "0.02040980000, 0.02582870000, 0.03678720000, 0.05886810000, 0.1200757000, 0.2869121000, 0.7426741000", \
                        "0.02226580000, 0.02727250000, 0.03766690000, 0.05915730000, 0.1201838000, 0.2861640000, 0.7426739000", \
                        "0.03273600000, 0.03877030000, 0.04967660000, 0.06741770000, 0.1243683000, 0.2851030000, 0.7426740000", \
                        "0.04982800000, 0.05762700000, 0.07132000000, 0.08898700000, 0.1346430000, 0.2856240000, 0.7432310000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.001956721111;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002001693333;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001911748889;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.1808000000, 0.5000000000, 1.500000000");
                    values("0.1888380537, 0.3013333264, 0.8333333300, 2.500000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.00000000;
            }
        }
    }
}
