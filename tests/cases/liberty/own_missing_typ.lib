/* ----------------------------------------------------------------------------
   own_missing_typ.lib    own library with tables left out
   ---------------------------------------------------------------------------- */

library (cladomo_typ_1p20V_25C) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (setup) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }

  /* no cell_fall */
  cell (clINV_2) {
    area : 6.4512;
    cell_leakage_power : 100;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468");
          values ("0.02, 0.06", "0.03, 0.09");
        }
      }
    }
  }

  /* an evaluate arc with its slew and no delay */
  cell (clDAND2) {
    area : 8.064;
    cell_leakage_power : 90;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (CK) { direction : input; clock : true; }
    pin (Y) {
      direction : output;
      function : "CK&A&B";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.03, 0.05", "0.04, 0.06");
        }
      }
    }
  }

  /* a setup timing with no constraint table */
  cell (clSETUP) {
    pin (D) {
      direction : input;
      timing () { related_pin : "CK"; timing_type : setup_rising; }
    }
    pin (CK) { direction : input; clock : true; }
    pin (Q) { direction : output; function : "D"; }
  }
}
