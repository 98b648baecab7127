/* ----------------------------------------------------------------------------
   kit_units_typ.lib    kit_typ.lib in ps, fF and nW, inverter tables transposed
   ---------------------------------------------------------------------------- */

library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ps";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 46.8");
    index_2 ("18.6, 96.6, 174");
  }
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6, 174");
    index_2 ("1, 23.4, 39");
  }

  cell (sg13g2_inv_2) {
    area : 7.2576;
    cell_leakage_power : 0.125;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (load_by_slew) {
          values ("40, 50, 60", "100, 120, 130");
        }
        cell_fall (load_by_slew) {
          values ("20, 50, 70", "80, 100, 120");
        }
      }
    }
    pin (A) { direction : "input"; capacitance : 5.7; }
  }

  cell (sg13g2_and2_1) {
    area : 10.08;
    cell_leakage_power : 0.15;
    pin (X) {
      direction : "output";
      function : "(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (slew_by_load) {
          values ("100, 120, 140", "110, 150, 160", "130, 160, 180");
        }
        cell_fall (slew_by_load) {
          values ("200, 220, 240", "210, 250, 260", "230, 260, 280");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (slew_by_load) {
          values ("300, 320, 340", "310, 350, 360", "330, 360, 380");
        }
      }
    }
    pin (A) { direction : "input"; capacitance : 2.4; }
    pin (B) { direction : "input"; capacitance : 2.5; }
  }
}
