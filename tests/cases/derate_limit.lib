/* pins of the derate's limit test, with max_capacitance on y at the derate's load limit */
library (derate_limit) {
  capacitive_load_unit (1.0, pf);
  cell (inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0027;
    }
  }
  cell (xor2tg_1) {
    pin (y) {
      direction : output;
      max_capacitance : 0.02;
    }
  }
}
