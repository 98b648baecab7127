/* bad_argument.lib    a group argument list with an empty item */
library (cladomo_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (clINV_2, , clINV_4) {
    area : 6.4512;
  }
}
