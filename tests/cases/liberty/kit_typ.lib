/* ----------------------------------------------------------------------------
   kit_typ.lib    small stand-in for the kit's library with known values
   ---------------------------------------------------------------------------- */

library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0468");
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }

  cell (sg13g2_inv_2) {
    area : 7.2576;
    cell_leakage_power : 125;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0468");
          values ( \
            "0.04, 0.10", \
            "0.05, 0.12", \
            "0.06, 0.13" \
          );
        }
        cell_fall (delay_3x2) {
          values ("0.02, 0.08", "0.05, 0.10", "0.07, 0.12");
        }
      }
    }
    pin (A) { direction : "input"; capacitance : 0.0057; }
  }

  /* B is slower than A, and the fall differs from the rise */
  cell (sg13g2_and2_1) {
    area : 10.08;
    cell_leakage_power : 150;
    pin (X) {
      direction : "output";
      function : "(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.10, 0.12, 0.14", "0.11, 0.15, 0.16", "0.13, 0.16, 0.18");
        }
        cell_fall (delay_3x3) {
          values ("0.20, 0.22, 0.24", "0.21, 0.25, 0.26", "0.23, 0.26, 0.28");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.30, 0.32, 0.34", "0.31, 0.35, 0.36", "0.33, 0.36, 0.38");
        }
        cell_fall (delay_3x3) {
          values ("0.40, 0.42, 0.44", "0.41, 0.45, 0.46", "0.43, 0.46, 0.48");
        }
      }
    }
    pin (A) { direction : "input"; capacitance : 0.0024; }
    pin (B) { direction : "input"; capacitance : 0.0025; }
  }
}
