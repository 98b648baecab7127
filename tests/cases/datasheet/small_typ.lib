/* small_typ.lib    one small domino cell with round values at the stated point
   Every table is 2 by 2 around the datasheet's stated point (20 ps, 10 fF),
   so each figure at that point is the mean of the four entries. The late rise
   is 2 by 3, one column for each CK slew, and each figure is a column's mean. */

library (small_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  nom_process : 1;
  operating_conditions (typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ;
  define (measured_fall_constraint, timing, string);
  define (measured_rise_constraint, timing, string);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.0, 0.02");
  }
  lu_table_template (setup_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.03");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (late_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.03");
    index_2 ("0.02, 0.1, 0.5");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.0, 0.02");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03");
  }
  cell (clSMALL) {
    area : 3.2256;
    cell_leakage_power : 20;
    leakage_power () {
      value : 10;
      when : "!CK&!A";
    }
    leakage_power () {
      value : 30;
      when : "CK&A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      rise_capacitance_range (0.001, 0.002);
      fall_capacitance : 0.0012;
      fall_capacitance_range (0.0012, 0.0012);
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        measured_fall_constraint : "-0.04, 0.5, -0.06, 0.5";
        fall_constraint (setup_2x2) {
          values ("0.010, 0.900", "0.030, 0.900");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        measured_rise_constraint : "0.09, 0.10, 0.08, 0.11, 0.12, 0.10";
        rise_constraint (late_2x3) {
          values ("0.10, 0.10, 0.10", "0.12, 0.12, 0.12");
        }
      }
      internal_power () {
        when : "!CK";
        rise_power (energy_2) {
          values ("0.0004, 0.0008");
        }
        fall_power (energy_2) {
          values ("0.0002, 0.0002");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      max_transition : 0.5;
      min_pulse_width_low : 0.2;
    }
    pin (Y) {
      direction : output;
      function : "(CK & A)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.1, 0.3", "0.2, 0.4");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.06", "0.04, 0.08");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (delay_2x2) {
          values ("0.05, 0.15", "0.07, 0.17");
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.03", "0.01, 0.03");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.08, 0.12", "0.10, 0.14");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.04", "0.02, 0.04");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_2x2) {
          values ("0.001, 0.003", "0.003, 0.005");
        }
        fall_power (energy_2x2) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
    }
  }
}
