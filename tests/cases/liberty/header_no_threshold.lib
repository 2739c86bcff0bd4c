library ("nokit_tt") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  default_operating_conditions : "typical";
  operating_conditions ("typical") {
    voltage : 1.7;
    process : 1;
    temperature : 27;
    tree_type : "balanced_tree";
  }
  lu_table_template ("del_2_2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("vio_2_2") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  voltage_map ("VPWR", 1.7);
  voltage_map ("VGND", 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  cell ("nokit_dff") {
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CK";
        timing_type : "setup_rising";
        rise_constraint ("vio_2_2") {
          index_1 ("0.02, 0.9");
          index_2 ("0.03, 0.7");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      timing () {
        related_pin : "CK";
        timing_type : "rising_edge";
        cell_rise ("del_2_2") {
          index_1 ("0.02, 0.9");
          index_2 ("0.001, 0.08");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
