/* ----------------------------------------------------------------------------
   own_typ.lib    small own library with known values
   ---------------------------------------------------------------------------- */

library (cladomo_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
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

  /* static inverter: one load point (0.05) is not on the kit's grid */
  cell (clINV_2) {
    area : 6.4512;
    cell_leakage_power : 100;
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468, 0.05");
          values ("0.02, 0.06, 0.07", \
                  "0.03, 0.0905, 0.10");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468, 0.05");
          values ("0.01, 0.05, 0.06", "0.02, 0.06, 0.07");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468, 0.05");
          values ("0.01, 0.05, 0.06", "0.04, 0.08, 0.09");
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468, 0.05");
          values ("0.01, 0.04, 0.05", "0.02, 0.05, 0.06");
        }
      }
    }
  }

  /* domino AND2: evaluate, precharge, late inputs, setup, late rise and
     minimum CK low; the late rise rows are not flat, so that the entry read
     is known */
  cell (clDAND2) {
    area : 8.064;
    cell_leakage_power : 90;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        fall_constraint (setup) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.174");
          values ("-0.052", "-0.0487", "-0.041");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (setup) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.0966, 0.174");
          values ("0.12, 0.125, 0.13", "0.135, 0.1305, 0.14", "0.15, 0.155, 0.16");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        fall_constraint (setup) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.174");
          values ("-0.06", "-0.0555", "-0.05");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (setup) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.0966, 0.174");
          values ("0.15, 0.14, 0.13", "0.145, 0.14149, 0.14", "0.17, 0.16, 0.15");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      max_transition : 0.174;
      min_pulse_width_low : 0.2485;
    }
    pin (Y) {
      direction : output;
      function : "(CK & A & B)";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.06, 0.09", "0.08, 0.12");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.03, 0.05", "0.04, 0.06");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.07", "0.06, 0.08");
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.04", "0.03, 0.05");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("0.04, 0.07", "0.05, 0.09");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("0.03, 0.05", "0.04, 0.06");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("0.045, 0.075", "0.055, 0.0965");
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("0.03, 0.05", "0.04, 0.06");
        }
      }
    }
  }

  cell (clTIE) {
    area : 6.4512;
    cell_leakage_power : 50;
    pin (HI) { direction : output; function : "1"; }
    pin (LO) { direction : output; function : "0"; }
  }

  cell (clTAP) {
    area : 3.2256;
    cell_leakage_power : 5;
  }

  cell (clFILL_1) {
    area : 1.6128;
    cell_leakage_power : 0;
  }
}
