// Second root beside piatrim_model that evaluates the model's functions for the cocotb benches.
`timescale 1ns / 1ps

module model_probe;

  // VPI cannot call a function, so each change of SAMPLE evaluates it here
  logic sample = 1'b0;
  real residual_mv = 0.0;

  always @(sample) residual_mv = piatrim_model.comparator.residual_mv();

endmodule
