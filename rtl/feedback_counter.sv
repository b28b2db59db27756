// Feedback cycle counter

module feedback_counter #(
  parameter int WIDTH = 10
) (
  input  logic             fb_clk,
  input  logic             fb_rst_n,
  input  logic             fb_clear_n,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic             ref_clear_n,
  output logic [WIDTH-1:0] total
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] binary;

  // Count fb_clk cycles in Gray code
  assign count_next = count + 1'b1;

  always_ff @(posedge fb_clk) begin
    if (!fb_clear_n) begin
      count <= '0;
    end else begin
      count <= count_next;
    end
  end

  // Launch the Gray code
  // The code crosses into ref_clk, so it keeps an asynchronous reset and is
  // defined while fb_clk is stopped.
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gray <= '0;
    end else begin
      gray <= count_next ^ (count_next >> 1);
    end
  end

  // Synchronise on the falling edge of ref_clk
  // In lock the fb edges sit near the rising ref_clk edge, so sampling half a
  // period away keeps the count exact and the first flip-flop out of its
  // metastable window.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Convert to binary
  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--) begin
      value[bit_index] = value[bit_index + 1] ^ code[bit_index];
    end
    return value;
  endfunction

  assign binary = gray_to_binary(gray_sync);

  always_ff @(posedge ref_clk) begin
    if (!ref_clear_n) begin
      total <= '0;
    end else begin
      total <= binary;
    end
  end

endmodule
