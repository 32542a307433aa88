// Array cells as black boxes

// The array cells have no Liberty, so synthesis reads their ports from these
// empty modules and keeps each instance as it stands. OpenROAD then takes the
// cell from its LEF, with no timing arcs.
(* blackbox *)
module relay_chain8_mix (
  input  wire CI,
  input  wire A0, A1, A2, A3, A4, A5, A6, A7,
  input  wire B0, B1, B2, B3, B4, B5, B6, B7,
  input  wire CLK,
  input  wire CLKS,
  output wire S0, S1, S2, S3, S4, S5, S6, S7,
  output wire CO,
  output wire Y
);
endmodule

(* blackbox *)
module relay_arb_pair (
  input  wire R1,
  input  wire R2,
  output wire Q1,
  output wire Q2
);
endmodule
