/* Test input for grims.study.kit_comparison: one inverter with small tables. */
library ("small") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.011");
    }
    lu_table_template ("con_2") {
        variable_1 : "related_pin_transition";
        index_1 ("0.0, 1.0");
    }
    cell ("small_inv") {
        area : 2.5;
        cell_leakage_power : 0.25;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") {
                    values ("0.010, 0.020", "0.030, 0.040");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.011");
                    values ("0.005, 0.015", "0.025, 0.035");
                }
            }
        }
    }
}
