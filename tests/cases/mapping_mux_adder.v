module mapping (input [3:0] a, input [3:0] b, input [3:0] x, input select, input carry_in,
                output [3:0] chosen, output [3:0] sum, output carry_out);
  assign chosen = select ? x : a;
  assign {carry_out, sum} = a + b + carry_in;
endmodule
