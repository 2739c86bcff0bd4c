library ("cmp_full") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_3x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template ("constraint_3x3") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.01, 0.1, 1");
  }
  power_lut_template ("power_input_3") {
    variable_1 : "input_transition_time";
    index_1 ("0.01, 0.1, 1");
  }
  power_lut_template ("power_output_3x3") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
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
        rise_power ("power_input_3") {
          index_1 ("0.01, 0.1, 1");
          values ("0.0191, 0.0186, 0.0202");
        }
        fall_power ("power_input_3") {
          index_1 ("0.01, 0.1, 1");
          values ("0.0232, 0.0227, 0.0245");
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
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("0.0712, 0.0833, 0.1504", \
                  "0.0625, 0.0741, 0.1418", \
                  "-0.0131, 0.0046, 0.0827");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("0.1103, 0.1284, 0.2415", \
                  "0.0996, 0.1172, 0.2301", \
                  "0.0217, 0.0398, 0.1529");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("-0.0412, -0.0535, -0.1106", \
                  "-0.0321, -0.0447, -0.1013", \
                  "0.0143, 0.0026, -0.0628");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("-0.0506, -0.0627, -0.1844", \
                  "-0.0418, -0.0539, -0.1752", \
                  "0.0231, 0.0108, -0.1079");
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
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.2011, 0.2532, 0.6013", \
                  "0.2204, 0.2745, 0.6236", \
                  "0.4107, 0.4658, 1.25");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1911, 0.2312, 0.5213", \
                  "0.2094, 0.2515, 0.5436", \
                  "0.3807, 0.4218, 0.7119");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0061, 0.0123, 0.0912", \
                  "0.0072, 0.0135, 0.0927", \
                  "0.0254, 0.0311, 0.1046");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0052, 0.0107, 0.0733", \
                  "0.0063, 0.0118, 0.0745", \
                  "0.0217, 0.0276, 0.0861");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("power_output_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0431, 0.0436, 0.0452", \
                  "0.0422, 0.0428, 0.0441", \
                  "0.0419, 0.0425, 0.0437");
        }
        fall_power ("power_output_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0409, 0.0414, 0.0426", \
                  "0.0403, 0.0408, 0.0420", \
                  "0.0401, 0.0406, 0.0417");
        }
      }
    }
  }
}
