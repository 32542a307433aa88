// relay_swap2: functional model written by relay slice relay_swap2, delays from lib/relay_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module relay_swap2 (A, X, C, Y);
  input A;
  input X;
  input C;
  output Y;
  assign Y = C ? X : A;
  specify
    (A => Y) = (0.0990, 0.0997);
    (C => Y) = (0.1497, 0.1405);
    (X => Y) = (0.1028, 0.0950);
  endspecify
endmodule
`endcelldefine
