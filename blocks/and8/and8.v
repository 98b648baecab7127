// ----------------------------------------------------------------------------
// and8.v    eight-input domino AND tree of clDAND2
// ----------------------------------------------------------------------------

// The eighth input of the tree is held at 1 by clTIE, so the block gives the
// AND of its seven data ports. Yosys cannot map onto domino cells, so the
// netlist is given to the flow as it stands.
module and8 (
    input  wire       CK,
    input  wire [6:0] A,
    output wire       Y,
    output wire       YN
);

    wire       one;
    wire [3:0] level1;
    wire [1:0] level2;

    clTIE u_tie (.HI(one), .LO());

    // level 1
    clDAND2 u_l1_0 (.CK(CK), .A(A[0]), .B(A[1]), .Y(level1[0]));
    clDAND2 u_l1_1 (.CK(CK), .A(A[2]), .B(A[3]), .Y(level1[1]));
    clDAND2 u_l1_2 (.CK(CK), .A(A[4]), .B(A[5]), .Y(level1[2]));
    clDAND2 u_l1_3 (.CK(CK), .A(A[6]), .B(one),  .Y(level1[3]));

    // level 2
    clDAND2 u_l2_0 (.CK(CK), .A(level1[0]), .B(level1[1]), .Y(level2[0]));
    clDAND2 u_l2_1 (.CK(CK), .A(level1[2]), .B(level1[3]), .Y(level2[1]));

    // level 3 and the complement
    clDAND2 u_l3_0 (.CK(CK), .A(level2[0]), .B(level2[1]), .Y(Y));
    clINV_2 u_inv  (.A(Y), .Y(YN));

endmodule
