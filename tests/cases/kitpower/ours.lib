library ("kp_ours") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  power_lut_template ("power_input_3") {
    variable_1 : "input_transition_time";
    index_1 ("0.01, 0.1, 1");
  }
  power_lut_template ("power_output_3x3") {
    variable_1 : "total_output_net_capacitance";
    variable_2 : "input_transition_time";
    index_1 ("0.001, 0.005, 0.01");
    index_2 ("0.01, 0.1, 1");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    cell_leakage_power : 0.01525;
    leakage_power () {
      when : "!D&CLK&Q";
      value : 0.0105;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.02;
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      internal_power () {
        rise_power ("power_input_3") {
          index_1 ("0.01, 0.1, 1");
          values ("0.0190, 0.0188, 0.0179");
        }
        fall_power ("power_input_3") {
          index_1 ("0.01, 0.1, 1");
          values ("0.0230, 0.0229, 0.0220");
        }
      }
    }
    pin ("D") {
      direction : "input";
      internal_power () {
        rise_power ("power_input_3") {
          index_1 ("0.01, 0.1, 1");
          values ("-0.0003, -0.0002, 0.001");
        }
        fall_power ("power_input_3") {
          index_1 ("0.01, 0.1, 1");
          values ("0.005, 0.0052, 0.006");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power ("power_output_3x3") {
          index_1 ("0.001, 0.005, 0.01");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "0.018, 0.0176, 0.017", \
            "0.02, 0.0196, 0.019", \
            "0.023, 0.0226, 0.022" \
          );
        }
        fall_power ("power_output_3x3") {
          index_1 ("0.001, 0.005, 0.01");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "0.02, 0.0195, 0.0188", \
            "0.003, 0.0025, 0.002", \
            "-0.016, -0.0162, -0.017" \
          );
        }
      }
    }
  }
}
