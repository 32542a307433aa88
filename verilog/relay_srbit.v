// relay_srbit: functional model written by relay slice relay_srbit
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
endmodule
`endcelldefine
