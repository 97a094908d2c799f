/* Own library case: delays at 30 % and slews between 10 % and 45 %, as ovrail_pn_tt.lib. Every table of pass_1 is flat: rise 0.0838 ns, rise transition 0.0719 ns, fall 0.03 ns, energy 0.00003 pJ, a 0.0033 pF; pass_1 is in no other case library. */
library (report_pn_tt) {
  technology (cmos);
  capacitive_load_unit (1.0, pf);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  default_operating_conditions : "tt_027C_1v80";
  input_threshold_pct_rise : 30.0;
  input_threshold_pct_fall : 30.0;
  output_threshold_pct_rise : 30.0;
  output_threshold_pct_fall : 30.0;
  slew_lower_threshold_pct_rise : 10.0;
  slew_lower_threshold_pct_fall : 10.0;
  slew_upper_threshold_pct_rise : 45.0;
  slew_upper_threshold_pct_fall : 45.0;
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
  cell (pass_1) {
    cell_leakage_power : 0.0;
    pin (a) {
      direction : input;
      capacitance : 0.0033;
    }
    pin (b) {
      direction : input;
      capacitance : 0.002;
    }
    pin (y) {
      direction : output;
      internal_power () {
        related_pin : "a";
        rise_power (energy_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.01");
          values ("3e-05, 3e-05, 3e-05", "3e-05, 3e-05, 3e-05");
        }
        fall_power (energy_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.01");
          values ("0.0, 0.0, 0.0", "0.0, 0.0, 0.0");
        }
      }
      timing () {
        related_pin : "a";
        timing_sense : non_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.01");
          values ("0.0838, 0.0838, 0.0838", "0.0838, 0.0838, 0.0838");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.01");
          values ("0.0719, 0.0719, 0.0719", "0.0719, 0.0719, 0.0719");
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
