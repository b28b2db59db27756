// Register block and band table

module register_block (
  input  logic        clk,
  input  logic        rst_n,

  // Register port
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,

  // Status from the sequencer
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        busy,
  input  logic        running,
  input  logic [3:0]  state,
  input  logic [3:0]  n_in_use,
  input  logic [12:0] result,
  input  logic [15:0] last_count,
  input  logic        error_event,
  input  logic        runaway_event,
  input  logic        lost_event,
  input  logic        timeout_event,

  // Table updates from the sequencer
  input  logic [3:0]  lookup_n,
  input  logic        store_band,
  input  logic [2:0]  store_band_code,
  input  logic        store_trim,
  input  logic [3:0]  store_trim_code,
  input  logic        invalidate,
  output logic [2:0]  lookup_band,
  output logic [3:0]  lookup_trim,
  output logic        lookup_valid,

  // Controls
  output logic [3:0]  target,
  output logic        retune,
  output logic        command_search,
  output logic        command_measure,
  output logic        command_trim,
  output logic        command_clear,
  output logic [15:0] tone_step,
  output logic [12:0] trim_target,
  output logic [15:0] window,
  output logic [15:0] settle,
  output logic [15:0] test_settle,
  output logic [15:0] count_threshold,
  output logic [3:0]  amplitude_bits,
  output logic [1:0]  gate_width,
  output logic [15:0] band_settle,
  output logic [15:0] lock_timeout
);

  localparam logic [3:0] ADDRESS_TARGET          = 4'd0;
  localparam logic [3:0] ADDRESS_COMMAND         = 4'd1;
  localparam logic [3:0] ADDRESS_STATUS          = 4'd2;
  localparam logic [3:0] ADDRESS_TONE_STEP       = 4'd3;
  localparam logic [3:0] ADDRESS_TRIM_TARGET     = 4'd4;
  localparam logic [3:0] ADDRESS_RESULT          = 4'd5;
  localparam logic [3:0] ADDRESS_WINDOW          = 4'd6;
  localparam logic [3:0] ADDRESS_SETTLE          = 4'd7;
  localparam logic [3:0] ADDRESS_TEST_SETTLE     = 4'd8;
  localparam logic [3:0] ADDRESS_COUNT_THRESHOLD = 4'd9;
  localparam logic [3:0] ADDRESS_AMPLITUDE_BITS  = 4'd10;
  localparam logic [3:0] ADDRESS_BAND_SETTLE     = 4'd11;
  localparam logic [3:0] ADDRESS_LOCK_TIMEOUT    = 4'd12;
  localparam logic [3:0] ADDRESS_TABLE_SELECT    = 4'd13;
  localparam logic [3:0] ADDRESS_TABLE_DATA      = 4'd14;
  localparam logic [3:0] ADDRESS_LAST_COUNT      = 4'd15;

  localparam logic [3:0]  RESET_TARGET          = 4'd12;
  localparam logic [15:0] RESET_TONE_STEP       = 16'd1311;
  localparam logic [12:0] RESET_TRIM_TARGET     = 13'd2048;
  localparam logic [15:0] RESET_WINDOW          = 16'd256;
  localparam logic [15:0] RESET_SETTLE          = 16'd64;
  localparam logic [15:0] RESET_TEST_SETTLE     = 16'd1024;
  localparam logic [15:0] RESET_COUNT_THRESHOLD = 16'd0;
  localparam logic [3:0]  RESET_AMPLITUDE_BITS  = 4'd12;
  localparam logic [1:0]  RESET_GATE_WIDTH      = 2'd1;  // 1/32 VCO cycle, the gate the self-test driver predicts
  localparam logic [15:0] RESET_BAND_SETTLE     = 16'd13;
  localparam logic [15:0] RESET_LOCK_TIMEOUT    = 16'd512;
  localparam logic [3:0]  RESET_TABLE_SELECT    = 4'd6;
  localparam logic [2:0]  RESET_BAND            = 3'd4;
  localparam logic [3:0]  RESET_TRIM            = 4'd6;
  localparam logic [3:0]  RESET_STATE           = 4'd0;

  logic [15:0] register_value;
  logic [15:0] reset_value;
  logic [2:0]  table_band  [7];
  logic [3:0]  table_trim  [7];
  logic [6:0]  table_valid;
  logic [3:0]  table_select;
  logic        select_in_range;
  logic [2:0]  select_index;
  logic        lookup_in_range;
  logic [2:0]  lookup_index;
  logic        write_n_in_range;
  logic        error;
  logic        runaway;
  logic        lost;
  logic        timeout;
  logic        writing;

  // Index the table by N
  function automatic logic in_range(input logic [3:0] n);
    in_range = (n >= 4'd6) && (n <= 4'd12);
  endfunction

  assign select_in_range  = in_range(table_select);
  assign select_index     = 3'(table_select - 4'd6);
  assign lookup_in_range  = in_range(lookup_n);
  assign lookup_index     = 3'(lookup_n - 4'd6);
  assign write_n_in_range = in_range(reg_write_data[3:0]) && (reg_write_data[15:4] == '0);
  assign writing          = reg_write;

  assign lookup_band  = lookup_in_range ? table_band[lookup_index] : 3'd4;
  assign lookup_trim  = lookup_in_range ? table_trim[lookup_index] : 4'd6;
  assign lookup_valid = lookup_in_range && table_valid[lookup_index];

  // Decode commands
  // The retune pulse follows the write by one cycle, so the sequencer finds the
  // new N already in target.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      retune <= 1'b0;
    end else begin
      retune <= writing && reg_address == ADDRESS_TARGET && write_n_in_range;
    end
  end

  assign command_search  = writing && reg_address == ADDRESS_COMMAND && reg_write_data[0];
  assign command_measure = writing && reg_address == ADDRESS_COMMAND && reg_write_data[1];
  assign command_trim    = writing && reg_address == ADDRESS_COMMAND && reg_write_data[2];
  assign command_clear   = writing && reg_address == ADDRESS_COMMAND && reg_write_data[3];

  // Write control registers
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      target          <= RESET_TARGET;
      tone_step       <= RESET_TONE_STEP;
      trim_target     <= RESET_TRIM_TARGET;
      window          <= RESET_WINDOW;
      settle          <= RESET_SETTLE;
      test_settle     <= RESET_TEST_SETTLE;
      count_threshold <= RESET_COUNT_THRESHOLD;
      amplitude_bits  <= RESET_AMPLITUDE_BITS;
      gate_width      <= RESET_GATE_WIDTH;
      band_settle     <= RESET_BAND_SETTLE;
      lock_timeout    <= RESET_LOCK_TIMEOUT;
      table_select    <= RESET_TABLE_SELECT;
    end else if (writing) begin
      case (reg_address)
        ADDRESS_TARGET:          if (write_n_in_range) target <= reg_write_data[3:0];
        ADDRESS_TONE_STEP:       tone_step       <= reg_write_data;
        ADDRESS_TRIM_TARGET:     trim_target     <= reg_write_data[12:0];
        ADDRESS_WINDOW:          window          <= reg_write_data;
        ADDRESS_SETTLE:          settle          <= reg_write_data;
        ADDRESS_TEST_SETTLE:     test_settle     <= reg_write_data;
        ADDRESS_COUNT_THRESHOLD: count_threshold <= reg_write_data;
        ADDRESS_AMPLITUDE_BITS: begin
          amplitude_bits <= reg_write_data[3:0];
          gate_width     <= reg_write_data[5:4];
        end
        ADDRESS_BAND_SETTLE:     band_settle     <= reg_write_data;
        ADDRESS_LOCK_TIMEOUT:    lock_timeout    <= reg_write_data;
        ADDRESS_TABLE_SELECT:    table_select    <= reg_write_data[3:0];
        default: ;
      endcase
    end
  end

  // Keep sticky status bits
  // Writing 1 clears a bit, but an event in the same cycle wins.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      error   <= 1'b0;
      runaway <= 1'b0;
      lost    <= 1'b0;
      timeout <= 1'b0;
    end else begin
      if (writing && reg_address == ADDRESS_STATUS) begin
        if (reg_write_data[3]) error   <= 1'b0;
        if (reg_write_data[4]) runaway <= 1'b0;
        if (reg_write_data[5]) lost    <= 1'b0;
        if (reg_write_data[6]) timeout <= 1'b0;
      end
      if (error_event
          || (writing && reg_address == ADDRESS_TARGET && !write_n_in_range)
          || (writing && reg_address == ADDRESS_TABLE_DATA && (running || !select_in_range))) begin
        error <= 1'b1;
      end
      if (runaway_event) runaway <= 1'b1;
      if (lost_event)    lost    <= 1'b1;
      if (timeout_event) timeout <= 1'b1;
    end
  end

  // Keep the band and trim table
  // A write through the port is taken only while no sequence runs, so the
  // sequencer never sees an entry change under it. running is the sequencer's
  // own busy, one cycle ahead of the registered output.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      for (int entry = 0; entry < 7; entry++) begin
        table_band[entry] <= RESET_BAND;
        table_trim[entry] <= RESET_TRIM;
      end
      table_valid <= '0;
    end else begin
      if (writing && reg_address == ADDRESS_TABLE_DATA && !running && select_in_range) begin
        table_band[select_index]  <= reg_write_data[2:0];
        table_trim[select_index]  <= reg_write_data[7:4];
        table_valid[select_index] <= reg_write_data[8];
      end
      if (command_clear && !running) table_valid <= '0;
      if (lookup_in_range) begin
        if (store_band) begin
          table_band[lookup_index]  <= store_band_code;
          table_valid[lookup_index] <= 1'b1;
        end
        if (store_trim) table_trim[lookup_index] <= store_trim_code;
        if (invalidate) table_valid[lookup_index] <= 1'b0;
      end
    end
  end

  // Read registers
  always_comb begin
    register_value = '0;
    case (reg_address)
      ADDRESS_TARGET:          register_value = {12'd0, target};
      ADDRESS_STATUS:          register_value = {n_in_use, state, 1'b0, timeout, lost, runaway,
                                                 error, busy, cal_fail, locked};
      ADDRESS_TONE_STEP:       register_value = tone_step;
      ADDRESS_TRIM_TARGET:     register_value = {3'd0, trim_target};
      ADDRESS_RESULT:          register_value = {3'd0, result};
      ADDRESS_WINDOW:          register_value = window;
      ADDRESS_SETTLE:          register_value = settle;
      ADDRESS_TEST_SETTLE:     register_value = test_settle;
      ADDRESS_COUNT_THRESHOLD: register_value = count_threshold;
      ADDRESS_AMPLITUDE_BITS:  register_value = {10'd0, gate_width, amplitude_bits};
      ADDRESS_BAND_SETTLE:     register_value = band_settle;
      ADDRESS_LOCK_TIMEOUT:    register_value = lock_timeout;
      ADDRESS_TABLE_SELECT:    register_value = {12'd0, table_select};
      ADDRESS_TABLE_DATA:      register_value = select_in_range
                                 ? {7'd0, table_valid[select_index], table_trim[select_index], 1'b0,
                                    table_band[select_index]}
                                 : 16'd0;
      ADDRESS_LAST_COUNT:      register_value = last_count;
      default:                 register_value = '0;
    endcase
  end

  // Read reset values during reset
  // The registers take a synchronous reset, so while rst_n is low and ref_clk
  // is stopped they may hold anything. The port reads the reset values then.
  always_comb begin
    reset_value = '0;
    case (reg_address)
      ADDRESS_TARGET:          reset_value = {12'd0, RESET_TARGET};
      ADDRESS_STATUS:          reset_value = {RESET_TARGET, RESET_STATE, 8'd0};
      ADDRESS_TONE_STEP:       reset_value = RESET_TONE_STEP;
      ADDRESS_TRIM_TARGET:     reset_value = {3'd0, RESET_TRIM_TARGET};
      ADDRESS_WINDOW:          reset_value = RESET_WINDOW;
      ADDRESS_SETTLE:          reset_value = RESET_SETTLE;
      ADDRESS_TEST_SETTLE:     reset_value = RESET_TEST_SETTLE;
      ADDRESS_COUNT_THRESHOLD: reset_value = RESET_COUNT_THRESHOLD;
      ADDRESS_AMPLITUDE_BITS:  reset_value = {10'd0, RESET_GATE_WIDTH, RESET_AMPLITUDE_BITS};
      ADDRESS_BAND_SETTLE:     reset_value = RESET_BAND_SETTLE;
      ADDRESS_LOCK_TIMEOUT:    reset_value = RESET_LOCK_TIMEOUT;
      ADDRESS_TABLE_SELECT:    reset_value = {12'd0, RESET_TABLE_SELECT};
      ADDRESS_TABLE_DATA:      reset_value = {8'd0, RESET_TRIM, 1'b0, RESET_BAND};
      default:                 reset_value = '0;
    endcase
  end

  assign reg_read_data = rst_n ? register_value : reset_value;

endmodule
