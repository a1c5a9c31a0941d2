// Fast-mode decision delay of the macro model at a set overdrive either side of its trip.
`timescale 1ns / 1ps

module delay_tb;

  localparam int DECISIONS = 9;           // the first one is left out
  localparam real CALIBRATION_NS = 50000.0;

  logic clk = 1'b0, rst_n = 1'b0;
  real vin_mv = 0.0;
  real overdrive_mv = 1.0;
  real trip_mv, delay_ns;
  real positive_ns = 0.0, negative_ns = 0.0;
  int unsigned positives = 0, negatives = 0, missed = 0;
  realtime edge_at;

  // piatrim_model is elaborated as a second root, so that a build sets its parameters with -P
  // exactly as for the other model benches. Its ports are driven by force.
  initial begin
    force piatrim_model.clk = clk;
    force piatrim_model.rst_n = rst_n;
    force piatrim_model.cal = 1'b0;
    force piatrim_model.mode = 1'b0;
    force piatrim_model.vin_mv = vin_mv;
  end

  always #2.5 clk = !clk;

  initial begin
    void'($value$plusargs("overdrive_mv=%f", overdrive_mv));

    // CALIBRATION
    #30 rst_n = 1'b1;
    fork
      wait (piatrim_model.ready === 1'b1);
      #(CALIBRATION_NS);
    join_any
    disable fork;
    if (piatrim_model.ready !== 1'b1) begin
      $display("delay_tb: READY did not rise within %0.0f ns", CALIBRATION_NS);
      $finish;
    end
    repeat (20) @(posedge clk);
    trip_mv = -piatrim_model.comparator.residual_mv();

    // ALTERNATING DECISIONS
    for (int decision = 0; decision < DECISIONS; decision++) begin
      @(negedge clk) vin_mv = trip_mv + (decision % 2 ? overdrive_mv : -overdrive_mv);
      @(posedge clk) edge_at = $realtime;
      fork
        @(piatrim_model.outp);
        @(negedge clk);
      join_any
      disable fork;
      delay_ns = $realtime - edge_at;
      if (decision == 0) continue;
      if (!clk || piatrim_model.outp !== (decision % 2 == 1)) missed++;
      else if (decision % 2) begin
        positive_ns += delay_ns;
        positives++;
      end else begin
        negative_ns += delay_ns;
        negatives++;
      end
    end

    // FIGURES
    $display("trip_mv = %0.6f", trip_mv);
    $display("missed = %0d", missed);
    $display("errors = %0d", piatrim_model.comparator.errors);
    if (positives > 0) $display("positive_ns = %0.6f", positive_ns / positives);
    if (negatives > 0) $display("negative_ns = %0.6f", negative_ns / negatives);
    $finish;
  end

endmodule
