// Logic bench top

`timescale 1ps / 1fs

module logic_bench_top (
  input  logic        ref_enable,
  input  logic [31:0] fb_edges,
  input  logic [31:0] fb_high_fs,
  input  logic        rst_n,
  input  logic        late,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic        ref_clk,
  output logic        fb_clk,
  output logic [15:0] reg_read_data,
  output logic [2:0]  band,
  output logic [3:0]  trim,
  output logic [1:0]  preset,
  output logic [3:0]  n_prog,
  output logic        locked,
  output logic        cal_fail,
  output logic        busy
);

  // Reference, 250 MHz, rising at 4 ns steps from 4 ns
  // The bench places the plant's reference edges on this grid, and a disabled
  // clock keeps its grid so that it can restart without a short cycle.
  initial begin
    ref_clk = 1'b0;
    forever begin
      #2000 ref_clk = 1'b0;
      #2000 ref_clk = ref_enable;
    end
  end

  // Feedback clock
  // fb rises with each new count of the bench's edges and falls fb_high_fs later, as
  // the divider's output stays high for two ring cycles. A count of 0 raises no edge,
  // so that the bench can clear the count at the start of a case.
  initial fb_clk = 1'b0;

  always @(fb_edges) begin
    if (fb_edges != 32'd0) begin
      fb_clk = 1'b1;
      fb_clk <= #(fb_high_fs * 1.0e-3) 1'b0;
    end
  end

  montile_logic logic_under_test (
    .ref_clk        (ref_clk),
    .fb_clk         (fb_clk),
    .rst_n          (rst_n),
    .late           (late),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_read_data  (reg_read_data),
    .band           (band),
    .trim           (trim),
    .preset         (preset),
    .n_prog         (n_prog),
    .locked         (locked),
    .cal_fail       (cal_fail),
    .busy           (busy)
  );

endmodule
