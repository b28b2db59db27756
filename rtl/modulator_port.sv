// Request port to the modulator

module modulator_port #(
  parameter int TIMEOUT = 512
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear_n,
  input  logic        request,
  input  logic        request_hold_tone,
  input  logic [1:0]  request_mode,
  input  logic [3:0]  request_n0,
  input  logic [11:0] request_fraction,
  input  logic [15:0] request_tone_step,
  input  logic [11:0] request_amplitude,
  input  logic [2:0]  request_seed,
  input  logic [1:0]  request_gate_width,
  input  logic        update_done,
  input  logic        output_valid,
  output logic        update,
  output logic        hold_tone,
  output logic [1:0]  mode,
  output logic [3:0]  n0,
  output logic [11:0] fraction,
  output logic [15:0] tone_step,
  output logic [11:0] amplitude,
  output logic [2:0]  seed,
  output logic [1:0]  gate_width,
  output logic        done,
  output logic        timeout
);

  typedef enum logic [2:0] {
    IDLE,
    LAUNCH,
    ACKNOWLEDGE,
    GUARD,
    SETTLE
  } state_t;

  state_t      state;
  logic        done_meta;
  logic        done_sync;
  logic        valid_meta;
  logic        valid_sync;
  logic        queued;
  logic        queued_hold_tone;
  logic [1:0]  queued_mode;
  logic [3:0]  queued_n0;
  logic [11:0] queued_fraction;
  logic [15:0] queued_tone_step;
  logic [11:0] queued_amplitude;
  logic [2:0]  queued_seed;
  logic [1:0]  queued_gate_width;
  logic [9:0]  timer;
  logic        timing;
  logic [1:0]  guard;

  // Synchronise the answers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_meta  <= 1'b0;
      done_sync  <= 1'b0;
      valid_meta <= 1'b0;
      valid_sync <= 1'b0;
    end else begin
      done_meta  <= update_done;
      done_sync  <= done_meta;
      valid_meta <= output_valid;
      valid_sync <= valid_meta;
    end
  end

  // Queue the latest request
  // The controls must hold still while a request is open, so a new request
  // waits here until the modulator has answered the last one.
  always_ff @(posedge clk) begin
    if (!clear_n) begin
      queued            <= 1'b0;
      queued_hold_tone  <= 1'b0;
      queued_mode       <= '0;
      queued_n0         <= '0;
      queued_fraction   <= '0;
      queued_tone_step  <= '0;
      queued_amplitude  <= '0;
      queued_seed       <= '0;
      queued_gate_width <= '0;
    end else if (request) begin
      queued            <= 1'b1;
      queued_hold_tone  <= request_hold_tone;
      queued_mode       <= request_mode;
      queued_n0         <= request_n0;
      queued_fraction   <= request_fraction;
      queued_tone_step  <= request_tone_step;
      queued_amplitude  <= request_amplitude;
      queued_seed       <= request_seed;
      queued_gate_width <= request_gate_width;
    end else if (state == IDLE && queued) begin
      queued            <= 1'b0;
    end
  end

  // Toggle update for each request
  // update crosses into fb_clk, so it keeps an asynchronous reset and no
  // request appears while ref_clk is stopped in reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      update <= 1'b0;
    end else if (state == LAUNCH) begin
      update <= ~update;
    end
  end

  // Run the handshake
  always_ff @(posedge clk) begin
    if (!clear_n) begin
      state      <= IDLE;
      hold_tone  <= 1'b0;
      mode       <= '0;
      n0         <= 4'd12;
      fraction   <= '0;
      tone_step  <= '0;
      amplitude  <= '0;
      seed       <= '0;
      gate_width <= '0;
      guard      <= '0;
      done       <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: begin
          if (queued && !request) begin
            hold_tone  <= queued_hold_tone;
            mode       <= queued_mode;
            n0         <= queued_n0;
            fraction   <= queued_fraction;
            tone_step  <= queued_tone_step;
            amplitude  <= queued_amplitude;
            seed       <= queued_seed;
            gate_width <= queued_gate_width;
            state      <= LAUNCH;
          end
        end
        LAUNCH: begin
          state <= ACKNOWLEDGE;
        end
        ACKNOWLEDGE: begin
          if (done_sync == update) begin
            guard <= '0;
            state <= GUARD;
          end
        end
        GUARD: begin
          // Let output_valid from before the request drain away
          guard <= guard + 2'd1;
          if (guard == 2'd3) state <= SETTLE;
        end
        SETTLE: begin
          if (valid_sync) begin
            done  <= !queued && !request;
            state <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

  // Time the request
  // A modulator whose fb_clk has stopped never answers. The time-out reports it
  // once, and the open request still completes if the clock returns.
  always_ff @(posedge clk) begin
    if (!clear_n) begin
      timer   <= '0;
      timing  <= 1'b0;
      timeout <= 1'b0;
    end else begin
      timeout <= 1'b0;
      if (request) begin
        timer  <= '0;
        timing <= 1'b1;
      end else if (done) begin
        timing <= 1'b0;
      end else if (timing) begin
        timer <= timer + 10'd1;
        if (timer == 10'(TIMEOUT - 1)) begin
          timeout <= 1'b1;
          timing  <= 1'b0;
        end
      end
    end
  end

endmodule
