// Logic reset test

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int INSTANCES      = 3;
  localparam int OUTPUT_BITS    = 32;
  localparam int TIMEOUT_CYCLES = 512;

  // Shared register port, held idle
  logic        reg_write;
  logic [3:0]  reg_address;
  logic [15:0] reg_write_data;
  logic        late;

  // Clocks and resets of each instance
  logic ref_clk_running;
  logic fb_clk_running;
  logic ref_clk [INSTANCES];
  logic fb_clk  [INSTANCES];
  logic rst_n   [INSTANCES];

  // Outputs of each instance
  logic [15:0] reg_read_data [INSTANCES];
  logic [2:0]  band          [INSTANCES];
  logic [3:0]  trim          [INSTANCES];
  logic [1:0]  preset        [INSTANCES];
  logic [3:0]  n_prog        [INSTANCES];
  logic        locked        [INSTANCES];
  logic        cal_fail      [INSTANCES];
  logic        busy          [INSTANCES];

  string names [INSTANCES] = '{"fb_clk stopped from time 0", "both clocks stopped from time 0",
                               "falling rst_n, fb_clk stopped"};

  int unknown_bits [INSTANCES];
  int value_errors;
  int samples;

  // Three copies under test
  // Copy 0 has ref_clk and no fb_clk, copy 1 has neither, and copy 2 runs both
  // clocks until fb_clk stops and rst_n falls from 1.
  for (genvar copy = 0; copy < INSTANCES; copy++) begin : copies
    montile_logic dut (
      .ref_clk        (ref_clk[copy]),
      .fb_clk         (fb_clk[copy]),
      .rst_n          (rst_n[copy]),
      .late           (late),
      .reg_write      (reg_write),
      .reg_address    (reg_address),
      .reg_write_data (reg_write_data),
      .reg_read_data  (reg_read_data[copy]),
      .band           (band[copy]),
      .trim           (trim[copy]),
      .preset         (preset[copy]),
      .n_prog         (n_prog[copy]),
      .locked         (locked[copy]),
      .cal_fail       (cal_fail[copy]),
      .busy           (busy[copy])
    );
  end

  // Assert reset from time 0
  initial begin
    rst_n[0] = 1'b0;
    rst_n[1] = 1'b0;
    rst_n[2] = 1'b1;
  end

  // Reference clock, 250 MHz
  initial begin
    ref_clk[0] = 1'b0;
    ref_clk[1] = 1'b0;
    ref_clk[2] = 1'b0;
    forever begin
      #2.0;
      ref_clk[0] = ~ref_clk[0];
      ref_clk[2] = ~ref_clk[2];
    end
  end

  // Feedback clock, unrelated to ref_clk
  initial begin
    fb_clk[0] = 1'b0;
    fb_clk[1] = 1'b0;
    fb_clk[2] = 1'b0;
    forever begin
      #1.53;
      if (fb_clk_running) fb_clk[2] = ~fb_clk[2];
      else fb_clk[2] = 1'b0;
    end
  end

  // Count unknown output bits of one copy
  function automatic int unknowns_of(input int copy);
    logic [OUTPUT_BITS-1:0] word;
    int count;
    word  = {reg_read_data[copy], band[copy], trim[copy], preset[copy], n_prog[copy],
             locked[copy], cal_fail[copy], busy[copy]};
    count = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
      if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1) count++;
    end
    return count;
  endfunction

  // Sample every copy at every register address
  task automatic sample(input string moment, input logic [INSTANCES-1:0] selected);
    int found [INSTANCES];
    for (int copy = 0; copy < INSTANCES; copy++) found[copy] = 0;
    for (int address = 0; address < 16; address++) begin
      reg_address = 4'(address);
      #0.01;
      for (int copy = 0; copy < INSTANCES; copy++) begin
        if (selected[copy]) found[copy] += unknowns_of(copy);
      end
    end
    reg_address = 4'd2;
    #0.01;
    samples++;
    for (int copy = 0; copy < INSTANCES; copy++) begin
      if (selected[copy]) begin
        unknown_bits[copy] += found[copy];
        $display("  %0.2f ns, %s, %s: %0d unknown output bits", $realtime, moment, names[copy],
                 found[copy]);
      end
    end
  endtask

  // Check the reset values of one copy
  task automatic check_reset_values(input int copy, input string moment);
    if (band[copy] !== 3'd4 || trim[copy] !== 4'd6 || preset[copy] !== 2'd1
        || n_prog[copy] !== 4'd12 || locked[copy] !== 1'b0 || cal_fail[copy] !== 1'b0
        || busy[copy] !== 1'b0) begin
      value_errors++;
      $display("  %s, %s: not at reset values (band %b, trim %b, preset %b, n_prog %b, locked %b, cal_fail %b, busy %b)",
               moment, names[copy], band[copy], trim[copy], preset[copy], n_prog[copy],
               locked[copy], cal_fail[copy], busy[copy]);
    end
  endtask

  initial begin
    logic [INSTANCES-1:0] first_two;
    logic [INSTANCES-1:0] last_one;
    int total;
    first_two      = 3'b011;
    last_one       = 3'b100;
    reg_write      = 1'b0;
    reg_address    = 4'd2;
    reg_write_data = '0;
    late           = 1'b0;
    fb_clk_running = 1'b1;
    value_errors   = 0;
    samples        = 0;
    for (int copy = 0; copy < INSTANCES; copy++) unknown_bits[copy] = 0;

    // Reset held from time 0
    $display("reset test: rst_n low from time 0");
    #1;
    sample("in reset", first_two);
    for (int copy = 0; copy < 2; copy++) check_reset_values(copy, "in reset");
    #99;
    sample("in reset", first_two);
    for (int copy = 0; copy < 2; copy++) check_reset_values(copy, "in reset");

    // Release with clocks as they are
    rst_n[0] = 1'b1;
    rst_n[1] = 1'b1;
    #1;
    sample("just released", first_two);
    check_reset_values(1, "released with no clock");
    #400;
    sample("released", first_two);
    check_reset_values(1, "released with no clock");

    // Wait out the modulator request
    // Copy 0 runs its start-up retune, whose request can never be answered.
    #(TIMEOUT_CYCLES * 4.0 + 400.0);
    sample("after the request time-out", first_two);
    if (cal_fail[0] !== 1'b1 || busy[0] !== 1'b0) begin
      value_errors++;
      $display("  %s: request time-out did not end in cal_fail (cal_fail %b, busy %b)", names[0],
               cal_fail[0], busy[0]);
    end

    // Falling rst_n with fb_clk stopped
    $display("reset test: rst_n falls from 1 after both clocks ran");
    fb_clk_running = 1'b0;
    #20.3;
    rst_n[2] = 1'b0;
    #0.1;
    sample("right after the falling edge", last_one);
    check_reset_values(2, "right after the falling edge");
    #100;
    sample("in reset", last_one);
    check_reset_values(2, "in reset");
    rst_n[2] = 1'b1;
    #400;
    sample("released", last_one);
    #(TIMEOUT_CYCLES * 4.0 + 400.0);
    sample("after the request time-out", last_one);
    if (cal_fail[2] !== 1'b1) begin
      value_errors++;
      $display("  %s: request time-out did not end in cal_fail", names[2]);
    end

    // Report
    total = 0;
    for (int copy = 0; copy < INSTANCES; copy++) total += unknown_bits[copy];
    $display("samples = %0d", samples);
    $display("reset_value_errors = %0d", value_errors);
    $display("reset_unknowns = %0d", total);
    if (samples != 9) $fatal(1, "reset test took %0d samples instead of 9", samples);
    if (total != 0 || value_errors != 0) $fatal(1, "reset test failed");
    $finish(0);
  end

endmodule
