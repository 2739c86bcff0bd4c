library ("cmp_sample") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 1");
    index_2 ("0.01, 0.1");
  }
  lu_table_template ("constraint_2x2") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01, 1");
    index_2 ("0.01, 1");
  }
  power_lut_template ("power_input_2") {
    variable_1 : "input_transition_time";
    index_1 ("0.01, 1");
  }
  power_lut_template ("power_output_2x2") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 1");
    index_2 ("0.01, 0.1");
  }
  cell ("toy_dff") {
    area : 20;
    cell_leakage_power : 0.060525;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    leakage_power () {
      when : "!CLK&!D";
      value : 0.0601;
    }
    leakage_power () {
      when : "CLK&!D";
      value : 0.0562;
    }
    leakage_power () {
      when : "!CLK&D";
      value : 0.0615;
    }
    leakage_power () {
      when : "CLK&D";
      value : 0.0643;
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00205;
      rise_capacitance : 0.00204;
      fall_capacitance : 0.00206;
      clock : "true";
      internal_power () {
        rise_power ("power_input_2") {
          values ("0.0191, 0.0202");
        }
        fall_power ("power_input_2") {
          values ("0.0232, 0.0245");
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.00183;
      rise_capacitance : 0.00182;
      fall_capacitance : 0.00184;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.01, 1");
          values ("0.0712, 0.1504", \
                  "-0.0131, 0.0827");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.01, 1");
          values ("0.1103, 0.2415", \
                  "0.0217, 0.1529");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.01, 1");
          values ("-0.0412, -0.1106", \
                  "0.0143, -0.0628");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.01, 1");
          values ("-0.0506, -0.1844", \
                  "0.0231, -0.1079");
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
          index_1 ("0.01, 1");
          index_2 ("0.01, 0.1");
          values ("0.2532, 0.6013", \
                  "0.4658, 1.25");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.01, 0.1");
          values ("0.2312, 0.5213", \
                  "0.4218, 0.7119");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.01, 0.1");
          values ("0.0123, 0.0912", \
                  "0.0311, 0.1046");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.01, 0.1");
          values ("0.0107, 0.0733", \
                  "0.0276, 0.0861");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("power_output_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.01, 0.1");
          values ("0.0436, 0.0452", \
                  "0.0425, 0.0437");
        }
        fall_power ("power_output_2x2") {
          index_1 ("0.01, 1");
          index_2 ("0.01, 0.1");
          values ("0.0414, 0.0426", \
                  "0.0406, 0.0417");
        }
      }
    }
  }
}
