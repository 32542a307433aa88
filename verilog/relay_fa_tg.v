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
    (A => CO) = (0.4811, 0.5148);
    (A => S) = (0.4243, 0.5401);
    (B => CO) = (0.4536, 0.4235);
    (B => S) = (0.3970, 0.4965);
    (CI_N => CO) = (0.1414, 0.2005);
    (CI_N => S) = (0.2037, 0.3345);
  endspecify
endmodule
`endcelldefine
