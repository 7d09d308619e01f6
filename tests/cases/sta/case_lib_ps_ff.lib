/* case_lib.lib in ps and fF: the same cell, every figure scaled by 1000. */
library ("fermata_sta_case_ps_ff") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "ff");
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
        index_1 ("10, 50, 200");
        index_2 ("1, 10, 50");
    }
    cell ("case_inv") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 2;
            rise_capacitance : 2;
            fall_capacitance : 2;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values ("31, 83, 260", \
                        "43, 99, 285", \
                        "81, 146, 340");
                }
                cell_fall ("del_3_3") {
                    values ("20, 50, 150", \
                        "30, 64, 170", \
                        "60, 100, 220");
                }
                rise_transition ("del_3_3") {
                    values ("24, 90, 380", \
                        "36, 104, 400", \
                        "72, 150, 460");
                }
                fall_transition ("del_3_3") {
                    values ("15, 55, 230", \
                        "27, 68, 250", \
                        "58, 110, 310");
                }
            }
        }
    }
}
