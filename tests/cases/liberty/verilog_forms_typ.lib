/* ----------------------------------------------------------------------------
   verilog_forms_typ.lib    function forms, paired checks and ps units
   ---------------------------------------------------------------------------- */

library (forms_typ_1p20V_25C) {
  time_unit : "1ps";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_1d) {
    variable_1 : constrained_pin_transition;
  }
  lu_table_template (constraint_2d) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }

  /* postfix inversion, and one timing group for two related pins */
  cell (clXNOR2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(A^B)'";
      timing () {
        related_pin : "A B";
        cell_rise (delay) {
          index_1 ("20, 100, 200");
          index_2 ("1, 10, 40");
          values ("10, 11, 12", "13, 48.5, 15", "16, 17, 18");
        }
        cell_fall (delay) {
          index_1 ("20, 100, 200");
          index_2 ("1, 10, 40");
          values ("20, 21, 22", "23, 24.4999, 25", "26, 27, 28");
        }
      }
    }
  }

  /* juxtaposed product and a sum */
  cell (clAOI21) {
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A1 A2 + B)"; }
  }

  /* an edge arc with both tables, setup and hold on both data edges; Q names
     the clock, so it is a domino cell with a late rise and minimum CK low */
  cell (clSAMPLE) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_1d) { index_1 ("20, 100, 200"); values ("30, 31, 32"); }
        fall_constraint (constraint_1d) { index_1 ("20, 100, 200"); values ("-40, -41.5, -42"); }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_1d) { index_1 ("20, 100, 200"); values ("5, 6, 7"); }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_2d) {
          index_1 ("20, 100, 200");
          index_2 ("20, 100");
          values ("110, 111", "121, 120.4999", "130, 131");
        }
      }
    }
    pin (CK) { direction : input; clock : true; min_pulse_width_low : 150.5; }
    pin (Q) {
      direction : output;
      function : "D*CK";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay) { index_1 ("20"); index_2 ("1, 10"); values ("70, 71"); }
        cell_fall (delay) { index_1 ("20"); index_2 ("1, 10"); values ("80, 81"); }
      }
    }
  }
}
