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
    (A => CO) = (0.8072, 0.8072);
    (A => CO_N) = (0.5561, 0.5561);
    (B => CO) = (0.7807, 0.7807);
    (B => CO_N) = (0.5293, 0.5293);
    (CI => CO) = (0.5711, 0.5711);
    (CI => CO_N) = (0.3502, 0.3502);
    (CLK => CO) = (0.7984, 0.6458);
    (CLK => CO_N) = (0.3531, 0.5469);
    (CLKS => S) = (0.5223, 0.3633);
  endspecify
endmodule
`endcelldefine
