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
