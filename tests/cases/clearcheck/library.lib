/* Test case for stela.verify.clearcheck. The clear tables are the plain library's at tt cut down to
   its first and last slews and three of its loads, so their four corners differ. The CLK group's
   values are arbitrary and differ from every clear value, so a check that reads it shows. */
library ("clearcheck") {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template ("delay_2x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.01660056, 0.551157");
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    pin ("Q") {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_fall ("delay_2x3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.01660056, 0.551157");
          values ("0.301, 0.352, 0.913", "0.404, 0.455, 1.016");
        }
        fall_transition ("delay_2x3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.01660056, 0.551157");
          values ("0.031, 0.062, 0.583", "0.034, 0.065, 0.586");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "clear";
        timing_sense : "positive_unate";
        cell_fall ("delay_2x3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.01660056, 0.551157");
          values ("0.210794, 0.263163, 0.690506", "0.8148, 0.8854, 1.35829");
        }
        fall_transition ("delay_2x3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.01660056, 0.551157");
          values ("0.040548, 0.069099, 0.591674", "0.06868, 0.09947, 0.59176");
        }
      }
    }
  }
}
