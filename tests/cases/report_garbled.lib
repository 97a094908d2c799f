/* A Liberty whose cell has an attribute without its colon, which the parser must reject. */
library (report_garbled) {
  capacitive_load_unit (1.0, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  cell (broken_1) {
    cell_leakage_power 0.5;
  }
}
