// relay_srbit: functional model written by relay slice relay_srbit, delays from lib/relay_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module relay_srbit (D, CLK, Q, Q_N);
  input D;
  input CLK;
  output Q;
  output Q_N;
  reg IQ;
  always @(posedge CLK) IQ <= D;
  assign Q = IQ;
  assign Q_N = ~IQ;
  specify
    (posedge CLK => (Q : D)) = (0.4423, 0.3894);
    (posedge CLK => (Q_N : D)) = (0.3717, 0.4245);
  endspecify
endmodule
`endcelldefine
