// relay_fa_dom: functional model written by relay slice relay_fa_dom, delays from lib/relay_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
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
  specify
    (A => CO) = (0.8075, 0.8075);
    (A => CO_N) = (0.5562, 0.5562);
    (B => CO) = (0.7809, 0.7809);
    (B => CO_N) = (0.5294, 0.5294);
    (CI => CO) = (0.5713, 0.5713);
    (CI => CO_N) = (0.3503, 0.3503);
    (CLK => CO) = (0.7985, 0.6460);
    (CLK => CO_N) = (0.3532, 0.5469);
    (CLKS => S) = (0.5224, 0.3635);
  endspecify
endmodule
`endcelldefine
