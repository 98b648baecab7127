/* small_slow.lib    the small cell at its slow corner, tables doubled
   Every table is 2 by 2 around the datasheet's stated point (20 ps, 10 fF),
   so each figure at that point is the mean of the four entries. */

library (small_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
  nom_process : 1;
  operating_conditions (slow) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow;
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
    cell_leakage_power : 0.2;
    leakage_power () {
      value : 0.1;
      when : "!CK&!A";
    }
    leakage_power () {
      value : 0.3;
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
        measured_fall_constraint : "-0.08, 1.0, -0.12, 1.0";
        fall_constraint (setup_2x2) {
          values ("0.02, 1.8", "0.06, 1.8");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        measured_rise_constraint : "0.18, 0.2, 0.16, 0.22, 0.24, 0.2";
        rise_constraint (late_2x3) {
          values ("0.2, 0.2, 0.2", "0.24, 0.24, 0.24");
        }
      }
      internal_power () {
        when : "!CK";
        rise_power (energy_2) {
          values ("0.0008, 0.0016");
        }
        fall_power (energy_2) {
          values ("0.0004, 0.0004");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      max_transition : 0.5;
      min_pulse_width_low : 0.4;
    }
    pin (Y) {
      direction : output;
      function : "(CK & A)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.2, 0.6", "0.4, 0.8");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.12", "0.08, 0.16");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (delay_2x2) {
          values ("0.1, 0.3", "0.14, 0.34");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.06", "0.02, 0.06");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.16, 0.24", "0.2, 0.28");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.08", "0.04, 0.08");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_2x2) {
          values ("0.002, 0.006", "0.006, 0.01");
        }
        fall_power (energy_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
    }
  }
}
