/* The written side of the comparison tests: the cell of compare_kit.lib with every
   table entry a round percentage off the kit's. tests/test_compare.py lists each one. */
library ("compare_written") {
    define(violation_delay_degrade_pct,timing,string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 1.5");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.0083333333, 0.0166666667", \
            "0.0, 1.25, 2.5");
    }
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;

    cell ("test_dfrtp") {
        area : 25.0;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.204, 0.8736, 2.5");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("-0.049, -0.104", \
                        "0.053, 0.05");
                }
                timing_type : "hold_rising";
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.11, 0.16", \
                        "0.39, 0.42");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.297, 0.618", \
                        "0.95, 1.498");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.26, 0.47", \
                        "1.08, 1.53");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.0404, 0.51", \
                        "0.309, 1.04");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.055, 0.9", \
                        "0.6, 1.05");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("-0.25, -0.065", \
                        "0.29, 0.34");
                }
                timing_type : "recovery_rising";
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.22, 0.303", \
                        "0.485, 0.216");
                }
                timing_type : "removal_rising";
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.282, 0.99, 3.0");
                }
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
            }
        }
    }
}
