// Modulator for ngspice co-simulation

`timescale 1ps / 1ps

module modulator_cosim #(
  parameter logic [3:0]  N0                 = 4'd6,
  parameter logic [15:0] TONE_STEP          = 16'd1311,
  parameter logic [11:0] AMPLITUDE          = 12'd3277,
  parameter logic [2:0]  SEED               = 3'd0,
  parameter int          CLOCK_TO_OUTPUT_PS = 40
) (
  input  logic [2:0] controls,
  output logic [4:0] outputs
);

  logic [3:0]         n_prog;
  logic               update_done;
  logic signed [25:0] phase_error;

  // Keep one vector each way
  // ngspice's bridge maps a single input and a single output vector by bit
  // position, with the first netlist node on the top bit. controls is
  // {fb_clk, rst_n, update} and outputs is {update_done, n_prog}.
  modulator dut (
    .fb_clk      (controls[2]),
    .rst_n       (controls[1]),
    .update      (controls[0]),
    .mode        (2'd2),
    .n0          (N0),
    .fraction    (12'd0),
    .tone_step   (TONE_STEP),
    .amplitude   (AMPLITUDE),
    .seed        (SEED),
    .update_done (update_done),
    .n_prog      (n_prog),
    .phase_error (phase_error)
  );

  // Model the launching flop's clock-to-output time
  assign #(CLOCK_TO_OUTPUT_PS) outputs = {update_done, n_prog};

endmodule
