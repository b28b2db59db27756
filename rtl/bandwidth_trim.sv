// Bandwidth trim

module bandwidth_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [12:0] target,
  input  logic [15:0] settle,
  input  logic        reading_done,
  input  logic        reading_failed,
  input  logic [12:0] reading,
  output logic        reading_start,
  output logic [3:0]  trim,
  output logic        active,
  output logic        done,
  output logic        failed,
  output logic        beyond
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    MEASURE,
    DECIDE
  } state_t;

  state_t      state;
  logic        neighbour;
  logic [1:0]  bit_index;
  logic [3:0]  code;
  logic [3:0]  trial;
  logic [12:0] lower_reading;
  logic [12:0] upper_reading;
  logic [12:0] last_reading;
  logic        last_kept;
  logic [15:0] timer;
  logic [15:0] settle_cycles;
  logic        kept;
  logic [3:0]  next_trial;

  // Distance of a reading from the target
  function automatic logic [12:0] distance(input logic [12:0] value, input logic [12:0] aim);
    distance = (value >= aim) ? value - aim : aim - value;
  endfunction

  assign settle_cycles = (settle == '0) ? 16'd1 : settle;
  assign kept          = (last_reading <= target);
  assign next_trial    = (kept ? trial : code) | (4'd1 << (bit_index - 2'd1));
  // Stay active through the done cycle, so the result hands over without a gap
  assign active        = (state != IDLE) || done;

  // Search the pump code
  // A* rises with the code, because more pump current widens the loop and
  // leaves less error at the tone. A reading at or below the target keeps the
  // bit, and one more reading closes the bracket as in the band search.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state         <= IDLE;
      neighbour     <= 1'b0;
      bit_index     <= '0;
      code          <= '0;
      trial         <= '0;
      lower_reading <= '0;
      upper_reading <= '0;
      last_reading  <= '0;
      last_kept     <= 1'b0;
      timer         <= '0;
      trim          <= 4'd6;
      reading_start <= 1'b0;
      done          <= 1'b0;
      failed        <= 1'b0;
      beyond        <= 1'b0;
    end else begin
      reading_start <= 1'b0;
      done          <= 1'b0;
      failed        <= 1'b0;
      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              neighbour <= 1'b0;
              bit_index <= 2'd3;
              code      <= '0;
              trial     <= 4'd8;
              trim      <= 4'd8;
              beyond    <= 1'b0;
              timer     <= '0;
              state     <= SETTLE;
            end
          end

          // Let the loop settle on the new pump current
          SETTLE: begin
            timer <= timer + 16'd1;
            if (timer >= settle_cycles - 16'd1) begin
              reading_start <= 1'b1;
              state         <= MEASURE;
            end
          end

          MEASURE: begin
            if (reading_failed) begin
              failed <= 1'b1;
              state  <= IDLE;
            end else if (reading_done) begin
              last_reading <= reading;
              state        <= DECIDE;
            end
          end

          DECIDE: begin
            timer <= '0;
            state <= SETTLE;
            if (!neighbour) begin
              if (kept) begin
                code          <= trial;
                lower_reading <= last_reading;
                last_kept     <= 1'b1;
              end else begin
                upper_reading <= last_reading;
                last_kept     <= 1'b0;
              end
              if (bit_index != 2'd0) begin
                bit_index <= bit_index - 2'd1;
                trial     <= next_trial;
                trim      <= next_trial;
              end else if (kept && trial == 4'd15) begin
                // Code 15 still reads below a target beyond the range
                beyond <= (last_reading < target);
                state  <= IDLE;
                done   <= 1'b1;
              end else begin
                neighbour <= 1'b1;
                trial     <= kept ? trial + 4'd1 : code;
                trim      <= kept ? trial + 4'd1 : code;
              end
            end else begin
              state <= IDLE;
              done  <= 1'b1;
              if (last_kept) begin
                trim <= (distance(last_reading, target) < distance(lower_reading, target)) ? trial : code;
              end else if (code == 4'd0 && last_reading > target) begin
                // Code 0 still reads above a target beyond the range
                trim   <= 4'd0;
                beyond <= 1'b1;
              end else begin
                trim <= (distance(upper_reading, target) < distance(last_reading, target)) ? code + 4'd1 : code;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
