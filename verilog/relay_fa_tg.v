// relay_fa_tg: functional model written by relay slice relay_fa_tg, delays from lib/relay_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module relay_fa_tg (A, B, CI_N, CO, S);
  input A;
  input B;
  input CI_N;
  output CO;
  output S;
  assign CO = (A ^ B) ? ~CI_N : A;
  assign S = A ^ B ^ ~CI_N;
  specify
    (A => CO) = (0.4813, 0.5147);
    (A => S) = (0.4245, 0.5400);
    (B => CO) = (0.4538, 0.4235);
    (B => S) = (0.3972, 0.4966);
    (CI_N => CO) = (0.1413, 0.2002);
    (CI_N => S) = (0.2038, 0.3344);
  endspecify
endmodule
`endcelldefine
