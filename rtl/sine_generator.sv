// Sine generator for the modulator

module sine_generator (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic        [15:0] start_tone_step,
  input  logic        [15:0] tone_step,
  input  logic        [11:0] amplitude,
  input  logic        [11:0] amplitude_after,
  output logic signed [18:0] product_low,
  output logic signed [18:0] product_high,
  output logic               amplitude_applied,
  output logic               amplitude_settled
);

  logic        [15:0] phase;
  logic        [16:0] phase_sum;
  logic               wrapped;
  logic               fresh;
  logic        [5:0]  address;
  logic               negative;
  logic signed [12:0] cosine;
  logic               cosine_first;
  logic        [11:0] amplitude_used;
  logic        [11:0] amplitude_in_use;

  // Quarter-wave table
  // Entry j holds round(4095 sin(pi/2 (j + 1/2) / 64)). The half-step offset makes
  // the second half-cycle the exact negative of the first, so every full tone
  // period sums to zero and the modulator's mean stays exactly 1/2.
  function automatic logic [11:0] quarter_sine(input logic [5:0] index);
    case (index)
      6'd0: quarter_sine = 12'd50;
      6'd1: quarter_sine = 12'd151;
      6'd2: quarter_sine = 12'd251;
      6'd3: quarter_sine = 12'd351;
      6'd4: quarter_sine = 12'd451;
      6'd5: quarter_sine = 12'd551;
      6'd6: quarter_sine = 12'd651;
      6'd7: quarter_sine = 12'd750;
      6'd8: quarter_sine = 12'd848;
      6'd9: quarter_sine = 12'd946;
      6'd10: quarter_sine = 12'd1044;
      6'd11: quarter_sine = 12'd1141;
      6'd12: quarter_sine = 12'd1237;
      6'd13: quarter_sine = 12'd1332;
      6'd14: quarter_sine = 12'd1427;
      6'd15: quarter_sine = 12'd1521;
      6'd16: quarter_sine = 12'd1613;
      6'd17: quarter_sine = 12'd1705;
      6'd18: quarter_sine = 12'd1796;
      6'd19: quarter_sine = 12'd1886;
      6'd20: quarter_sine = 12'd1975;
      6'd21: quarter_sine = 12'd2062;
      6'd22: quarter_sine = 12'd2148;
      6'd23: quarter_sine = 12'd2233;
      6'd24: quarter_sine = 12'd2317;
      6'd25: quarter_sine = 12'd2399;
      6'd26: quarter_sine = 12'd2480;
      6'd27: quarter_sine = 12'd2559;
      6'd28: quarter_sine = 12'd2636;
      6'd29: quarter_sine = 12'd2713;
      6'd30: quarter_sine = 12'd2787;
      6'd31: quarter_sine = 12'd2860;
      6'd32: quarter_sine = 12'd2931;
      6'd33: quarter_sine = 12'd3000;
      6'd34: quarter_sine = 12'd3068;
      6'd35: quarter_sine = 12'd3133;
      6'd36: quarter_sine = 12'd3197;
      6'd37: quarter_sine = 12'd3259;
      6'd38: quarter_sine = 12'd3319;
      6'd39: quarter_sine = 12'd3377;
      6'd40: quarter_sine = 12'd3433;
      6'd41: quarter_sine = 12'd3486;
      6'd42: quarter_sine = 12'd3538;
      6'd43: quarter_sine = 12'd3588;
      6'd44: quarter_sine = 12'd3635;
      6'd45: quarter_sine = 12'd3680;
      6'd46: quarter_sine = 12'd3723;
      6'd47: quarter_sine = 12'd3764;
      6'd48: quarter_sine = 12'd3802;
      6'd49: quarter_sine = 12'd3838;
      6'd50: quarter_sine = 12'd3872;
      6'd51: quarter_sine = 12'd3904;
      6'd52: quarter_sine = 12'd3933;
      6'd53: quarter_sine = 12'd3960;
      6'd54: quarter_sine = 12'd3984;
      6'd55: quarter_sine = 12'd4006;
      6'd56: quarter_sine = 12'd4026;
      6'd57: quarter_sine = 12'd4043;
      6'd58: quarter_sine = 12'd4058;
      6'd59: quarter_sine = 12'd4070;
      6'd60: quarter_sine = 12'd4080;
      6'd61: quarter_sine = 12'd4087;
      6'd62: quarter_sine = 12'd4092;
      6'd63: quarter_sine = 12'd4095;
      default: quarter_sine = 12'd0;
    endcase
  endfunction

  // Fold phase into one quadrant
  assign address  = phase[14] ? phase[13:8] : ~phase[13:8];
  assign negative = phase[15] ^ phase[14];

  // Phase accumulator
  // The pipeline runs one cycle ahead of the first accumulator, which takes d
  // through a register. A start therefore loads the phase after one step and
  // the table value of phase 0 together.
  assign phase_sum = {1'b0, phase} + {1'b0, tone_step};

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      phase   <= '0;
      wrapped <= 1'b0;
      fresh   <= 1'b0;
    end else if (start) begin
      phase   <= start_tone_step;
      wrapped <= (start_tone_step == '0);
      fresh   <= 1'b1;
    end else begin
      phase   <= phase_sum[15:0];
      wrapped <= phase_sum[16] || (tone_step == '0);
      fresh   <= 1'b0;
    end
  end

  // Table lookup
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      cosine       <= '0;
      cosine_first <= 1'b0;
    end else if (start) begin
      cosine       <= $signed({1'b0, quarter_sine(6'd63)});
      cosine_first <= 1'b0;
    end else begin
      cosine       <= negative ? -$signed({1'b0, quarter_sine(address)})
                               :  $signed({1'b0, quarter_sine(address)});
      cosine_first <= wrapped;
    end
  end

  // Change amplitude at a phase wrap
  // A new amplitude enters with the first sample of a tone period. There the
  // running sum of the tone lies within about half a sample of its centre, so
  // the divider phase centre moves by at most about half the amplitude change
  // in VCO cycles, instead of up to that change / (2 sin(pi f_m / f_fb)).
  assign amplitude_applied = (cosine_first || fresh || start) && (amplitude_in_use != amplitude);
  assign amplitude_settled = (amplitude_in_use == amplitude);

  // Choose the amplitude a cycle ahead
  // The multiplier takes the amplitude straight from a register. It holds
  // amplitude_after, the amplitude input of the next cycle, when that cycle
  // starts a tone or follows a wrap, and otherwise keeps its value.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      amplitude_used <= '0;
    end else if (start || wrapped) begin
      amplitude_used <= amplitude_after;
    end
  end

  // Amplitude scaling
  // Each half of the amplitude multiplies the cosine in its own register, so
  // the cycle holds a 6 by 13 bit product instead of the full 12 by 13 bit
  // one. The modulator's input register adds product_low + 64 product_high,
  // which is the full product d, so no bit is lost. A start takes the new amplitude at once, as
  // the first sample of the tone will.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      product_low      <= '0;
      product_high     <= '0;
      amplitude_in_use <= '0;
    end else if (start) begin
      product_low      <= '0;
      product_high     <= '0;
      amplitude_in_use <= amplitude;
    end else begin
      product_low      <= 19'($signed({1'b0, amplitude_used[5:0]}) * cosine);
      product_high     <= 19'($signed({1'b0, amplitude_used[11:6]}) * cosine);
      amplitude_in_use <= amplitude_used;
    end
  end

endmodule
