/* unclosed_group.lib    the library group lacks its closing brace */
library (cladomo_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (clINV_2) {
    area : 6.4512;
  }
