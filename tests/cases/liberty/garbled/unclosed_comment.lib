/* unclosed_comment.lib    a comment that never ends */
library (cladomo_typ_1p20V_25C) {
  time_unit : "1ns";
  /* this comment is not closed
  cell (clINV_2) { area : 6.4512; }
}
