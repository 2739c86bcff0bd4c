library ("kc_ours") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  lu_table_template ("constraint_3x3") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.01, 0.1, 1");
  }
  lu_table_template ("delay_3x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01");
  }
  lu_table_template ("delay_3x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.002, 0.02, 0.2");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
    }
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "0.1, 0.12, 0.2", \
            "0.09, 0.11, 0.19", \
            "0.05, 0.08, 0.17" \
          );
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "0.14, 0.16, 0.3", \
            "0.13, 0.15, 0.28", \
            "0.07, 0.1, 0.22" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.03, -0.04, -0.09", \
            "-0.02, -0.035, -0.08", \
            "0.02, 0.005, -0.05" \
          );
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.04, -0.06, -0.2", \
            "-0.03, -0.05, -0.18", \
            "0.04, 0.01, -0.12" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("delay_3x2") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.3, 0.35", \
            "0.32, 0.37", \
            "0.4, 0.45" \
          );
        }
        cell_fall ("delay_3x2") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.25, 0.29", \
            "0.27, 0.31", \
            "0.33, 0.37" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    area : 25;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
    }
    pin ("RESET_B") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "recovery_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "0.2, 0.22, 0.3", \
            "0.18, 0.21, 0.27", \
            "0.12, 0.16, 0.25" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "removal_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.1, -0.12, -0.2", \
            "-0.08, -0.11, -0.18", \
            "0.01, -0.03, -0.13" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.002, 0.02, 0.2");
          values ( \
            "0.5, 0.55, 0.7", \
            "0.52, 0.58, 0.72", \
            "0.6, 0.66, 0.8" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.002, 0.02, 0.2");
          values ( \
            "0.45, 0.5, 0.6", \
            "0.47, 0.52, 0.63", \
            "0.55, 0.61, 0.71" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "clear";
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.002, 0.02, 0.2");
          values ( \
            "0.15, 0.2, 0.4", \
            "0.17, 0.22, 0.43", \
            "0.25, 0.31, 0.51" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__edfxtp_1") {
    area : 30;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&DE)|(IQ&!DE)";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
    }
    pin ("DE") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "0.15, 0.17, 0.26", \
            "0.14, 0.16, 0.24", \
            "0.09, 0.12, 0.2" \
          );
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "0.11, 0.13, 0.2", \
            "0.1, 0.125, 0.19", \
            "0.06, 0.09, 0.16" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.002, 0.02, 0.2");
          values ( \
            "0.34, 0.39, 0.5", \
            "0.36, 0.41, 0.53", \
            "0.44, 0.49, 0.6" \
          );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.002, 0.02, 0.2");
          values ( \
            "0.3, 0.33, 0.42", \
            "0.31, 0.35, 0.45", \
            "0.38, 0.42, 0.5" \
          );
        }
      }
    }
  }
}
