// Modulator testbench

`timescale 1ns / 1ps

module modulator_tb;

  localparam logic [1:0] MODE_OFF      = 2'd0;
  localparam logic [1:0] MODE_CONSTANT = 2'd1;
  localparam logic [1:0] MODE_TONE     = 2'd2;
  localparam int         LATENCY       = 5;
  localparam int         RESET_N0      = 12;
  localparam longint     ONE           = 64'd1 << 25;
  localparam int         REPORT_LIMIT  = 5;

  logic               fb_clk;
  logic               fb_clk_enable;
  logic               ref_clk;
  logic               rst_n;
  logic               update;
  logic        [1:0]  mode;
  logic        [3:0]  n0;
  logic        [11:0] fraction;
  logic        [15:0] tone_step;
  logic        [11:0] amplitude;
  logic        [2:0]  seed;
  logic               hold_tone;
  logic        [1:0]  gate_width;
  logic        [3:0]  sweep;
  logic               update_done;
  logic        [3:0]  n_prog;
  logic signed [25:0] phase_error;
  logic               output_valid;
  logic               gate;

  int passed;
  int failed;
  int errors;
  int checks;

  // Reference model state
  longint first_total;
  longint second_total;
  longint second_residue_previous;
  longint second_carry_previous;
  longint x_total;
  longint y_total;
  longint output_total;
  longint first_start;
  longint seed_in_use;
  longint seed_target;
  longint first_step;
  longint last_event;

  // Device under test
  modulator dut (
    .fb_clk      (fb_clk),
    .rst_n       (rst_n),
    .update      (update),
    .mode        (mode),
    .n0          (n0),
    .fraction    (fraction),
    .tone_step   (tone_step),
    .amplitude   (amplitude),
    .seed         (seed),
    .hold_tone    (hold_tone),
    .gate_width   (gate_width),
    .sweep        (sweep),
    .update_done  (update_done),
    .n_prog       (n_prog),
    .phase_error  (phase_error),
    .output_valid (output_valid),
    .gate         (gate)
  );

  // Feedback clock, 250 MHz
  initial begin
    fb_clk = 1'b0;
    forever begin
      #2.0;
      if (fb_clk_enable) fb_clk = ~fb_clk;
    end
  end

  // Reference clock, unrelated to fb_clk
  initial begin
    ref_clk = 1'b0;
    forever #2.15 ref_clk = ~ref_clk;
  end

  // Record one failed check
  task automatic fail(input string what);
    errors++;
    if (errors <= REPORT_LIMIT) $display("  mismatch at %.1f ns: %s", $realtime, what);
  endtask

  // Close one case
  task automatic finish_case(input string name);
    if (errors == 0) begin
      passed++;
      $display("case %s: %0d checks, pass", name, checks);
    end else begin
      failed++;
      $display("case %s: %0d checks, %0d failed, FAIL", name, checks, errors);
    end
  endtask

  // Check outputs for X and Z
  task automatic check_known(input string where);
    checks++;
    // Test with a reduction, because Icarus 13 finds some concatenations of
    // known bits unknown in $isunknown.
    if ((^{update_done, n_prog, phase_error, output_valid, gate}) === 1'bx) begin
      fail($sformatf("unknown output %s (update_done %b, n_prog %b, phase_error %b, valid %b, gate %b)",
                     where, update_done, n_prog, phase_error, output_valid, gate));
    end
  endtask

  // Check the reset values
  task automatic check_reset_values(input string where);
    check_known(where);
    checks++;
    if (update_done !== 1'b0 || n_prog !== 4'(RESET_N0) || phase_error !== '0) begin
      fail($sformatf("not at reset values %s (update_done %b, n_prog %0d, phase_error %0d)",
                     where, update_done, n_prog, phase_error));
    end
  endtask

  // Reference cosine table
  // Rebuilt from the cosine, so a wrong entry or quadrant in the table
  // shows up as a mismatch.
  function automatic longint cosine_of(input longint phase);
    real angle;
    real value;
    longint magnitude;
    angle     = 2.0 * 3.14159265358979323846 * ((phase >> 8) + 0.5) / 256.0;
    value     = $cos(angle);
    magnitude = longint'($floor(4095.0 * (value < 0.0 ? -value : value) + 0.5));
    return (value < 0.0) ? -magnitude : magnitude;
  endfunction

  // Reference input for step k
  // A tone adds the sweep in units of 1/4096 and saturates below one.
  function automatic longint input_of(input logic [1:0] case_mode, input longint k,
                                      input longint case_fraction, input longint case_step,
                                      input longint case_amplitude);
    longint value;
    if (case_mode == MODE_TONE) begin
      value = (ONE / 2) + case_amplitude * cosine_of((k * case_step) % 65536) + (longint'(sweep) << 13);
      return (value >= ONE) ? ONE - 1 : value;
    end
    return case_fraction << 13;
  endfunction

  // Tone sample k starts a new period
  function automatic bit wraps_at(input longint k, input longint case_step);
    if (case_step == 0) return 1'b1;
    if (k == 0) return 1'b0;
    return ((k * case_step) / 65536) != (((k - 1) * case_step) / 65536);
  endfunction

  // Start reference model
  task automatic reference_start(input longint case_seed);
    first_start             = case_seed << 21;
    first_total             = first_start;
    seed_in_use             = case_seed;
    seed_target             = case_seed;
    first_step              = -1;
    second_total            = 0;
    second_residue_previous = 0;
    second_carry_previous   = 0;
    x_total                 = 0;
    y_total                 = 0;
  endtask

  // Step reference model
  // Carries come from the floor of running totals instead of accumulator
  // overflow, so the model shares no arithmetic with the design.
  // A pending seed moves the first accumulator by 1/16 in a step whose sum
  // stays within 0 to 2, from the first step that follows the request.
  task automatic reference_step(input longint k, input longint x, output longint y,
                                output longint phase);
    longint first_carry;
    longint second_carry;
    longint first_residue;
    longint second_residue;
    longint nudge;
    nudge = 0;
    if (first_step >= 0 && k >= first_step) begin
      if (seed_in_use < seed_target && (first_total % ONE) + x + ONE / 16 < 2 * ONE) nudge = ONE / 16;
      if (seed_in_use > seed_target && (first_total % ONE) + x >= ONE / 16) nudge = -(ONE / 16);
    end
    if (nudge != 0) begin
      seed_in_use = seed_in_use + nudge / (ONE / 16);
      first_start = first_start + nudge;
      last_event  = k + 3;
    end
    first_carry    = (first_total + x + nudge) / ONE - first_total / ONE;
    first_total    = first_total + x + nudge;
    first_residue  = first_total % ONE;
    second_carry   = (second_total + first_residue) / ONE - second_total / ONE;
    second_total   = second_total + first_residue;
    second_residue = second_total % ONE;
    y              = first_carry + second_carry - second_carry_previous;
    phase          = second_residue - second_residue_previous;
    second_carry_previous   = second_carry;
    second_residue_previous = second_residue;
    x_total        = x_total + x;
  endtask

  // Request new controls and find the start edge
  task automatic apply(input logic [1:0] case_mode, input logic [3:0] case_n0,
                       input logic [11:0] case_fraction, input logic [15:0] case_step,
                       input logic [11:0] case_amplitude, input logic [2:0] case_seed);
    int waited;
    @(negedge ref_clk);
    mode      = case_mode;
    n0        = case_n0;
    fraction  = case_fraction;
    tone_step = case_step;
    amplitude = case_amplitude;
    seed      = case_seed;
    hold_tone = 1'b0;
    @(negedge ref_clk);
    update = ~update;

    // Wait for the answer
    waited = 0;
    do begin
      @(negedge fb_clk);
      waited++;
      check_known("while waiting for update_done");
    end while (update_done !== update && waited < 20);
    checks++;
    if (update_done !== update) fail("update_done never answered the request");
  endtask

  // Run the modulator and compare every cycle with the model
  // Samples fall on the falling fb_clk edge, where outputs are settled. With
  // change_at set, a request with hold_tone high sends a new amplitude and seed
  // after that many cycles, and the model follows it without a restart.
  task automatic run_case(input string name, input logic [1:0] case_mode,
                          input logic [3:0] case_n0, input logic [11:0] case_fraction,
                          input logic [15:0] case_step, input logic [11:0] case_amplitude,
                          input logic [2:0] case_seed, input int cycles,
                          input int lowest, input int highest, input int change_at = -1,
                          input logic [11:0] new_amplitude = '0, input logic [2:0] new_seed = '0,
                          input int new_fraction = -1, input int new_mode = -1);
    longint x;
    longint y_model;
    longint phase_model;
    longint y_seen;
    longint phase_history [2];
    longint amplitude_in_use;
    longint amplitude_pending;
    longint take_edge;
    logic [1:0]  mode_in_use;
    logic [11:0] fraction_in_use;
    logic [1:0]  mode_requested;
    logic [11:0] fraction_requested;
    bit     modulated;
    bit     expect_valid;
    bit     expect_gate;
    int     n_low;
    int     n_high;
    bit     seen_seven;
    bit     seen_eight;
    bit     seen_invalid;
    errors = 0;
    checks = 0;
    $display("case %s: mode %0d, N0 %0d, fraction %0d, step %0d, amplitude %0d, seed %0d, sweep %0d, %0d cycles",
             name, case_mode, case_n0, case_fraction, case_step, case_amplitude, case_seed, sweep, cycles);
    mode_requested     = (new_mode >= 0) ? 2'(new_mode) : case_mode;
    fraction_requested = (new_fraction >= 0) ? 12'(new_fraction) : case_fraction;
    if (change_at >= 0) begin
      $display("  after %0d cycles: mode %0d, fraction %0d, amplitude %0d, seed %0d, tone held",
               change_at, mode_requested, fraction_requested, new_amplitude, new_seed);
    end
    apply(case_mode, case_n0, case_fraction, case_step, case_amplitude, case_seed);
    reference_start(longint'(case_seed));
    modulated = (case_mode == MODE_CONSTANT) || (case_mode == MODE_TONE);
    amplitude_in_use  = longint'(case_amplitude);
    mode_in_use       = case_mode;
    fraction_in_use   = case_fraction;
    amplitude_pending = -1;
    take_edge         = -1;
    last_event        = 0;
    phase_history[0]  = 0;
    phase_history[1]  = 0;
    output_total      = 0;
    n_low  = 15;
    n_high = 0;
    seen_seven   = 1'b0;
    seen_eight   = 1'b0;
    seen_invalid = 1'b0;

    // Check the pipeline fill
    for (int m = 0; m < LATENCY; m++) begin
      if (m > 0) @(negedge fb_clk);
      check_known("during fill");
      checks++;
      if (n_prog !== case_n0 || phase_error !== '0) begin
        fail($sformatf("fill cycle %0d: n_prog %0d, phase_error %0d", m, n_prog, phase_error));
      end
    end

    // Check every modulated cycle
    // At the negedge of cycle k the last rising edge is edge k + 5 after the
    // start edge.
    for (int k = 0; k < cycles; k++) begin
      if (k == change_at) begin
        amplitude = new_amplitude;
        seed      = new_seed;
        mode      = mode_requested;
        fraction  = fraction_requested;
        hold_tone = 1'b1;
        update    = ~update;
      end
      @(negedge fb_clk);
      check_known("while running");

      // Find the edge that took the held request
      if (change_at >= 0 && k >= change_at && take_edge < 0 && update_done === update) begin
        take_edge = (longint'(k) + longint'(LATENCY));
        if (longint'(new_amplitude) != amplitude_in_use) amplitude_pending = longint'(new_amplitude);
        seed_target = longint'(new_seed);
        first_step  = take_edge - 2;
        last_event  = take_edge;
      end

      // A held request moves the fraction, and the mode between 1 and 2, from
      // the first accumulator step that follows it
      if (take_edge >= 0 && longint'(k) >= first_step) begin
        fraction_in_use = fraction_requested;
        if (modulated && (mode_requested == MODE_CONSTANT || mode_requested == MODE_TONE)) begin
          mode_in_use = mode_requested;
        end
      end

      if (modulated) begin
        // The new amplitude enters at the first wrap whose product follows the request
        if (amplitude_pending >= 0 && take_edge >= 0 && (longint'(k) + 2) >= take_edge + 1
            && wraps_at(longint'(k), longint'(case_step))) begin
          amplitude_in_use  = amplitude_pending;
          amplitude_pending = -1;
          if (mode_in_use == MODE_TONE) last_event = (longint'(k) + 2);
        end
        x = input_of(mode_in_use, longint'(k), longint'(fraction_in_use), longint'(case_step),
                     amplitude_in_use);
        reference_step(longint'(k), x, y_model, phase_model);
      end else begin
        y_model     = 0;
        phase_model = 0;
      end
      y_seen       = longint'(n_prog) - longint'(case_n0);
      y_total      = y_total + y_seen;
      output_total = output_total + longint'(n_prog);
      if (int'(n_prog) < n_low) n_low = int'(n_prog);
      if (int'(n_prog) > n_high) n_high = int'(n_prog);
      if (n_prog == 4'd7) seen_seven = 1'b1;
      if (n_prog == 4'd8) seen_eight = 1'b1;

      // Output range
      checks++;
      if (y_seen < -1 || y_seen > 2 || int'(n_prog) < lowest || int'(n_prog) > highest) begin
        fail($sformatf("k %0d: n_prog %0d out of %0d..%0d", k, n_prog, lowest, highest));
      end

      // Model agreement
      checks++;
      if (y_seen != y_model || longint'(phase_error) != phase_model) begin
        fail($sformatf("k %0d: y %0d phase_error %0d, model %0d and %0d",
                       k, y_seen, phase_error, y_model, phase_model));
      end

      // Gate bit of the edge just passed
      // phase_error after edge j describes edge j + 2, so the gate bit after
      // edge k + 5 must describe the phase error that stood after edge k + 3.
      expect_gate = (phase_history[1] > -((ONE / 16) >> gate_width))
                 && (phase_history[1] < ((ONE / 16) >> gate_width));
      checks++;
      if (gate !== expect_gate) begin
        fail($sformatf("k %0d: gate %b, expected %b", k, gate, expect_gate));
      end
      phase_history[1] = phase_history[0];
      phase_history[0] = phase_model;

      // Valid output after a held request
      if (take_edge >= 0) begin
        expect_valid = ((longint'(k) + longint'(LATENCY)) >= last_event + 7) && seed_in_use == seed_target
                    && (mode_in_use != MODE_TONE || amplitude_pending < 0);
        if (!output_valid) seen_invalid = 1'b1;
        checks++;
        if (output_valid !== expect_valid) begin
          fail($sformatf("k %0d: output_valid %b, expected %b", k, output_valid, expect_valid));
        end
      end

      // Running mean identity
      if (modulated) begin
        checks++;
        if (y_total * ONE != x_total + first_start - longint'(phase_error)) begin
          fail($sformatf("k %0d: sum of y %0d, sum of x %0d, phase_error %0d",
                         k, y_total, x_total, phase_error));
        end
      end
    end

    $display("  n_prog %0d..%0d, mean y %.9f, mean x %.9f", n_low, n_high,
             real'(y_total) / cycles, real'(x_total) / ONE / cycles);

    // Held request answered
    if (change_at >= 0) begin
      checks++;
      if (take_edge < 0) fail("update_done never answered the held request");
      checks++;
      if (!seen_invalid || !output_valid) fail("output_valid did not fall and rise again");
    end

    // Exact mean over whole periods
    // Only a run from seed 0 is checked, because a seeded start adds one count
    // once and so moves the divider phase by one VCO cycle for good.
    if (case_mode == MODE_CONSTANT && case_seed == 3'd0 && change_at < 0) begin
      checks++;
      if (y_total * 4096 != longint'(case_fraction) * cycles) begin
        fail($sformatf("mean %0d/%0d differs from %0d/4096", y_total, cycles, case_fraction));
      end
    end

    // Output total over a whole accumulator period
    // From seed 0 the words of a whole period add up to exactly N0 + 1/2 each,
    // plus sweep / 4096 while the amplitude leaves the sum unsaturated.
    if (case_mode == MODE_TONE && (cycles % 65536) == 0 && case_seed == 3'd0 && change_at < 0
        && case_amplitude <= 12'd4080) begin
      checks++;
      if (output_total * 4096 != (4096 * longint'(case_n0) + 2048 + longint'(sweep)) * cycles) begin
        fail($sformatf("output total %0d over %0d cycles differs from N0 + 1/2 + sweep", output_total, cycles));
      end
    end

    // Crossing of 7 and 8
    if (case_mode == MODE_TONE && case_n0 == 4'd6) begin
      checks++;
      if (!(seen_seven && seen_eight)) fail("sequence never reached both 7 and 8");
    end
    hold_tone = 1'b0;
    finish_case(name);
  endtask

  // Test sequence
  initial begin
    passed        = 0;
    failed        = 0;
    fb_clk_enable = 1'b1;
    update        = 1'b0;
    hold_tone     = 1'b0;
    gate_width    = 2'd0;
    sweep         = 4'd0;
    mode          = 'x;
    n0            = 'x;
    fraction      = 'x;
    tone_step     = 'x;
    amplitude     = 'x;
    seed          = 'x;
    rst_n         = 1'b1;

    // Reset with unknown controls
    errors = 0;
    checks = 0;
    $display("case reset_unknowns: reset with every control unknown");

    // Run the clock before reset
    // The reset synchroniser must have left its reset state once, because an
    // edge-triggered model of an asynchronous reset only acts on a falling edge.
    repeat (3) @(negedge fb_clk);
    #0.2 rst_n = 1'b0;
    #0.3;
    check_reset_values("before the first clock edge");
    repeat (4) begin
      @(negedge fb_clk);
      check_reset_values("during reset");
    end
    #0.7 rst_n = 1'b1;
    repeat (64) begin
      @(negedge fb_clk);
      check_reset_values("after release with unknown controls");
    end
    finish_case("reset_unknowns");

    // Normal operation
    run_case("off_n9", MODE_OFF, 4'd9, 12'd0, 16'd0, 12'd0, 3'd0, 256, 9, 9);
    run_case("constant_quarter_n6", MODE_CONSTANT, 4'd6, 12'd1024, 16'd0, 12'd0, 3'd0,
             4096, 6, 7);
    run_case("constant_quarter_n12", MODE_CONSTANT, 4'd12, 12'd1024, 16'd0, 12'd0, 3'd0,
             4096, 12, 13);
    run_case("tone_n6_a0p4_5mhz", MODE_TONE, 4'd6, 12'd0, 16'd1311, 12'd3277, 3'd0,
             65536, 5, 8);
    run_case("tone_n12_full_20mhz", MODE_TONE, 4'd12, 12'd0, 16'd5243, 12'd4095, 3'd5,
             65536, 11, 14);

    // Special cases
    run_case("constant_smallest_n12", MODE_CONSTANT, 4'd12, 12'd1, 16'd0, 12'd0, 3'd0,
             8192, 11, 14);
    run_case("constant_largest_n6", MODE_CONSTANT, 4'd6, 12'd4095, 16'd0, 12'd0, 3'd0,
             8192, 5, 8);
    run_case("constant_quarter_seed3_n9", MODE_CONSTANT, 4'd9, 12'd1024, 16'd0, 12'd0, 3'd3,
             4096, 8, 11);
    for (int s = 0; s < 8; s++) begin
      run_case($sformatf("tone_seed%0d_n9", s), MODE_TONE, 4'd9, 12'd0, 16'd2000, 12'd2500,
               3'(s), 2048, 8, 11);
    end
    run_case("tone_dc_step0", MODE_TONE, 4'd8, 12'd0, 16'd0, 12'd4095, 3'd0, 4096, 7, 10);
    run_case("tone_nyquist", MODE_TONE, 4'd8, 12'd0, 16'd32768, 12'd4095, 3'd1, 4096, 7, 10);
    run_case("reserved_mode_n7", 2'd3, 4'd7, 12'd1024, 16'd1311, 12'd3277, 3'd0, 256, 7, 7);

    // Restart from a running tone
    run_case("tone_before_restart", MODE_TONE, 4'd10, 12'd0, 16'd700, 12'd3000, 3'd2,
             1000, 9, 12);
    run_case("constant_after_restart", MODE_CONSTANT, 4'd10, 12'd2048, 16'd0, 12'd0, 3'd0,
             1024, 9, 12);

    // Amplitude and seed without a restart
    run_case("tone_amplitude_down_n9", MODE_TONE, 4'd9, 12'd0, 16'd2000, 12'd2500, 3'd0, 1500,
             8, 11, 300, 12'd1000, 3'd0);
    run_case("tone_amplitude_up_seed1_n6", MODE_TONE, 4'd6, 12'd0, 16'd1311, 12'd1000, 3'd0, 1500,
             5, 8, 250, 12'd3277, 3'd1);
    run_case("tone_seed_up_n12", MODE_TONE, 4'd12, 12'd0, 16'd5243, 12'd3600, 3'd2, 1000,
             11, 14, 200, 12'd3600, 3'd7);
    run_case("tone_seed_down_n9", MODE_TONE, 4'd9, 12'd0, 16'd524, 12'd4095, 3'd6, 1500,
             8, 11, 400, 12'd4095, 3'd1);
    run_case("tone_step0_amplitude_n8", MODE_TONE, 4'd8, 12'd0, 16'd0, 12'd2000, 3'd0, 600,
             7, 10, 100, 12'd300, 3'd4);
    run_case("constant_seed_held_n9", MODE_CONSTANT, 4'd9, 12'd1024, 16'd1311, 12'd0, 3'd0, 600,
             8, 11, 100, 12'd2000, 3'd5);

    // Narrower gates
    gate_width = 2'd1;
    run_case("tone_gate32_n6", MODE_TONE, 4'd6, 12'd0, 16'd1311, 12'd3277, 3'd0, 2000, 5, 8);
    gate_width = 2'd3;
    run_case("tone_gate128_n12", MODE_TONE, 4'd12, 12'd0, 16'd5243, 12'd2000, 3'd4, 2000, 11, 14,
             700, 12'd1000, 3'd1);
    gate_width = 2'd0;

    // Swept tones, up to the saturated sum
    sweep = 4'd8;
    run_case("tone_swept_n6", MODE_TONE, 4'd6, 12'd0, 16'd1311, 12'd3277, 3'd0, 65536, 5, 8);
    run_case("tone_swept_full_n12", MODE_TONE, 4'd12, 12'd0, 16'd5243, 12'd4095, 3'd5, 4096, 11, 14);
    run_case("tone_swept_seed_up_n9", MODE_TONE, 4'd9, 12'd0, 16'd2000, 12'd2500, 3'd1, 1500,
             8, 11, 300, 12'd1200, 3'd6);
    sweep = 4'd15;
    gate_width = 2'd1;
    run_case("tone_swept_gate32_n12", MODE_TONE, 4'd12, 12'd0, 16'd1000, 12'd3686, 3'd0, 3000, 11, 14);
    gate_width = 2'd0;
    sweep = 4'd0;

    // Ramp of the mean ratio and mode changes without a restart
    run_case("constant_fraction_held_n9", MODE_CONSTANT, 4'd9, 12'd512, 16'd1311, 12'd0, 3'd0, 600,
             8, 11, 150, 12'd0, 3'd0, 2048);
    run_case("constant_to_tone_held_n9", MODE_CONSTANT, 4'd9, 12'd2048, 16'd2000, 12'd0, 3'd0, 1500,
             8, 11, 200, 12'd1500, 3'd0, 2048, int'(MODE_TONE));
    run_case("tone_to_constant_held_n12", MODE_TONE, 4'd12, 12'd0, 16'd5243, 12'd2000, 3'd3, 800,
             11, 14, 300, 12'd0, 3'd3, 1024, int'(MODE_CONSTANT));
    run_case("off_mode_held_n7", MODE_OFF, 4'd7, 12'd0, 16'd1311, 12'd0, 3'd0, 300,
             7, 7, 50, 12'd1000, 3'd0, 2048, int'(MODE_TONE));

    // Reset in the middle of a run
    run_case("tone_before_reset", MODE_TONE, 4'd6, 12'd0, 16'd1311, 12'd3277, 3'd0, 500, 5, 8);
    errors = 0;
    checks = 0;
    $display("case reset_midrun: reset between clock edges");
    @(posedge fb_clk);
    #1.3 rst_n = 1'b0;
    #0.1;
    check_reset_values("right after reset without a clock edge");
    update = 1'b0;
    repeat (3) begin
      @(negedge fb_clk);
      check_reset_values("during reset");
    end
    #0.9 rst_n = 1'b1;

    // Check the synchronous release
    repeat (32) begin
      @(negedge fb_clk);
      check_reset_values("after release");
    end
    finish_case("reset_midrun");
    run_case("tone_after_reset", MODE_TONE, 4'd6, 12'd0, 16'd1311, 12'd3277, 3'd0, 500, 5, 8);

    // Reset with fb_clk stopped
    errors = 0;
    checks = 0;
    $display("case reset_clock_stopped: reset while fb_clk is stopped");
    @(negedge fb_clk);
    fb_clk_enable = 1'b0;
    #5 rst_n = 1'b0;
    #0.1;
    check_reset_values("with the clock stopped");
    update = 1'b0;
    #20 fb_clk_enable = 1'b1;
    repeat (4) begin
      @(negedge fb_clk);
      check_reset_values("clock restarted in reset");
    end
    rst_n = 1'b1;
    repeat (16) begin
      @(negedge fb_clk);
      check_reset_values("after release");
    end
    finish_case("reset_clock_stopped");

    if (failed != 0) $fatal(0, "modulator testbench failed");
    $finish(0);
  end

  // Summary line
  final $display("%0d passed, %0d failed", passed, failed);

endmodule
