/* The header of kit_header.lib with a slew derate of 0 */
library (kit_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 40;
  output_threshold_pct_rise : 60;
  slew_derate_from_library : 0;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 70;
  lu_table_template (case_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 50");
    index_2 ("1, 20");
  }
  cell (case_cell) {
    area : 1;
  }
}
