// relay_fa_dom: functional model written by relay slice relay_fa_dom
`timescale 1ns/1ps
module relay_fa_dom (A, B, CI, CLK, CLKS, CO, CO_N, S);
  input A;
  input B;
  input CI;
  input CLK;
  input CLKS;
  output CO;
  output CO_N;
  output S;
  assign CO_N = ~(CLK & ((A & B) | (CI & (A | B))));
  assign CO = CLK & ((A & B) | (CI & (A | B)));
  assign S = CLKS & ((A & B & CI) | (~(CLK & ((A & B) | (CI & (A | B)))) & (A | B | CI)));
endmodule
