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
                    values("0.2286112471, 0.2354204489, 0.2803333243, 0.8333333300, 2.500000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01000000000, 0.1072000000, 0.5000000000, 1.500000000");
                    values("0.1609899092, 0.1786666642, 0.8333333300, 2.500000000");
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
                    values("0.1046826172, 0.1110144254, 0.1255932038, 0.1717478566, 0.2179906790, 0.3014760447, 0.4055789963, 0.5700595703", \
                        "0.08716050583, 0.09365480134, 0.1081834161, 0.1543942603, 0.2007771633, 0.2836032737, 0.3871680150, 0.5510543832", \
                        "0.05872062104, 0.06498381806, 0.07934390068, 0.1254409862, 0.1711630718, 0.2529672043, 0.3557994528, 0.5193443959", \
                        "0.03735242827, 0.04364061540, 0.05803972680, 0.1038002122, 0.1490335391, 0.2298936467, 0.3322379003, 0.4957104569", \
                        "0.007654408295, 0.01418228616, 0.02866478409, 0.07423376072, 0.1187238145, 0.1983485929, 0.2999455993, 0.4630505322", \
                        "-0.003711591431, 0.002875414728, 0.01735343310, 0.06291718670, 0.1071063785, 0.1863300085, 0.2874924006, 0.4505058716", \
                        "-0.02170349002, -0.01493840408, -0.0002489553007, 0.04517057402, 0.08890951233, 0.1673553396, 0.2680927461, 0.4305635462", \
                        "-0.03479725476, -0.02820618828, -0.01338869869, 0.03196522178, 0.07527037141, 0.1532324849, 0.2533345773, 0.4154250591", \
                        "-0.05198144531, -0.04529717510, -0.03057816909, 0.01449134694, 0.05729435607, 0.1340499030, 0.2333085542, 0.3949238281");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("0.07655566406, 0.09483917142, 0.1057227434, 0.1250305574, 0.1483165295, 0.1804420354, 0.2106906948, 0.2398203125", \
                        "0.05665830377, 0.07499867134, 0.08598257010, 0.1055128676, 0.1285664956, 0.1604185030, 0.1903131025, 0.2190407790", \
                        "0.04657628762, 0.06501698195, 0.07613021180, 0.09516917152, 0.1174918717, 0.1485374526, 0.1777069315, 0.2059315728", \
                        "0.03307142940, 0.05161610317, 0.06261299521, 0.08104427929, 0.1025018297, 0.1316259772, 0.1593152920, 0.1857364694", \
                        "0.02130730644, 0.03978141115, 0.05042588455, 0.06857569095, 0.08941784691, 0.1171402846, 0.1431323729, 0.1674284671", \
                        "0.008799109952, 0.02695460969, 0.03734512074, 0.05509925372, 0.07539346877, 0.1020863611, 0.1266609671, 0.1489178049", \
                        "0.0007247651248, 0.01854203690, 0.02881255634, 0.04605899865, 0.06602154167, 0.09218522048, 0.1158759308, 0.1365980504", \
                        "-0.0006491848171, 0.01668872363, 0.02684066225, 0.04410312382, 0.06399681618, 0.08991649689, 0.1131630304, 0.1335424229", \
                        "0.001774414062, 0.01883901352, 0.02865900360, 0.04553279573, 0.06531194496, 0.09130389445, 0.1141290189, 0.1338544922");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.00000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.3548000000, 0.5000000000, 0.8333000000, 1.500000000");
                    values("-0.02334472656, -0.04411596210, -0.08860820603, -0.1292811679, -0.1531246940, -0.1952386679, -0.2745242684, -0.3981591797", \
                        "-0.007357706377, -0.02739987736, -0.07108183820, -0.1117695433, -0.1359602094, -0.1782502058, -0.2586244333, -0.3842756929", \
                        "0.02241073559, 0.001364490803, -0.04221386584, -0.08260472248, -0.1068537495, -0.1497023400, -0.2319456610, -0.3624925043", \
                        "0.04413367648, 0.02237428168, -0.02140839348, -0.06169564592, -0.08599131421, -0.1291717372, -0.2120344870, -0.3449215387", \
                        "0.07336740379, 0.05145674229, 0.007440766166, -0.03279793845, -0.05711268130, -0.1002250809, -0.1837320841, -0.3187054386", \
                        "0.08399424403, 0.06217076743, 0.01817941995, -0.02174815088, -0.04602575463, -0.08919540662, -0.1729325130, -0.3083647352", \
                        "0.1001599124, 0.07858267437, 0.03498449822, -0.004599050318, -0.02869471959, -0.07183711007, -0.1556458708, -0.2916218844", \
                        "0.1116098646, 0.09049918543, 0.04732447181, 0.008024078000, -0.01605118454, -0.05882966830, -0.1422967285, -0.2789369620", \
                        "0.1258251953, 0.1051914978, 0.06267591951, 0.02421260788, 0.0006327437977, -0.04145213533, -0.1244568240, -0.2610830078");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01000000000, 0.06440000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.6111000000, 0.8333000000, 1.055500000, 1.500000000");
                    index_2("0.01000000000, 0.06440000000, 0.1007000000, 0.1733000000, 0.2822000000, 0.5000000000, 0.8333000000, 1.055500000, 1.500000000");
                    values("-0.03911035156, -0.05737823392, -0.06831307545, -0.08634292442, -0.1058595378, -0.1310338323, -0.1522302202, -0.1598692511, -0.1659980469", \
                        "-0.02411318448, -0.04268392967, -0.05357063556, -0.07107792315, -0.08993838686, -0.1145437887, -0.1352714355, -0.1428239450, -0.1487755066", \
                        "-0.006295326108, -0.02472166436, -0.03532451048, -0.05259270271, -0.07084719486, -0.09443863105, -0.1143934376, -0.1216272003, -0.1273084477", \
                        "0.003650295660, -0.01448411478, -0.02495338540, -0.04202885808, -0.06023581710, -0.08352492199, -0.1031770155, -0.1102785357, -0.1160326654", \
                        "0.01490824900, -0.002724630238, -0.01299002792, -0.02989912353, -0.04827996921, -0.07116256997, -0.09065125192, -0.09781224522, -0.1037568753", \
                        "0.01823794700, 0.0007161892192, -0.009328109019, -0.02620439784, -0.04464924412, -0.06772768166, -0.08698054546, -0.09414942192, -0.1000615855", \
                        "0.02201665018, 0.004848595226, -0.005186642218, -0.02189576941, -0.04038779395, -0.06347435280, -0.08282663253, -0.08990065886, -0.09609490709", \
                        "0.02303468433, 0.006196170855, -0.003701331584, -0.02030883646, -0.03893884378, -0.06228296028, -0.08160254221, -0.08875946040, -0.09496416982", \
                        "0.02002832031, 0.003271525438, -0.006217958090, -0.02254326540, -0.04139069043, -0.06503977690, -0.08454837278, -0.09180850362, -0.09789160156");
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
                    values("0.03429920000, 0.04251060000, 0.06281090000, 0.1165162000, 0.2677108000, 0.6840284000, 1.802354300", \
                        "0.03434740000, 0.04254990000, 0.06283210000, 0.1165234000, 0.2677124000, 0.6840281000, 1.802355800", \
                        "0.03442030000, 0.04258220000, 0.06289150000, 0.1165724000, 0.2677257000, 0.6840329000, 1.802358000", \
                        "0.03440990000, 0.04266080000, 0.06295730000, 0.1165682000, 0.2677222000, 0.6840357000, 1.802357900", \
                        "0.03442640000, 0.04260160000, 0.06295710000, 0.1165760000, 0.2677187000, 0.6840355000, 1.802358000", \
                        "0.03446490000, 0.04264520000, 0.06297900000, 0.1166000000, 0.2677330000, 0.6840370000, 1.802358000", \
                        "0.03451000000, 0.04274800000, 0.06309600000, 0.1166530000, 0.2677650000, 0.6840400000, 1.802361000");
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
                    values("0.03277440000, 0.03880690000, 0.05230550000, 0.08179230000, 0.1460416000, 0.3464523000, 0.8810398000", \
                        "0.03280700000, 0.03884080000, 0.05233230000, 0.08181890000, 0.1460659000, 0.3464433000, 0.8810225000", \
                        "0.03283430000, 0.03894090000, 0.05245960000, 0.08191910000, 0.1461456000, 0.3464372000, 0.8810062000", \
                        "0.03284690000, 0.03894480000, 0.05253010000, 0.08199400000, 0.1461429000, 0.3463586000, 0.8808863000", \
                        "0.03323960000, 0.03928230000, 0.05284550000, 0.08216860000, 0.1460972000, 0.3459140000, 0.8805325000", \
                        "0.04488630000, 0.05124090000, 0.06495800000, 0.09197520000, 0.1496060000, 0.3462010000, 0.8802320000", \
                        "0.06395700000, 0.07167700000, 0.08834400000, 0.1141570000, 0.1594810000, 0.3510900000, 0.8810290000");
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
                        "0.3252205900, 0.3562665645, 0.4516009465, 0.5367429592, 0.6797667013", \
                        "0.3905732225, 0.4213119538, 0.5145648517, 0.5983272451, 0.7389299431", \
                        "0.4301769199, 0.4607444423, 0.5521431191, 0.6350444515, 0.7741719907", \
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
