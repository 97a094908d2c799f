/* Case Liberty of the own library of xor2pn_1 at tt for the datasheet tests, in the form that
   ovrail.characterize writes, with the thresholds that cells/cells.toml gives xor2pn_1 (input and output 30 %,
   slews 10 % to 45 %). Every table is flat, so that any point reads the same value: at tt the worst delay
   is 0.095 ns (a to y, when !b, rise) and the worst transition 0.13 ns. */
library (ovrail_pn_tt) {
  technology (cmos);
  capacitive_load_unit (1.0, pf);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1.0;
  nom_temperature : 27.0;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_027C_1v80";
  input_threshold_pct_rise : 30.0;
  input_threshold_pct_fall : 30.0;
  output_threshold_pct_rise : 30.0;
  output_threshold_pct_fall : 30.0;
  slew_lower_threshold_pct_rise : 10.0;
  slew_lower_threshold_pct_fall : 10.0;
  slew_upper_threshold_pct_rise : 45.0;
  slew_upper_threshold_pct_fall : 45.0;
  slew_derate_from_library : 1.0;
  operating_conditions (tt_027C_1v80) {
    process : 1.0;
    temperature : 27.0;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3, 4");
  }
  power_lut_template (energy_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3, 4");
  }
  cell (xor2pn_1) {
    area : 14.688;
    cell_leakage_power : 0.002;
    leakage_power () {
      value : 0.003;
      when : "!a&!b";
    }
    leakage_power () {
      value : 0.001;
      when : "!a&b";
    }
    leakage_power () {
      value : 0.001;
      when : "a&!b";
    }
    leakage_power () {
      value : 0.003;
      when : "a&b";
    }
    pin (a) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (an) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (b) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (bn) {
      direction : input;
      capacitance : 0.0033;
    }
    pin (y) {
      direction : output;
      function : "(!a&an&b) | (a&!an&bn)";
      max_capacitance : 0.02;
      internal_power () {
        related_pin : "b";
        when : "!a";
        rise_power (energy_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("2e-06, 2e-06, 2e-06, 2e-06", "2e-06, 2e-06, 2e-06, 2e-06", "2e-06, 2e-06, 2e-06, 2e-06");
        }
        fall_power (energy_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("-1.5e-06, -1.5e-06, -1.5e-06, -1.5e-06", "-1.5e-06, -1.5e-06, -1.5e-06, -1.5e-06", "-1.5e-06, -1.5e-06, -1.5e-06, -1.5e-06");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        when : "!a";
        sdf_cond : "!a";
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("0.08, 0.08, 0.08, 0.08", "0.08, 0.08, 0.08, 0.08", "0.08, 0.08, 0.08, 0.08");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("0.12, 0.12, 0.12, 0.12", "0.12, 0.12, 0.12, 0.12", "0.12, 0.12, 0.12, 0.12");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("0.03, 0.03, 0.03, 0.03", "0.03, 0.03, 0.03, 0.03", "0.03, 0.03, 0.03, 0.03");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("0.04, 0.04, 0.04, 0.04", "0.04, 0.04, 0.04, 0.04", "0.04, 0.04, 0.04, 0.04");
        }
      }
      internal_power () {
        related_pin : "a";
        when : "!b";
        rise_power (energy_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("3e-06, 3e-06, 3e-06, 3e-06", "3e-06, 3e-06, 3e-06, 3e-06", "3e-06, 3e-06, 3e-06, 3e-06");
        }
        fall_power (energy_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("-2.5e-06, -2.5e-06, -2.5e-06, -2.5e-06", "-2.5e-06, -2.5e-06, -2.5e-06, -2.5e-06", "-2.5e-06, -2.5e-06, -2.5e-06, -2.5e-06");
        }
      }
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        when : "!b";
        sdf_cond : "!b";
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("0.095, 0.095, 0.095, 0.095", "0.095, 0.095, 0.095, 0.095", "0.095, 0.095, 0.095, 0.095");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("0.13, 0.13, 0.13, 0.13", "0.13, 0.13, 0.13, 0.13", "0.13, 0.13, 0.13, 0.13");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("0.035, 0.035, 0.035, 0.035", "0.035, 0.035, 0.035, 0.035", "0.035, 0.035, 0.035, 0.035");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.0531329, 1.5");
          index_2 ("0.0005, 0.0011574, 0.0026791, 0.0769143");
          values ("0.045, 0.045, 0.045, 0.045", "0.045, 0.045, 0.045, 0.045", "0.045, 0.045, 0.045, 0.045");
        }
      }
    }
  }
}
