/* ----------------------------------------------------------------------------
   buffers.lib    buffer, inverting buffer and falling-edge register cases
   ---------------------------------------------------------------------------- */

/* The cells carry no tables, because only the discipline check reads them.
   caseBUF stands in for clBUF_4 until it exists. caseBUF_N has a buffer's
   name and an inverter's function, so the check must go by the function. */

library (discipline_cases) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  cell (caseBUF) {
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
  }

  cell (caseBUF_N) {
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "!A"; }
  }

  /* a register that launches on the falling edge of its own clock pin */
  cell (caseDFF_FALL) {
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }

  /* a clock pin named in the function but no rising_edge arc, so the check
     takes it for a broken domino model and judges no netlist that uses it */
  cell (caseCLOCKED_AND2) {
    pin (A) { direction : input; }
    pin (CK) { direction : input; clock : true; }
    pin (Y) {
      direction : output;
      function : "(CK & A)";
      timing () {
        related_pin : "CK";
        timing_type : combinational;
      }
    }
  }
}
