library ("kc_kit") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  lu_table_template ("vio_2_2") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("pulse_2") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2");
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
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("pulse_2") {
          index_1 ("0.05, 0.6");
          values ("0.2, 0.8");
        }
        fall_constraint ("pulse_2") {
          index_1 ("0.05, 0.6");
          values ("0.2, 0.8");
        }
      }
    }
    pin ("D") {
      direction : "input";
      timing () {
        fall_constraint ("vio_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.7");
          values ("0.12, 0.33", \
            "0.04, 0.21");
        }
        related_pin : "CLK";
        rise_constraint ("vio_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.7");
          values ("0.09, 0.15", \
            "0.06, 0.11");
        }
        timing_type : "setup_rising";
      }
      timing () {
        fall_constraint ("vio_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.7");
          values ("-0.05, -0.17", \
            "0.02, -0.1");
        }
        related_pin : "CLK";
        rise_constraint ("vio_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.7");
          values ("-0.02, -0.07", \
            "0.01, -0.04");
        }
        timing_type : "hold_rising";
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
  cell ("sky130_fd_sc_hd__dfxtp_2") {
    area : 21;
    pin ("Q") {
      direction : "output";
    }
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    area : 25;
    pin ("RESET_B") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        rise_constraint ("vio_2_2") {
          index_1 ("0.02, 0.6");
          index_2 ("0.03, 0.8");
          values ("0.19, 0.25", \
            "0.13, 0.2");
        }
        timing_type : "recovery_rising";
      }
      timing () {
        related_pin : "CLK";
        rise_constraint ("vio_2_2") {
          index_1 ("0.02, 0.6");
          index_2 ("0.03, 0.8");
          values ("-0.09, -0.15", \
            "0.0, -0.1");
        }
        timing_type : "removal_rising";
      }
      timing () {
        fall_constraint ("pulse_2") {
          index_1 ("0.05, 0.6");
          values ("0.3, 0.7");
        }
        related_output_pin : "Q";
        related_pin : "RESET_B";
        timing_type : "min_pulse_width";
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
  cell ("sky130_fd_sc_hd__edfxtp_1") {
    area : 30;
    pin ("DE") {
      direction : "input";
      timing () {
        fall_constraint ("vio_2_2") {
          index_1 ("0.02, 0.6");
          index_2 ("0.03, 0.8");
          values ("0.1, 0.15", \
            "0.07, 0.13");
        }
        related_pin : "CLK";
        rise_constraint ("vio_2_2") {
          index_1 ("0.02, 0.6");
          index_2 ("0.03, 0.8");
          values ("0.14, 0.2", \
            "0.1, 0.17");
        }
        timing_type : "setup_rising";
      }
      timing () {
        related_pin : "CLK";
        rise_constraint ("vio_2_2") {
          index_1 ("0.02, 0.6");
          index_2 ("0.03, 0.8");
          values ("-0.05, -0.1", \
            "0.0, -0.06");
        }
        timing_type : "hold_rising";
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 28;
    pin ("Q") {
      direction : "output";
    }
  }
}
