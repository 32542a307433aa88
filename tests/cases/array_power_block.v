// Array cells alone, for the power recipe of the routed block
module array_power_block (input wire a, output wire y, output wire q);
  wire n;
  sg13g2_inv_1 drive (.A(a), .Y(n));
  relay_chain8_mix chain (.CI(n), .A0(n), .Y(y));
  relay_arb_pair race (.R1(n), .R2(n), .Q1(q));
endmodule
