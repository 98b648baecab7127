/* ----------------------------------------------------------------------------
   verilog_refused_typ.lib    cells that the Verilog writer must refuse
   ---------------------------------------------------------------------------- */

library (refused_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (constraint_1d) {
    variable_1 : constrained_pin_transition;
  }

  /* a recovery check, which the writer has no form for */
  cell (clRECOVERY) {
    pin (R) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1d) { index_1 ("0.1, 0.2"); values ("0.05, 0.06"); }
      }
    }
    pin (CK) { direction : input; }
    pin (Q) { direction : output; function : "R"; }
  }

  /* a high pulse width, which the writer has no form for */
  cell (clPULSE) {
    pin (CK) { direction : input; clock : true; min_pulse_width_high : 0.1; min_pulse_width_low : 0.1; }
    pin (Y) { direction : output; function : "CK"; }
  }

  /* an output that names two clock pins */
  cell (clTWO_CLOCKS) {
    pin (CK) { direction : input; clock : true; min_pulse_width_low : 0.1; }
    pin (CKB) { direction : input; clock : true; min_pulse_width_low : 0.1; }
    pin (Y) { direction : output; function : "CK & CKB"; }
  }

  /* a function that names no pin of the cell */
  cell (clUNKNOWN_PIN) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "A & Z"; }
  }

  /* an unbalanced function */
  cell (clUNBALANCED) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "(A & B"; }
  }

  /* an output without a function */
  cell (clNO_FUNCTION) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; }
  }

  /* an inout pin */
  cell (clINOUT) {
    pin (A) { direction : inout; }
  }

  /* two setup tables for the same edges */
  cell (clTWO_SETUPS) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        fall_constraint (constraint_1d) { index_1 ("0.1, 0.2"); values ("0.05, 0.06"); }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        fall_constraint (constraint_1d) { index_1 ("0.1, 0.2"); values ("0.07, 0.08"); }
      }
    }
    pin (CK) { direction : input; }
    pin (Q) { direction : output; function : "D"; }
  }

  /* a related pin that is not an input */
  cell (clRELATED_OUTPUT) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "Z";
        cell_rise (scalar) { values ("0.1"); }
      }
    }
  }
}
