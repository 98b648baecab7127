/* duplicate_attribute.lib    area given twice in one cell */
library (cladomo_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (clINV_2) {
    area : 6.4512;
    area : 7.2576;
  }
}
