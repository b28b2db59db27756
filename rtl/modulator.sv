// Feedback divider modulator

module modulator #(
  parameter logic [3:0] RESET_N0 = 4'd12
) (
  input  logic               fb_clk,
  input  logic               rst_n,
  input  logic               update,
  input  logic        [1:0]  mode,
  input  logic        [3:0]  n0,
  input  logic        [11:0] fraction,
  input  logic        [15:0] tone_step,
  input  logic        [11:0] amplitude,
  input  logic        [2:0]  seed,
  input  logic               hold_tone = 1'b0,
  input  logic        [1:0]  gate_width = 2'd0,
  input  logic        [3:0]  sweep = 4'd0,
  output logic               update_done,
  output logic        [3:0]  n_prog,
  output logic signed [25:0] phase_error,
  output logic               output_valid,
  output logic               gate
);

  localparam logic [1:0] MODE_OFF      = 2'd0;
  localparam logic [1:0] MODE_CONSTANT = 2'd1;
  localparam logic [1:0] MODE_TONE     = 2'd2;

  logic [1:0]         reset_pipe;
  logic               fb_rst_n;
  logic [1:0]         clear_pipe;
  logic               fb_clear_n;
  logic               update_meta;
  logic               update_sync;
  logic               request;
  logic               start;
  logic               adjust;
  logic               mode_change;
  logic [1:0]         mode_reg;
  logic [3:0]         n0_reg;
  logic [11:0]        fraction_reg;
  logic [15:0]        tone_step_reg;
  logic [11:0]        amplitude_reg;
  logic [2:0]         seed_reg;
  logic [1:0]         gate_width_reg;
  logic [3:0]         sweep_reg;
  logic [1:0]         mode_next;
  logic [11:0]        fraction_next;
  logic [11:0]        amplitude_next;
  logic               request_next;
  logic [11:0]        amplitude_after;
  logic [3:0]         sweep_next;
  logic signed [18:0] product_low;
  logic signed [18:0] product_high;
  logic [25:0]        swept;
  logic [24:0]        x_next;
  logic signed [25:0] gate_limit;
  logic               running;
  logic [1:0]         fill;
  logic               advance;
  logic [24:0]        x;
  logic signed [2:0]  y;
  logic signed [25:0] mash_phase_error;
  logic               amplitude_applied_ahead;
  logic               amplitude_settled_ahead;
  logic               amplitude_applied;
  logic               amplitude_settled;
  logic               seed_stepped;
  logic               seed_settled;
  logic [2:0]         quiet;
  logic               phase_small;
  logic               gate_ahead;

  // Release reset on fb_clk
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_pipe <= 2'b00;
    end else begin
      reset_pipe <= {reset_pipe[0], 1'b1};
    end
  end

  assign fb_rst_n = reset_pipe[1];

  // Release the synchronous reset on fb_clk
  // Only the outputs and the synchronisers keep an asynchronous reset. Every
  // other register clears on the edges that this second copy of the
  // synchroniser holds low, which release together with fb_rst_n.
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      clear_pipe <= 2'b00;
    end else begin
      clear_pipe <= {clear_pipe[0], 1'b1};
    end
  end

  assign fb_clear_n = clear_pipe[1];

  // Synchronise update toggle
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      update_meta <= 1'b0;
      update_sync <= 1'b0;
    end else begin
      update_meta <= update;
      update_sync <= update_meta;
    end
  end

  // Split requests
  // A request with hold_tone high keeps the tone phase, the accumulators and
  // N0 running. It changes the amplitude, the seed and the fraction, and moves
  // between modes 1 and 2, so a test can ramp the mean ratio without a restart.
  assign request     = update_sync ^ update_done;
  assign start       = request && !hold_tone;
  assign adjust      = request && hold_tone;
  assign mode_change = running && (mode == MODE_CONSTANT || mode == MODE_TONE);

  // Answer a request
  // update_done crosses into ref_clk, so it keeps an asynchronous reset and is
  // defined while fb_clk is stopped.
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      update_done <= 1'b0;
    end else if (request) begin
      update_done <= update_sync;
    end
  end

  // Take controls on a new request
  // The controls cross from ref_clk unsynchronised. They must hold still from
  // the update toggle until update_done answers, so they are stable here.
  always_ff @(posedge fb_clk) begin
    if (!fb_clear_n) begin
      mode_reg       <= MODE_OFF;
      n0_reg         <= RESET_N0;
      fraction_reg   <= '0;
      tone_step_reg  <= '0;
      amplitude_reg  <= '0;
      seed_reg       <= '0;
      gate_width_reg <= '0;
      sweep_reg      <= '0;
    end else if (start) begin
      mode_reg       <= mode;
      n0_reg         <= n0;
      fraction_reg   <= fraction;
      tone_step_reg  <= tone_step;
      amplitude_reg  <= amplitude;
      seed_reg       <= seed;
      gate_width_reg <= gate_width;
      sweep_reg      <= sweep;
    end else if (adjust) begin
      fraction_reg   <= fraction;
      amplitude_reg  <= amplitude;
      seed_reg       <= seed;
      gate_width_reg <= gate_width;
      sweep_reg      <= sweep;
      if (mode_change) mode_reg <= mode;
    end
  end

  assign running = (mode_reg == MODE_CONSTANT) || (mode_reg == MODE_TONE);

  // Wait for the sine pipeline
  always_ff @(posedge fb_clk) begin
    if (!fb_clear_n) begin
      fill <= 2'b00;
    end else if (start) begin
      fill <= 2'b00;
    end else if (running) begin
      fill <= {fill[0], 1'b1};
    end
  end

  assign advance = running && fill[1];

  // Take the next controls
  // The sine pipeline and the input register work one cycle ahead of the
  // first accumulator, so they use the values that the control registers take
  // on this edge.
  assign mode_next      = (start || (adjust && mode_change)) ? mode : mode_reg;
  assign fraction_next  = request ? fraction : fraction_reg;
  assign amplitude_next = request ? amplitude : amplitude_reg;
  assign sweep_next     = request ? sweep : sweep_reg;

  // Foresee the next cycle's amplitude
  // A request in the next cycle shows already in the synchroniser's first
  // stage, and the controls hold still from before its toggle.
  assign request_next    = update_meta ^ (request ? update_sync : update_done);
  assign amplitude_after = request_next ? amplitude : amplitude_next;

  // Tone source
  sine_generator tone (
    .clk               (fb_clk),
    .rst_n             (fb_clear_n),
    .start             (start),
    .start_tone_step   (tone_step),
    .tone_step         (tone_step_reg),
    .amplitude         (amplitude_next),
    .amplitude_after   (amplitude_after),
    .product_low       (product_low),
    .product_high      (product_high),
    .amplitude_applied (amplitude_applied_ahead),
    .amplitude_settled (amplitude_settled_ahead)
  );

  // Align the amplitude flags with the accumulator
  always_ff @(posedge fb_clk) begin
    if (!fb_clear_n) begin
      amplitude_applied <= 1'b0;
      amplitude_settled <= 1'b1;
    end else begin
      amplitude_applied <= amplitude_applied_ahead;
      amplitude_settled <= amplitude_settled_ahead;
    end
  end

  // Register modulator input
  // The input is 1/2 + d, with d = product_low + 64 product_high from the sine
  // generator's two half products. In tone mode it also carries sweep / 4096,
  // which turns the first accumulator's offset slowly through every value, so
  // that the cycles that pass the gate fall at every phase of the tone. The
  // loop tracks this small frequency offset with no phase error. The four
  // terms form one sum, which never goes negative and stays below 2^26, so
  // it is exact modulo 2^26. It saturates, which only amplitudes above 0.498
  // can reach. The register keeps this sum and the mode's select out of the
  // first accumulator's cycle.
  assign swept  = 26'(product_low) + (26'(product_high) << 6) + 26'h1000000
                + {9'd0, sweep_next, 13'd0};
  assign x_next = (mode_next != MODE_TONE) ? {fraction_next, 13'd0}
                : (swept[25] ? 25'h1ffffff : swept[24:0]);

  always_ff @(posedge fb_clk) begin
    if (!fb_clear_n) begin
      x <= '0;
    end else begin
      x <= x_next;
    end
  end

  // Delta-sigma core
  mash11 core (
    .clk         (fb_clk),
    .rst_n       (fb_clear_n),
    .start       (start),
    .start_seed   (seed),
    .seed         (seed_reg),
    .advance      (advance),
    .x            (x),
    .y            (y),
    .phase_error  (mash_phase_error),
    .seed_stepped (seed_stepped),
    .seed_settled (seed_settled)
  );

  // Register divider word
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      n_prog      <= RESET_N0;
      phase_error <= '0;
    end else if (start) begin
      n_prog      <= n0;
      phase_error <= '0;
    end else begin
      n_prog      <= n0_reg + 4'(y);
      phase_error <= mash_phase_error;
    end
  end

  // Report valid output
  // Every change restarts the count, so output_valid rises seven cycles after
  // the last change has entered the accumulators.
  always_ff @(posedge fb_clk) begin
    if (!fb_clear_n) begin
      quiet <= '0;
    end else if (request || (amplitude_applied && mode_reg == MODE_TONE) || seed_stepped) begin
      quiet <= '0;
    end else if (quiet != 3'd7) begin
      quiet <= quiet + 3'd1;
    end
  end

  assign output_valid = fb_clear_n
                     && (quiet == 3'd7)
                     && (!running || seed_settled)
                     && (mode_reg != MODE_TONE || amplitude_settled);

  // Gate on small quantisation error
  // phase_error after edge j describes fb edge j + 2, so the bit passes one
  // more register and gate after edge j describes edge j itself. The limit is
  // 1/16 VCO cycle, halved gate_width times.
  assign gate_limit  = 26'sd2097152 >>> gate_width_reg;
  assign phase_small = (phase_error > -gate_limit) && (phase_error < gate_limit);

  always_ff @(posedge fb_clk) begin
    if (!fb_clear_n) begin
      gate_ahead <= 1'b0;
    end else begin
      gate_ahead <= phase_small;
    end
  end

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gate <= 1'b0;
    end else begin
      gate <= gate_ahead;
    end
  end

endmodule
