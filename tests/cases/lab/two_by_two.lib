/* tests/test_lab.py: a Liberty with 2x2 tables, checkable by hand. */
library (lab_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.11");
    index_2 ("0.001, 0.011");
  }
  lu_table_template (delay_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.011");
    index_2 ("0.01, 0.11");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.11");
    index_2 ("0.001, 0.011");
  }
  cell (lab_inv) {
    leakage_power () { value : 1.0; when : "A"; }
    leakage_power () { value : 3.0; when : "!A"; }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        /* values[slew][load] */
        cell_rise (delay_2x2) { values ("0.02, 0.04", "0.03, 0.06"); }
        /* values[load][slew]: the same layout as cell_rise once transposed */
        cell_fall (delay_load_first) { values ("0.01, 0.03", "0.02, 0.05"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.004, 0.006", "0.005, 0.007"); }
        fall_power (energy_2x2) { values ("-0.002, -0.004", "-0.001, -0.003"); }
      }
    }
  }
}
