// Threshold counter and search for A*

module threshold_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear_n,
  input  logic        late,
  input  logic        gate,
  input  logic        tone_started,
  input  logic        start,
  input  logic        abort,
  input  logic [3:0]  amplitude_bits,
  input  logic [15:0] window,
  input  logic [15:0] settle,
  input  logic [15:0] count_threshold,
  input  logic        request_done,
  input  logic        request_timeout,
  output logic        late_captured,
  output logic        request,
  output logic [11:0] request_amplitude,
  output logic [2:0]  request_seed,
  output logic [12:0] result,
  output logic [15:0] last_count,
  output logic        done,
  output logic        failed
);

  typedef enum logic [2:0] {
    IDLE,
    REQUEST,
    ANSWER,
    SETTLE,
    COUNT,
    DECIDE
  } state_t;

  state_t      state;
  logic        late_meta;
  logic        gate_meta;
  logic        gate_captured;
  logic [2:0]  seed;
  logic        descending;
  logic [2:0]  windows_done;
  logic [15:0] timer;
  logic [15:0] total;
  logic [3:0]  last_bit;
  logic [12:0] resolution;
  logic [12:0] first_trial;
  logic        rising;
  logic [12:0] lower;
  logic [12:0] upper;
  logic [12:0] next_lower;
  logic [12:0] next_upper;
  logic        next_rising;
  logic [12:0] trial;
  logic [15:0] window_cycles;
  logic [15:0] settle_cycles;
  logic        crossed;

  // Capture late and the gate bit on the falling edge
  // Both pass two flip-flops on the same edge, so the pair that reaches the
  // counter always belongs to the same reference cycle.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      late_meta     <= 1'b0;
      late_captured <= 1'b0;
      gate_meta     <= 1'b0;
      gate_captured <= 1'b0;
    end else begin
      late_meta     <= late;
      late_captured <= late_meta;
      gate_meta     <= gate;
      gate_captured <= gate_meta;
    end
  end

  assign window_cycles = (window == '0) ? 16'd1 : window;
  assign crossed       = (total > count_threshold);
  assign settle_cycles = (settle == '0) ? 16'd1 : settle;
  assign last_bit      = (amplitude_bits == 4'd0 || amplitude_bits > 4'd12) ? 4'd0 : 4'd12 - amplitude_bits;
  assign resolution    = 13'd1 << last_bit;
  assign first_trial   = (resolution > 13'd16) ? resolution : 13'd16;

  // Bracket A* after a reading
  // The amplitude doubles from a small start until a reading crosses, and the
  // bracket is then halved down to the resolution. No trial goes above twice
  // A*, which keeps the loop's phase excursion near tau_th during the search.
  always_comb begin
    next_lower  = lower;
    next_upper  = upper;
    next_rising = rising;
    if (crossed) begin
      next_upper  = trial;
      next_rising = 1'b0;
    end else begin
      next_lower = trial;
      if (rising && trial == 13'd2048) next_rising = 1'b0;
    end
  end

  // Search the amplitude
  // Each trial reads eight windows, one from each seed. The seed walks up and
  // down by one step a window, so the divider phase moves by only 1/16 VCO
  // cycle between windows.
  always_ff @(posedge clk) begin
    if (!clear_n) begin
      state             <= IDLE;
      seed              <= '0;
      descending        <= 1'b0;
      windows_done      <= '0;
      timer             <= '0;
      total             <= '0;
      rising            <= 1'b0;
      lower             <= '0;
      upper             <= '0;
      trial             <= '0;
      request           <= 1'b0;
      request_amplitude <= '0;
      request_seed      <= '0;
      result            <= '0;
      last_count        <= '0;
      done              <= 1'b0;
      failed            <= 1'b0;
    end else begin
      request <= 1'b0;
      done    <= 1'b0;
      failed  <= 1'b0;
      if (tone_started) begin
        seed         <= '0;
        request_seed <= '0;
        descending   <= 1'b0;
      end
      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              rising <= 1'b1;
              lower  <= '0;
              upper  <= 13'd4096;
              trial  <= first_trial;
              state  <= REQUEST;
            end
          end

          // Start one reading
          REQUEST: begin
            windows_done      <= '0;
            total             <= '0;
            descending        <= (seed != 3'd0);
            request           <= 1'b1;
            request_amplitude <= trial[11:0];
            request_seed      <= seed;
            state             <= ANSWER;
          end

          ANSWER: begin
            if (request_timeout) begin
              failed <= 1'b1;
              state  <= IDLE;
            end else if (request_done && !request) begin
              // Skip an answer in the strobe's cycle, which the port has not
              // yet registered, as it belongs to an earlier request
              timer <= '0;
              state <= SETTLE;
            end
          end

          SETTLE: begin
            timer <= timer + 16'd1;
            if (timer >= settle_cycles - 16'd1) begin
              timer <= '0;
              state <= COUNT;
            end
          end

          // Count late in gated cycles
          COUNT: begin
            timer <= timer + 16'd1;
            if (late_captured && gate_captured && total != 16'hffff) total <= total + 16'd1;
            if (timer >= window_cycles - 16'd1) begin
              windows_done <= windows_done + 3'd1;
              if (windows_done == 3'd7) begin
                state <= DECIDE;
              end else begin
                seed              <= descending ? seed - 3'd1 : seed + 3'd1;
                request           <= 1'b1;
                request_amplitude <= trial[11:0];
                request_seed      <= descending ? seed - 3'd1 : seed + 3'd1;
                state             <= ANSWER;
              end
            end
          end

          // Double, or halve the bracket down to the resolution
          DECIDE: begin
            last_count <= total;
            lower      <= next_lower;
            upper      <= next_upper;
            rising     <= next_rising;
            if (next_rising) begin
              trial <= trial << 1;
              state <= REQUEST;
            end else if (next_upper - next_lower <= resolution) begin
              result <= next_upper;
              done   <= 1'b1;
              state  <= IDLE;
            end else begin
              trial <= (next_lower + next_upper) >> 1;
              state <= REQUEST;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
