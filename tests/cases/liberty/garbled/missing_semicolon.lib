/* missing_semicolon.lib    a simple attribute not ended by a semicolon */
library (cladomo_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (clINV_2) {
    area : 6.4512
    cell_leakage_power : 100;
  }
}
