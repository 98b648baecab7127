/* unclosed_string.lib    a quoted string that never ends */
library (cladomo_typ_1p20V_25C) {
  time_unit : "1ns;
  cell (clINV_2) { area : 6.4512; }
}
