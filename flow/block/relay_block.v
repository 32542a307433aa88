// Routed block of the relay row cells

// Four bits of relay_fa_tg and relay_swap2 between kit registers. Each
// crossover passes its adder's carry, or with its challenge bit set the carry
// into the bit, and a kit inverter feeds the complement to the next adder.
// The challenge bits shift in through a chain of relay_srbit. A relay_fa_dom
// stage takes the last carry, with its carry and sum clocks from registered
// ports, and a relay_arb pair decides whether the chain's carry or the Domino
// stage's carry rose first. A relay_end loads the last carry as a chain's end
// cap does. OpenROAD's tapcell adds relay_tap.
//
// The array cells sit beside them as macros. A relay_chain8_mix adds the 8-bit
// operands with the same carry in and clocks, and a relay_arb_pair decides
// whether the array chain's Y or the row cells' last carry rose first.
module relay_block (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [7:0] a,
  input  wire [7:0] b,
  input  wire       challenge_in,
  input  wire       carry_in,
  input  wire       evaluate,
  input  wire       evaluate_sum,
  output reg  [3:0] sum,
  output reg        carry_out,
  output reg  [2:0] domino,
  output reg  [1:0] winner,
  output reg  [7:0] chain_sum,
  output reg  [1:0] chain_carry,
  output reg  [1:0] array_winner
);

  reg  [7:0] a_q;
  reg  [7:0] b_q;
  wire [3:0] challenge_q;
  reg        carry_in_q;
  reg        evaluate_q;
  reg        evaluate_sum_q;

  wire [4:0] carry;
  wire [3:0] carry_n;
  wire [3:0] adder_carry;
  wire [3:0] adder_sum;
  wire       domino_carry;
  wire       domino_carry_n;
  wire       domino_sum;
  wire [1:0] latch;
  wire [1:0] decided;
  wire [7:0] array_sum;
  wire       array_carry;
  wire       array_carry_y;
  wire [1:0] array_decided;

  // Input registers
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_q            <= 8'b0;
      b_q            <= 8'b0;
      carry_in_q     <= 1'b0;
      evaluate_q     <= 1'b0;
      evaluate_sum_q <= 1'b0;
    end else begin
      a_q            <= a;
      b_q            <= b;
      carry_in_q     <= carry_in;
      evaluate_q     <= evaluate;
      evaluate_sum_q <= evaluate_sum;
    end
  end

  // Challenge register, shifting on clk
  relay_srbit challenge0 (.D(challenge_in), .CLK(clk), .Q(challenge_q[0]), .Q_N());
  relay_srbit challenge1 (.D(challenge_q[0]), .CLK(clk), .Q(challenge_q[1]), .Q_N());
  relay_srbit challenge2 (.D(challenge_q[1]), .CLK(clk), .Q(challenge_q[2]), .Q_N());
  relay_srbit challenge3 (.D(challenge_q[2]), .CLK(clk), .Q(challenge_q[3]), .Q_N());

  assign carry[0] = carry_in_q;

  // Bit 0
  sg13g2_inv_1 restore0 (.A(carry[0]), .Y(carry_n[0]));
  relay_fa_tg adder0 (
    .A(a_q[0]), .B(b_q[0]), .CI_N(carry_n[0]), .CO(adder_carry[0]), .S(adder_sum[0])
  );
  relay_swap2 crossover0 (
    .A(adder_carry[0]), .X(carry[0]), .C(challenge_q[0]), .Y(carry[1])
  );

  // Bit 1
  sg13g2_inv_1 restore1 (.A(carry[1]), .Y(carry_n[1]));
  relay_fa_tg adder1 (
    .A(a_q[1]), .B(b_q[1]), .CI_N(carry_n[1]), .CO(adder_carry[1]), .S(adder_sum[1])
  );
  relay_swap2 crossover1 (
    .A(adder_carry[1]), .X(carry[1]), .C(challenge_q[1]), .Y(carry[2])
  );

  // Bit 2
  sg13g2_inv_1 restore2 (.A(carry[2]), .Y(carry_n[2]));
  relay_fa_tg adder2 (
    .A(a_q[2]), .B(b_q[2]), .CI_N(carry_n[2]), .CO(adder_carry[2]), .S(adder_sum[2])
  );
  relay_swap2 crossover2 (
    .A(adder_carry[2]), .X(carry[2]), .C(challenge_q[2]), .Y(carry[3])
  );

  // Bit 3
  sg13g2_inv_1 restore3 (.A(carry[3]), .Y(carry_n[3]));
  relay_fa_tg adder3 (
    .A(a_q[3]), .B(b_q[3]), .CI_N(carry_n[3]), .CO(adder_carry[3]), .S(adder_sum[3])
  );
  relay_swap2 crossover3 (
    .A(adder_carry[3]), .X(carry[3]), .C(challenge_q[3]), .Y(carry[4])
  );

  // Domino stage on the last carry
  relay_fa_dom adder4 (
    .A(a_q[0]), .B(b_q[0]), .CI(carry[4]), .CLK(evaluate_q), .CLKS(evaluate_sum_q),
    .CO(domino_carry), .CO_N(domino_carry_n), .S(domino_sum)
  );

  // End cap on the last carry, kept by synthesis although it drives nothing
  (* keep *) relay_end end_cap (.A(carry[4]));

  // Arbiter pair: each side's G drives the other side's GX
  relay_arb arbiter0 (.R(carry[4]), .GX(latch[1]), .G(latch[0]), .Q(decided[0]));
  relay_arb arbiter1 (.R(domino_carry), .GX(latch[0]), .G(latch[1]), .Q(decided[1]));

  // Array chain on the 8-bit operands, clocked as the Domino stage
  relay_chain8_mix chain (
    .A0(a_q[0]), .A1(a_q[1]), .A2(a_q[2]), .A3(a_q[3]),
    .A4(a_q[4]), .A5(a_q[5]), .A6(a_q[6]), .A7(a_q[7]),
    .B0(b_q[0]), .B1(b_q[1]), .B2(b_q[2]), .B3(b_q[3]),
    .B4(b_q[4]), .B5(b_q[5]), .B6(b_q[6]), .B7(b_q[7]),
    .CI(carry_in_q), .CLK(evaluate_q), .CLKS(evaluate_sum_q),
    .S0(array_sum[0]), .S1(array_sum[1]), .S2(array_sum[2]), .S3(array_sum[3]),
    .S4(array_sum[4]), .S5(array_sum[5]), .S6(array_sum[6]), .S7(array_sum[7]),
    .CO(array_carry), .Y(array_carry_y)
  );

  // Array arbiter pair: the array chain's Y against the row cells' last carry
  relay_arb_pair race (.R1(array_carry_y), .R2(carry[4]), .Q1(array_decided[0]), .Q2(array_decided[1]));

  // Output registers
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum          <= 4'b0;
      carry_out    <= 1'b0;
      domino       <= 3'b0;
      winner       <= 2'b0;
      chain_sum    <= 8'b0;
      chain_carry  <= 2'b0;
      array_winner <= 2'b0;
    end else begin
      sum          <= adder_sum;
      carry_out    <= carry[4];
      domino       <= {domino_sum, domino_carry_n, domino_carry};
      winner       <= decided;
      chain_sum    <= array_sum;
      chain_carry  <= {array_carry_y, array_carry};
      array_winner <= array_decided;
    end
  end

endmodule
