/* Main library case: delays at 50 % and slews between 20 % and 80 %, as ovrail_tt.lib. Every table of inv_1 is flat: rise 0.0533 ns, rise transition 0.0429 ns, fall 0.03 ns, energy 0.006 pJ, A 0.0027 pF. */
library (report_main_tt) {
  technology (cmos);
  capacitive_load_unit (1.0, pf);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  default_operating_conditions : "tt_027C_1v80";
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  operating_conditions (tt_027C_1v80) {
    process : 1.0;
    temperature : 27.0;
    voltage : 1.8;
  }
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  power_lut_template (energy_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (inv_1) {
    cell_leakage_power : 0.29;
    pin (A) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (Y) {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.01");
          values ("0.006, 0.006, 0.006", "0.006, 0.006, 0.006");
        }
        fall_power (energy_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.01");
          values ("0.0, 0.0, 0.0", "0.0, 0.0, 0.0");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.01");
          values ("0.0533, 0.0533, 0.0533", "0.0533, 0.0533, 0.0533");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.01");
          values ("0.0429, 0.0429, 0.0429", "0.0429, 0.0429, 0.0429");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.01");
          values ("0.03, 0.03, 0.03", "0.03, 0.03, 0.03");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.01");
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
      }
    }
  }
}
