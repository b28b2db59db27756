// Band search

module band_search #(
  parameter int WIDTH  = 10,
  parameter int WINDOW = 64
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             abort,
  input  logic [15:0]      settle,
  input  logic [WIDTH-1:0] fb_total,
  output logic [2:0]       band,
  output logic [1:0]       preset,
  output logic             active,
  output logic             done,
  output logic             failed
);

  localparam logic [1:0] PRESET_MIDDLE = 2'd1;
  localparam logic [1:0] PRESET_LOW    = 2'd2;
  localparam logic [1:0] PRESET_HIGH   = 2'd3;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    COUNT,
    DECIDE
  } state_t;

  typedef enum logic [1:0] {
    BINARY,
    NEIGHBOUR,
    EDGE
  } phase_t;

  state_t           state;
  phase_t           phase;
  logic [15:0]      timer;
  logic [WIDTH-1:0] window_start;
  logic [WIDTH-1:0] count;
  logic [1:0]       bit_index;
  logic [2:0]       code;
  logic [2:0]       trial;
  logic [WIDTH-1:0] lower_count;
  logic [WIDTH-1:0] upper_count;
  logic             last_kept;
  logic [15:0]      settle_cycles;
  logic             kept;
  logic [2:0]       next_trial;

  // Distance of a count from 64
  function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
    distance = (value >= WIDTH'(WINDOW)) ? value - WIDTH'(WINDOW) : WIDTH'(WINDOW) - value;
  endfunction

  assign count         = fb_total - window_start;
  assign kept          = (count <= WIDTH'(WINDOW));
  assign next_trial    = (kept ? trial : code) | (3'd1 << (bit_index - 2'd1));
  assign settle_cycles = (settle == '0) ? 16'd1 : settle;
  // Stay active through the done cycle, so the result hands over without a gap
  assign active        = (state != IDLE) || done;

  // Search the bands
  // A count at or below 64 keeps the trial bit, since the ring then runs at or
  // below the target in that band. The bracket that the binary steps leave is
  // closed by one more count, and the band whose count is nearer 64 is kept.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state        <= IDLE;
      phase        <= BINARY;
      timer        <= '0;
      window_start <= '0;
      bit_index    <= '0;
      code         <= '0;
      trial        <= 3'd4;
      lower_count  <= '0;
      upper_count  <= '0;
      last_kept    <= 1'b0;
      band         <= 3'd4;
      preset       <= PRESET_MIDDLE;
      done         <= 1'b0;
      failed       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              phase     <= BINARY;
              bit_index <= 2'd2;
              code      <= 3'd0;
              trial     <= 3'd4;
              band      <= 3'd4;
              preset    <= PRESET_MIDDLE;
              failed    <= 1'b0;
              timer     <= '0;
              state     <= SETTLE;
            end
          end

          // Wait for vctrl and the ring
          SETTLE: begin
            timer <= timer + 16'd1;
            if (timer >= settle_cycles - 16'd1) begin
              timer        <= '0;
              window_start <= fb_total;
              state        <= COUNT;
            end
          end

          // Count fb cycles over 64 reference cycles
          // window_start holds fb_total from the cycle before the count began,
          // so the state changes one edge early and DECIDE's difference spans
          // exactly 64 cycles.
          COUNT: begin
            timer <= timer + 16'd1;
            if (timer == 16'(WINDOW - 2)) state <= DECIDE;
          end

          DECIDE: begin
            state <= SETTLE;
            timer <= '0;
            case (phase)
              BINARY: begin
                if (kept) begin
                  code        <= trial;
                  lower_count <= count;
                  last_kept   <= 1'b1;
                end else begin
                  upper_count <= count;
                  last_kept   <= 1'b0;
                end
                if (bit_index != 2'd0) begin
                  bit_index <= bit_index - 2'd1;
                  trial     <= next_trial;
                  band      <= next_trial;
                end else if (kept) begin
                  // Count the band above, or recheck band 7 at the high edge
                  if (trial == 3'd7) begin
                    if (count == WIDTH'(WINDOW)) begin
                      state <= IDLE;
                      done  <= 1'b1;
                    end else begin
                      phase  <= EDGE;
                      preset <= PRESET_HIGH;
                    end
                  end else begin
                    phase <= NEIGHBOUR;
                    trial <= trial + 3'd1;
                    band  <= trial + 3'd1;
                  end
                end else begin
                  // Count the band below
                  phase <= NEIGHBOUR;
                  trial <= code;
                  band  <= code;
                end
              end

              NEIGHBOUR: begin
                if (!last_kept && code == 3'd0 && count > WIDTH'(WINDOW)) begin
                  // Band 0 counts high as well, so recheck it at the low edge
                  phase  <= EDGE;
                  preset <= PRESET_LOW;
                end else begin
                  // Keep the nearer of the bracket's two bands
                  if (last_kept) begin
                    band <= (distance(count) < distance(lower_count)) ? trial : code;
                  end else begin
                    band <= (distance(upper_count) < distance(count)) ? code + 3'd1 : code;
                  end
                  state <= IDLE;
                  done  <= 1'b1;
                end
              end

              default: begin
                // Only a target still outside the end band fails
                failed <= (preset == PRESET_HIGH) ? (count < WIDTH'(WINDOW)) : (count > WIDTH'(WINDOW));
                state  <= IDLE;
                done   <= 1'b1;
              end
            endcase
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
