// relay_arb: functional model written by relay slice relay_arb
`timescale 1ns/1ps
`celldefine
module relay_arb (R, GX, G, Q);
  input R;
  input GX;
  output G;
  output Q;
  assign G = ~(R & GX);
  assign Q = R & GX;
endmodule
`endcelldefine
