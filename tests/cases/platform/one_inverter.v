// ----------------------------------------------------------------------------
// one_inverter.v    smallest netlist to floorplan the template's rows
// ----------------------------------------------------------------------------

module one_inverter (input wire A, output wire Y);
    clINV_2 u_inv (.A(A), .Y(Y));
endmodule
