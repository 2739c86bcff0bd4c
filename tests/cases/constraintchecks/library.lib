/* Test case for stela.verify.constraintchecks. The two RESET_B values of dfrtp_4 at CLK and RESET_B
   0.1224745 ns are copied from the product's searches on the extracted netlist at tt (make lib run
   of 2026-12-21, recovery and removal searched from a held reset), not from a library file. */
library ("constraintchecks") {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  lu_table_template ("constraint_1x1") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1224745");
    index_2 ("0.1224745");
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    pin ("RESET_B") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : "recovery_rising";
        rise_constraint ("constraint_1x1") {
          values ("-0.225938");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "removal_rising";
        rise_constraint ("constraint_1x1") {
          values ("0.335781");
        }
      }
    }
  }
}
