// Lock and loss-of-lock detector

module lock_detector #(
  parameter int WIDTH        = 10,
  parameter int WINDOW       = 32,
  parameter int LATE_LIMIT   = 4,
  parameter int RUNAWAY_BELOW = 24
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             hold,
  input  logic             ignore_late,
  input  logic [WIDTH-1:0] fb_total,
  input  logic             late,
  output logic             locked,
  output logic             judged,
  output logic             lost,
  output logic             runaway
);

  logic [4:0]       cycle;
  logic [WIDTH-1:0] window_start;
  logic [WIDTH-1:0] fb_count;
  logic [5:0]       late_count;
  logic             window_end;
  logic             counts_equal;
  logic             too_late;
  logic             too_slow;

  // Close a window every 32 reference cycles
  assign window_end   = (cycle == 5'(WINDOW - 1));
  assign fb_count     = fb_total - window_start;
  assign counts_equal = (fb_count == WIDTH'(WINDOW));
  assign too_late     = !ignore_late && (late_count >= 6'(LATE_LIMIT));
  assign too_slow     = (fb_count < WIDTH'(RUNAWAY_BELOW));

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      cycle        <= '0;
      window_start <= '0;
      late_count   <= '0;
      locked       <= 1'b0;
      judged       <= 1'b0;
      lost         <= 1'b0;
      runaway      <= 1'b0;
    end else begin
      judged  <= 1'b0;
      lost    <= 1'b0;
      runaway <= 1'b0;
      if (!enable) begin
        cycle        <= '0;
        window_start <= fb_total;
        late_count   <= '0;
        locked       <= 1'b0;
      end else if (hold) begin
        cycle        <= '0;
        window_start <= fb_total;
        late_count   <= '0;
      end else if (window_end) begin
        judged       <= 1'b1;
        cycle        <= '0;
        window_start <= fb_total;
        late_count   <= '0;

        // Judge the window
        // The late flag of this cycle is left out of the window's count and
        // starts the next one, so no flag is lost.
        if (too_slow) begin
          locked  <= 1'b0;
          runaway <= 1'b1;
        end else if (locked && (!counts_equal || too_late)) begin
          locked <= 1'b0;
          lost   <= 1'b1;
        end else if (!locked && counts_equal && late_count == '0) begin
          locked <= 1'b1;
        end
        late_count <= {5'd0, late && !ignore_late};
      end else begin
        cycle <= cycle + 5'd1;
        if (late && !ignore_late && late_count != '1) late_count <= late_count + 6'd1;
      end
    end
  end

endmodule
