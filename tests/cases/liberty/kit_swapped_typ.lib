/* ----------------------------------------------------------------------------
   kit_swapped_typ.lib    kit cell names holding the values of own_typ.lib
   ---------------------------------------------------------------------------- */

library (sg13g2_stdcell_typ_1p20V_25C) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }

  cell (sg13g2_inv_2) {
    area : 6.4512;
    cell_leakage_power : 100;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468, 0.05");
          values ("0.02, 0.06, 0.07", "0.03, 0.0905, 0.10");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468, 0.05");
          values ("0.01, 0.05, 0.06", "0.04, 0.08, 0.09");
        }
      }
    }
    pin (A) { direction : input; }
  }

  cell (sg13g2_and2_1) {
    area : 8.064;
    cell_leakage_power : 90;
    pin (X) {
      direction : output;
      function : "A*B";
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.06, 0.09", "0.08, 0.12");
        }
      }
    }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
}
