/* after_library.lib    a second group after the library */
library (cladomo_typ_1p20V_25C) {
  time_unit : "1ns";
}
library (cladomo_slow_1p08V_125C) {
  time_unit : "1ns";
}
