/* Hand-written Liberty for tests/test_verilog.py whose tables have two slews, one short of index_1[2] */
library (verilog_two_slews) {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  lu_table_template (slew_load_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("0.001, 0.002, 0.004");
  }
  cell (inv_1) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (slew_load_2x3) { values ("0.7000, 0.7010, 0.7020", "0.7100, 0.7110, 0.7120"); }
        cell_fall (slew_load_2x3) { values ("0.8000, 0.8010, 0.8020", "0.8100, 0.8110, 0.8120"); }
      }
    }
  }
}
