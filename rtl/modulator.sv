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
  output logic               update_done,
  output logic        [3:0]  n_prog,
  output logic signed [25:0] phase_error
);

  localparam logic [1:0] MODE_OFF      = 2'd0;
  localparam logic [1:0] MODE_CONSTANT = 2'd1;
  localparam logic [1:0] MODE_TONE     = 2'd2;

  logic [1:0]         reset_pipe;
  logic               fb_rst_n;
  logic               update_meta;
  logic               update_sync;
  logic               start;
  logic [1:0]         mode_reg;
  logic [3:0]         n0_reg;
  logic [11:0]        fraction_reg;
  logic [15:0]        tone_step_reg;
  logic [11:0]        amplitude_reg;
  logic               running;
  logic [1:0]         fill;
  logic               advance;
  logic signed [24:0] d;
  logic [24:0]        x;
  logic signed [2:0]  y;
  logic signed [25:0] mash_phase_error;

  // Release reset on fb_clk
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_pipe <= 2'b00;
    end else begin
      reset_pipe <= {reset_pipe[0], 1'b1};
    end
  end

  assign fb_rst_n = reset_pipe[1];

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

  assign start = update_sync ^ update_done;

  // Take controls on a new request
  // The controls cross from ref_clk unsynchronised. They must hold still from
  // the update toggle until update_done answers, so they are stable here.
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      update_done   <= 1'b0;
      mode_reg      <= MODE_OFF;
      n0_reg        <= RESET_N0;
      fraction_reg  <= '0;
      tone_step_reg <= '0;
      amplitude_reg <= '0;
    end else if (start) begin
      update_done   <= update_sync;
      mode_reg      <= mode;
      n0_reg        <= n0;
      fraction_reg  <= fraction;
      tone_step_reg <= tone_step;
      amplitude_reg <= amplitude;
    end
  end

  assign running = (mode_reg == MODE_CONSTANT) || (mode_reg == MODE_TONE);

  // Wait for the sine pipeline
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fill <= 2'b00;
    end else if (start) begin
      fill <= 2'b00;
    end else if (running) begin
      fill <= {fill[0], 1'b1};
    end
  end

  assign advance = running && fill[1];

  // Tone source
  sine_generator tone (
    .clk       (fb_clk),
    .rst_n     (fb_rst_n),
    .start     (start),
    .tone_step (tone_step_reg),
    .amplitude (amplitude_reg),
    .d         (d)
  );

  // Select modulator input
  // Inverting the sign bit of d adds one half in offset binary.
  assign x = (mode_reg == MODE_TONE) ? {~d[24], d[23:0]} : {fraction_reg, 13'd0};

  // Delta-sigma core
  mash11 core (
    .clk         (fb_clk),
    .rst_n       (fb_rst_n),
    .start       (start),
    .start_state ({1'b0, seed, 21'd0}),
    .advance     (advance),
    .x           (x),
    .y           (y),
    .phase_error (mash_phase_error)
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

endmodule
