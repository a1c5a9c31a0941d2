// The piatrim macro with the comparator as its real-number model and the controller as RTL.
`timescale 1ns / 1ps

module piatrim_model #(
    parameter real DELAY_FAST_NS = 1.09,
    parameter real TAU_FAST_NS = 0.12,
    parameter real KNEE_FAST_MV = 1.0e4,
    parameter real DELAY_LOWNOISE_NS = 3.0,
    parameter real TAU_LOWNOISE_NS = 0.4,
    parameter real NOISE_FAST_MV = 0.46,
    parameter real NOISE_LOWNOISE_MV = 0.24,
    parameter real TAP_V = 0.252,
    parameter real TRIM_GAIN_FAST = 0.16,
    parameter real TRIM_GAIN_LOWNOISE = 0.16,
    parameter real TAU_TRIM_NS = 12.0,
    parameter real SHIFT_FAST_MV = -0.18,
    parameter real SHIFT_LOWNOISE_MV = -0.05,
    parameter real KICK_FAST_MV = 0.0,
    parameter real KICK_LOWNOISE_MV = 0.0,
    parameter real RATE_DELAY_NS = 7.6,
    parameter real RATE_HOLD_NS = 0.75
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       mode,
    input  real        vin_mv,
    output logic       outp,
    output logic       outn,
    output logic       valid,
    output logic       ready,
    output logic [6:0] trim
);

  logic gclk, gate_q, clk_on, slow;
  logic en, short_in, lp, half, selp, seln, gndp, gndn;
  logic [5:0] code;

  // CLOCK GATE
  // Latch open while CLK is low, as the kit's dlclkp
  always_latch if (!clk) gate_q = clk_on === 1'b1;
  assign gclk = clk && gate_q;

  rate_detect_model #(
      .DELAY_NS(RATE_DELAY_NS),
      .HOLD_NS (RATE_HOLD_NS)
  ) rate (
      .gclk(gclk),
      .en  (en),
      .slow(slow)
  );

  cal_ctrl controller (
      .clk       (gclk),
      .rst_n     (rst_n),
      .cal       (cal),
      .mode      (mode),
      .outp      (outp),
      .valid     (valid),
      .slow_clock(slow),
      .clk_on    (clk_on),
      .en        (en),
      .short_in  (short_in),
      .lp        (lp),
      .code      (code),
      .half      (half),
      .selp      (selp),
      .seln      (seln),
      .gndp      (gndp),
      .gndn      (gndn),
      .ready     (ready),
      .trim      (trim)
  );

  comparator_model #(
      .DELAY_FAST_NS     (DELAY_FAST_NS),
      .TAU_FAST_NS       (TAU_FAST_NS),
      .KNEE_FAST_MV      (KNEE_FAST_MV),
      .DELAY_LOWNOISE_NS (DELAY_LOWNOISE_NS),
      .TAU_LOWNOISE_NS   (TAU_LOWNOISE_NS),
      .NOISE_FAST_MV     (NOISE_FAST_MV),
      .NOISE_LOWNOISE_MV (NOISE_LOWNOISE_MV),
      .TAP_V             (TAP_V),
      .TRIM_GAIN_FAST    (TRIM_GAIN_FAST),
      .TRIM_GAIN_LOWNOISE(TRIM_GAIN_LOWNOISE),
      .TAU_TRIM_NS       (TAU_TRIM_NS),
      .SHIFT_FAST_MV     (SHIFT_FAST_MV),
      .SHIFT_LOWNOISE_MV (SHIFT_LOWNOISE_MV),
      .KICK_FAST_MV      (KICK_FAST_MV),
      .KICK_LOWNOISE_MV  (KICK_LOWNOISE_MV)
  ) comparator (
      .clk     (clk),
      .en      (en),
      .lp      (lp),
      .short_in(short_in),
      .code    (code),
      .half    (half),
      .selp    (selp),
      .seln    (seln),
      .gndp    (gndp),
      .gndn    (gndn),
      .vin_mv  (vin_mv),
      .outp    (outp),
      .outn    (outn),
      .valid   (valid)
  );

endmodule
