/* Made-up library for the kit reader tests. The comment holds a decoy: cell ("decoy") { */
library ("bremlim_case") {
    delay_model : "table_lookup";
    comment : "braces in a string {are not a group}";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, "ff");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_derate_from_library : 0.8;
    default_max_transition : 1500.0;
    nom_voltage : 1.2;
    nom_temperature : 40.0;
    nom_process : 1.0;
    default_operating_conditions : "typical";
    operating_conditions ("slow") {
        voltage : 1.08;
        process : 1.5;
        temperature : 125.0;
    }
    operating_conditions ("typical") {
        voltage : 1.2;
        process : 1.0;
        temperature : 40.0;
    }
    voltage_map ("VDD", 1.2);
    voltage_map ("VSS", 0.0);
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("power_2") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2");
    }
    lu_table_template ("waveform_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("waveform_2x2") {
        driver_waveform_name : "ramp";
        index_1 ("10, 1000");
        index_2 ("0, 1");
        values ("0, 12.5", \
                "0, 1250");
    }
    cell ("case_inv") {
        area : 1.5;
        cell_footprint : "inv";
        cell_leakage_power : 20.0;
        leakage_power () {
            when : "A";
            value : 30.0;
        }
        leakage_power () {
            when : "!A";
            value : 10.0;
        }
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pin ("A") {
            direction : "input";
            capacitance : 1.0;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                rise_power ("power_2") {
                    index_1 ("10, 1000");
                    values ("0.5, 0.75");
                }
                fall_power ("power_2") {
                    index_1 ("10, 1000");
                    values ("0.25, 0.5");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 50.0;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("10, 1000");
                    index_2 ("1, 50");
                    values ("20, 200", \
                            "400, 600");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("10, 1000");
                    index_2 ("1, 50");
                    values ("15, 150", \
                            "350, 500");
                }
            }
        }
    }
}
