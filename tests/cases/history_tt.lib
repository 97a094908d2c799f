/* Case Liberty for the history check tests: the b arcs of xor2pn_1 on the 30 % thresholds of its own library,
   with tables whose every entry differs, so that a swapped slew and load or a swapped edge reads another value. */
library (ovrail_pn_tt) {
  technology (cmos);
  capacitive_load_unit (1.0, pf);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 30.0;
  input_threshold_pct_fall : 30.0;
  output_threshold_pct_rise : 30.0;
  output_threshold_pct_fall : 30.0;
  slew_lower_threshold_pct_rise : 10.0;
  slew_lower_threshold_pct_fall : 10.0;
  slew_upper_threshold_pct_rise : 45.0;
  slew_upper_threshold_pct_fall : 45.0;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (xor2pn_1) {
    pin (a) {
      direction : input;
    }
    pin (an) {
      direction : input;
    }
    pin (b) {
      direction : input;
    }
    pin (bn) {
      direction : input;
    }
    pin (y) {
      direction : output;
      function : "(!a&an&b) | (a&!an&bn)";
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        when : "!a";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.0531329");
          index_2 ("0.0005, 0.0026791, 0.0769143");
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.01, 0.0531329");
          index_2 ("0.0005, 0.0026791, 0.0769143");
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.01, 0.0531329");
          index_2 ("0.0005, 0.0026791, 0.0769143");
          values ("0.031, 0.032, 0.033", "0.041, 0.042, 0.043");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.01, 0.0531329");
          index_2 ("0.0005, 0.0026791, 0.0769143");
          values ("0.131, 0.132, 0.133", "0.141, 0.142, 0.143");
        }
      }
      timing () {
        related_pin : "bn";
        timing_sense : negative_unate;
        when : "!a";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.0531329");
          index_2 ("0.0005, 0.0026791, 0.0769143");
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.01, 0.0531329");
          index_2 ("0.0005, 0.0026791, 0.0769143");
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.01, 0.0531329");
          index_2 ("0.0005, 0.0026791, 0.0769143");
          values ("0.031, 0.032, 0.033", "0.041, 0.042, 0.043");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.01, 0.0531329");
          index_2 ("0.0005, 0.0026791, 0.0769143");
          values ("0.131, 0.132, 0.133", "0.141, 0.142, 0.143");
        }
      }
    }
  }
}
