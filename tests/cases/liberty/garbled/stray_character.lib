/* stray_character.lib    a backslash that continues no line */
library (cladomo_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (clINV_2) {
    area : \ 6.4512;
  }
}
