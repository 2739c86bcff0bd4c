library ("handcheck_case") {
  /* Test input for the second simulations: one cell with made-up capacitances, energies and leakage. */
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  power_lut_template ("power_input_3") {
    variable_1 : "input_transition_time";
    index_1 ("0.01, 0.1224745, 1.5");
  }
  power_lut_template ("power_output_3x2") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.1224745, 1.5");
    index_2 ("0.0005, 0.009001611");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.0102;
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00225;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0025;
      clock : "true";
      internal_power () {
        rise_power ("power_input_3") {
          values ("0.0192, 0.0186, 0.0188");
        }
        fall_power ("power_input_3") {
          index_1 ("0.01, 0.1224745, 1.5");
          values ("0.0246, 0.0247, 0.0251");
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0017;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0016;
      internal_power () {
        rise_power ("power_input_3") {
          values ("0.0134, 0.0132, 0.0136");
        }
        fall_power ("power_input_3") {
          values ("0.0211, 0.0208, 0.0216");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power ("power_output_3x2") {
          values ( \
            "0.0190, 0.0341", \
            "0.0202, 0.0352", \
            "0.0203, 0.0353" \
          );
        }
        fall_power ("power_output_3x2") {
          index_1 ("0.01, 0.1224745, 1.5");
          index_2 ("0.0005, 0.009001611");
          values ( \
            "0.0209, 0.0073", \
            "0.0222, 0.0122", \
            "0.0223, 0.0123" \
          );
        }
      }
    }
  }
}
