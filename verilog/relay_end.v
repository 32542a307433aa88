// relay_end: functional model written by relay slice relay_end
`timescale 1ns/1ps
`celldefine
module relay_end (A);
  input A;
endmodule
`endcelldefine
