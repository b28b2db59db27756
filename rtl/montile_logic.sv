// montile logic top level

module montile_logic (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        late,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic [2:0]  band,
  output logic [3:0]  trim,
  output logic [1:0]  preset,
  output logic [3:0]  n_prog,
  output logic        locked,
  output logic        cal_fail,
  output logic        busy
);

  localparam int COUNT_WIDTH = 10;

  logic [1:0]             ref_reset_pipe;
  logic                   ref_rst_n;
  logic [1:0]             ref_clear_pipe;
  logic                   ref_clear_n;
  logic [1:0]             fb_reset_pipe;
  logic                   fb_rst_n;
  logic [1:0]             fb_clear_pipe;
  logic                   fb_clear_n;

  // Register block
  logic [3:0]             target;
  logic                   retune;
  logic                   command_search;
  logic                   command_measure;
  logic                   command_trim;
  logic                   command_clear;
  logic [15:0]            tone_step;
  logic [12:0]            trim_target;
  logic [15:0]            window;
  logic [15:0]            settle;
  logic [15:0]            test_settle;
  logic [15:0]            count_threshold;
  logic [3:0]             amplitude_bits;
  logic [1:0]             gate_width;
  logic [1:0]             modulator_gate_width;
  logic [15:0]            band_settle;
  logic [15:0]            lock_timeout;
  logic [2:0]             entry_band;
  logic [3:0]             entry_trim;
  logic                   entry_valid;

  // Sequencer
  logic                   store_band;
  logic                   store_trim;
  logic                   invalidate;
  logic                   sequencer_request;
  logic                   sequencer_hold_tone;
  logic [1:0]             sequencer_mode;
  logic [3:0]             sequencer_n0;
  logic [11:0]            sequencer_fraction;
  logic [15:0]            sequencer_tone_step;
  logic [11:0]            sequencer_amplitude;
  logic [2:0]             sequencer_band;
  logic [3:0]             sequencer_trim;
  logic [1:0]             sequencer_preset;
  logic                   sequencer_locked;
  logic                   sequencer_cal_fail;
  logic                   sequencer_busy;
  logic [3:0]             n_in_use;
  logic [3:0]             state_code;
  logic                   error_event;
  logic                   lost_event;
  logic                   timeout_event;

  // Modulator port
  logic                   request;
  logic                   request_done;
  logic                   request_timeout;
  logic                   update;
  logic                   hold_tone;
  logic [1:0]             mode;
  logic [3:0]             n0;
  logic [11:0]            fraction;
  logic [15:0]            modulator_tone_step;
  logic [11:0]            amplitude;
  logic [2:0]             seed;
  logic                   update_done;
  logic                   output_valid;
  logic                   gate;
  logic signed [25:0]     phase_error;

  // Measurements
  logic [COUNT_WIDTH-1:0] fb_total;
  logic                   search_start;
  logic                   search_abort;
  logic                   search_active;
  logic                   search_done;
  logic                   search_failed;
  logic [2:0]             search_band;
  logic [1:0]             search_preset;
  logic                   lock_enable;
  logic                   lock_hold;
  logic                   ignore_late;
  logic                   lock_locked;
  logic                   lock_judged;
  logic                   lock_lost;
  logic                   lock_runaway;
  logic                   late_captured;
  logic                   tone_started;
  logic                   measure_start;
  logic                   test_abort;
  logic                   reading_start;
  logic                   trim_reading_start;
  logic                   reading_done;
  logic                   reading_failed;
  logic                   counter_request;
  logic [11:0]            counter_amplitude;
  logic [2:0]             counter_seed;
  logic [12:0]            result;
  logic [15:0]            last_count;
  logic                   trim_start;
  logic                   trim_active;
  logic                   trim_done;
  logic                   trim_failed;
  logic                   trim_beyond;
  logic [3:0]             trim_code;

  // Release reset on each clock
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_reset_pipe <= 2'b00;
    end else begin
      ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};
    end
  end

  assign ref_rst_n = ref_reset_pipe[1];

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_reset_pipe <= 2'b00;
    end else begin
      fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};
    end
  end

  assign fb_rst_n = fb_reset_pipe[1];

  // Release the synchronous reset on each clock
  // Only the outputs and the synchronisers keep an asynchronous reset, on
  // ref_rst_n and fb_rst_n. Every other register clears on the edges that
  // these second copies hold low, which release together with the first.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_clear_pipe <= 2'b00;
    end else begin
      ref_clear_pipe <= {ref_clear_pipe[0], 1'b1};
    end
  end

  assign ref_clear_n = ref_clear_pipe[1];

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_clear_pipe <= 2'b00;
    end else begin
      fb_clear_pipe <= {fb_clear_pipe[0], 1'b1};
    end
  end

  assign fb_clear_n = fb_clear_pipe[1];

  // Registers and table
  register_block registers (
    .clk             (ref_clk),
    .rst_n           (ref_clear_n),
    .reg_write       (reg_write),
    .reg_address     (reg_address),
    .reg_write_data  (reg_write_data),
    .reg_read_data   (reg_read_data),
    .locked          (locked),
    .cal_fail        (cal_fail),
    .busy            (busy),
    .running         (sequencer_busy),
    .state           (state_code),
    .n_in_use        (n_in_use),
    .result          (result),
    .last_count      (last_count),
    .error_event     (error_event),
    .runaway_event   (lock_runaway),
    .lost_event      (lost_event),
    .timeout_event   (timeout_event),
    .lookup_n        (n_in_use),
    .store_band      (store_band),
    .store_band_code (sequencer_band),
    .store_trim      (store_trim),
    .store_trim_code (trim_code),
    .invalidate      (invalidate),
    .lookup_band     (entry_band),
    .lookup_trim     (entry_trim),
    .lookup_valid    (entry_valid),
    .target          (target),
    .retune          (retune),
    .command_search  (command_search),
    .command_measure (command_measure),
    .command_trim    (command_trim),
    .command_clear   (command_clear),
    .tone_step       (tone_step),
    .trim_target     (trim_target),
    .window          (window),
    .settle          (settle),
    .test_settle     (test_settle),
    .count_threshold (count_threshold),
    .amplitude_bits  (amplitude_bits),
    .gate_width      (gate_width),
    .band_settle     (band_settle),
    .lock_timeout    (lock_timeout)
  );

  // Sequences
  sequencer control (
    .clk               (ref_clk),
    .rst_n             (ref_clear_n),
    .retune            (retune),
    .target            (target),
    .command_search    (command_search),
    .command_measure   (command_measure),
    .command_trim      (command_trim),
    .command_clear     (command_clear),
    .tone_step         (tone_step),
    .test_settle       (test_settle),
    .band_settle       (band_settle),
    .lock_timeout      (lock_timeout),
    .entry_band        (entry_band),
    .entry_trim        (entry_trim),
    .entry_valid       (entry_valid),
    .store_band        (store_band),
    .store_trim        (store_trim),
    .invalidate        (invalidate),
    .request           (sequencer_request),
    .request_hold_tone (sequencer_hold_tone),
    .request_mode      (sequencer_mode),
    .request_n0        (sequencer_n0),
    .request_fraction  (sequencer_fraction),
    .request_tone_step (sequencer_tone_step),
    .request_amplitude (sequencer_amplitude),
    .request_done      (request_done),
    .request_timeout   (request_timeout),
    .search_start      (search_start),
    .search_abort      (search_abort),
    .search_active     (search_active),
    .search_done       (search_done),
    .search_failed     (search_failed),
    .search_band       (search_band),
    .search_preset     (search_preset),
    .lock_enable       (lock_enable),
    .lock_hold         (lock_hold),
    .ignore_late       (ignore_late),
    .lock_locked       (lock_locked),
    .lock_judged       (lock_judged),
    .lock_lost         (lock_lost),
    .lock_runaway      (lock_runaway),
    .tone_started      (tone_started),
    .measure_start     (measure_start),
    .test_abort        (test_abort),
    .measure_done      (reading_done),
    .measure_failed    (reading_failed),
    .trim_start        (trim_start),
    .trim_active       (trim_active),
    .trim_done         (trim_done),
    .trim_failed       (trim_failed),
    .trim_beyond       (trim_beyond),
    .trim_code         (trim_code),
    .band              (sequencer_band),
    .trim              (sequencer_trim),
    .preset            (sequencer_preset),
    .locked            (sequencer_locked),
    .cal_fail          (sequencer_cal_fail),
    .busy              (sequencer_busy),
    .n_in_use          (n_in_use),
    .state_code        (state_code),
    .error_event       (error_event),
    .lost_event        (lost_event),
    .timeout_event     (timeout_event)
  );

  // Register the outputs
  // The analog controls come straight from flip-flops, so no decode glitch
  // reaches the ring, the pump or the preset switches.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      band     <= 3'd4;
      trim     <= 4'd6;
      preset   <= 2'd1;
      locked   <= 1'b0;
      cal_fail <= 1'b0;
      busy     <= 1'b0;
    end else begin
      band     <= sequencer_band;
      trim     <= sequencer_trim;
      preset   <= sequencer_preset;
      locked   <= sequencer_locked;
      cal_fail <= sequencer_cal_fail;
      busy     <= sequencer_busy;
    end
  end

  // Share the modulator port
  // The threshold counter only changes amplitude and seed, while the tone
  // that the sequencer started keeps running. A held request of the
  // sequencer's ramp keeps the counter's last seed.
  assign request = sequencer_request || counter_request;

  modulator_port port (
    .clk               (ref_clk),
    .rst_n             (ref_rst_n),
    .clear_n           (ref_clear_n),
    .request           (request),
    .request_hold_tone (counter_request || sequencer_hold_tone),
    .request_mode      (sequencer_mode),
    .request_n0        (sequencer_n0),
    .request_fraction  (sequencer_fraction),
    .request_tone_step (sequencer_tone_step),
    .request_amplitude (counter_request ? counter_amplitude : sequencer_amplitude),
    .request_seed      ((counter_request || sequencer_hold_tone) ? counter_seed : 3'd0),
    .request_gate_width (gate_width),
    .update_done       (update_done),
    .output_valid      (output_valid),
    .update            (update),
    .hold_tone         (hold_tone),
    .mode              (mode),
    .n0                (n0),
    .fraction          (fraction),
    .tone_step         (modulator_tone_step),
    .amplitude         (amplitude),
    .seed              (seed),
    .gate_width        (modulator_gate_width),
    .done              (request_done),
    .timeout           (request_timeout)
  );

  // Feedback divider modulator
  // A tone sweeps the first accumulator's offset by 1/512 VCO cycle a
  // reference cycle, half a cycle over a 256-cycle window. The self-test
  // driver predicts the readings with the same sweep.
  localparam logic [3:0] TONE_SWEEP = 4'd8;

  modulator divider_modulator (
    .fb_clk       (fb_clk),
    .rst_n        (rst_n),
    .update       (update),
    .mode         (mode),
    .n0           (n0),
    .fraction     (fraction),
    .tone_step    (modulator_tone_step),
    .amplitude    (amplitude),
    .seed         (seed),
    .hold_tone    (hold_tone),
    .gate_width   (modulator_gate_width),
    .sweep        (TONE_SWEEP),
    .update_done  (update_done),
    .n_prog       (n_prog),
    .phase_error  (phase_error),
    .output_valid (output_valid),
    .gate         (gate)
  );

  // Count feedback cycles
  feedback_counter #(
    .WIDTH (COUNT_WIDTH)
  ) fb_counter (
    .fb_clk      (fb_clk),
    .fb_rst_n    (fb_rst_n),
    .fb_clear_n  (fb_clear_n),
    .ref_clk     (ref_clk),
    .ref_rst_n   (ref_rst_n),
    .ref_clear_n (ref_clear_n),
    .total       (fb_total)
  );

  // Band search
  band_search #(
    .WIDTH (COUNT_WIDTH)
  ) search (
    .clk      (ref_clk),
    .rst_n    (ref_clear_n),
    .start    (search_start),
    .abort    (search_abort),
    .settle   (band_settle),
    .fb_total (fb_total),
    .band     (search_band),
    .preset   (search_preset),
    .active   (search_active),
    .done     (search_done),
    .failed   (search_failed)
  );

  // Lock detection
  lock_detector #(
    .WIDTH (COUNT_WIDTH)
  ) lock (
    .clk         (ref_clk),
    .rst_n       (ref_clear_n),
    .enable      (lock_enable),
    .hold        (lock_hold),
    .ignore_late (ignore_late),
    .fb_total    (fb_total),
    .late        (late_captured),
    .locked      (lock_locked),
    .judged      (lock_judged),
    .lost        (lock_lost),
    .runaway     (lock_runaway)
  );

  // Threshold counter
  assign reading_start = measure_start || trim_reading_start;

  threshold_counter counter (
    .clk               (ref_clk),
    .rst_n             (ref_rst_n),
    .clear_n           (ref_clear_n),
    .late              (late),
    .gate              (gate),
    .tone_started      (tone_started),
    .start             (reading_start),
    .abort             (test_abort),
    .amplitude_bits    (amplitude_bits),
    .window            (window),
    .settle            (settle),
    .count_threshold   (count_threshold),
    .request_done      (request_done),
    .request_timeout   (request_timeout),
    .late_captured     (late_captured),
    .request           (counter_request),
    .request_amplitude (counter_amplitude),
    .request_seed      (counter_seed),
    .result            (result),
    .last_count        (last_count),
    .done              (reading_done),
    .failed            (reading_failed)
  );

  // Bandwidth trim
  bandwidth_trim trimmer (
    .clk            (ref_clk),
    .rst_n          (ref_clear_n),
    .start          (trim_start),
    .abort          (test_abort),
    .target         (trim_target),
    .settle         (test_settle),
    .reading_done   (reading_done),
    .reading_failed (reading_failed),
    .reading        (result),
    .reading_start  (trim_reading_start),
    .trim           (trim_code),
    .active         (trim_active),
    .done           (trim_done),
    .failed         (trim_failed),
    .beyond         (trim_beyond)
  );

endmodule
