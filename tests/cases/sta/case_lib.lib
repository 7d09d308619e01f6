/* A made-up one-cell library for the OpenSTA tests: every table corner differs, so that a hand
 * bilinear lookup tells rise from fall and each axis from the other. */
library ("fermata_sta_case") {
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
    cell ("case_inv") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.05;
            max_transition : 0.5;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values ("0.031, 0.083, 0.260", \
                        "0.043, 0.099, 0.285", \
                        "0.081, 0.146, 0.340");
                }
                cell_fall ("del_3_3") {
                    values ("0.020, 0.050, 0.150", \
                        "0.030, 0.064, 0.170", \
                        "0.060, 0.100, 0.220");
                }
                rise_transition ("del_3_3") {
                    values ("0.024, 0.090, 0.380", \
                        "0.036, 0.104, 0.400", \
                        "0.072, 0.150, 0.460");
                }
                fall_transition ("del_3_3") {
                    values ("0.015, 0.055, 0.230", \
                        "0.027, 0.068, 0.250", \
                        "0.058, 0.110, 0.310");
                }
            }
        }
    }
}
