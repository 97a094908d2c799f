/* Test case of tests/test_block.py: xor2s_1 and buf_2 with constant power tables, so that the switching energy of
   tests/cases/tree_energy_path.rpt over tests/cases/tree_energy_s.v is worked out by hand. */
library (ovrail_tt) {
  technology (cmos);
  capacitive_load_unit (1.0, pf);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  nom_temperature : 27.0;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_027C_1v80";
  operating_conditions (tt_027C_1v80) {
    process : 1.0;
    temperature : 27.0;
    voltage : 1.8;
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (xor2s_1) {
    area : 9.384;
    pin (a) {
      direction : input;
      capacitance : 0.002;
    }
    pin (an) {
      direction : input;
      capacitance : 0.002;
    }
    pin (b) {
      direction : input;
      capacitance : 0.002;
    }
    pin (bn) {
      direction : input;
      capacitance : 0.002;
    }
    pin (y) {
      direction : output;
      function : "(!((a&b)|(an&bn)))";
      internal_power () {
        related_pin : "a";
        when : "!b";
        rise_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.01, 0.01", "0.01, 0.01");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
      internal_power () {
        related_pin : "a";
        when : "b";
        rise_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.03, 0.03", "0.03, 0.03");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
      internal_power () {
        related_pin : "an";
        when : "!b";
        rise_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.01, 0.01", "0.01, 0.01");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
      internal_power () {
        related_pin : "an";
        when : "b";
        rise_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.03, 0.03", "0.03, 0.03");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
      internal_power () {
        related_pin : "b";
        when : "!a";
        rise_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.012, 0.012", "0.012, 0.012");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.006, 0.006", "0.006, 0.006");
        }
      }
      internal_power () {
        related_pin : "b";
        when : "a";
        rise_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.032, 0.032", "0.032, 0.032");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.022, 0.022", "0.022, 0.022");
        }
      }
      internal_power () {
        related_pin : "bn";
        when : "!a";
        rise_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.012, 0.012", "0.012, 0.012");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.006, 0.006", "0.006, 0.006");
        }
      }
      internal_power () {
        related_pin : "bn";
        when : "a";
        rise_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.032, 0.032", "0.032, 0.032");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.022, 0.022", "0.022, 0.022");
        }
      }
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!b";
      }
      timing () {
        related_pin : "a";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "b";
      }
      timing () {
        related_pin : "an";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!b";
      }
      timing () {
        related_pin : "an";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "b";
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!a";
      }
      timing () {
        related_pin : "b";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "a";
      }
      timing () {
        related_pin : "bn";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!a";
      }
      timing () {
        related_pin : "bn";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "a";
      }
    }
  }
  cell (buf_2) {
    area : 7.5072;
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (X) {
      direction : output;
      function : "(A)";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.005, 0.005", "0.005, 0.005");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0001, 0.03");
          values ("0.003, 0.003", "0.003, 0.003");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
    }
  }
}
