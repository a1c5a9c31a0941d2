// Reset test of cal_ctrl: no output or flip-flop may be unknown once reset has been applied.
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

  function automatic int unknown_output_bits();
    int count = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  // Every flip-flop of the controller, reached by name so that a missing reset shows even
  // where no output depends on it yet
  function automatic int unknown_register_count();
    int count = 0;
    count += int'($isunknown(dut.state));
    count += int'($isunknown(dut.reset_sync));
    count += int'($isunknown(dut.request));
    count += int'($isunknown(dut.mode_rose));
    count += int'($isunknown(dut.mode_fell));
    count += int'($isunknown(dut.request_sync));
    count += int'($isunknown(dut.request_ack));
    count += int'($isunknown(dut.mode_sync));
    count += int'($isunknown(dut.valid_flag));
    count += int'($isunknown(dut.flag_copy));
    count += int'($isunknown(dut.done));
    count += int'($isunknown(dut.en_request));
    count += int'($isunknown(dut.vote_pending));
    count += int'($isunknown(dut.vote_counts));
    count += int'($isunknown(dut.side));
    count += int'($isunknown(dut.count));
    count += int'($isunknown(dut.bit_index));
    count += int'($isunknown(dut.lead));
    count += int'($isunknown(dut.attempts));
    count += int'($isunknown(dut.restart));
    count += int'($isunknown(dut.step_end_after));
    count += int'($isunknown(dut.p_ahead_after));
    count += int'($isunknown(dut.n_ahead_after));
    return count;
  endfunction

  int unknown_outputs = 0, unknown_registers = 0;

  task automatic check(input string when);
    int outputs_now, registers_now;
    outputs_now = unknown_output_bits();
    registers_now = unknown_register_count();
    if (outputs_now + registers_now != 0)
      $display("  %s: %0d unknown output bits, %0d unknown registers", when, outputs_now, registers_now);
    unknown_outputs += outputs_now;
    unknown_registers += registers_now;
  endtask

  initial begin
    // Held low from power-up
    #(6 * PERIOD) check("held low from power-up");

    // Released, then applied again in the middle of a calibration
    rst_n = 1'b1;
    #(40 * PERIOD) check("released");
    rst_n = 1'b0;
    #1 check("applied during calibration");
    #(10 * PERIOD) check("held low during calibration");

    // Released in low-noise mode
    mode = 1'b1;
    rst_n = 1'b1;
    #(40 * PERIOD) check("released in low-noise mode");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("unknown_registers = %0d", unknown_registers);
    if (unknown_outputs + unknown_registers != 0) $fatal(1, "unknown state after reset");
    $finish;
  end

endmodule
