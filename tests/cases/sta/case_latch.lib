/* A made-up RS latch for the OpenSTA tests, on case_lib's tables. Its two-gate arcs add 0.1 ns
 * of delay and of transition at 0.02 pF on the other output, so a lookup that takes that load
 * shows. */
library ("fermata_sta_latch_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 27;
    nom_voltage : 1.8;
    operating_conditions ("case_027C_1v80") {
        process : 1;
        temperature : 27;
        voltage : 1.8;
    }
    default_operating_conditions : "case_027C_1v80";
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.001, 0.01, 0.05");
    }
    lu_table_template ("latch_3_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "related_out_total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.001, 0.01, 0.05");
        index_3 ("0, 0.02");
    }
    cell ("case_srnor") {
        area : 2.0;
        latch ("IQ", "IQN") {
            preset : "S";
            clear : "R";
            clear_preset_var1 : "L";
            clear_preset_var2 : "L";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.05;
            max_transition : 0.5;
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                related_output_pin : "QN";
                cell_rise ("latch_3_3_2") {
                    values ("0.031, 0.131", \
                        "0.083, 0.183", \
                        "0.260, 0.360", \
                        "0.043, 0.143", \
                        "0.099, 0.199", \
                        "0.285, 0.385", \
                        "0.081, 0.181", \
                        "0.146, 0.246", \
                        "0.340, 0.440");
                }
                rise_transition ("latch_3_3_2") {
                    values ("0.024, 0.124", \
                        "0.090, 0.190", \
                        "0.380, 0.480", \
                        "0.036, 0.136", \
                        "0.104, 0.204", \
                        "0.400, 0.500", \
                        "0.072, 0.172", \
                        "0.150, 0.250", \
                        "0.460, 0.560");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("del_3_3") {
                    values ("0.020, 0.050, 0.150", \
                        "0.030, 0.064, 0.170", \
                        "0.060, 0.100, 0.220");
                }
                fall_transition ("del_3_3") {
                    values ("0.015, 0.055, 0.230", \
                        "0.027, 0.068, 0.250", \
                        "0.058, 0.110, 0.310");
                }
            }
        }
        pin ("QN") {
            direction : "output";
            function : "IQN";
            max_capacitance : 0.05;
            max_transition : 0.5;
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("del_3_3") {
                    values ("0.020, 0.050, 0.150", \
                        "0.030, 0.064, 0.170", \
                        "0.060, 0.100, 0.220");
                }
                fall_transition ("del_3_3") {
                    values ("0.015, 0.055, 0.230", \
                        "0.027, 0.068, 0.250", \
                        "0.058, 0.110, 0.310");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                related_output_pin : "Q";
                cell_rise ("latch_3_3_2") {
                    values ("0.031, 0.131", \
                        "0.083, 0.183", \
                        "0.260, 0.360", \
                        "0.043, 0.143", \
                        "0.099, 0.199", \
                        "0.285, 0.385", \
                        "0.081, 0.181", \
                        "0.146, 0.246", \
                        "0.340, 0.440");
                }
                rise_transition ("latch_3_3_2") {
                    values ("0.024, 0.124", \
                        "0.090, 0.190", \
                        "0.380, 0.480", \
                        "0.036, 0.136", \
                        "0.104, 0.204", \
                        "0.400, 0.500", \
                        "0.072, 0.172", \
                        "0.150, 0.250", \
                        "0.460, 0.560");
                }
            }
        }
    }
}
