/* ----------------------------------------------------------------------------
   own_swapped_typ.lib    own cell names holding the values of kit_typ.lib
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

  cell (clINV_2) {
    area : 7.2576;
    cell_leakage_power : 125;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0468");
          values ("0.04, 0.10", "0.05, 0.12", "0.06, 0.13");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0468");
          values ("0.02, 0.08", "0.05, 0.10", "0.07, 0.12");
        }
      }
    }
  }

  cell (clDAND2) {
    area : 10.08;
    cell_leakage_power : 150;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (CK) { direction : input; clock : true; }
    pin (Y) {
      direction : output;
      function : "CK&A&B";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.10, 0.12, 0.14", "0.11, 0.15, 0.16", "0.13, 0.16, 0.18");
        }
      }
    }
  }
}
