library ("handcheck_case") {
  /* Test input for the second simulations: one cell with made-up capacitances and energies. */
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  power_lut_template ("power_output_3x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.1224745, 1.5");
    index_2 ("0.0005, 0.01");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00225;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0025;
      clock : "true";
      internal_power () {
        rise_power ("power_input_3") {
          index_1 ("0.01, 0.1224745, 1.5");
          values ("0.019, 0.018, 0.017");
        }
        fall_power ("power_input_3") {
          index_1 ("0.01, 0.1224745, 1.5");
          values ("0.023, 0.022, 0.021");
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0017;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0016;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power ("power_output_3x2") {
          values ( \
            "0.0201, 0.0301", \
            "0.0202, 0.0302", \
            "0.0203, 0.0303" \
          );
        }
        fall_power ("power_output_3x2") {
          index_1 ("0.01, 0.1224745, 1.5");
          index_2 ("0.0005, 0.01");
          values ( \
            "0.0221, 0.0321", \
            "0.0222, 0.0322", \
            "0.0223, 0.0323" \
          );
        }
      }
    }
  }
}
