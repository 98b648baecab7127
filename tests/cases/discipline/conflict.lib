/* ----------------------------------------------------------------------------
   conflict.lib    clINV_2 given again as a buffer
   ---------------------------------------------------------------------------- */

library (discipline_conflict) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  cell (clINV_2) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "A"; }
  }
}
