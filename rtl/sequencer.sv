// Sequencer

module sequencer (
  input  logic        clk,
  input  logic        rst_n,

  // Commands and settings
  input  logic        retune,
  input  logic [3:0]  target,
  input  logic        command_search,
  input  logic        command_measure,
  input  logic        command_trim,
  input  logic        command_clear,
  input  logic [15:0] tone_step,
  input  logic [15:0] test_settle,
  input  logic [15:0] band_settle,
  input  logic [15:0] lock_timeout,

  // Table entry of the N in use
  input  logic [2:0]  entry_band,
  input  logic [3:0]  entry_trim,
  input  logic        entry_valid,
  output logic        store_band,
  output logic        store_trim,
  output logic        invalidate,

  // Modulator requests
  output logic        request,
  output logic        request_hold_tone,
  output logic [1:0]  request_mode,
  output logic [3:0]  request_n0,
  output logic [11:0] request_fraction,
  output logic [15:0] request_tone_step,
  output logic [11:0] request_amplitude,
  input  logic        request_done,
  input  logic        request_timeout,

  // Band search
  output logic        search_start,
  output logic        search_abort,
  input  logic        search_active,
  input  logic        search_done,
  input  logic        search_failed,
  input  logic [2:0]  search_band,
  input  logic [1:0]  search_preset,

  // Lock detector
  output logic        lock_enable,
  output logic        lock_hold,
  output logic        ignore_late,
  input  logic        lock_locked,
  input  logic        lock_judged,
  input  logic        lock_lost,
  input  logic        lock_runaway,

  // Threshold counter and trim
  output logic        tone_started,
  output logic        measure_start,
  output logic        test_abort,
  input  logic        measure_done,
  input  logic        measure_failed,
  output logic        trim_start,
  input  logic        trim_active,
  input  logic        trim_done,
  input  logic        trim_failed,
  input  logic        trim_beyond,
  input  logic [3:0]  trim_code,

  // Outputs and status
  output logic [2:0]  band,
  output logic [3:0]  trim,
  output logic [1:0]  preset,
  output logic        locked,
  output logic        cal_fail,
  output logic        busy,
  output logic [3:0]  n_in_use,
  output logic [3:0]  state_code,
  output logic        error_event,
  output logic        lost_event,
  output logic        timeout_event
);

  localparam logic [1:0] MODE_OFF      = 2'd0;
  localparam logic [1:0] MODE_CONSTANT = 2'd1;
  localparam logic [1:0] MODE_TONE     = 2'd2;

  localparam logic [1:0] PRESET_OFF    = 2'd0;
  localparam logic [1:0] PRESET_MIDDLE = 2'd1;
  localparam logic [1:0] PRESET_LOW    = 2'd2;

  // Losses of lock before a held lock, the last of which ends the retune
  localparam logic [1:0] LOSS_LIMIT    = 2'd3;

  typedef enum logic [3:0] {
    IDLE,
    ENTRY,
    SEARCH_REQUEST,
    SEARCH,
    RELEASE,
    LOCK_WAIT,
    LOCKED,
    RUNAWAY,
    TEST_START,
    MEASURE,
    TRIM,
    TEST_STOP,
    FAIL_REQUEST,
    FAILED
  } state_t;

  state_t      state;
  logic        started;
  logic        waiting;
  logic        trimming;
  logic        searched;
  logic        runaway_seen;
  logic [1:0]  losses;
  logic        watching;
  logic        leave;
  logic        give_up;
  logic [15:0] timer;
  logic [15:0] band_settle_cycles;
  logic [15:0] lock_timeout_cycles;
  logic        idle_like;
  logic        testing;
  logic        start_retune;
  logic        answered;
  logic [2:0]  band_register;
  logic [3:0]  trim_register;
  logic [1:0]  preset_register;
  logic [3:0]  ramp_step;
  logic        pausing;
  logic        ramp_hold_tone;
  logic [1:0]  ramp_mode;
  logic [11:0] ramp_fraction;
  logic        ramp_last;
  logic [15:0] ramp_cycles;

  assign band_settle_cycles  = (band_settle == '0) ? 16'd1 : band_settle;
  assign lock_timeout_cycles = (lock_timeout == '0) ? 16'd1 : lock_timeout;
  assign ramp_cycles         = (test_settle[15:3] == '0) ? 16'd1 : {3'd0, test_settle[15:3]};

  // Ramp the mean ratio in steps of 1/16
  // A jump of the mean ratio from N to N + 1/2 is a frequency step that swings
  // the phase error by about 2 ns at N = 6, as far as the falling edge that
  // samples late and the gate bit. The test therefore starts from a constant 0,
  // steps the fraction to 1/2 and only then changes to the tone at zero
  // amplitude, all without a restart. The stop runs the same steps backwards.
  always_comb begin
    ramp_hold_tone = 1'b1;
    ramp_mode      = MODE_CONSTANT;
    ramp_fraction  = 12'd2048;
    ramp_last      = 1'b0;
    if (state == TEST_START) begin
      if (ramp_step == 4'd0) begin
        ramp_hold_tone = 1'b0;
        ramp_fraction  = 12'd0;
      end else if (ramp_step <= 4'd8) begin
        ramp_fraction = {ramp_step, 8'd0};
      end else begin
        ramp_mode = MODE_TONE;
        ramp_last = 1'b1;
      end
    end else begin
      if (ramp_step == 4'd0) begin
        ramp_mode = MODE_TONE;
      end else if (ramp_step <= 4'd9) begin
        ramp_fraction = {4'd9 - ramp_step, 8'd0};
      end else begin
        ramp_hold_tone = 1'b0;
        ramp_mode      = MODE_OFF;
        ramp_fraction  = 12'd0;
        ramp_last      = 1'b1;
      end
    end
  end

  assign idle_like    = (state == IDLE) || (state == LOCKED) || (state == FAILED);
  assign testing      = (state == TEST_START) || (state == MEASURE) || (state == TRIM)
                     || (state == TEST_STOP);
  assign start_retune = retune || !started;

  // Leave the lock wait on a runaway, and a lock or a test on either
  // The lock wait ignores a loss of lock, which a lock that stood before a
  // test can report there, and waits for a new lock or its time-out.
  assign watching     = (state == LOCKED) || testing;
  assign leave        = lock_runaway ? (watching || state == LOCK_WAIT) : (lock_lost && watching);

  // Give up on a runaway or a loss of lock that would only repeat
  // A runaway right after this retune's search, a second runaway, or a third
  // loss of lock before a lock has held for 65536 cycles ends the retune with
  // cal_fail.
  assign give_up      = lock_runaway ? (searched || runaway_seen) : (losses == LOSS_LIMIT - 2'd1);

  // Take an answer only for the request in flight
  // The port registers a request one cycle after this strobe, so an answer in
  // that cycle belongs to an earlier, abandoned request.
  assign answered     = request_done && !request;

  // Report the state
  always_comb begin
    case (state)
      IDLE:                     state_code = 4'd0;
      SEARCH_REQUEST, SEARCH:   state_code = 4'd1;
      ENTRY, RELEASE:           state_code = 4'd2;
      LOCK_WAIT:                state_code = 4'd3;
      LOCKED:                   state_code = 4'd4;
      RUNAWAY:                  state_code = 4'd5;
      TEST_START:               state_code = 4'd6;
      MEASURE:                  state_code = 4'd7;
      TRIM:                     state_code = 4'd8;
      TEST_STOP:                state_code = 4'd9;
      default:                  state_code = 4'd10;
    endcase
  end

  // Drive the outputs
  assign busy        = !idle_like;
  assign locked      = lock_locked;
  assign lock_enable = (state == LOCK_WAIT) || (state == LOCKED) || testing;
  assign lock_hold   = (state == TEST_START) || (state == TEST_STOP);
  assign ignore_late = testing;

  always_comb begin
    band   = band_register;
    trim   = trim_register;
    preset = preset_register;
    if (state == SEARCH && search_active) begin
      band   = search_band;
      preset = search_preset;
    end
    if (state == TRIM && trim_active) trim = trim_code;
  end

  // Step through the sequences
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state             <= IDLE;
      started           <= 1'b0;
      waiting           <= 1'b0;
      trimming          <= 1'b0;
      searched          <= 1'b0;
      runaway_seen      <= 1'b0;
      losses            <= '0;
      timer             <= '0;
      n_in_use          <= 4'd12;
      band_register     <= 3'd4;
      trim_register     <= 4'd6;
      preset_register   <= PRESET_MIDDLE;
      cal_fail          <= 1'b0;
      request           <= 1'b0;
      request_hold_tone <= 1'b0;
      ramp_step         <= '0;
      pausing           <= 1'b0;
      request_mode      <= MODE_OFF;
      request_n0        <= 4'd12;
      request_fraction  <= '0;
      request_tone_step <= '0;
      request_amplitude <= '0;
      search_start      <= 1'b0;
      search_abort      <= 1'b0;
      tone_started      <= 1'b0;
      measure_start     <= 1'b0;
      test_abort        <= 1'b0;
      trim_start        <= 1'b0;
      store_band        <= 1'b0;
      store_trim        <= 1'b0;
      invalidate        <= 1'b0;
      error_event       <= 1'b0;
      lost_event        <= 1'b0;
      timeout_event     <= 1'b0;
    end else begin
      request           <= 1'b0;
      request_hold_tone <= 1'b0;
      search_start  <= 1'b0;
      search_abort  <= 1'b0;
      tone_started  <= 1'b0;
      measure_start <= 1'b0;
      test_abort    <= 1'b0;
      trim_start    <= 1'b0;
      store_band    <= 1'b0;
      store_trim    <= 1'b0;
      invalidate    <= 1'b0;
      error_event   <= 1'b0;
      lost_event    <= 1'b0;
      timeout_event <= request_timeout;
      started       <= 1'b1;

      // Reject commands that do not fit the state
      if ((command_search && !idle_like)
          || (command_clear && !idle_like)
          || ((command_measure || command_trim) && state != LOCKED)) begin
        error_event <= 1'b1;
      end

      // Forget runaways and losses once a lock has held for 65536 cycles
      if (state == LOCKED && timer == 16'hffff) begin
        runaway_seen <= 1'b0;
        losses       <= '0;
      end

      if (start_retune) begin
        // Retune from any state
        // vctrl goes mid-window first, so that no band is ever applied with
        // the filter released or held at an edge.
        n_in_use        <= target;
        preset_register <= PRESET_MIDDLE;
        cal_fail     <= 1'b0;
        searched     <= 1'b0;
        runaway_seen <= 1'b0;
        losses       <= '0;
        waiting      <= 1'b0;
        search_abort <= 1'b1;
        test_abort   <= 1'b1;
        state        <= ENTRY;
      end else if (request_timeout && waiting) begin
        // An unanswered request ends the sequence
        // Unless the modulator was being set to mode 0 already, a request to
        // mode 0 waits in the port and takes effect if fb_clk returns, so the
        // modulator never stays at a fraction or in a tone in state failed.
        cal_fail   <= 1'b1;
        waiting    <= 1'b0;
        search_abort <= 1'b1;
        test_abort <= 1'b1;
        if (request_mode != MODE_OFF) begin
          request           <= 1'b1;
          request_hold_tone <= 1'b0;
          request_mode      <= MODE_OFF;
          request_n0        <= n_in_use;
        end
        state      <= FAILED;
      end else if (leave) begin
        // Search again, or give up
        // A runaway or loss that would only repeat ends the retune like a
        // time-out, with vctrl held low to keep the ring within the divider's
        // range. The counter and trim are idle outside a reading and a trim, so
        // the abort leaves them as they are there.
        invalidate <= 1'b1;
        lost_event <= lock_lost;
        test_abort <= testing;
        waiting    <= 1'b0;
        pausing    <= 1'b0;
        timer      <= '0;
        if (lock_runaway) runaway_seen <= 1'b1;
        if (lock_lost) losses <= losses + 2'd1;
        if (give_up) begin
          cal_fail        <= 1'b1;
          preset_register <= PRESET_LOW;
          if (testing) begin
            // Stop the tone before failing
            request      <= 1'b1;
            request_mode <= MODE_OFF;
            request_n0   <= n_in_use;
            waiting      <= 1'b1;
            state        <= FAIL_REQUEST;
          end else begin
            state <= FAILED;
          end
        end else if (lock_runaway) begin
          state <= RUNAWAY;
        end else begin
          state <= SEARCH_REQUEST;
        end
      end else begin
        case (state)
          IDLE: ;

          // Use the stored band or search
          ENTRY: begin
            trim_register <= entry_trim;
            if (entry_valid) begin
              band_register <= entry_band;
              timer         <= '0;
              request       <= 1'b1;
              request_mode  <= MODE_OFF;
              request_n0    <= n_in_use;
              waiting       <= 1'b1;
              state         <= RELEASE;
            end else begin
              state <= SEARCH_REQUEST;
            end
          end

          // Hold the modulator at N + 1/4 and search
          SEARCH_REQUEST: begin
            preset_register <= PRESET_MIDDLE;
            if (!waiting) begin
              request          <= 1'b1;
              request_mode     <= MODE_CONSTANT;
              request_n0       <= n_in_use;
              request_fraction <= 12'd1024;
              waiting          <= 1'b1;
            end else if (answered) begin
              waiting      <= 1'b0;
              search_start <= 1'b1;
              searched     <= 1'b1;
              state        <= SEARCH;
            end
          end

          SEARCH: begin
            if (search_done) begin
              band_register <= search_band;
              if (search_failed) begin
                // Keep the nearest band, held at its window edge
                cal_fail        <= 1'b1;
                preset_register <= search_preset;
                request         <= 1'b1;
                request_mode    <= MODE_OFF;
                request_n0      <= n_in_use;
                waiting         <= 1'b1;
                state           <= FAIL_REQUEST;
              end else begin
                store_band   <= 1'b1;
                timer        <= '0;
                request      <= 1'b1;
                request_mode <= MODE_OFF;
                request_n0   <= n_in_use;
                waiting      <= 1'b1;
                state        <= RELEASE;
              end
            end
          end

          // Set the modulator to N, then release the filter
          // vctrl is held mid-window for at least the band settling time, so a
          // retune to a stored band starts its acquisition from the middle.
          RELEASE: begin
            preset_register <= PRESET_MIDDLE;
            if (timer < band_settle_cycles) timer <= timer + 16'd1;
            if (answered) waiting <= 1'b0;
            if ((answered || !waiting) && timer >= band_settle_cycles - 16'd1) begin
              waiting         <= 1'b0;
              preset_register <= PRESET_OFF;
              timer           <= '0;
              state           <= LOCK_WAIT;
            end
          end

          LOCK_WAIT: begin
            timer <= timer + 16'd1;
            if (lock_locked && lock_judged) begin
              // Declare lock on a window just judged, never on a lock that
              // stood before a test
              timer <= '0;
              state <= LOCKED;
            end else if (timer >= lock_timeout_cycles - 16'd1) begin
              // Search again, or give up after a fresh search
              invalidate <= 1'b1;
              lost_event <= 1'b1;
              if (searched) begin
                cal_fail <= 1'b1;
                state    <= FAILED;
              end else begin
                state <= SEARCH_REQUEST;
              end
            end
          end

          LOCKED: begin
            searched <= 1'b0;

            if (timer != 16'hffff) timer <= timer + 16'd1;

            if (command_search) begin
              cal_fail     <= 1'b0;
              invalidate   <= 1'b1;
              runaway_seen <= 1'b0;
              losses       <= '0;
              state        <= SEARCH_REQUEST;
            end else if (command_measure || command_trim) begin
              cal_fail          <= 1'b0;
              trimming          <= command_trim;
              request_n0        <= n_in_use;
              request_tone_step <= tone_step;
              request_amplitude <= 12'd0;
              tone_started      <= 1'b1;
              ramp_step         <= '0;
              pausing           <= 1'b0;
              waiting           <= 1'b0;
              state             <= TEST_START;
            end
          end

          // Pull vctrl to the low edge, then search
          RUNAWAY: begin
            preset_register <= PRESET_LOW;
            timer           <= timer + 16'd1;
            if (timer >= band_settle_cycles - 16'd1) state <= SEARCH_REQUEST;
          end

          // Ramp into or out of the tone
          // The ramp into the tone ends in the reading or the trim, and the
          // ramp out of it in a lock wait, which checks lock again.
          TEST_START, TEST_STOP: begin
            if (!waiting && !pausing) begin
              request           <= 1'b1;
              request_hold_tone <= ramp_hold_tone;
              request_mode      <= ramp_mode;
              request_fraction  <= ramp_fraction;
              waiting           <= 1'b1;
            end else if (waiting) begin
              if (answered) begin
                waiting <= 1'b0;
                pausing <= 1'b1;
                timer   <= '0;
              end
            end else begin
              timer <= timer + 16'd1;
              if (timer >= ramp_cycles - 16'd1) begin
                pausing   <= 1'b0;
                ramp_step <= ramp_step + 4'd1;
                if (ramp_last && state == TEST_STOP) begin
                  timer <= '0;
                  state <= LOCK_WAIT;
                end else if (ramp_last && trimming) begin
                  trim_start <= 1'b1;
                  state      <= TRIM;
                end else if (ramp_last) begin
                  measure_start <= 1'b1;
                  state         <= MEASURE;
                end
              end
            end
          end

          MEASURE: begin
            if (measure_failed) begin
              cal_fail     <= 1'b1;
              request      <= 1'b1;
              request_mode <= MODE_OFF;
              request_n0   <= n_in_use;
              waiting      <= 1'b1;
              state        <= FAIL_REQUEST;
            end else if (measure_done) begin
              ramp_step <= '0;
              pausing   <= 1'b0;
              waiting   <= 1'b0;
              state     <= TEST_STOP;
            end
          end

          TRIM: begin
            if (trim_failed) begin
              cal_fail     <= 1'b1;
              request      <= 1'b1;
              request_mode <= MODE_OFF;
              request_n0   <= n_in_use;
              waiting      <= 1'b1;
              state        <= FAIL_REQUEST;
            end else if (trim_done) begin
              trim_register <= trim_code;
              store_trim    <= 1'b1;
              cal_fail      <= trim_beyond;
              ramp_step     <= '0;
              pausing       <= 1'b0;
              waiting       <= 1'b0;
              state         <= TEST_STOP;
            end
          end

          FAIL_REQUEST: begin
            if (answered) begin
              waiting <= 1'b0;
              state   <= FAILED;
            end
          end

          FAILED: begin
            if (command_search) begin
              runaway_seen <= 1'b0;
              losses       <= '0;
              cal_fail     <= 1'b0;
              invalidate   <= 1'b1;
              state        <= SEARCH_REQUEST;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
