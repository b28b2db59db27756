// MASH 1-1 delta-sigma core

module mash11 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic        [2:0]  start_seed,
  input  logic        [2:0]  seed,
  input  logic               advance,
  input  logic        [24:0] x,
  output logic signed [2:0]  y,
  output logic signed [25:0] phase_error,
  output logic               seed_stepped,
  output logic               seed_settled
);

  logic [24:0] first_residue;
  logic        first_carry;
  logic        first_valid;
  logic [24:0] second_residue;
  logic        second_carry_previous;
  logic [25:0] second_sum;
  logic        second_carry;
  logic [2:0]  seed_in_use;
  logic [21:0] low_sum;
  logic [4:0]  high_sum;
  logic [4:0]  top [2];
  logic        up [2];
  logic        down [2];
  logic [4:0]  stepped_top [2];
  logic        step_up;
  logic        step_down;
  logic [25:0] stepped_sum;

  // Second accumulator sum
  assign second_sum   = {1'b0, second_residue} + {1'b0, first_residue};
  assign second_carry = second_sum[25];

  // Split the first sum at bit 21
  // The seed step acts on the top five bits, so both outcomes of the carry
  // into bit 21 are stepped while the low 21 bits add, and the carry only
  // picks one. The sum equals first_residue + x with the step added on top.
  assign low_sum  = {1'b0, first_residue[20:0]} + {1'b0, x[20:0]};
  assign high_sum = {1'b0, first_residue[24:21]} + {1'b0, x[24:21]};

  // Step the seed by 1/16
  // A new seed moves the first accumulator's state by 1/16 a cycle, in a cycle
  // where the sum stays within 0 to 2. The output then keeps its range of
  // -1 to +2, and the divider phase moves by 1/16 VCO cycle a step.
  always_comb begin
    for (int carry = 0; carry < 2; carry++) begin
      top[carry]         = high_sum + 5'(carry);
      up[carry]          = advance && (seed_in_use < seed) && (top[carry] != 5'b11111);
      down[carry]        = advance && (seed_in_use > seed) && (top[carry] != 5'b00000);
      stepped_top[carry] = top[carry] + (up[carry] ? 5'b00001 : (down[carry] ? 5'b11111 : 5'b00000));
    end
  end

  assign step_up      = up[low_sum[21]];
  assign step_down    = down[low_sum[21]];
  assign stepped_sum  = {stepped_top[low_sum[21]], low_sum[20:0]};
  assign seed_stepped = step_up || step_down;
  assign seed_settled = (seed_in_use == seed);

  // First stage
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      first_residue <= '0;
      first_carry   <= 1'b0;
      first_valid   <= 1'b0;
      seed_in_use   <= '0;
    end else if (start) begin
      first_residue <= {1'b0, start_seed, 21'd0};
      first_carry   <= 1'b0;
      first_valid   <= 1'b0;
      seed_in_use   <= start_seed;
    end else begin
      if (advance) begin
        {first_carry, first_residue} <= stepped_sum;
      end
      if (step_up) seed_in_use <= seed_in_use + 3'd1;
      if (step_down) seed_in_use <= seed_in_use - 3'd1;
      first_valid <= advance;
    end
  end

  // Second stage and output
  // The second stage runs one cycle behind the first, so it pairs e1[k] with
  // c1[k] and keeps each adder alone in its cycle. Its phase error
  // e2[k] - e2[k-1] equals e1[k] - c2[k], whose two's complement word is
  // simply the carry on top of e1.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      second_residue        <= '0;
      second_carry_previous <= 1'b0;
      y                     <= '0;
      phase_error           <= '0;
    end else if (start) begin
      second_residue        <= '0;
      second_carry_previous <= 1'b0;
      y                     <= '0;
      phase_error           <= '0;
    end else if (first_valid) begin
      second_residue        <= second_sum[24:0];
      second_carry_previous <= second_carry;
      y                     <= $signed({2'b00, first_carry}) + $signed({2'b00, second_carry})
                               - $signed({2'b00, second_carry_previous});
      phase_error           <= {second_carry, first_residue};
    end else begin
      y <= '0;
    end
  end

endmodule
