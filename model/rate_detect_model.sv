// Behavioural model of the clock-rate detector on the controller's gated clock.
`timescale 1ns / 1ps

module rate_detect_model #(
    parameter real DELAY_NS = 7.6,   // SLOW rises this long into a low phase
    parameter real HOLD_NS = 0.75    // and falls this long after the next rising edge
) (
    input  logic gclk,
    input  logic en,
    output logic slow
);

  int unsigned phase = 0;

  initial slow = 1'b0;

  task automatic ramp(input int unsigned id);
    #(DELAY_NS);
    if (id == phase && !gclk && en) slow = 1'b1;
  endtask

  always @(negedge gclk or posedge en)
    if (!gclk && en) begin
      phase++;
      fork
        ramp(phase);
      join_none
    end

  always @(posedge gclk) begin
    phase++;
    slow <= #(HOLD_NS) 1'b0;
  end

  always @(negedge en) begin
    phase++;
    slow = 1'b0;
  end

endmodule
