// Co-simulation wrapper testbench

`timescale 1ps / 1ps

module modulator_cosim_tb;

  localparam int CYCLES = 80;

  logic       fb_clk;
  logic       rst_n;
  logic       update;
  logic [4:0] outputs;

  // Device under test
  modulator_cosim dut (
    .controls ({fb_clk, rst_n, update}),
    .outputs  (outputs)
  );

  // Feedback clock, 250 MHz
  initial begin
    fb_clk = 1'b0;
    forever #2000 fb_clk = ~fb_clk;
  end

  // Reset, then request the tone
  initial begin
    rst_n  = 1'b0;
    update = 1'b0;
    #6000 rst_n = 1'b1;
    #8000 update = 1'b1;
  end

  // Print one word a cycle
  // Each line gives the interval, update_done and n_prog as they stand midway
  // between two rising fb_clk edges, as the transistor bench samples them.
  initial begin
    @(posedge fb_clk);
    for (int interval = 0; interval < CYCLES; interval++) begin
      @(negedge fb_clk);
      $display("interval %0d done %0d word %0d", interval, outputs[4], outputs[3:0]);
      @(posedge fb_clk);
    end
    $finish(0);
  end

endmodule
