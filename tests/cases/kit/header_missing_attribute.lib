/* Made-up header without output_threshold_pct_fall; no value is taken from a kit. */
library (urma_test_header) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  time_unit : "1ps";
  voltage_unit : "1mV";
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 2;
  nom_temperature : 85;
  nom_voltage : 1.08;
  output_threshold_pct_rise : 60;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 70;
  operating_conditions (hot) {
    process : 2;
    temperature : 85;
    voltage : 1.08;
  }
  lu_table_template (load_first_3x4) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3");
    index_2 ("10, 20, 30, 40");
  }
  power_lut_template (power_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("7, 8, 9");
    index_2 ("0.7, 0.8, 0.9, 1.0");
  }
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, \
              80");
    index_2 ("0.5, 2, 8, 32");
  }
  cell (t_after_header) {
    area : 1;
    time_unit : "1fortnight";
    pin (A) {
      direction : input;
    }
  }
  slew_derate_from_library : 0.25;
}
