/* ----------------------------------------------------------------------------
   tables.lib    one table a cell, good and garbled, for the table reader
   ---------------------------------------------------------------------------- */

library (tables) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  lu_table_template (energy_1d) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.2, 0.3");
  }
  lu_table_template (bare) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }

  /* good: indices from the template */
  cell (clTEMPLATE) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (delay_2x2) { values ("1, 2", "3, 4"); } } }
  }
  /* good: own indices override the template's */
  cell (clOWN) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (delay_2x2) { index_1 ("0.5, 0.6"); values ("1, 2", "3, 4"); } } }
  }
  /* good: one-dimensional */
  cell (clONE_D) {
    pin (Y) { internal_power () { related_pin : "A";
      rise_power (energy_1d) { values ("0.5, 0.6, 0.7"); } } }
  }
  /* good: scalar */
  cell (clSCALAR) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (scalar) { values ("0.25"); } } }
  }
  /* a row one value short */
  cell (clSHORT_ROW) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (delay_2x2) { values ("1, 2", "3"); } } }
  }
  /* one row too few */
  cell (clSHORT_COLUMN) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (delay_2x2) { values ("1, 2"); } } }
  }
  /* one row too many */
  cell (clLONG_COLUMN) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (delay_2x2) { values ("1, 2", "3, 4", "5, 6"); } } }
  }
  /* a value that is no number */
  cell (clNOT_NUMBER) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (delay_2x2) { values ("1, 2", "3, x"); } } }
  }
  /* a trailing comma leaves an empty value */
  cell (clEMPTY_VALUE) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (delay_2x2) { values ("1, 2,", "3, 4"); } } }
  }
  /* an index that falls */
  cell (clFALLING_INDEX) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (delay_2x2) { index_1 ("0.2, 0.1"); values ("1, 2", "3, 4"); } } }
  }
  /* a template that is not defined */
  cell (clNO_TEMPLATE) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (delay_9x9) { values ("1, 2", "3, 4"); } } }
  }
  /* a template without indices and a table without its own */
  cell (clNO_INDEX) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (bare) { values ("1, 2", "3, 4"); } } }
  }
  /* no values */
  cell (clNO_VALUES) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (delay_2x2) { index_1 ("0.1, 0.2"); } } }
  }
  /* a one-dimensional table with one value too many */
  cell (clONE_D_LONG) {
    pin (Y) { internal_power () { related_pin : "A";
      rise_power (energy_1d) { values ("0.5, 0.6, 0.7, 0.8"); } } }
  }
  /* an index_2 that a one-variable template has no place for */
  cell (clEXTRA_INDEX) {
    pin (Y) { internal_power () { related_pin : "A";
      rise_power (energy_1d) { index_2 ("0.01, 0.02"); values ("1, 2", "3, 4", "5, 6"); } } }
  }
  /* the same table twice */
  cell (clTWICE) {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (delay_2x2) { values ("1, 2", "3, 4"); }
      cell_rise (delay_2x2) { values ("5, 6", "7, 8"); } } }
  }
}
