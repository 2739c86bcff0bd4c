library ("kr_kit") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.5");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20;
    pin ("CLK") {
      direction : "input";
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.3, 0.5", \
            "0.4, 0.6");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.28, 0.45", \
            "0.37, 0.55");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.5", \
            "0.05, 0.52");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.03, 0.3", \
            "0.04, 0.31");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    area : 20;
    pin ("CLK") {
      direction : "input";
      clock : "true";
    }
    pin ("RESET_B") {
      direction : "input";
      timing () {
        related_pin : "RESET_B";
        timing_type : "min_pulse_width";
        fall_constraint ("pulse_2") {
          index_1 ("0.01, 1.5");
          values ("0.3, 0.7");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.3, 0.5", \
            "0.4, 0.6");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.28, 0.45", \
            "0.37, 0.55");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.5", \
            "0.05, 0.52");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.03, 0.3", \
            "0.04, 0.31");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "clear";
        timing_sense : "positive_unate";
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.25, 0.4", \
            "0.3, 0.45");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.05, 0.35", \
            "0.06, 0.36");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__edfxtp_1") {
    area : 20;
    pin ("CLK") {
      direction : "input";
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.3, 0.5", \
            "0.4, 0.6");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.28, 0.45", \
            "0.37, 0.55");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.04, 0.5", \
            "0.05, 0.52");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.5");
          values ("0.03, 0.3", \
            "0.04, 0.31");
        }
      }
    }
  }
}
