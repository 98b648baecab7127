// ----------------------------------------------------------------------------
// inverter_load.v    clINV_2 driving clDAND2 A alone
// ----------------------------------------------------------------------------

module inverter_load (data, b, ck, y);
  input  data;
  input  b;
  input  ck;
  output y;

  wire   a;

  clINV_2 u1 (.A(data), .Y(a));
  clDAND2 u2 (.A(a), .B(b), .CK(ck), .Y(y));
endmodule
