/* ----------------------------------------------------------------------------
   own_wrong_voltage_typ.lib    named for the typical corner, at 1.08 V
   ---------------------------------------------------------------------------- */

library (cladomo_typ_1p20V_25C) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.08;
}
