library ("kp_kit") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  power_lut_template ("power_inputs_1") {
    variable_1 : "input_transition_time";
    index_1 ("1, 2");
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    leakage_power () {
      value : 0.0091;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 0.0085;
      when : "CLK&!D&Q";
    }
    cell_leakage_power : 0.0088;
    pin ("CLK") {
      direction : "input";
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1 ("0.01, 0.5");
          values ("0.0227, 0.0231");
        }
        rise_power ("power_inputs_1") {
          index_1 ("0.01, 0.5");
          values ("0.0178, 0.0177");
        }
      }
    }
    pin ("D") {
      direction : "input";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1 ("0.01, 0.5");
          values ("0.0055, 0.0058");
        }
        rise_power ("power_inputs_1") {
          index_1 ("0.01, 0.5");
          values ("-0.0004, 0.0012");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      internal_power () {
        fall_power ("power_outputs_1") {
          index_1 ("0.01, 0.5");
          index_2 ("0.003, 0.01000005");
          values ("0.0191, -0.0166", \
            "0.0184, -0.0173");
        }
        related_pin : "CLK";
        rise_power ("power_outputs_1") {
          index_1 ("0.01, 0.5");
          index_2 ("0.003, 0.01000005");
          values ("0.0178, 0.0194", \
            "0.0169, 0.0186");
        }
      }
    }
  }
}
