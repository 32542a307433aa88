// relay_arb: functional model written by relay slice relay_arb, delays from lib/relay_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module relay_arb (R, GX, G, Q);
  input R;
  input GX;
  output G;
  output Q;
  assign G = ~(R & GX);
  assign Q = R & GX;
  specify
    (GX => G) = (0.2551, 0.1804);
    (GX => Q) = (0.4755, 0.4955);
    (R => G) = (0.2613, 0.1837);
    (R => Q) = (0.4789, 0.5371);
  endspecify
endmodule
`endcelldefine
