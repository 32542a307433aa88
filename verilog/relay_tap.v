// relay_tap: functional model written by relay slice relay_tap
`timescale 1ns/1ps
`celldefine
module relay_tap ();
endmodule
`endcelldefine
