/* A small library for the pushout limit: one flip-flop whose hold group sets
   violation_delay_degrade_pct to 20, and one whose group sets none.
   Its numbers are made up. */
library ("degrade") {
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("hold_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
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
        index_1("0.02, 0.2, 1.0");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.0166667, 0.0333333", \
            "0.0, 0.166667, 0.333333", \
            "0.0, 0.833333, 1.666667");
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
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

    cell ("test_flop") {
        area : 10.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CK";
            next_state : "D";
        }
        pin ("CK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CK";
                rise_constraint ("hold_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.1, 1.0");
                    values("0.01, 0.02", \
                        "0.03, 0.04");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 20.0;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }

    cell ("test_flop_bare") {
        area : 10.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CK";
            next_state : "D";
        }
        pin ("CK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CK";
                rise_constraint ("hold_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.1, 1.0");
                    values("0.01, 0.02", \
                        "0.03, 0.04");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
