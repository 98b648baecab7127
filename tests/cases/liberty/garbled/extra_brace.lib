/* extra_brace.lib    one closing brace too many */
library (cladomo_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (clINV_2) {
    area : 6.4512;
  }
  }
}
