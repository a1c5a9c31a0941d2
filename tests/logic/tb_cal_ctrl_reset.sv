// Reset test of cal_ctrl: no output may be unknown once reset has been applied.
`timescale 1ns / 1ps

module tb_cal_ctrl_reset;

  localparam real PERIOD = 5.0;

  // RST_N starts low with no edge, as d_cosim presents it
  logic clk_pin = 1'b0, rst_n = 1'b0, cal = 1'b0, mode = 1'b0, outp = 1'b0, valid = 1'b0;
  logic slow_clock = 1'b0;
  logic gate_q = 1'b0;
  wire gclk;
  wire clk_on, en, short_in, lp, half, selp, seln, gndp, gndn, ready;
  wire [5:0] code;
  wire [6:0] trim;

  cal_ctrl dut (
      .clk(gclk),
      .rst_n(rst_n),
      .cal(cal),
      .mode(mode),
      .outp(outp),
      .valid(valid),
      .slow_clock(slow_clock),
      .clk_on(clk_on),
      .en(en),
      .short_in(short_in),
      .lp(lp),
      .code(code),
      .half(half),
      .selp(selp),
      .seln(seln),
      .gndp(gndp),
      .gndn(gndn),
      .ready(ready),
      .trim(trim)
  );

  always #(PERIOD / 2.0) clk_pin = !clk_pin;
  always @(clk_pin or clk_on) if (!clk_pin) gate_q <= clk_on === 1'b1;
  assign gclk = clk_pin && gate_q;

  wire [22:0] outputs = {clk_on, en, short_in, lp, code, half, selp, seln, gndp, gndn, ready, trim};

  function automatic int unknown_bits();
    int count = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  int unknown = 0;

  initial begin
    // Held low from power-up
    #(6 * PERIOD) unknown += unknown_bits();

    // Released, then applied again in the middle of a calibration
    rst_n = 1'b1;
    #(40 * PERIOD) unknown += unknown_bits();
    rst_n = 1'b0;
    #1 unknown += unknown_bits();
    #(10 * PERIOD) unknown += unknown_bits();

    // Released in low-noise mode
    mode = 1'b1;
    rst_n = 1'b1;
    #(40 * PERIOD) unknown += unknown_bits();

    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
