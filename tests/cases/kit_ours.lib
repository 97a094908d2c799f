/* Test case of tests/test_kit_tree.py: the kit's XOR and buffer as the characteriser writes them, with small
   tables whose figures at the cross-check point and along tests/cases/kit_path.rpt are worked out by hand. */
library (kit_tt) {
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (sky130_fd_sc_hd__xor2_1) {
    area : 8.7584;
    pin (A) {
      direction : input;
      capacitance : 0.00444;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0044;
    }
    pin (X) {
      direction : output;
      function : "(A&!B) | (!A&B)";
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.005");
          values ("0.010, 0.014", "0.012, 0.016");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.005");
          values ("0.020, 0.024", "0.022, 0.026");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.005");
          values ("0.030, 0.034", "0.032, 0.036");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.005");
          values ("0.040, 0.044", "0.042, 0.046");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.09, 0.11, 0.15", "0.10, 0.138, 0.17", "0.12, 0.15, 0.19");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.05, 0.09, 0.16", "0.06, 0.108, 0.17", "0.07, 0.11, 0.18");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.12, 0.13, 0.15", "0.13, 0.14, 0.16", "0.14, 0.15, 0.17");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.03, 0.04, 0.05", "0.03, 0.04, 0.05", "0.03, 0.04, 0.05");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.09, 0.11, 0.15", "0.10, 0.12, 0.17", "0.12, 0.15, 0.19");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.05, 0.09, 0.16", "0.06, 0.10, 0.17", "0.07, 0.11, 0.18");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.12, 0.13, 0.15", "0.13, 0.14, 0.16", "0.14, 0.15, 0.17");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.03, 0.04, 0.05", "0.03, 0.04, 0.05", "0.03, 0.04, 0.05");
        }
      }
    }
  }
  cell (sky130_fd_sc_hd__buf_2) {
    area : 5.0048;
    pin (A) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (X) {
      direction : output;
      function : "(A)";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.005");
          values ("0.004, 0.008", "0.005, 0.009");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.005");
          values ("0.002, 0.004", "0.003, 0.005");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.09, 0.11, 0.15", "0.10, 0.12, 0.17", "0.12, 0.15, 0.19");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.02, 0.03, 0.04", "0.02, 0.03, 0.04", "0.02, 0.03, 0.04");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.12, 0.13, 0.15", "0.13, 0.14, 0.16", "0.14, 0.15, 0.17");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.1");
          index_2 ("0.0005, 0.0026791, 0.0062014");
          values ("0.02, 0.03, 0.04", "0.02, 0.03, 0.04", "0.02, 0.03, 0.04");
        }
      }
    }
  }
}
